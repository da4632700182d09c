# busdrv on the schematic

The benches of benches/ (benches/README.md) run on the sized schematic, cells/busdrv.spice, at all eleven corners of the specification, and the binding rows run again on 40 fixed-seed mismatch samples at the corner where each is least met. signoff holds the schematic to every row until the layout exists. Every binding row holds at the eleven corners, the class AB loop and settling included. On the samples three rows miss (classab_pm_mismatch, classab_gm_mismatch and settle_mismatch), and every other row holds. The schematic carries the sense filter at the gates of MSN and MSI, CC2 at three units, the tail at 10 units, RS at 1.21 kOhm and CS at 97.2 pF. doc/classab.md gives that change and the reasons for it.

## Runs

Every figure below comes from `signoff run signoff/busdrv.toml --only spec -j 7` on the files of commit 24029b0. We read them from the run's folder, build/signoff/busdrv, in spec/table.md and spec/values.csv, in each bench run's post.log (classab, loop and settle) or run.log (op and psrr), and in report.json. That run's verdict is FAIL, because its pending list did not yet name the two class AB rows on samples. `make test` on the same files ends SIGNOFF OPEN, with every unmet item in signoff/pending.

report.json gives 479 s for the whole spec check with seven jobs. The logs carry no timestamps, so we give no wall time for a single run.

| Bench | Runs |
|---|---|
| op | 11 corners and 80 samples (ss_m20 and ff_85) |
| loop | 11 corners and 160 samples (sf_85, ss_85, ff_85 and ff_m20) |
| psrr | 11 corners and 40 samples (ss_85) |
| settle | 11 corners and 40 samples (ss_85) |
| classab | 11 corners and 80 samples (ss_m20 and ff_m20) |

## Binding rows at the eleven corners

| Corner | Gain (dB) | GBW (MHz) | PM (deg) | Gain margin (dB) | IQ (uA) | PSRR VDD 100 kHz (dB) | PSRR VDD 1 MHz (dB) | PSRR VSS 100 kHz (dB) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 91.16 | 15.50 | 69.68 | 10.08 | 102.1 | 79.71 | 57.78 | 47.97 |
| tt_m20 | 92.21 | 16.84 | 70.77 | 9.73 | 104.4 | 80.47 | 58.75 | 48.79 |
| tt_85 | 89.02 | 14.03 | 68.14 | 10.45 | 100.1 | 78.73 | 56.59 | 46.99 |
| ss_m20 | 92.42 | 14.08 | 74.33 | 9.90 | 104.5 | 79.38 | 57.73 | 47.66 |
| ss_85 | 89.40 | 11.84 | 73.42 | 10.92 | 100.3 | 77.73 | 55.76 | 45.86 |
| ff_m20 | 91.97 | 20.44 | 64.06 | 9.10 | 104.2 | 81.43 | 59.72 | 49.98 |
| ff_85 | 88.59 | 16.66 | 60.29 | 9.47 | 99.86 | 79.63 | 57.46 | 48.18 |
| sf_m20 | 92.12 | 16.94 | 71.02 | 9.81 | 104.3 | 79.36 | 57.75 | 48.86 |
| sf_85 | 88.55 | 14.13 | 68.01 | 10.55 | 100.1 | 78.02 | 56.08 | 47.05 |
| fs_m20 | 92.28 | 16.73 | 70.43 | 9.67 | 104.4 | 80.97 | 59.13 | 48.73 |
| fs_85 | 89.36 | 13.92 | 68.16 | 10.38 | 100.1 | 79.07 | 56.77 | 46.93 |
| limit | 80 | 10 | 55 | 6 | 120 | 45 | none | none |

The main loop crosses 0 dB once at every corner and on every sample. The binding rows loop_gm and loop_gm_mismatch hold its gain margin to 6 dB, and both hold on the schematic. Design review E-8 credits the lift of this margin to the sense filter, which keeps the main loop's swing at X and Y out of the selector. The least phase margin is at ff_85, as before the change. The gain margins above are the loop bench's of signoff's run on commit 24029b0's files. `gorvik predict` reads 10.077 dB at tt_27 from its own Middlebrook copy of the loop bench, and the full model 9.97 dB (doc/model.md). At the four crossings of the passives' range the loop bench reads 8.69 to 11.30 dB, and the class AB loop's gain margin falls to 5.996 dB at ss devices with low passives at -20 C, which no row of the specification covers (studies/crossings/README.md).

