# The class AB loop over the output range

On the schematic of commit 271205d the class AB loop lost its margin when the output sourced heavily (design review S-1): -16.2 degrees at 1.55 V at tt_27, -25.3 at tt_m20, with a crossing near 40 MHz. This study changes one part of that schematic at a time to find the path of the peak, and then tries designs that remove it.

## Runs

`tclsh studies/classab/study.tcl TRIAL BENCH CORNER ?EDIT VALUE ...?` edits a copy of cells/busdrv.spice, makes the bench's deck as signoff makes it (`gorvik::bench::signoff`, the kit's models section by section, seed 1, the [spice] options of signoff/busdrv.toml), runs `ngspice -b deck.cir` in build/study/classab/TRIAL/BENCH/CORNER/run with the project's .spiceinit (num_threads=1) and prints the figures of the bench's own reader (`gorvik::figures::classab`, `loop`, `settle`) or the printed values of the op and psrr benches. `sh studies/classab/run.sh TRIALS RESULTS` runs every line of a trials file, GORVIK_JOBS at a time. The committed netlist at tt_27 gives the classab bench's figures of signoff to the last digit (-16.17 degrees at 1.55 V).

The edits are listed at the top of study.tcl. Resistors are drawn as xhigh_po by `gorvik::size::resistor` and capacitors as mim units (0.2076 pF at typical), so they follow the resistor and capacitor corners. Only `hold`, `cap` and `series` add ideal elements, and those trials are mechanism probes, never a design.

