# The main loop's gain margin in the full model

On the schematic of commit 24029b0 the loop bench reads the main loop's gain margin as 10.08 dB at tt_27 (9.10 dB least, at ff_m20), while the full model of commit 526ed2a read 16.49 dB. The model's phase margin agreed (69.63 against 69.68 degrees), so the model missed something that acts only above the crossover. This study finds the element and puts it into the model.

## Runs

`tclsh studies/mainloop/study.tcl CORNER ?EDIT VALUE ...?` runs busdrv as the opened follower of `gorvik predict` (INN held by 1 F and fed from OUT through 1 MH, AC on INP) in ngspice with the corner's models and the project's .spiceinit, in build/study/mainloop. It prints every node's gain and phase from INP in ngspice and in the full model at 13 frequencies from 1 to 200 MHz, then the loop figures of three readings:

- ngspice, the opened follower;
- the model driven at INP, as the opened follower is;
- the model driven at INN with INP at AC ground, T = -v(out)/v(inn), which is what the loop bench's probe measures.

The edits are `hold NODE`, an ideal 1 uF from the node to VSS in both (a probe, never a design), and `devices KIND` with `only {NAME ...}`, which replaces the model's figures of each unchained device by ngspice's own operating point: `all` (gm, gmbs, gds and BSIM4's whole charge matrix with its junctions), `reciprocal` (the same with each pair of the charge matrix averaged, so no transcapacitance), `conductance` (gm, gmbs and gds only) and `charge` (the charge matrix only). `sh studies/mainloop/trials.sh` runs the list below. The figures marked "now" were printed by trials.sh on the files of the change that adds the table's charge step; those marked "before" by the same study on commit 526ed2a's model, before any charge matrix. The selector's load on X and Y and the G node of MI and MD are in the model, and the runs below hold them to ngspice. The kit's mim model (sky130_fd_pr__cap_mim_m3_1) has no plate-to-substrate capacitance, so neither ngspice nor the model gives CC2 a bottom-plate load on the schematic; the extracted block will.

## Where the model differed

The node table at tt_27 (before) shows the model close to ngspice at every node up to 5 MHz. Above 10 MHz ngspice lags more at SX, SY and Y (at 47 MHz, Y lags F2 by 31 degrees in ngspice and by 18 in the model) while its magnitude falls more slowly. That is the mark of a delay in the signal path, not of a missing pole.

Holding a node changed the gap little (before): with VCN, VCP, VBP, VBN, XF, YF, DN, DP, SO, XA or XB held, the model stayed 5 to 6 dB above ngspice. So no bias line, no part of the selector and no network of line S carries the difference.

Replacing the device figures settles it (tt_27, before):

| Model's devices | Gain margin, from INP | from INN | Phase margin from INN |
|---|---|---|---|
| the model's own | 16.49 dB | 15.74 dB | 68.1 deg |
| ngspice's, all | 10.77 dB | 10.04 dB | 70.2 deg |
| ngspice's conductances only | 16.47 dB | | |
| ngspice's charge matrix only | 10.73 dB | | |
| ngspice's, charge made reciprocal | 18.08 dB | | |
| ngspice's charge matrix for M5 to M8 only | 11.34 dB | | |
| the same for M5 and M6 | 12.99 dB | | |
| the same for M7 and M8 | 14.62 dB | | |
| the same for M1 and M2, M3 and M4, MN and MP, MI and MD, M9 and M10, MSN and MSI, or M0 | 15.95 to 16.63 dB | | |

The loop bench reads 10.08 dB and 69.68 degrees. With ngspice's devices, the model driven from INN reproduces it within 0.04 dB and 0.6 degrees, so the model's circuit is complete. Its conductances are right as well. What it lacked is the part of each device's charge matrix that is not reciprocal: in saturation the drain's charge follows the source and gate (BSIM4's cds and cdg, 12.2 and -9.9 fF a finger for M8), while the gate's charge does not follow the drain. For a cascode driven at its source, this is a current s Cds v(s) at the drain beside gms v(s), a zero at gms/(2 pi Cds), about 300 MHz for M7 and M8 and 200 MHz for M5 and M6. Each adds 9 to 14 degrees of lag at 50 MHz, where the phase passes -180 degrees, and raises the magnitude slightly. The long folded cascodes (L = 2 um at levels 2.5 and 5) carry most of it. Without the transcapacitance, reciprocal capacitances alone give the wrong sign of the error (18.08 dB).

Driving the model at INN rather than INP is worth a further 0.7 dB before and 0.9 dB now. The loop is broken at INN in the bench, and the pair's tail node makes the two inputs differ above 10 MHz.

## What the model carries now

Two forms were tried in turn, each committed.

1. Commit b2a7ea4: the ACM's whole charge matrix from the I-V levels, with the channel charge following q^2 + 2q and Ward and Dutton's partition (doc/model.md gives the entries). It carries the delay, and took the model from 15.74 to 12.17 dB at tt_27, still 2.09 dB above the bench. The rest was the charge itself. At level 2.47 the ACM puts Cgs at 0.27 Cox and Cds at 0.12 Cox for M8, while BSIM4 gives 0.53 and 0.25. The kit's C-V model is not its I-V model in weak and moderate inversion: the nfet's card sets capMod 2, noff 3.40 and voffcv -0.173 V, which lower the C-V threshold and widen its onset, so at a given current the kit holds about twice the channel charge that the I-V levels give. With ngspice's charge matrices for M7 and M8 alone, that model read 10.24 dB. A shift of the ACM's charge level to meet BSIM4's Cgs matched M8's entries within 8 %, but the same shift over every device moved the margin to 7.9 dB (a trial not kept), so the shape of the kit's matrix matters beyond one entry.
2. This change: the table's charge step (`gorvik extract`, doc/acm.md) records BSIM4's matrix a finger at eight levels from 0.01 to 30 in saturation, and `gorvik::model::capacitances` takes it at each device's forward level, adding the ACM's own change out of saturation. `gorvik predict` holds the model's Cgs and Cds of the 20 held devices to ngspice's within 3.3 %.

| tt_27 | Gain margin from INN | Phase margin from INN | Run |
|---|---|---|---|
| model with reciprocal capacitances | 15.74 dB | 68.1 deg | this study on commit 526ed2a |
| model with the ACM's charge matrix | 12.17 dB | 63.2 deg | `gorvik predict` on commit b2a7ea4 |
| model with the kit's charge matrix | 9.97 dB | 70.6 deg | `gorvik predict` and trials.sh on this change |
| the same with ngspice's own devices, all | 10.09 dB | 70.0 deg | trials.sh on this change |
| loop bench | 10.08 dB | 69.68 deg | signoff on commit 24029b0's files |

On this change, replacing any one group of devices by ngspice's charge matrices moves the model by at most 0.13 dB (trials.sh, the `only` runs), and ngspice's whole charge matrices move it by 0.13 dB. Driving the model at INP reads 10.90 dB against ngspice's opened follower's 10.75 dB. `gorvik predict`'s loop_gm row holds the model to the bench within 2 dB and reads +0.11 dB.

## Other corners, now

| Corner | Loop bench (commit 24029b0) | Model from INN | Model with ngspice's devices, from INN |
|---|---|---|---|
| tt_m20 | 9.73 dB | 9.56 dB | 9.76 dB |
| tt_85 | 10.45 dB | 10.38 dB | 10.45 dB |
| ss_m20 | 9.90 dB | 9.40 dB | 9.59 dB |
| ss_85 | 10.92 dB | 10.17 dB | 10.24 dB |
| ff_m20 | 9.10 dB | 9.74 dB | 9.94 dB |
| ff_85 | 9.47 dB | 10.60 dB | 10.69 dB |
| sf_m20 | 9.81 dB | 9.65 dB | 9.83 dB |
| sf_85 | 10.55 dB | 10.47 dB | 10.54 dB |
| fs_m20 | 9.67 dB | 9.49 dB | 9.71 dB |
| fs_85 | 10.38 dB | 10.29 dB | 10.38 dB |

The model reads within 1.2 dB of the bench at every corner. At the tt, sf and fs corners, where the passives are typical, it reads within 0.2 dB. The model keeps its mim units and resistors at their typical values, while the bench takes the corner's passives (high at ss, low at ff). With ngspice's own devices the model moves by 0.2 dB at most at every corner, so the passives' corner, not the devices, makes the spread of up to 1.1 dB at ss and ff.
