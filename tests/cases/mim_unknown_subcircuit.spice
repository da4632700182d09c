* mim_unit with an instance of a subcircuit that no file defines
.subckt mim_unit TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 TOP BOT mim_missing_cell
.ends mim_unit
