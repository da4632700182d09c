# Attempts

Each time a check of busdrv finds a device out of saturation or a figure off its prediction, the cause is mended in the sizing or the bench, never in a limit. This file records each attempt with the figure it gave and the run that made it. A row that analysis and three recorded attempts show out of reach is named here with its best figure.

## IQ off its prediction (review case S-4)

The operating-point check (`gorvik opcheck`, doc/sizing.md) holds MN's current at rest to the sizing's IQ at every corner.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | IQ predicted to first order, sense x diode x unit current = 8 x 4 x 1 uA | 32.0 uA predicted, 34.67 to 38.05 uA in ngspice (+8 to +19 %). With the check's first limit of 10 % it failed at tt_27 and at the five -20 C corners. | `bin/gorvik opcheck` on commit 28c51aa's sizing |
| 2 | IQ from gorvik::size::quiescent (lib/gorvik/quiescent.tcl): MS against M9 along their shared gate from VDS9 to VGS, the selector's diodes and stacks at their own VDS, MN against MSN at their VDS, each from the ACM table (studies/iq/README.md) | 34.70 to 38.09 uA predicted, within 0.35 % of ngspice at all eleven corners; the check's limit was then tightened to 5 % | `bin/gorvik opcheck` on commit 69786d4 and again on this commit's files (the table in doc/sizing.md) |

The second attempt changed no transistor. The output stage's currents now enter the class AB estimate at the predicted IQ (36.3 uA at tt_27 against 32), so the network's candidate search drew CS = 104 mim units and RS with L = 1.105 um, where the first-order sizing had drawn 115 units and 1.095 um. The least margin by the estimate is 55.3 degrees (ff_m20, full source) against 56.2 before. The supply budget rose with IQ from 94.0 to 100.5 uA at tt_27, and the three-sigma estimate to 117.7 uA, over the goal of 110 uA and under the limit of 120 uA (doc/sizing.md, "Current budget"). The unit choice of step 1 was left at 5 and 4 units; the note in doc/sizing.md ("Not yet done") gives the reason.

No held device left saturation at any corner or state in either attempt.

## The op bench on mismatch samples

