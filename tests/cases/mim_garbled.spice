* mim_unit, extracted by Magic
.subckt mim_unit TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=1O
Cw0 BOT TOP 9.48727e-15
Cw1 BOT untied_substrate 3.77188e-15
Cw2 TOP untied_substrate 1.01277e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends mim_unit
