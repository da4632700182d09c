* Stand-in for busdrv whose class AB loop from SI to SO has one pole at
* 100 kHz and a gain of gain at rest, rising by above per volt of OUT over
* 0.9 V and by below per volt under it. SO's 100k into SI's 100k halves
* the loop gain, and makes Middlebrook's two injections differ (each is
* 1 + gain at DC). OUT follows INP - INN with a gain of 1e6.
.param gain=20 above=0 below=0 pole=1e5
.subckt busdrv VDD VSS INP INN OUT IBIAS VDDO VSSO VSSI SO SI

* MAIN LOOP
efollow OUT VSS INP INN 1e6

* CLASS AB LOOP
bgain drive VSS V=-V(SI,VSS)*({gain} + {above}*max(V(OUT,VSS)-0.9, 0) + {below}*max(0.9-V(OUT,VSS), 0))
rpole drive lag 1k
cpole lag VSS {1/(2*3.141592653589793*pole*1e3)}
ebuffer buffered VSS lag VSS 1
rso buffered SO 100k
rsi SI VSS 100k

* OTHER PORTS
irest VDD VSS 50u
rbias IBIAS VSS 10k
ioutput VDDO VSSO 30u
iinverter VDDO VSSI 4u
.ends busdrv
