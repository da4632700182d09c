* Stand-in for busdrv as a follower that passes VDD to OUT with a gain of
* 1e-3 and a pole at 1 MHz, and VSS with a flat gain of 1e-2, for the psrr
* bench
.param supply=1e-3 corner=1e6 rail=1e-2
.subckt busdrv VDD VSS INP INN OUT IBIAS VDDO VSSO VSSI SO SI

* RAIL PATHS
esupply ripple 0 VDD 0 {supply}
rsupply ripple lag 1k
csupply lag 0 {1/(2*3.141592653589793*corner*1e3)}

* OUTPUT
* The three E sources in series add INP, the VDD path and the VSS path
efollow OUT sum1 INP 0 1
esupplied sum1 sum2 lag 0 1
erail sum2 0 VSS 0 {rail}
rinn INN VSS 1meg

* OTHER PORTS
irest VDD VSS 50u
rbias IBIAS VSS 10k
ioutput VDDO VSSO 30u
iinverter VDDO VSSI 4u
rline SO VSS 10k
.ends busdrv
