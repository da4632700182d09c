* Stand-in for busdrv of ideal sources, so the op bench's arithmetic can be
* checked by hand: the output follows INP, MN and MP carry a in series from
* VDDO to VSSO, MD and MI carry d from VDDO to VSSI, b leaves VDDO for VSS
* past MN and e enters VSSO from VDD past MP
.param a=30u b=0 d=4u e=0 rest=50u
.subckt busdrv VDD VSS INP INN OUT IBIAS VDDO VSSO VSSI SO SI
efollow OUT VSS INP VSS 1
rinn INN VSS 1meg
rbias IBIAS VSS 10k
rline SO VSS 10k
irest VDD VSS {rest}
ioutput VDDO VSSO {a}
iinverter VDDO VSSI {d}
isource VDDO VSS {b}
isink VDD VSSO {e}
.ends busdrv
