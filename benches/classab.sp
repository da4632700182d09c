* busdrv class AB loop: Middlebrook's probe between SO and SI, at rest and over the output range

* AT REST: UNITY-GAIN FOLLOWER AT 0.9 V
vdd_r vdd_r 0 {vdd}
ibias_r vdd_r ibias_r 5u
vvddo_r vdd_r vddo_r 0
vvsso_r vsso_r 0 0
vvssi_r vssi_r 0 0
vinp_r inp_r 0 0.9
vreturn_r return_r 0 0.9
rload_r out_r return_r 10k
cload_r out_r return_r 5p
vinj_r si_r so_r dc 0 ac 1
iinj_r 0 si_r dc 0 ac 0
xrest vdd_r 0 inp_r out_r out_r ibias_r vddo_r vsso_r vssi_r so_r si_r busdrv

* OVER THE OUTPUT RANGE: INVERTING, GAIN -1 ABOUT 0.9 V
* vin is set to 1.8 V less each output level by the control below
vdd vdd 0 {vdd}
ibias vdd ibias 5u
vvddo vdd vddo 0
vvsso vsso 0 0
vvssi vssi 0 0
vinp inp 0 0.9
vin in 0 0.9
rin in inn 100k
rfb inn out 100k
vreturn return 0 0.9
rload out return 10k
cload out return 5p
vinj si so dc 0 ac 1
iinj 0 si dc 0 ac 0
xlevel vdd 0 inp inn out ibias vddo vsso vssi so si busdrv

* Middlebrook's two injections at each state, written out; `gorvik figures
* classab` combines them into T = (Tv Ti - 1)/(Tv + Ti + 2) and finds each
* state's crossings
.control
set wr_singlescale
set wr_vecnames
ac dec 40 10k 1g
let tv_re = real(-v(so_r)/v(si_r))
let tv_im = imag(-v(so_r)/v(si_r))
wrdata classab_rest_v.txt tv_re tv_im
alter @vinj_r[acmag] = 0
alter @iinj_r[acmag] = 1
ac dec 40 10k 1g
let ti_re = real(i(vinj_r)/(1 - i(vinj_r)))
let ti_im = imag(i(vinj_r)/(1 - i(vinj_r)))
wrdata classab_rest_i.txt ti_re ti_im
alter @iinj_r[acmag] = 0
foreach level 0.15 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25 1.35 1.45 1.55 1.65
  let input = 1.8 - $level
  alter vin dc = input
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 10k 1g
  let out_v = v(out)
  let tv_re = real(-v(so)/v(si))
  let tv_im = imag(-v(so)/v(si))
  wrdata classab_{$level}_v.txt tv_re tv_im
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10k 1g
  let ti_re = real(i(vinj)/(1 - i(vinj)))
  let ti_im = imag(i(vinj)/(1 - i(vinj)))
  wrdata classab_{$level}_i.txt ti_re ti_im
end
.endc
.end
