# The main loop's gain margin in the full model

On the schematic of commit 24029b0 the loop bench reads the main loop's gain margin as 10.08 dB at tt_27 (9.10 dB least, at ff_m20), while the full model of commit 526ed2a read 16.49 dB. The model's phase margin agreed (69.63 against 69.68 degrees), so the model missed something that acts only above the crossover. This study finds the element and puts it into the model.

## Runs

`tclsh studies/mainloop/study.tcl CORNER ?EDIT VALUE ...?` runs busdrv as the opened follower of `gorvik predict` (INN held by 1 F and fed from OUT through 1 MH, AC on INP) in ngspice with the corner's models and the project's .spiceinit, in build/study/mainloop. It prints every node's gain and phase from INP in ngspice and in the full model at 13 frequencies from 1 to 200 MHz, then the loop figures of three readings:

- ngspice, the opened follower;
- the model driven at INP, as the opened follower is;
- the model driven at INN with INP at AC ground, T = -v(out)/v(inn), which is what the loop bench's probe measures.

The edits are `hold NODE`, an ideal 1 uF from the node to VSS in both (a probe, never a design), and `devices KIND` with `only {NAME ...}`, which replaces the model's figures of each unchained device by ngspice's own operating point: `all` (gm, gmbs, gds and BSIM4's whole charge matrix with its junctions), `reciprocal` (the same with each pair of the charge matrix averaged, so no transcapacitance), `conductance` (gm, gmbs and gds only) and `charge` (the charge matrix only). `sh studies/mainloop/trials.sh` runs the list below. The figures marked "now" were printed by trials.sh on commit b2a7ea4; those marked "before" by the same study on commit 526ed2a's model, before the charge matrix.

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

The loop bench reads 10.08 dB and 69.68 degrees. With ngspice's devices, the model driven from INN reproduces it within 0.04 dB and 0.6 degrees, so the model's circuit is complete (CC2's plates, the selector's load on X and Y and the G node are all there). Its conductances are right as well. What it lacked is the part of each device's charge matrix that is not reciprocal: in saturation the drain's charge follows the source and gate (BSIM4's cds and cdg, 12.2 and -9.9 fF a finger for M8), while the gate's charge does not follow the drain. For a cascode driven at its source, this is a current s Cds v(s) at the drain beside gms v(s), a zero at gms/(2 pi Cds), about 300 MHz for M7 and M8 and 200 MHz for M5 and M6. Each adds 9 to 14 degrees of lag at 50 MHz, where the phase passes -180 degrees, and raises the magnitude slightly. The long folded cascodes (L = 2 um at levels 2.5 and 5) carry most of it. Without the transcapacitance, reciprocal capacitances alone give the wrong sign of the error (18.08 dB).

Driving the model at INN rather than INP is worth a further 0.7 dB. The loop is broken at INN in the bench, and the pair's tail node makes the two inputs differ above 10 MHz.

## What the model carries now

`gorvik::model::capacitances` builds the ACM's whole charge matrix from the forward and reverse levels: the channel charge follows q^2 + 2q, falling linearly from source to drain, and the drain takes the share x/L of it (Ward and Dutton's partition). doc/model.md gives the entries. `gorvik::model::transistor` draws each terminal's current from the matrix, with the table's overlaps and junctions beside it. The same derivation corrects Cgs in weak and moderate inversion, which the earlier form put at twice the charge's mean (qs against qs/2 in weak inversion). `gorvik predict` and the sizing's report read the main loop from INN.

| tt_27 | Gain margin from INN | Phase margin from INN |
|---|---|---|
| model, before | 15.74 dB | 68.1 deg |
| model, now | 12.17 dB | 63.2 deg |
| model with ngspice's charge matrices for M7 and M8 | 10.24 dB | 68.2 deg |
| model with ngspice's charge matrices for M5 to M8 | 10.67 dB | 71.1 deg |
| model with ngspice's devices, all | 10.19 dB | 69.6 deg |
| loop bench | 10.08 dB | 69.68 deg |

The model now reads 2.09 dB above the bench at tt_27, and `gorvik predict`'s loop_gm row (limit 2 dB) misses by 0.09 dB (tests/misses, predict-2.loop_gm.main). The rest is the charge of M7 and M8. At level 2.47 the ACM puts Cgs at 0.27 Cox and Cds at 0.12 Cox, while BSIM4 gives 0.53 and 0.25. The kit's C-V model is not its I-V model in moderate inversion: the nfet's card sets capMod 2, noff 3.40 and voffcv -0.173 V, which lowers the C-V threshold and widens its onset, so at a given current the kit holds about twice the channel charge that the I-V levels give. The ACM matrix at a higher charge level matches BSIM4's entries for M8 within 8 %, but the same shift over every device moved the margin to 7.9 dB (a trial not kept), so a shift of the level is not the fix. A table of the kit's own charge matrices from `gorvik extract` would close the gap and is not built.

## Other corners, now

| Corner | Loop bench (commit 24029b0) | Model from INN | Model with ngspice's devices, from INN |
|---|---|---|---|
| tt_m20 | 9.73 dB | 11.69 dB | 9.86 dB |
| tt_85 | 10.45 dB | 12.71 dB | 10.55 dB |
| ss_m20 | 9.90 dB | 11.47 dB | 9.70 dB |
| ss_85 | 10.92 dB | 12.44 dB | 10.34 dB |
| ff_m20 | 9.10 dB | 11.94 dB | 10.04 dB |
| ff_85 | 9.47 dB | 13.00 dB | 10.78 dB |
| sf_m20 | 9.81 dB | 11.83 dB | 9.93 dB |
| sf_85 | 10.55 dB | 12.84 dB | 10.64 dB |
| fs_m20 | 9.67 dB | 11.59 dB | 9.81 dB |
| fs_85 | 10.38 dB | 12.60 dB | 10.48 dB |

The model reads 1.5 to 3.5 dB above the bench at every corner, most at ff_85. The model keeps its mim units and resistors at their typical values, while ngspice and the bench take the corner's passives (high at ss, low at ff), which accounts for the ngspice-device column's spread of -0.6 to +0.9 dB at the ss and ff corners.
