# busdrv on the schematic

The benches of benches/ (benches/README.md) run on the sized schematic, cells/busdrv.spice, at all eleven corners of the specification, and the binding rows run again on 40 fixed-seed mismatch samples at the corner where each is least met. signoff holds the schematic to every row until the layout exists. Gain, GBW, phase margin, supply current and supply rejection from VDD meet their limits at every corner and on every sample. Settling and the class AB loop do not.

## Runs

Every figure below comes from `signoff run signoff/busdrv.toml --only spec -j 2` on the schematic, benches and lib/gorvik/figures.tcl of commit fe8addb, read from the runs' logs in build/signoff. That run took 1126 s on two cores. The classab rows were binding in it, were stretch rows for a while after, and are binding project rows again, none of which changes a figure. The first full run of the new benches, before `noopiter` joined the [spice] options, gave the same figures to the last printed digit.

| Bench | Runs | Wall time a run |
|---|---|---|
| op | 11 corners and 80 samples | 1.1 s |
| loop | 11 corners and 120 samples | 1.7 s |
| psrr | 11 corners and 40 samples | 1.6 s |
| settle | 11 corners and 40 samples | 26 s |
| classab | 11 corners | 39 s (34 operating points and 68 AC analyses) |

## Binding rows at the eleven corners

| Corner | Gain (dB) | GBW (MHz) | PM (deg) | Gain margin (dB) | IQ (uA) | PSRR VDD 100 kHz (dB) | PSRR VDD 1 MHz (dB) | PSRR VSS 100 kHz (dB) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 89.63 | 18.03 | 68.34 | 4.84 | 100.1 | 80.41 | 57.90 | 49.83 |
| tt_m20 | 90.68 | 19.76 | 67.69 | 4.46 | 102.4 | 81.20 | 58.91 | 50.66 |
| tt_85 | 87.46 | 16.20 | 68.61 | 5.42 | 98.08 | 79.43 | 56.70 | 48.82 |
| ss_m20 | 90.90 | 17.15 | 69.83 | 4.43 | 102.5 | 80.01 | 57.61 | 49.55 |
| ss_85 | 87.85 | 13.88 | 71.84 | 5.40 | 98.32 | 78.37 | 55.49 | 47.70 |
| ff_m20 | 90.44 | 23.54 | 63.84 | 4.41 | 102.2 | 82.23 | 60.10 | 51.83 |
| ff_85 | 87.03 | 19.48 | 62.43 | 5.35 | 97.84 | 80.38 | 57.85 | 50.00 |
| sf_m20 | 90.59 | 19.83 | 68.08 | 4.43 | 102.3 | 79.81 | 57.80 | 50.75 |
| sf_85 | 86.99 | 16.31 | 68.61 | 5.52 | 98.08 | 78.54 | 56.11 | 48.89 |
| fs_m20 | 90.76 | 19.68 | 67.22 | 4.49 | 102.4 | 81.83 | 59.35 | 50.60 |
| fs_85 | 87.81 | 16.07 | 68.49 | 5.39 | 98.10 | 79.86 | 56.92 | 48.76 |
| limit | 80 | 10 | 55 | none | 120 | 45 | none | none |

The main loop crosses 0 dB once at every corner. Its gain margin is only 4.4 to 5.5 dB. At tt_27 the loop gain flattens at about -2 dB from 25 to 40 MHz, and the phase falls from -122 to -199 degrees between 30 and 60 MHz, near the 38 MHz at which the rising settle edge rings. The full model gives 9.55 dB of gain margin at tt_27. The cause of the difference was not studied. Since 4fd4924 the binding project rows loop_gm and loop_gm_mismatch hold the main loop's gain margin to 6 dB; they stand pending, and design review E-8 carries them.

## Mismatch rows

Each row's corner is the one where the eleven corners meet it least, and the reason stands in the row.

