* mim_unit at twice the nominal area

.subckt mim_unit TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=14.142 l=14.142
.ends mim_unit
