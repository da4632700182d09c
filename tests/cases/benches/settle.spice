* Stand-in for busdrv as a one-pole amplifier of gain 1998 and 20 us time
* constant, so 20 ns in the inverting amplifier of gain -1 and 10.005 ns in
* the follower. The charging current is clamped to the slew rates rise and
* fall (V/us). A lead of share lead with 100 ns time constant goes from INP
* to OUT past the loop, so the follower overshoots and the inverting
* amplifier, whose INP stands still, does not.
.param gain=1998 rise=1e6 fall=1e6 lead=0.1 swing=1p
.subckt busdrv VDD VSS INP INN OUT IBIAS VDDO VSSO VSSI SO SI

* SLEWING POLE
egain drive fed INP INN {gain}
efed fed VSS kick VSS {gain*lead}
bcharge VSS lag I=min(max((V(drive,VSS)-V(lag,VSS))/2e4, -1e-3*{fall}), 1e-3*{rise})
clag lag VSS 1n

* LEAD
ckick INP kick 1p
rkick kick VSS 100k
eoutput OUT kicked lag VSS 1
ekick kicked VSS kick VSS {lead}

* SUPPLY CURRENTS
* MN and MP carry 30 uA, and swing times the output's slope adds to MN
* and takes from MP
irest VDD VSS 50u
rbias IBIAS VSS 10k
ioutput VDDO VSSO 30u
iinverter VDDO VSSI 4u
ecopy copy VSS OUT VSS 1
csink copy VSSO {swing}
csource VDDO copy {swing}
rline SO VSS 10k
.ends busdrv
