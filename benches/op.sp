* busdrv operating point: unity-gain follower at the input common mode

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
ibias vdd ibias 5u
vvddo vdd vddo 0
vvsso vsso 0 0
vvssi vssi 0 0

* FOLLOWER WITH THE SPECIFICATION'S LOAD
vinp inp 0 0.9
vreturn return 0 0.9
rload out return 10k
cload out return 5p
vs so si 0
xdut vdd 0 inp out out ibias vddo vsso vssi so si busdrv

.control
op
let iq_ua = -1e6*i(vdd)
let imn_ua = 1e6*i(vvsso)
let imp_ua = 1e6*(i(vvddo) - i(vvssi))
let iout_min_ua = (imn_ua + imp_ua - abs(imn_ua - imp_ua))/2
let vout_v = v(out)
print iq_ua imn_ua imp_ua iout_min_ua vout_v
.endc
.end