## Mismatch rows

Each row's corner is the one where the eleven corners meet it least, and the reason stands in the row.

| Row | Corner | Least or greatest of 40 samples | Limit |
|---|---|---|---|
| gain_mismatch | sf_85 | 87.55 dB (sample 21), 87.55 to 89.38 | at least 80 |
| gbw_mismatch | ss_85 | 11.04 MHz (sample 30), 11.04 to 12.60 | at least 10 |
| pm_mismatch | ff_85 | 56.18 degrees (sample 14), 56.18 to 63.96 | at least 55 |
| loop_gm_mismatch | ff_m20 | 8.16 dB (sample 16), 8.16 to 9.74 | at least 6 |
| classab_pm_mismatch | ss_m20 | 52.59 degrees (sample 30), 52.59 to 58.60, 6 samples under the limit | at least 55 |
| classab_gm_mismatch | ff_m20 | 4.58 dB (sample 2), 4.58 to 7.21, 16 samples under the limit | at least 6 |
| iq_mismatch | ss_m20 | 118.2 uA (sample 39), 96.2 to 118.2 | at most 120 |
| iq_least_mismatch | ff_85 | 31.21 uA (sample 6), 31.2 to 40.4 | at least 17.5 |
| psrr_vdd_100k_mismatch | ss_85 | 76.57 dB (sample 39), 76.57 to 78.55 | at least 45 |
| settle_mismatch | ss_85 | 557.9 ns (sample 16), 436.9 to 557.9, 18 samples over the limit | at most 500 |

The class AB rows on samples are new with the change. The selector's mismatch spreads the output devices' current at rest, and the class AB loop's gain moves with it (doc/classab.md). settle_mismatch now sits at ss_85, where the falling edge is the slowest. All three rows stand pending, and doc/attempts.md records what was tried on them. The main loop's phase margin at ff_85 and the supply current at ss_m20 hold with little to spare.

## Class AB loop

| Corner | PM at rest (deg) | Least PM (deg) | at (V) | Least gain margin (dB) | at (V) | Least crossover (MHz) |
|---|---|---|---|---|---|---|
| tt_27 | 64.14 | 59.46 | 1.65 | 6.81 | 1.55 | 4.93 |
| tt_m20 | 64.05 | 58.44 | 1.65 | 6.19 | 1.55 | 5.99 |
| tt_85 | 62.87 | 59.92 | 1.65 | 7.82 | 1.55 | 3.93 |
| ss_m20 | 64.22 | 56.59 | 1.65 | 6.48 | 1.55 | 5.84 |
| ss_85 | 64.96 | 59.65 | 1.65 | 7.91 | 1.55 | 3.84 |
| ff_m20 | 62.70 | 59.64 | 1.65 | 6.08 | 1.55 | 6.08 |
| ff_85 | 59.18 | 56.98 | 0.85 | 7.90 | 1.55 | 4.01 |
| sf_m20 | 64.22 | 59.02 | 1.65 | 6.27 | 1.55 | 5.97 |
| sf_85 | 62.98 | 60.44 | 1.65 | 7.96 | 1.55 | 3.90 |
| fs_m20 | 63.89 | 57.87 | 1.65 | 6.13 | 1.55 | 6.02 |
| fs_85 | 62.79 | 59.45 | 1.65 | 7.71 | 1.55 | 3.95 |

The loop crosses 0 dB once in every state at every corner. At tt_27 it holds 62.1 to 64.4 degrees from rest to 1.55 V and falls to 59.5 degrees at 1.65 V. The least phase margin lies at the top of the range at ten corners and near the common mode at ff_85, and the least gain margin lies at 1.55 V at every corner. The loop crosses well under the main loop's GBW at every corner. Rows classab_pm and classab_gm hold, with little to spare at ss_m20 and ff_m20. The loop no longer loses its margin while the output sources near the top of the range (design review S-1), and doc/classab.md gives the path of that failure and the change that removed it.

