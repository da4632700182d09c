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

## Class AB loop and settling on the schematic (design review S-1 to S-3)

The classab and settle benches show the class AB loop without margin near the top of the output range at every corner, and the rising 1 V edge, which ends at 1.4 V, ringing there. doc/schematic.md gives every corner.

| Row | Figure on the schematic | Best corner | Run |
|---|---|---|---|
| classab_pm (at least 55 degrees) | -36.7 degrees at ss_m20 at 1.55 V, -16.2 at tt_27 | 15.8 degrees at ff_85 | `signoff run signoff/busdrv.toml --only spec -j 2` on commit fe8addb's files |
| classab_gm (at least 6 dB) | -3.12 dB at ss_m20 at 1.55 V, -1.37 at tt_27 | 1.29 dB at ff_85 | the same run |
| settle (at most 500 ns) | the rising edge never settles at tt_27 and every -20 C corner, 1942 ns at ss_85 | 359.6 ns at ff_85 | the same run |
| loop_gm (at least 6 dB) | 4.41 dB at ff_m20 | 5.52 dB at sf_85 | .ci/run on a clean clone of 4fd4924 |
| loop_gm_mismatch (at least 6 dB, 40 samples at ff_m20) | 3.18 dB (sample 6), every sample under 6 dB | 5.59 dB | make test on the commit that adds the row |

No design attempt on these rows is recorded yet. The rows stand in signoff/pending with these figures by their exact items (`busdrv:spec:classab_pm`, `classab_pm/schematic`, `classab_gm`, `classab_gm/schematic`, `settle`, `settle/schematic`, `settle_mismatch`, `settle_mismatch/schematic`, and `loop_gm`, `loop_gm/schematic`, `loop_gm_mismatch`, `loop_gm_mismatch/schematic` for the main loop's gain margin, design review E-8). studies/slew shows that with line S held at its operating point the rising edge settles in 157 ns, so the ringing belongs to the class AB loop.
