* busdrv main loop: unity-gain follower, Middlebrook's probe between OUT and INN

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
ibias vdd ibias 5u
vvddo vdd vddo 0
vvsso vsso 0 0
vvssi vssi 0 0

* FOLLOWER WITH THE SPECIFICATION'S LOAD
* The probe sits in the feedback path: vinj in series from OUT to INN, and
* iinj into INN, the side of the input device's gate
vinp inp 0 0.9
vreturn return 0 0.9
rload out return 10k
cload out return 5p
vinj inn out dc 0 ac 1
iinj 0 inn dc 0 ac 0
vs so si 0
xdut vdd 0 inp inn out ibias vddo vsso vssi so si busdrv

* Middlebrook's two injections, each written out; `gorvik figures loop`
* combines them into the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2)
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1 1g
let tv = -v(out)/v(inn)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_v.txt tv_re tv_im
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 1g
let ti = i(vinj)/(1 - i(vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_i.txt ti_re ti_im
.endc
.end