## Settling

| Corner | Rise (ns) | Fall (ns) | Slew rise (V/us) | Slew fall (V/us) | Least MN on the rise (uA) | Least MP on the fall (uA) | Peak supply (uA) | Overshoot of 10 mV (%) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 309.7 | 389.8 | 12.99 | 10.92 | 0.21 | -0.05 | 332 | 5.70 |
| tt_m20 | 282.8 | 319.8 | 13.40 | 11.10 | 0.32 | -0.58 | 324 | 6.30 |
| tt_85 | 352.1 | 456.0 | 12.57 | 10.65 | 0.30 | 0.58 | 343 | 4.96 |
| ss_m20 | 251.7 | 335.8 | 12.00 | 9.81 | 2.06 | -0.53 | 303 | 5.48 |
| ss_85 | 328.7 | 489.7 | 11.07 | 9.42 | 1.06 | 0.52 | 318 | 4.60 |
| ff_m20 | 292.0 | 316.3 | 15.17 | 12.64 | -0.09 | -0.64 | 353 | 12.96 |
| ff_85 | 411.9 | 413.9 | 14.50 | 12.11 | 0.07 | 0.64 | 373 | 14.57 |
| sf_m20 | 281.5 | 317.4 | 13.45 | 11.22 | 0.33 | -0.48 | 326 | 6.34 |
| sf_85 | 353.9 | 452.1 | 12.61 | 10.73 | 0.41 | 0.69 | 344 | 4.92 |
| fs_m20 | 284.1 | 322.2 | 13.34 | 10.99 | 0.31 | -0.66 | 322 | 6.24 |
| fs_85 | 351.4 | 460.4 | 12.51 | 10.57 | 0.23 | 0.43 | 341 | 4.95 |

Both edges settle at every corner. The falling edge is the slower one at every corner and on every sample, so row settle reads it. Its tail follows the class AB loop's recovery through RS and CS after the slew, and it is longest at ss_85, where RS and CS sit at their high corner (doc/classab.md). The output device that the edge turns off carries almost nothing. At tt_27 and at every -20 C corner MP's current reads slightly negative on the fall, as does MN's on the rise at ff_m20. The cause was not studied.

The 10 mV step's overshoot follows the main loop's phase margin and is largest at ff_m20 and ff_85, where that margin is least (doc/classab.md). The earlier study of the settling time against the time step was made on the old ringing rising edge at tt_85, and we have not repeated it on these edges. The bench keeps a largest step of 2 ns.

## Against the model and a hand calculation

tests/schematic.test runs the loop and settle benches at tt_27 as signoff makes their decks, outside signoff, and holds them to gorvik predict's full model, to (I0/2)/CC2 and to CC2's own current. In `make test` on the files of commit 24029b0 its model rows (gain, unity-gain frequency and phase margin, schematic-1.1 to 1.3) and CC2's own current (schematic-2.2) held, and the hand figure did not (schematic-2.1, a listed miss). The model's figures are not printed by a passing test and are not quoted here. The hand figure follows from the tail's 10 uA and CC2's 0.623 pF.

| Figure | Bench at tt_27 | (I0/2)/CC2 | Difference | Limit |
|---|---|---|---|---|
| rising slew rate | 12.99 V/us | 8.03 V/us | +61.8 % | 30 %, a listed miss |
| falling slew rate | 10.92 V/us | 8.03 V/us | +36.1 % | 30 %, a listed miss |

The loop bench's probe sits in the feedback path, so its loop gain includes INN's loading of OUT and the input device's gate capacitance. gorvik predict opens the follower at INN through 1 MH and 1 F instead.

On the circuit of commit fe8addb, studies/slew/README.md traced the slew rate's excess over its hand figure to the class AB control, which lifted line S while MN turned off, so that M10 added its extra current to CC2's. That study has not been repeated with the sense filter, under which the falling edge slews more slowly than the rising one, so the cause of the present excess is not established.

## Supply rejection

doc/psrr.md splits PSRR from VDD at 100 kHz into its paths and holds the model to the bench at every corner.
