* Stand-in for busdrv with one pole of gain 1500 at 10 kHz from INP - INN,
* driving OUT through 2.5k against 10k at INN. With the bench's 10k and
* 5 pF at OUT the loop gain is 1000 with a second pole at
* 6e-4/(2 pi 5 pF) = 19.1 MHz, and Middlebrook's two injections differ
* enough (Tv = 1200 at DC) that a wrong current injection shows.
.param gain=1500 pole=1e4
.subckt busdrv VDD VSS INP INN OUT IBIAS VDDO VSSO VSSI SO SI

* FIRST POLE
egain first VSS INP INN {gain}
rfirst first lag 1k
cfirst lag VSS {1/(2*3.141592653589793*pole*1e3)}

* OUTPUT
eoutput drive VSS lag VSS 1
routput drive OUT 2.5k
rinn INN VSS 10k

* OTHER PORTS
irest VDD VSS 50u
rbias IBIAS VSS 10k
ioutput VDDO VSSO 30u
iinverter VDDO VSSI 4u
rline SO VSS 10k
.ends busdrv
