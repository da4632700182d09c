* mim_cell, extracted by Magic
.subckt mim_cell TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends mim_cell
