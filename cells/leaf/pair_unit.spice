* pair_unit: one input-pair unit, two dummies tied to the substrate tap

.subckt pair_unit D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XM2 D G S B sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XDL B B S B sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
XDR B B S B sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
.ends pair_unit
