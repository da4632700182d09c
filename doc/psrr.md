# Supply rejection of busdrv

A ripple on VDD enters busdrv through the source and bulk of every pfet. These are the output pair MP and MD (on VDDO), the folding sources M3 and M4, the generator of their gate line VBP (M1P, M3P), the pfet cascode generator of VCP and VG7P, the pfet feeds MS1 and MS2 of VCN and VBN, and the selector's diodes and stacks. The 5 uA IBIAS reference is sourced from VDD as well. The design relies on two mechanisms to keep the ripple away from OUT. CC1 returns to F1, which follows VDD, so G follows VDD above the dominant pole. The class AB loop divides any common-mode error of X and Y by its loop gain. This note measures how the paths add up at tt_27, holds the model's VDD column to the psrr bench at all eleven corners, and repeats the comparison of CC1 on F1 with CC1 on SX on which the plan's choice rests.

PSRR here is the inverse of the gain from VDD to OUT of the unity-gain follower with the specification's load, as in benches/psrr.sp. It is the same quantity as (A4.9) of Class AB CMOS Operational Amplifier for Low Supply Voltage (thesis), annex 4, section A4.3.

## Runs

Every figure below was printed by `tclsh studies/psrr/study.tcl` with ngspice 45 and the kit in /opt/pdk (about 40 s wall time), on commit fe8addb with cells/busdrv.spice as committed. The driver was run six times, five while it was written and once on that commit, and every figure that two runs share was the same in each.

The inputs were devices/sky130_acm.tcl, spec/busdrv.tcl, signoff/busdrv.limits.toml and signoff/busdrv.toml. The driver runs `signoff sim signoff/busdrv.toml psrr --schematic --samples 0 -j 2` (the bench figures), the model (the model figures) and three decks of its own at tt_27 (f1, sx and split). studies/psrr/README.md describes the decks and the edited netlist copies, which are written to build/study/psrr/busdrv_study.spice and never into cells/.

## Paths at tt_27

Deck split drives one group's rail at a time while the rest of the block sits on a quiet VDD (studies/psrr/README.md, "The split copy"). A device whose gate line is generated in another group sees that line through a bridge source, so each run gives exactly the error that the group's own devices make. The seven responses add up, as complex numbers, to the response with all rails driven within 0.0001 dB. That response equals the unsplit follower's (deck f1) within 0.0001 dB. Every drive ran twice in that deck. In the first pass line S is free (closed). In the second, 1 F from SI to VSS holds line S above a few microhertz (held), which opens the class AB loop without moving the operating point.

