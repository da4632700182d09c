* mim_unit reduced to its MIM device, 10 x 10 um
.subckt mim_unit TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends mim_unit
