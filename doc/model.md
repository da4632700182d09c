# Open-loop model of busdrv

We predict busdrv's small-signal behaviour from the ACM figures of its sized devices, without ngspice, and hold the prediction to ngspice at tt_27. The model lives in lib/gorvik/model.tcl and the check in lib/gorvik/predict.tcl (`bin/gorvik predict`).

## Two models

The **four-node matrix** is (A3.5) of Class AB CMOS Operational Amplifier for Low Supply Voltage (thesis), annex 3, over X, Y, G and OUT. The pair drives X and Y with gmI = gm1/2, X and Y see the cascoded resistance R_X, MI drives G into the diode MD, and MN (from Y) and MP (from G) drive OUT into the load. The class AB control adds gMF1 v(X) + gMF2 v(Y) to both X and Y through the senses, the selector and M9 and M10. gMF1 and gMF2 are (A2.11) and (A2.12), which we wrote again from (A2.8) and (A2.9) because the copy of the thesis garbles them. Each stack passes g_mg2 g_md1/(g_md1 + g_ms2) of its far gate and g_mg1 g_ms2/(g_md1 + g_ms2) of its rail gate. CC1 and CC2 enter as the thesis has them, from G and OUT into X and Y. `gorvik::model::four` builds it in the thesis's own form (restored 0) or with the node and load capacitances restored (restored 1).

The **full model** (`gorvik::model::full`) holds every device of busdrv that carries signal or bias, each as a transistor between its own four terminals:

| Part | Nodes |
|---|---|
| folded cascode | TAIL, F1, F2, X, Y, SX, SY |
| output stage | G, OUT |
| selector | DN, DP (its pfet diodes SM4 and SM3, the diode nodes of review case D-2), XA, XB (the joints of the stacks) |
| line S | SO, NS (inside the lag-lead network), SI |
| bias network | VBP, NP1, VCP, XP5, XP7, VG7P, XP6, VCN, XN5, XN7, VBN, NN1, NS1, NS2 |

Inputs are INP, INN and VDD. The VDD column carries every pfet source and bulk, so the supply reaches OUT through the output stage, the folding sources M3 and M4, the selector and the bias network. The pfet feeds MS1A to MS2B of VCN and VBN are devices of the model. The nfet feeds MF1 to MF3 of VBP, VCP and VG7P enter as their output resistances from `gorvik::size::feeds`, because their gates sit on IBIAS, which the reference holds at AC ground. A configuration puts INN at AC ground (open), joins it to OUT (follower) or feeds it through the 100 kOhm resistors (inverting), and a probe cuts line S between SO and SI for the class AB loop, with SO loaded by what SI presents (MS and the gates of M9 and M10).

## Device figures

Every entry comes from the operating point that the sizing predicts (`gorvik::model::point`), never from ngspice.

- gm comes from the gate-side set of the ACM table, gms = nb gm, and the body effect enters through nb.
- gds is read from the table's gds/ID at the device's own VDS and level (review case R1-5).
- The selector's rail devices run in the linear region. Their gm, gms and gds (= gmd) come from (3.4) at the diode's level forward and the stack's level subtracted in reverse. The far devices are saturated at the VDS from their joint to line S.
- The bias generators' series devices run at alpha ifs forward and ifs in reverse, as (3.7) sets them.
- Each device's intrinsic capacitances are a whole charge matrix C(j,k) = dQj/dVk over gate, drain, source and bulk, and each terminal draws its current from it. In saturation the matrix is the kit's own: the table's charge step holds BSIM4's nine entries over gate, drain and source a finger at eight levels from 0.01 to 30 (doc/acm.md), taken between levels in log level at the device's forward level and held at the first and last outside them. Out of saturation the ACM's own change from its saturated matrix to the one at the device's reverse level is added. The bulk's row and column close every sum to zero.
- The ACM's matrix follows from its charges. The channel charge q(x) follows q^2 + 2q, which falls linearly from source to drain, and the drain takes the share x/L of it (Ward and Dutton's partition). With qs and qd = sqrt(1 + i) - 1 and d = qs + qd + 2, in units of Cox:
  Cgs = 2 qs (qs + 2 qd + 3)/(3 d^2), Cgd the same with qs and qd swapped,
  Ds = 4 qs (qs^2 + 3 qs qd + qd^2 + 5 qs + 5 qd + 5)/(15 d^3),
  Dd = 2 qd (8 qs^2 + 9 qs qd + 3 qd^2 + 25 qs + 15 qd + 20)/(15 d^3),
  and the rows over g, d, s are (n - 1)/n + (Cgs + Cgd)/n, -Cgd, -Cgs for the gate, -(Ds + Dd), n Dd, n Ds for the drain, and Ds + Dd - Cgs - Cgd, n (Cgd - Dd), n (Cgs - Ds) for the source.