| Group | Rejection, closed, 100 kHz (dB) | Phase of OUT (deg) | Share of the total | Rejection, closed, 1 MHz (dB) | Rejection, held, 100 kHz (dB) |
|---|---|---|---|---|---|
| out (MP, MD on VDDO) | 49.81 | +89.6 | +33.898 | 29.65 | 56.53 |
| fold (M3, M4, bulks of M5, M6) | 49.87 | -90.5 | -33.666 | 29.78 | 56.02 |
| out and fold together | 93.07 | +94.7 | +0.232 | 64.57 | 80.03 |
| vbp (M1P, M3P, fed by MF1) | 102.09 | +68.8 | +0.077 | 71.54 | 50.14 |
| vcp (VCP and VG7P generator, fed by MF2, MF3) | 92.22 | +91.1 | +0.257 | 70.54 | 79.13 |
| feeds (MS1, MS2 into VCN and VBN) | 116.65 | +169.6 | +0.003 | 78.80 | 85.00 |
| sel (selector's pfets) | 87.71 | +89.6 | +0.431 | 67.49 | 99.68 |
| ibias (top of the IBIAS source) | none | | 0 | none | none |
| all rails | 80.41 | +90.4 | 1 | 57.90 | 50.20 |

The share is the part of the total response in phase with it, so the shares of the seven groups add up to 1. "Out and fold together" is the sum of those two rows and is not an eighth group.

- Out and fold are the two largest paths, 49.8 dB each at 100 kHz and 29.7 dB at 1 MHz, in opposite phase. With only VDDO moving, CC1 holds G to a quiet F1 and the ripple lands on MP's VSG. With only the folding rail moving, F1 pulls G through CC1 while MP's source stays still. On one rail the two cancel to 93.1 dB at 100 kHz. This is the mechanism that the architecture gives for returning CC1 to F1.
- With line S free, no single path sets the 80.4 dB. The selector's rail carries 43 % of it, the VCP generator 26 %, the residue of out and fold 23 % and the VBP line 8 %. At 1 MHz the residue of out and fold rises to 43 % and the selector's rail falls to 33 %.
- With line S held, the total is 50.2 dB and the VBP line alone accounts for it (share 1.006). Its error is a common-mode current of M3 and M4, set by the output resistance of MF1. The class AB loop takes this path from 50.1 to 102.1 dB. doc/sizing.md ("Bias feeds") predicts 41.9 dB without the loop and 105 dB with it for this feed.
- The bench's IBIAS is an ideal current source, so a ripple at its top reaches nothing (the response is exactly zero). The output resistance of the readout's real bias generator is not in any bench.

### The selector's response to a common mode of X and Y

Deck split also drives 1 A into X and 1 A into Y together, with VDD quiet. Deck f1 measures the class AB loop gain at rest with Middlebrook's probe between SO and SI.

| Figure | Line S free | Line S held |
|---|---|---|
| common-mode current into X and Y to OUT, 100 kHz | 28.25 dB Ohm (-81.1 deg) | 82.75 dB Ohm (-177.2 deg) |
| common-mode current into X and Y to OUT, 1 MHz | 54.39 dB Ohm (-51.7 deg) | 82.60 dB Ohm (+177.2 deg) |
| class AB loop gain, 100 kHz | 58.79 dB | |
| class AB loop crossover and phase margin at rest | 10.58 MHz, 67.43 deg | |

The selector lowers a common-mode disturbance of X and Y by 54.5 dB at 100 kHz and by 28.2 dB at 1 MHz. The loop gain of 58.79 dB at 100 kHz is 4.2 dB under the 63.0 dB that the sizing's estimate gives (doc/sizing.md, step 6).

## Model against the bench

The model figure is `gorvik::model::full $design $corner rest follower` from input VDD to OUT at 100 kHz, with the design built by `gorvik::size::design` as `gorvik predict` builds it. The bench figure is vdd_100k_db from the signoff run above.

| Corner | Model (dB) | Bench (dB) | Model less bench (dB) |
|---|---|---|---|
| tt_27 | 81.40 | 80.41 | +0.99 |
| tt_m20 | 82.59 | 81.20 | +1.39 |
| tt_85 | 80.06 | 79.43 | +0.63 |
| ss_m20 | 82.85 | 80.01 | +2.84 |
| ss_85 | 80.29 | 78.37 | +1.92 |
| ff_m20 | 82.29 | 82.23 | +0.06 |
| ff_85 | 79.80 | 80.38 | -0.58 |
| sf_m20 | 82.57 | 79.81 | +2.76 |
| sf_85 | 80.06 | 78.54 | +1.52 |
| fs_m20 | 82.62 | 81.83 | +0.79 |
| fs_85 | 80.07 | 79.86 | +0.21 |

The model is optimistic at ten corners of eleven. Every difference is within the 3 dB that the prediction check allows, but that check runs at tt_27 only, and ss_m20 (+2.84 dB) and sf_m20 (+2.76 dB) come close to it. At 1 MHz the model is optimistic at every corner, by +1.72 dB (ff_m20) to +4.83 dB (ss_m20), and by +3.21 dB at tt_27 (61.11 against 57.90 dB). The bench gives 55.49 to 60.10 dB at 1 MHz over the corners.

## CC1 on F1 or on SX

Deck sx is deck f1 with both CC1 units moved from G to F1 onto G to SX in an edited copy of the netlist. Nothing else changed, so CC1 = CC2 = 2 mim units.

| Figure at tt_27 | CC1 on F1 (as built) | CC1 on SX |
|---|---|---|
| PSRR from VDD, 100 kHz, schematic | 80.41 dB | 49.68 dB |
| PSRR from VDD, 1 MHz, schematic | 57.90 dB | 29.58 dB |
| PSRR from VDD, 100 kHz, model | 81.40 dB | 49.48 dB |
| PSRR from VDD, 1 MHz, model | 61.11 dB | 29.39 dB |
| main loop crossover of the opened follower | 18.63 MHz | 17.92 MHz |
| main loop phase margin of the opened follower (one crossing each) | 72.03 deg | 65.96 deg |
| class AB loop gain, 100 kHz | 58.79 dB | 58.77 dB |
| class AB loop at rest, crossover and phase margin | 10.58 MHz, 67.43 deg | 9.94 MHz, 58.47 deg |

The plan's estimate for CC1 on SX is (CC2/CC1) GBW/f. With CC1 = CC2 and F1's crossover of 18.63 MHz it gives 45.41 dB at 100 kHz and 25.41 dB at 1 MHz, 4.3 and 4.2 dB under the schematic. The 46 dB of the plan was for CC1 = CC2/2 at a GBW of 10 MHz, which is not this block's ratio. On SX the total is within 0.2 dB of the out path of the split (49.81 dB), because G is then held against a node referred to VSS and nothing cancels MP's VSG ripple. SX would meet the specification's limit of 45 dB at tt_27 but not the goal of 60 dB in spec/busdrv.tcl, and it costs 6.1 degrees of main loop margin and 9.0 degrees of class AB margin at rest. The choice of F1 holds.

## What the design does about the worst path

The worst paths are the output pair's rail and the folding sources' rail, each 49.8 dB alone at 100 kHz. The design does not attenuate them. It makes them cancel by returning CC1 to F1, which follows the same rail as MP's source, so G follows VDD above the dominant pole. The cancellation holds only as far as VDDO and VDD carry the same ripple. A ripple of VDDO against VDD is the out row above, 49.8 dB at 100 kHz and 29.7 dB at 1 MHz. VDDO is joined to VDD at the level above, and every bench joins the two through a 0 V source, so no bench measures a difference between them. The VBP line, the worst path with the class AB loop held, is left to the loop's 58.8 dB at 100 kHz, as doc/sizing.md chose for the feeds. The selector's rail, the largest share that remains, gets no treatment of its own. Its response alone is 7.3 dB under the total.

## Not covered

- The path split, the common-mode drive and the SX copy ran at tt_27 only, at rest, on the schematic. No other corner, output level, mismatch sample or extracted netlist was run.
- The VSS path was not studied. The bench gives 47.70 to 51.83 dB from VSS at 100 kHz over the corners, with no limit.
- A bias reference with a finite output resistance in place of the ideal IBIAS source was not run.
- CC1's value was not changed on SX, and the class AB loop on SX was not run at full sink, full source or the classab bench's output levels.
- No figure of this note changes the design.