This is a bench fault, not a sizing one, and it is recorded here because it voided rows of the first signoff runs.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | benches/op.sp as first written, a plain `op` | ngspice's direct Newton iteration fails on every sample, and gmin stepping takes over. On some samples its first steps drive the xhigh_po resistor's behavioural body out of range ("Error: 2.01315e+238, 2 out of range for ^" in line b.xdut.xrs.x0.brbody), and signoff voids the run on that line. With commit a74749a's schematic, sample 4 at ss_m20 does so. With commit b958102's schematic none of the 80 sample decks of the two rows prints it, but all 80 need gmin stepping and sample 15 at ff_85 falls from dynamic to true gmin stepping. | sample decks of `make signoff` on commit b958102 run again outside signoff with `gminsteps=0` taken out, under signoff's own start-up file (SPICE_USERINIT_DIR), one ngspice process a deck; scratch runs in /tmp, not kept |
| 2 | `.nodeset v(out)=0.9` in the bench | sample 15 at ff_85 prints the same error (commit b958102's schematic), and a `.ci/run` on a clean clone of commit 69786d4 stopped there with SIGNOFF ERROR (exit 2) | the same scratch runs with the nodeset; `.ci/run` |
| 3 | The nodeset removed, and `options = "gminsteps=0"` in the [spice] table of signoff/busdrv.toml, so that ngspice goes from the direct iteration straight to source stepping and never takes the path that errs | all 40 samples at ss_m20 and at ff_85 run: iq_mismatch/schematic 91.86 to 114.23 uA, iq_least_mismatch/schematic 29.54 to 39.70 uA. Sample 4 at ss_m20 with commit a74749a's schematic also runs (94.43 uA, against 94.43 uA from true gmin stepping after the error). | `make signoff` on commit b958102, SIGNOFF OPEN; the scratch run above |

Every operating point of the schematic still needs a fallback after the direct iteration. Source stepping finds the same state as gmin stepping where both finish (the nominal corners' iq/schematic figures did not move, and sample 4 above agrees to 0.1 nA), but the bench depends on it. The same sample decks run without signoff's start-up file, which sets ngbehavior=hsa, draw other mismatch samples (sample 17 at ss_m20 gave 97.23 uA against signoff's 92.41 uA), so a sample deck is only rerun under that file.

The fourth change came with the classab bench, which starts 34 operating points at each corner. `noopiter` joined `gminsteps=0` in the [spice] options, so ngspice goes to source stepping without first spending its direct iterations. Five operating points of the classab deck at tt_27 took 9.15 s before and 4.99 s after, and every figure of a whole `signoff run --only spec` came out the same to the last printed digit (doc/schematic.md, "Runs").

## Class AB loop and settling on the schematic (design review S-1 to S-3, E-8)

The classab and settle benches showed the class AB loop without margin near the top of the output range at every corner, the rising 1 V edge ringing there, and the main loop with 4.4 to 5.5 dB of gain margin. doc/classab.md gives the path of the peak and the change, and studies/classab/README.md every trial.

| Row | Figure before this work | Run |
|---|---|---|
| classab_pm (at least 55 degrees) | -36.7 degrees at ss_m20 at 1.55 V, -16.2 at tt_27, 15.8 best at ff_85 | `signoff run signoff/busdrv.toml --only spec -j 2` on commit fe8addb's files |
| classab_gm (at least 6 dB) | -3.12 dB at ss_m20 at 1.55 V, 1.29 dB best at ff_85 | the same run |
| settle (at most 500 ns) | the rising edge never settles at tt_27 and every -20 C corner, 1942 ns at ss_85 | the same run |
| loop_gm (at least 6 dB) | 4.41 dB at ff_m20, 5.52 dB best at sf_85 | .ci/run on a clean clone of 4fd4924 |
| loop_gm_mismatch (40 samples at ff_m20) | 3.18 dB (sample 6), every sample under 6 dB | make test on commit 271205d |

The trials in the first table ran through studies/classab/study.tcl on the schematic of commit 271205d, each change written into a copy of cells/busdrv.spice, at the corners named (the trials files beside the study). The sized designs ran through `signoff run signoff/busdrv.toml --only spec -j 7` on the files of this change (attempt 4 in the working tree before commit 24029b0, attempt 5 on commit 24029b0).

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | Both sense gates fed through 10 kOhm with one mim unit to VSS, RS 1210 Ohm, CS 312 units, as the review's last trial | class AB 59.8 degrees and 7.3 dB at tt_27, 60.0 and 6.4 at tt_m20, flat over the levels; main loop 42.4 to 58.1 degrees over the corners, so pm fails | design1.trials, design2.trials |
| 2 | Attempt 1 with CC2 at 3 units | main loop 63.7 to 73.1 degrees and 8.7 to 11.4 dB, GBW 10.0 MHz at ss_85; class AB 50.0 degrees at ff_85 and 5.0 dB at the -20 C corners; falling edge 494 to 497 ns at ss_85 and ff_85 | design2.trials, design3.trials |
| 3 | Filter 20 kOhm, CS 416 units, CC2 3 units, tail 9 units | class AB 53.7 degrees at ff_85 and 56.2 to 58.7 elsewhere, 6.2 dB least; main loop 62.2 degrees least; falling edge 519 ns at ss_85 | design5.trials |
| 4 | Attempt 3 through `gorvik size`: tail 10 units from the GBW goal of 10.5 MHz, branches at 14 units (folding ratio 2.6) | classab_pm 54.75 degrees at ff_85, classab_gm 6.06 dB at ff_m20, settle 486.7 ns at ss_85, pm 60.32 at ff_85; pm_mismatch 55.32 degrees, settle_mismatch met at its old corner sf_m20 | `signoff run --only spec` on that sizing in the working tree before commit 24029b0 (its results not kept) |
| 5 | Attempt 4 with CS at 468 units (97.2 pF), the committed design | every binding row at every corner; classab 56.59 degrees at ss_m20 and 6.08 dB at ff_m20, settle 489.7 ns at ss_85; settle_mismatch at ss_85 misses (557.9 ns most, 18 of 40 samples over 500 ns), and the new rows classab_pm_mismatch (52.59 degrees at ss_m20, 6 samples under) and classab_gm_mismatch (4.58 dB at ff_m20, 16 samples under) miss | signoff run on commit 24029b0's files (doc/classab.md) |

Further attempts on the rows that still miss, each on the committed design (design9.trials to design11.trials), at the corners named and on the worst samples of attempt 5, which study.tcl draws as signoff does (sample 16 at ss_85 gave 557.893 ns in both):

| Attempt | Change | settle at ss_85: nominal, and the four worst samples (ns) | Class AB, nominal | Main loop, nominal |
|---|---|---|---|---|
| 6 | CC1 as one plate of 13.2 um (1.75 units) | 438; 477 to 504 | 54.3 degrees at ss_m20, 5.5 dB at ff_m20 | 58.9 degrees at ff_85 |
| 7 | CC1 as one plate of 12.25 um (1.5 units), filter 25 kOhm | 401; 427 to 444 | 49.6 degrees at ss_m20, 5.4 dB at ff_m20 | 59.5 degrees at ff_85 |
| 8 | CS at 520 units with CC1 at 1.75 units | 432; 471 to 502 | 54.7 degrees at ss_m20, 5.5 dB at ff_m20 | 58.9 degrees at ff_85 |
| 9 | RS 1100 Ohm | 510; 551 to 569 | 54.2 degrees at ff_85 | 60.1 degrees at ff_85 |

| Attempt | Change | Class AB on the worst samples of attempt 5 (ss_m20 samples 30 and 2, ff_m20 samples 2 and 26) | Class AB, nominal |
|---|---|---|---|
| 10 | RS 1000 Ohm, CS 600 units (125 pF) | 60.2 to 61.7 degrees, 7.2 to 8.5 dB | 56.2 degrees at ff_85 |
| 11 | RS 1100 Ohm, CS 560 units (116 pF) | 57.8 to 61.2 degrees, 6.8 to 7.6 dB | 57.7 degrees at ff_85 |

The settle bench was not run on attempts 10 and 11. With the same RS, attempt 9 took the nominal falling edge at ss_85 over 500 ns, and a larger CS lengthens it further, so neither is a design while the falling edge stands as it does.

The analysis behind these rows:

- The falling edge ends with the class AB loop's recovery. During the edge MP falls to about 1 uA and line S swings down. After the slew both output devices overshoot together (56 and 108 uA at ss_85) and the output follows IQ back at a time constant near RS CS. A smaller CC1 shortens the edge but takes the class AB loop's margin at -20 C, where CC1's Miller capacitance at X is part of the loop's dominant pole. A larger CS lengthens the tail.
- The class AB loop's margin is bounded at 85 C, where its crossover lies nearest the network's zero, and its gain margin at -20 C, where the crossover lies nearest the filter's and the selector's poles. The span between them grows with CS at a fixed attenuation (RS down, CS up), which attempts 10 and 11 show on samples, at 1.2 to 1.3 times the capacitor that already takes more than twice the area goal. A compensation that reaches the same span without that capacitor is the next step, and the full model is the tool to size it from (doc/classab.md).

Rows settle_mismatch, classab_pm_mismatch and classab_gm_mismatch stand in signoff/pending with these figures by their exact items.

## The main loop's gain margin (design review E-8)

The rows loop_gm and loop_gm_mismatch were met by attempt 5 above, the sense filter with CC2 at three units, with no attempt of their own: 9.10 dB least at ff_m20 over the eleven corners and 8.16 dB least on the 40 samples there (signoff run on commit 24029b0's files). This change made no change to the circuit. The model's side of E-8 is in studies/mainloop/README.md:

| Model | Main loop's gain margin at tt_27, from INN | Run |
|---|---|---|
| reciprocal capacitances (the earlier form) | 15.74 dB | studies/mainloop/study.tcl on commit 526ed2a's model |
| the ACM's whole charge matrix | 12.17 dB | `gorvik predict` on commit b2a7ea4 |
| the kit's charge matrix from the table's charge step | 9.97 dB | `gorvik predict` on the files of the change that adds the charge step |
| loop bench | 10.08 dB | signoff run on commit 24029b0's files, and the Middlebrook copy of `gorvik predict` |

At the four crossings of the passives' range the loop bench reads 8.69 dB least (ss devices with low passives at -20 C, studies/crossings on commit b2a7ea4's files).