| Row | Corner | Least or greatest of 40 samples | Limit |
|---|---|---|---|
| gain_mismatch | sf_85 | 85.05 dB (sample 25), 85.05 to 88.19 | at least 80 |
| gbw_mismatch | ss_85 | 12.55 MHz (sample 30), 12.55 to 15.19 | at least 10 |
| pm_mismatch | ff_85 | 58.03 degrees (sample 12), 58.03 to 66.50 | at least 55 |
| iq_mismatch | ss_m20 | 114.2 uA (sample 39), 91.9 to 114.2 | at most 120 |
| iq_least_mismatch | ff_85 | 29.54 uA (sample 25), 29.5 to 39.7 | at least 17.5 |
| psrr_vdd_100k_mismatch | ss_85 | 76.95 dB (sample 39), 76.95 to 79.17 | at least 45 |
| settle_mismatch | sf_m20 | 39 of 40 samples never settle on the rising edge, one settles in 441.8 ns | at most 500 ns |

The phase margin on samples comes within 3 degrees of its limit (58.03 degrees). It is the next row to watch once the class AB loop is changed.

## Class AB loop

| Corner | PM at rest (deg) | Least PM (deg) | at (V) | Least gain margin (dB) | at (V) | Least crossover (MHz) |
|---|---|---|---|---|---|---|
| tt_27 | 67.42 | -16.17 | 1.55 | -1.37 | 1.55 | 9.38 |
| tt_m20 | 69.46 | -25.28 | 1.55 | -2.25 | 1.55 | 11.22 |
| tt_85 | 63.60 | 2.59 | 1.55 | 0.20 | 1.55 | 7.67 |
| ss_m20 | 74.60 | -36.65 | 1.55 | -3.12 | 1.55 | 11.03 |
| ss_85 | 69.49 | -10.69 | 1.55 | -0.79 | 1.55 | 7.39 |
| ff_m20 | 63.28 | -13.39 | 1.55 | -1.27 | 1.55 | 11.49 |
| ff_85 | 56.63 | 15.82 | 1.55 | 1.29 | 1.55 | 8.03 |
| sf_m20 | 70.00 | -25.85 | 1.55 | -2.28 | 1.55 | 11.19 |
| sf_85 | 63.91 | 5.58 | 1.55 | 0.42 | 1.55 | 7.63 |
| fs_m20 | 68.93 | -24.44 | 1.55 | -2.22 | 1.55 | 11.25 |
| fs_85 | 63.28 | 1.01 | 1.55 | 0.08 | 1.55 | 7.70 |

The loop holds 66 to 81 degrees from 0.15 to 1.15 V at tt_27 and then falls to 32.4, 5.8, -9.0 and -16.2 degrees at 1.25, 1.35, 1.45 and 1.55 V, with 17.2 degrees at 1.65 V. The least margin lies at 1.55 V at every corner, inside the output range. The crossover there moves up to 29 to 49 MHz. A negative margin with a loop gain over 1 where the phase reaches -180 degrees means that the loop oscillates while the output sits there. This is design review S-1. The class AB loop is not yet designed for the top of the output range, and rows classab_pm and classab_gm stay open.

## Settling