- Neither matrix is symmetric. In saturation the drain's charge follows the source and gate while the gate's does not follow the drain, and for a cascode driven at its source that is a current s Cds v(s) at the drain beside gms v(s), a delay from source to drain (studies/mainloop). The reciprocal figures that the four-node matrix and the probe's load use are the gate's row, Cgs, Cgd and Cgb.
- The kit's charge, not the ACM's, is taken in saturation because the two differ by a factor of 2 in moderate inversion (doc/acm.md).
- The gate-drain overlap and the drain junction come from the table's capacitance step (doc/acm.md), a finger on each side of every finger. A table without that step is refused.
- CC1, CC2 and CS come from their mim_unit counts and RS from its drawn value.

## Poles

The poles are the eigenvalues of -C^-1 G, found by balancing, Hessenberg reduction and the shifted QR method. Each pole is named by the node that takes the largest share of it (the product of its right and left eigenvectors). Its residue in the transfer from INP to OUT gives its weight, the share of the response at the pole's own frequency that its term carries. A pole with a zero close by carries little of the response. Only poles of weight 0.5 or more count as visible, and the first, second and nearest-GBW rows take the visible poles in rising frequency. A complex pair is one pole at its modulus.

## Measured side

`gorvik predict` runs one ngspice process at tt_27 on cells/busdrv.spice with six copies of busdrv, each AC at 40 points a decade from 1 Hz to 1 GHz, the loop bench's density.

| Copy | Configuration | Read |
|---|---|---|
| open | follower opened above DC by 1 MH and 1 F, AC on INP | operating point of every device, open loop |
| main | follower, Middlebrook's probe between OUT and INN as in the loop bench | main loop's gain margin |
| psrr | follower, AC on VDD | supply rejection at 100 kHz |
| rest | follower, Middlebrook's probe between SO and SI | class AB loop at rest |
| sink, source | inverting amplifier at 0.15 V and 1.65 V, the same probe | class AB loop at full sink and full source |

A second deck of the same process sweeps each held device alone, one finger at the copy's own VG, VS and VB, with its drain from VS to 1.2 V, and VDSsat is where gms/gds reaches 10. The opening's pole pair sits at 0.16 mHz. It is taken out by its known value, A = H/(1 - H b) with b = 1/(1 - w^2 L C), which moves the gain at 1 Hz by about 0.01 dB.

ngspice's pole-zero analysis returns no usable pole on busdrv (studies/pz/README.md), so the measured poles come from the .ac. The first pole is the -3 dB point of the open loop. The poles above it come from a fit of 1 + a1 s + a2 s^2 to the open loop divided by its first pole, over a quarter to four times the GBW. On commit 526ed2a's model this fit, applied to the model's own response, read the Y side's pole pair about 30 % high, so the second-pole row compares two methods that can differ by that much.

The model reads the main loop's gain margin as the loop bench does: the follower broken at INN with INP at AC ground, T = -v(out)/v(inn). Driving INP instead reads 0.93 dB higher at tt_27 (10.90 against 9.97 dB), because the pair's tail makes the two inputs differ above 10 MHz.

## Results at tt_27

From `bin/gorvik predict` on the files of this change (143 judged rows and GBW for information; 141 held, the second-pole rows missed). The report is build/size/predict.tsv.