The figures of mechanism.trials and design1.trials to design8.trials were printed by these scripts on the schematic of commit 271205d with the edits named. Those trials name that netlist with `netlist studies/classab/busdrv_271205d.spice`, a copy of commit 271205d's generated cells/busdrv.spice as `git show 271205d:cells/busdrv.spice` writes it, so they run again on it as they ran. design9.trials to design11.trials ran on the sized schematic of commit 24029b0 (cells/busdrv.spice, with the filter, CC2 at three units, the tail at 10 units, RS 1.21 kOhm and CS 468 units), and `sample N` there draws signoff's mismatch sample N (sample 16 at ss_85 gave signoff's 557.893 ns to the last digit). The trials files are committed beside this note. The results of design11.trials cover the sized design, h1 and h2 only, because a clean of build/ stopped that run. The class AB figures are the classab bench's least phase margin over rest and the 16 output levels, the level where it lies, and the least gain margin. The settle figures are the rising edge, the falling edge and the 10 mV step's overshoot.

## The path of the peak (mechanism.trials)

| Trial | tt_27: least margin, gain margin, crossing | margin at 1.35 / 1.45 / 1.55 / 1.65 V | tt_m20: least margin | rest, tt_27 |
|---|---|---|---|---|
| committed | -16.2 deg at 1.55 V, -1.4 dB, 9.4 MHz | 6 / -9 / -16 / 17 | -25.3 deg at 1.55 V | 67.4 |
| CC2 returned to Y (plain Miller) | 50.5 deg at 1.55 V, 3.0 dB | 66 / 55 / 50 / 60 | 45.2 at 1.55 V | 68.4 |
| CC2 returned to SX | 26.9 deg at 1.65 V, 4.8 dB | 38 / 37 / 36 / 27 | 27.0 at 1.65 V | 59.7 |
| 1 kOhm in series with CC2 at SY | -20.6 deg at 1.55 V | 0 / -14 / -21 / 14 | -29.9 | 67.7 |
| G held | 18.7 deg at 0.15 V | 56 / 58 / 62 / 85 | 13.9 at 0.15 V | 21.6 |
| OUT held | 21.5 deg at 1.65 V | 30 / 27 / 24 / 22 | 17.6 | 53.8 |
| dn held (N side's selector diode) | 37.0 deg at 1.65 V, crossing 1.6 MHz | 42 / 40 / 39 / 37 | 39.5 | 64.2 |
| dp held (P side's selector diode) | -21.1 deg at 1.55 V | -3 / -16 / -21 / 14 | -30.6 | 48.6 |
| MP at 16 fingers | 3.7 deg at 1.55 V | 72 / 43 / 4 / 8 | -10.9 at 1.65 V | 77.4 |
| MD's current doubled (MD and MI at 2, MSI kept) | -12.4 deg at 1.55 V | 9 / -5 / -12 / 21 | -21.5 | 61.0 |
| MSN's gate from Y through 10 kOhm and 1 unit | 20.4 deg at 1.55 V | 47 / 29 / 20 / 41 | 12.7 | 63.2 |
| MSI's gate from X through 10 kOhm and 1 unit | 9.1 deg at 1.55 V | 65 / 19 / 9 / 45 | -3.1 | 52.8 |
| both sense gates filtered | 37.4 deg at 1.55 V, 3.9 dB | 53 / 48 / 37 / 43 | 29.5 | 51.3 |
| RS halved (840 Ohm) | 41.4 deg at 0.95 V | 48 / 51 / 53 / 51 | 44.6 at 0.95 V | 44.8 |
| RS doubled (3.36 kOhm) | -57.4 deg at 1.55 V | -41 / -52 / -57 / -39 | -62.6 | 78.6 |
| CS doubled (208 units) | -14.9 deg at 1.55 V | 7 / -8 / -15 / 18 | -24.4 | 76.3 |
| 0.3 pF at dn | 28.6 deg at 1.65 V | 44 / 41 / 37 / 29 | 28.2 | 59.6 |
| 1 pF at SO | -14.1 deg at 1.55 V | 14 / -6 / -14 / 27 | -23.6 | 61.8 |

Y held at AC ground stops the run's reader, because the loop then never crosses 0 dB.

- The peak needs G's swing and OUT's swing, and it returns through the N side's sense. Holding dp changes nothing at high source.
- Returning CC2 to Y in place of SY removes most of the peak (50.5 degrees least), because OUT then reaches Y through the divider CC2/(CC2 + C_Y) and not as CC2's whole current into Y's small capacitance. It is no design, because the main loop then has 35 degrees (design1.trials).
- Filtering both sense gates removes the level dependence as well, and leaves a loop whose margin is set at every level by its own compensation.
- RS and CS trade the rest margin against the peak without removing it, as the review found.

## Designs (design1.trials to design8.trials)

The filter alone takes the main loop's phase margin from 68 to 52 degrees at tt_27 (design1), because in the mid band the class AB loop kept MP and MN in push-pull. CC2 at three units restores it with a lower GBW. The main loop's gain margin rises from 4.8 to 9.2 dB at tt_27 with the filter, since the class AB loop no longer adds its own peak to the main loop.

| Trial (design file) | Change from the committed schematic | Result |
|---|---|---|
| review (1) | filter 10 kOhm and 1 unit on both sense gates, RS 1210 Ohm, CS 312 units | class AB 59.8 deg and 7.3 dB at tt_27, flat over the levels; main loop 42.4 to 58.1 deg over the corners, fails |
| r_cc2_3 (2) | review with CC2 at 3 units | main loop 63.7 to 73.1 deg, 8.7 to 11.4 dB, GBW 10.0 MHz at ss_85 |
| a_cc2_3 (3) | the same at every corner | class AB 50.0 deg at ff_85 and 5.0 dB at -20 C; falling edge 494 to 497 ns at ss_85 and ff_85; IQ and PSRR unchanged (76.1 dB least at 100 kHz) |
| d2_cs416 (4) | CS at 416 units | class AB 55.7 to 62.8 deg, but 5.0 dB at ss_m20 |
| d4_f20k1 (4) | filter 20 kOhm and 1 unit | class AB gain margin 6.4 dB and more, margin 48.2 deg at ff_85 |
| x1 (5) | 20 kOhm filter, CS 416 units, CC2 3 units, tail 9 units | class AB 53.7 deg at ff_85, 56.2 to 58.7 elsewhere, 6.2 dB least; main loop 62.2 deg and 9.6 dB least, GBW 10.8 MHz at ss_85; falling edge 519 ns at ss_85 |
| x2 (5) | x1 with the tail at 8 units | GBW 9.6 MHz at ss_85, fails |
| y1, y2 (6) | x1 with CC1 at 1 or 3 units | CC1 at 1: falling edge 381 ns at ss_85, class AB 51.6 deg at ff_85, main loop 55.2 deg at ff_85. CC1 at 3: falling edge 618 ns |
| y4 (6) | x1 with the tail at 10 units | falling edge 513 ns at ss_85, class AB 53.3 deg at ff_85, main loop 57.7 deg at ff_85 |
| z1, z3 (7) | x1 with MD's current doubled or tripled | falling edge 511 to 512 ns at ss_85, class AB 47.7 to 50.3 deg at ff_85 |
| w1 (8) | y4 with CS at 520 units | falling edge 515 ns at ss_85 |
| w3 (8) | x1 with CC1 at 1 unit, CS at 520 units, RS 1100 Ohm | falling edge 396 ns at ss_85 but rising edge 546 ns and main loop 55.0 deg at ff_85 |
| w2, w4 (8) | CC2 at 4 units with the tail at 12 | rising edge 658 to 845 ns |

The falling edge at ss_85 ends with a slow tail: the output undershoots by 33 mV at 0.2 us after the step, MP and MN then carry 58 and 110 uA together, and the output recovers with a time constant near RS CS (about 100 ns). During the edge MP falls to 1.3 uA, the selector passes MP's side, and CS is charged by line S's excursion, which it gives back through RS. The tail therefore follows CS and the class AB loop's windup rather than MD or the slew of G.

## The sized design (design9.trials to design11.trials)

`gorvik size` drew attempt x1 with the tail at 10 units (the sizing's tail follows the GBW goal) and the branches kept at 14 units. signoff then gave 54.75 degrees at ff_85 with CS at 416 units, so CS went to 468 units. These trials start from that design.

| Trial | Change | Result |
|---|---|---|
| c1_cs468 (9) | CS at 468 units, before it was committed | class AB 56.6 to 60.4 degrees and 6.1 dB least; main loop 60.3 degrees least; settle 490 ns at ss_85 |
| c3_f30k (9) | filter 30 kOhm | class AB 50.9 degrees at ss_m20, gain margin 7.0 dB least; main loop 63.7 degrees least |
| c5_cc1p12 (9) | CC1 as one plate of 12.25 um (1.5 units) | falling edge 408 ns at ss_85; class AB 4.8 dB at ff_m20; main loop 57.3 degrees at ff_85 |
| f1_cc1p13 (10) | CC1 as one plate of 13.2 um (1.75 units) | ss_85 samples 16, 21, 25 and 4 at 477 to 504 ns (558 to 536 with the sized design); class AB 54.3 degrees at ss_m20, 5.5 dB at ff_m20 |
| f2_cc1p12f25k (10) | 1.5 units of CC1 and a 25 kOhm filter | the same samples at 427 to 444 ns; class AB 49.6 degrees at ss_m20 |
| f4_rs1100 (10) | RS 1100 Ohm | nominal falling edge 510 ns at ss_85 |
| h1_rs1000cs600 (11) | RS 1000 Ohm, CS 600 units | class AB on ss_m20 samples 30 and 2 and ff_m20 samples 2 and 26: 60.2 to 61.7 degrees, 7.2 to 8.5 dB (52.6 to 59.1 degrees and 4.6 to 5.4 dB with the sized design); 56.2 degrees at ff_85 |
| h2_rs1100cs560 (11) | RS 1100 Ohm, CS 560 units | the same samples at 57.8 to 61.2 degrees and 6.8 to 7.6 dB; 57.7 degrees at ff_85 |

The falling edge and the class AB loop's margins on samples pull CC1, RS and CS in opposite directions, and doc/attempts.md records these as the attempts on the rows that still miss.