| Corner | Rise (ns) | Fall (ns) | Slew rise (V/us) | Slew fall (V/us) | Least MN on the rise (uA) | Least MP on the fall (uA) | Peak supply (uA) | Overshoot of 10 mV (%) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | never (8.8 mV at 2 us) | 223.7 | 15.37 | 14.86 | 0.02 | -0.19 | 343 | 21.9 |
| tt_m20 | never (3.1 mV) | 202.9 | 16.42 | 15.44 | -0.42 | -0.11 | 369 | 24.9 |
| tt_85 | 469.9 | 247.0 | 14.39 | 14.19 | 1.38 | 1.01 | 296 | 17.6 |
| ss_m20 | never (21.3 mV) | 245.4 | 13.20 | 13.80 | -0.97 | 1.89 | 340 | 25.2 |
| ss_85 | 1942 | 287.0 | 13.40 | 12.69 | 0.51 | 1.39 | 298 | 18.1 |
| ff_m20 | never (1.9 mV) | 173.5 | 17.31 | 17.39 | -0.42 | -0.83 | 377 | 26.2 |
| ff_85 | 359.6 | 275.9 | 15.98 | 15.98 | 0.10 | 0.76 | 322 | 24.2 |
| sf_m20 | never (24.2 mV) | 212.1 | 16.61 | 15.53 | -0.57 | -0.98 | 369 | 25.2 |
| sf_85 | 452.0 | 248.0 | 14.51 | 14.26 | 1.94 | 1.27 | 300 | 17.3 |
| fs_m20 | never (18.2 mV) | 204.8 | 16.27 | 15.30 | -0.24 | -0.26 | 361 | 24.3 |
| fs_85 | 453.7 | 246.2 | 14.29 | 14.11 | 1.05 | 0.89 | 293 | 18.0 |

"Never" gives how far the output still was from its final level when the falling edge started, 2 us after the rising one. The rising edge ends at 1.4 V, inside the range where the class AB loop has no margin, and the output rings there at about 38 MHz. The falling edge ends at 0.4 V, where the loop holds about 80 degrees, and settles in 174 to 287 ns at every corner. The output device that the edge turns off carries almost nothing. At some corners its current reads slightly negative (MN -0.97 uA on the rise at ss_m20), a current that flows back out of VSSO while MN is off, whose cause was not studied. This is design review S-2 and S-3. The settle row and its mismatch row stay open.

The rising edge's figure is sensitive to the time step while the ring decays slowly through the band. At tt_85 it reads 522.6, 470.4, 498.6 and 511.5 ns at a largest step of 5, 2, 1 and 0.5 ns (the settle deck run again outside signoff with reltol 1e-4 and each step, not kept). The falling edge reads 246.8 to 247.0 ns at every step. The bench keeps 2 ns, and a ringing edge's figure carries about 40 ns of that spread.

## Against the model and a hand calculation

tests/schematic.test runs the loop and settle benches at tt_27 as signoff makes their decks, outside signoff.

| Figure | Bench | Reference | Difference | Limit |
|---|---|---|---|---|
| loop gain at 1 Hz | 89.63 dB | full model 88.61 dB | +1.02 dB | 3 dB |
| unity-gain frequency | 18.03 MHz | full model 17.07 MHz | +5.6 % | 30 % |
| phase margin | 68.34 deg | full model 69.28 deg | -0.94 degrees | 10 degrees |
| gain margin | 4.84 dB | full model 9.55 dB | -4.71 dB | none |
| rising slew rate | 15.37 V/us | (I0/2)/CC2 = 9.63 V/us | +59.5 % | 30 %, a listed miss |
| falling slew rate | 14.86 V/us | (I0/2)/CC2 = 9.63 V/us | +54.2 % | 30 %, a listed miss |
| rising slew rate | 15.37 V/us | CC2's current over CC2 in the same run | within 10 % | 10 % |

The loop bench's probe sits in the feedback path, so its loop gain includes INN's loading of OUT and the input device's gate capacitance. gorvik predict opens the follower at INN through 1 MH and 1 F instead, and reads 72.0 degrees and 18.6 MHz where the loop bench reads 68.3 degrees and 18.0 MHz.

The slew rate misses its hand figure because the class AB control takes part in slewing (studies/slew/README.md). While the output rises, MN's current falls toward zero, the selector lifts line S by up to 24 mV and M10 carries 3.05 uA more, so CC2 gets 6.37 uA where (I0/2) is 4 uA. With line S held at its operating point by a source, the same edge slews at 10.63 V/us, 10.4 % over the hand figure, and settles in 157 ns on both edges, with no ringing. That second run also shows that the ringing of the rising edge belongs to the class AB loop.

## Supply rejection

doc/psrr.md splits PSRR from VDD at 100 kHz into its paths and holds the model to the bench at every corner.