| Figure | Predicted | ngspice | Error | Limit |
|---|---|---|---|---|
| gm, signal path and selector stacks, 24 devices | | | -2.4 to +8.0 % | 20 % |
| gds, signal path and selector stacks, 24 devices | | | -18.3 to +2.6 % | 20 % |
| gm, bias network's units and feeds, 11 devices | | | +3.7 to +6.8 % | 20 % |
| gds, bias network's units and feeds, 11 devices | | | -9.9 to +2.6 % | 20 % |
| Cgs (dQg/dVs), 20 held devices | | | -1.3 to +0.7 % | 20 % |
| Cds (dQd/dVs), 20 held devices | | | -3.3 to +0.7 % | 20 % |
| VDSsat at A = 10, 20 devices | | | -8.0 to -3.3 % | 25 % |
| DC gain | 90.08 dB | 91.16 dB | +1.09 dB | 3 dB |
| first pole (OUT) | 642 Hz | 585 Hz | -8.9 % | 40 % |
| second pole (SY pair, damping 0.70) | 35.6 MHz | 62.1 MHz | +74.2 %, missed | 30 % |
| pole nearest GBW (the same pair) | 35.6 MHz | 62.1 MHz | +74.2 %, missed | 30 % |
| GBW | 15.04 MHz | 15.96 MHz | +6.1 % | none |
| phase margin | 73.1 deg | 72.4 deg | -0.7 deg | 10 deg |
| main loop's gain margin, from INN (Middlebrook copy) | 9.97 dB | 10.08 dB | +0.11 dB | 2 dB |
| PSRR from VDD at 100 kHz | 80.3 dB | 79.7 dB | -0.6 dB | 3 dB |
| class AB crossover at rest | 5.33 MHz | 5.27 MHz | -1.2 % | 30 % |
| class AB margin at rest | 64.4 deg | 64.1 deg | -0.3 deg | 10 deg |
| class AB crossover at full sink | 6.64 MHz | 6.42 MHz | -3.3 % | 30 % |
| class AB margin at full sink | 65.7 deg | 64.4 deg | -1.3 deg | 10 deg |
| class AB crossover at full source | 11.6 MHz | 8.84 MHz | -24.0 % | 30 % |
| class AB margin at full source | 56.1 deg | 59.5 deg | +3.4 deg | 10 deg |

The Middlebrook copy reads 10.077 dB, the loop bench's own figure at tt_27 in signoff's run of commit 24029b0, so the row's measured side agrees with the bench to the digit. With reciprocal capacitances, as on commit 526ed2a, the model read 15.74 dB from INN (16.49 dB from INP), and the patch tests/patches/reciprocal_charges.patch, which ignores the matrix again, fails the row (test predict-3.7).

The second-pole rows compare the model's eigenvalue with a second-order fit of ngspice's open loop. The same fit applied to the model's own response reads 64.04 MHz, within 3 % of the fit of ngspice's, so the two responses agree and the rows miss on the fit, which reads this damped pair high (design review E-4; tests/misses).

The widest gds error is SM1A's (-18.4 %), a rail device of the selector in the linear region, whose gds comes from (3.4) and not from the table. M3 and M4 read -10.0 %. Their VSD is 0.260 V in the sizing and 0.267 V in ngspice, on the steep part of the table at level 5.1. The check first read them at -22.3 %, which showed two faults (review case E-7). The table's interpolation between levels 3 and 10 divided the two levels as integers, and the gap from level 3 to 10 was too wide at the pfet mirrors' level, so the table now holds a row at level 5 as well.

The bias network's rows cover the units and feeds that run saturated: M1N, M3N and MA5N of the nfet generator, M1P, M3P, MA5P and M6P of the pfet generator, and the pfet feeds MS1A to MS2B of VCN and VBN. Their VDS comes from the generators' levels, so a wrong level or sign there shows in the gds rows. A copy of lib/gorvik/model.tcl that takes MS1B's VDS as VDD - VSD(MS1A) + VCN in place of VDD - VSD(MS1A) - VCN reads its gds at the table's last VDS. In one run of `gorvik predict` on that copy, ngspice's gds came out 91.6 % over the prediction and the row failed (test predict-2.gds.MS1B), while every other row held. The generators' series devices (MB5N, MB7N, MB5P, MB7P and MA7P) have no row, because the model takes each chain as one device and ngspice reports one device of it.

The model's visible poles are OUT (642 Hz, weight 1.0), the SY pair (35.6 MHz, damping 0.70, weight 0.65) and two F1 pairs at 98 and 155 MHz (weights 1.55 and 1.02), with the tail at 284 MHz (weight 1.45). The class AB network's NS pair at 2.3 MHz has weight 0.34. The poles of the generators and their gate lines lie between 1.1 and 136 MHz with weights under 0.07. The four-node matrix with its capacitances restored gives 90.11 dB, a GBW of 17.3 MHz, 64.2 degrees and poles at 673 Hz (OUT), 16.4 MHz (G), 84.4 MHz (Y) and 541 MHz (X).

