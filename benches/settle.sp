* busdrv settling: 1 V output steps of the inverting amplifier and a 10 mV follower step

* INVERTING AMPLIFIER, GAIN -1 ABOUT 0.9 V
* The input falls from 1.4 to 0.4 V at 1 us and rises back at 3 us, so the
* output rises from 0.4 to 1.4 V and falls back
vdd vdd 0 {vdd}
ibias vdd ibias 5u
vvddo vdd vddo 0
vvsso vsso 0 0
vvssi vssi 0 0
vinp inp 0 0.9
vin in 0 dc 1.4 pulse(1.4 0.4 1u 1n 1n 2u 10u)
rin in inn 100k
rfb inn out 100k
vreturn return 0 0.9
rload out return 10k
cload out return 5p
vs so si 0
xstep vdd 0 inp inn out ibias vddo vsso vssi so si busdrv

* UNITY-GAIN FOLLOWER, 10 MV STEP AT 1 US
vdd_f vdd_f 0 {vdd}
ibias_f vdd_f ibias_f 5u
vvddo_f vdd_f vddo_f 0
vvsso_f vsso_f 0 0
vvssi_f vssi_f 0 0
vinp_f inp_f 0 dc 0.9 pulse(0.9 0.91 1u 1n 1n 10u 20u)
vreturn_f return_f 0 0.9
rload_f out_f return_f 10k
cload_f out_f return_f 5p
vs_f so_f si_f 0
xsmall vdd_f 0 inp_f out_f out_f ibias_f vddo_f vsso_f vssi_f so_f si_f busdrv

* The final levels come from the operating points at each input level, the
* waveforms from 5 us of transient; `gorvik figures settle` reads them
.control
set wr_singlescale
set wr_vecnames
dc vin 0.4 1.4 1
let step_in = v(in)
let step_out = v(out)
wrdata settle_dc.txt step_out
dc vinp_f 0.9 0.91 0.01
let small_out = v(out_f)
wrdata settle_dc_small.txt small_out
tran 1n 5u 0 2n
let step_in = v(in)
let step_out = v(out)
let imn = i(vvsso)
let imp = i(vvddo) - i(vvssi)
let isupply = -i(vdd)
let small_in = v(inp_f)
let small_out = v(out_f)
wrdata settle_tran.txt step_in step_out imn imp isupply small_in small_out
.endc
.end