On commit fe8addb's schematic the class AB margin at full source was 17.6 degrees in ngspice and 16.4 in the model, far under the sizing's own estimate (review case E-5). The sense filter of commit 24029b0 lifted it to 59.5 degrees (doc/classab.md).

## Hand checks

Tests model-6.1 and model-6.2 (tests/model.test) hold the model to two hand calculations at tt_27. The figures below were printed on the design of commit fe8addb and are not repeated here for the current one, which the tests hold to the same limits.

- **DC gain.** (gm1/2) R_X (gmMN + gmMP gmMI/gMD)/gOUT, with R_X from the sizing's cascode output resistances and gOUT from the 10 kOhm load and both output devices' gds, gives 88.64 dB against the full model's 88.61 dB (limit 1 dB).
- **GBW.** (A3.13) of the thesis prints GBW = 2 gmI/CC2. In busdrv CC1 returns to F1, so above G's pole only Y reaches OUT (review case E-3) and GBW = gmI/(2 pi CC2) = 15.23 MHz, 10.9 % under the full model's 17.08 MHz (limit 20 %). The printed form, twice that, falls outside the limit.

## Review cases

The results were read on the design of commit fe8addb.

| Case | Test | Result |
|---|---|---|
| R1-3 | model-6.4 | with CC1 and CC2 at a quarter, (A3.5) in the thesis's form keeps 85 degrees, the restored four-node matrix gives 18 and the full model none |
| R1-4 | model-6.5 | CC1 moved from F1 to SX drops the model's PSRR at 100 kHz from 81.4 to 49.5 dB |
| R1-5 | predict-1.3 | gds = ID/10 V fails the gds rows of M5, M6, M9 and M10 against ngspice, while the DC gain alone would pass it (87.5 against 89.6 dB) |
| D-2 | predict-2.classab_* | the full model carries DN and DP, and the class AB rows hold at three states |
| F-1 | predict-2.psrr_vdd_100k.out | the VDD column carries the pfet feeds as devices; 81.4 dB against 80.4 dB |

Modelling every feed as its output resistance alone put VCN's supply sensitivity at 5.5e-5 V/V against 6.5e-3 in ngspice, because the gates of the pfet feeds follow VDD only to 1.4e-3, and it gave 84.4 dB of PSRR. With the generators and pfet feeds as devices the model puts VCN at 6.7e-3 V/V. These figures come from one-off runs during the model's design and are not repeated by a test.

## Planted bugs

tests/predict.test applies each patch to a copy of bin and lib and runs the check on the committed inputs.

| Patch | Bug | Row that fails |
|---|---|---|
| halved_gm.patch | half the gm of every saturated device | gm of every held device |
| swapped_poles.patch | poles sorted in falling frequency | first_pole and second_pole |
| farthest_pole.patch | the pole farthest from the crossover taken as nearest | nearest_pole (944 Hz against 55.9 MHz) |
| no_open_loop_data.patch | ngspice writes no open-loop data | the run stops with an error and writes no report |
| reciprocal_charges.patch | the charge matrix ignored, every device drawn with the reciprocal capacitances of its gate row alone | loop_gm, over 2 dB further out than the committed row |

## Not covered

- The architecture's row for the idle device's current at full sink and full source needs the swing bench, which is not built.
- The class AB rows run at rest, full sink and full source, not at every output level of the classab bench.
- The table's cgd and cdb are taken at one bias (level 3, VDS = 0.9 V) for every device.
- The kit's charge matrix is taken at VDS = 0.9 V and VSB = 0, and out of saturation only the ACM's change is added to it. At VDS = 0 the model's Cgs and Cgd of M1 differ by 36 % (test model-5.2, a listed miss), where a symmetric device has them equal, and above level 30 the matrix is held at level 30's (model-5.1).
- The model's bias generators run at the levels that (3.7) sets, not at their own solved operating point.
- Every device's n and nb come from the table, which fits them at VSB = 0. A device's VSB moves only its VGS, which the model does not use, so the body effect is missing from the cascodes and the input pair. For MS alone at its own current, ngspice's gm + gmbs + gds falls to 0.9691 of its value when VSB goes from 0 to 1 V, and the model's gms does not move (test model-5.4, a listed miss).
