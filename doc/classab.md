# The class AB loop

busdrv sets its quiescent current with a second feedback loop. The senses MSN and MSI copy MN's and MI's currents at one eighth, the split minimum selector passes the smaller copy into line S, and line S sets the gates of M9 and M10, which move X and Y together. At rest both output devices carry IQ. When the output sources, MN carries the minimum and the loop runs through the N side. When it sinks, the loop runs through MI, MD and MP. The loop is compensated by the lag-lead network RS and CS from SO to VSS, and its margins are held at rest and at every output level from 0.15 to 1.65 V in 0.1 V steps by the classab bench (rows classab_pm and classab_gm).

The sizing of commit 271205d met every other binding row on the schematic, but this loop lost its margin when the output sourced heavily (design review S-1). This note gives the path of that failure, the change that removes it, and what is left.

## The path of the peak

The classab bench on the committed schematic read -16.2 degrees at 1.55 V at tt_27 (-25.3 at tt_m20, -36.7 at ss_m20), with a crossing at 36 to 41 MHz, while rest and the sinking half of the range kept 66 to 81 degrees. studies/classab changed one part at a time at tt_27 and tt_m20 (mechanism.trials, studies/classab/README.md). The figures that locate the path:

| Change at tt_27 | Margin at 1.35 / 1.45 / 1.55 / 1.65 V (deg) | Reading |
|---|---|---|
| none | 6 / -9 / -16 / 17 | the failure |
| G held at AC ground | 56 / 58 / 62 / 85 | G's swing is needed |
| OUT held | 30 / 27 / 24 / 22 | OUT's swing is needed |
| dn held (N side's selector diode) | 42 / 40 / 39 / 37 | the peak returns through the N side |
| dp held (P side's selector diode) | -3 / -16 / -21 / 14 | the P side's sense is not in it |
| CC2 returned to Y, not SY | 66 / 55 / 50 / 60 | CC2's return to SY makes the peak |
| 1 kOhm in series with CC2 at SY | 0 / -14 / -21 / 14 | damping the return makes it worse |
| MP doubled | 72 / 43 / 4 / 8 | the failure moves with MP's current density |
| MD's current doubled | 9 / -5 / -12 / 21 | not MD's pole |
| both sense gates through 10 kOhm and one mim unit | 53 / 48 / 37 / 43 | the peak reaches the selector through the sense gates |

So the peak runs from line S through M9 and X into MI and G, through MP to OUT, back through CC2 into SY and Y, and from Y through MSN's gate into the selector. With CC2 returned to SY, OUT's swing arrives at Y as CC2's whole current into Y's small capacitance, a gain of about CC2/C_Y, where a plain Miller return would give the divider CC2/(CC2 + C_Y). The path's gain grows with MP's gm, so it peaks when the output sources near the top of the range. RS and CS only trade the margin at rest against the peak, as the review found. RS halved gives 41 to 53 degrees everywhere, and RS doubled gives -57 degrees.

## The change

The sense devices' gates no longer sit on X and Y. MSN's gate is fed from Y and MSI's from X, each through an xhigh_po resistor, with one mim unit from each sense gate to VSS. The filter keeps the main loop's swing at X and Y, which is large in the mid band, out of the selector, and it is transparent at DC, since the gates draw no current. The class AB loop then has the same shape at every level, and its margin is set by its own compensation.

The filter removes the mid-band help that the class AB loop gave the main loop, whose phase margin fell from 68 to 52 degrees at tt_27 with the filter alone (design1.trials). CC2 goes from two to three units to restore it, with the tail from 8 to 10 units to hold GBW. The branches stay at 14 units (folding ratio 2.6), so that the supply stays under its row on samples. CC1 stays at two units, because less takes the class AB loop's margin at -20 C and more slows the falling edge.

| Part | Value | Set in |
|---|---|---|
| RFN, RFP | 20 kOhm each, sky130_fd_pr__res_xhigh_po_0p35, L 2.74 um | spec/busdrv.tcl, sense |
| CFN, CFP | one mim unit each (0.2076 pF at typical), a pole at 38 MHz with the plates alone | spec/busdrv.tcl, sense |
| RS | 1.21 kOhm, sky130_fd_pr__res_xhigh_po_2p85, L 1.625 um (1.68 kOhm before) | spec/busdrv.tcl, classab network |
| CS | 468 mim units, 97.2 pF (104 units, 21.6 pF before) | spec/busdrv.tcl, classab network |
| CC2 | 3 units, 0.623 pF (2 before) | spec/busdrv.tcl, compensation least |
| CC1 | 2 units, 0.415 pF | spec/busdrv.tcl, compensation ratio |
| tail | 10 units, 10 uA (8 before) | the GBW goal of 10.5 MHz at the slowest corner |

RS and CS are given by the targets, because the sizing does not yet search them with an estimate that follows the bench (below). They were chosen from the classab bench over the eleven corners (design3 to design9 in studies/classab). CS at 416 units left 54.75 degrees at ff_85, and at 468 units the least margin is 56.6 degrees.

## Results on the schematic

Run: `signoff run signoff/busdrv.toml --only spec -j 7` on the schematic of commit 24029b0 (schematic items). Settle gives the rising and the falling edge. The main loop's figures are the loop bench's.

| Corner | Class AB least PM (deg) | at (V) | at rest | Least gain margin (dB) | Main loop PM (deg) | Main loop gain margin (dB) | GBW (MHz) | Rising / falling edge (ns) | 10 mV overshoot (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 59.46 | 1.65 | 64.14 | 6.81 | 69.68 | 10.08 | 15.50 | 309.7 / 389.8 | 5.70 |
| tt_m20 | 58.44 | 1.65 | 64.05 | 6.19 | 70.77 | 9.73 | 16.84 | 282.8 / 319.8 | 6.30 |
| tt_85 | 59.92 | 1.65 | 62.87 | 7.82 | 68.14 | 10.45 | 14.03 | 352.1 / 456.0 | 4.96 |
| ss_m20 | 56.59 | 1.65 | 64.22 | 6.48 | 74.33 | 9.90 | 14.08 | 251.7 / 335.8 | 5.48 |
| ss_85 | 59.65 | 1.65 | 64.96 | 7.91 | 73.42 | 10.92 | 11.84 | 328.7 / 489.7 | 4.60 |
| ff_m20 | 59.64 | 1.65 | 62.70 | 6.08 | 64.06 | 9.10 | 20.44 | 292.0 / 316.3 | 12.96 |
| ff_85 | 56.98 | 0.85 | 59.18 | 7.90 | 60.29 | 9.47 | 16.66 | 411.9 / 413.9 | 14.57 |
| sf_m20 | 59.02 | 1.65 | 64.22 | 6.27 | 71.02 | 9.81 | 16.94 | 281.5 / 317.4 | 6.34 |
| sf_85 | 60.44 | 1.65 | 62.98 | 7.96 | 68.01 | 10.55 | 14.13 | 353.9 / 452.1 | 4.92 |
| fs_m20 | 57.87 | 1.65 | 63.89 | 6.13 | 70.43 | 9.67 | 16.73 | 284.1 / 322.2 | 6.24 |
| fs_85 | 59.45 | 1.65 | 62.79 | 7.71 | 68.16 | 10.38 | 13.92 | 351.4 / 460.4 | 4.95 |
| limit | 55 | | | 6 | 55 | 6 | 10 | 500 | none |

The class AB loop now has the same shape at every level. Its margin varies by 3 to 8 degrees over the range, least at the top (1.65 V, where MP nears its linear region) at ten corners and near the common mode at ff_85, and it crosses at 3.8 to 6.1 MHz, under the main loop's 11.8 to 20.4 MHz.

Every binding row holds at every corner. Supply current (104.5 uA most at ss_m20) and supply rejection from VDD at 100 kHz (77.7 dB least at ss_85) moved little. On 40 mismatch samples at each row's least corner the main loop's rows hold (phase margin 56.18 degrees least at ff_85, gain margin 8.16 dB at ff_m20, GBW 11.04 MHz at ss_85), as do the supply current (118.2 uA most) and supply rejection. Three rows miss on samples:

| Row | Corner | 40 samples | Limit |
|---|---|---|---|
| classab_pm_mismatch | ss_m20 | 52.59 to 58.61 degrees, 6 under the limit | at least 55 |
| classab_gm_mismatch | ff_m20 | 4.58 to 7.21 dB, 16 under the limit | at least 6 |
| settle_mismatch | ss_85 | 436.9 to 557.9 ns, 18 over the limit | at most 500 |

The class AB rows on samples are new with this change. The selector's mismatch spreads IQ (31.2 to 40.4 uA at ff_85), and the loop's margins spread by about 4 degrees and 1.5 dB around the nominal figures. The worst samples are not those of the highest or lowest IQ (sample 30 at ss_m20 carries 39.6 uA, and sample 3 keeps 56.2 degrees at 42.3 uA), so mismatch inside the loop spreads its gain as well.

## The 10 mV step's overshoot

The settle bench prints the overshoot of a 10 mV follower step at every corner (stretch row overshoot). Before the change it was 17.3 to 26.2 % while the main loop had 62 to 72 degrees, because the class AB loop crossed at 8.3 to 12.9 MHz at rest, inside the main loop's band, and the two loops exchanged signal through the sense gates. With the filter the class AB loop crosses at 4 to 6 MHz and sees little of the main loop's swing, and the overshoot follows the main loop's own phase margin: 4.6 to 6.3 % at the nine corners where that margin is 68 to 74 degrees, and 13.0 and 14.6 % at ff_m20 and ff_85, where it is 64.1 and 60.3 degrees.

## The falling edge

The falling 1 V edge is the slowest at ss_85, where RS and CS sit at their high corner. During the edge MP falls to about 1 uA, the selector passes MP's side, and line S swings down. After the slew the output undershoots by about 50 mV, MP and MN then carry 56 and 108 uA together, and the output recovers over several hundred nanoseconds with IQ, at a time constant near RS CS (118 ns at typical). Nominal ss_85 settles in 489.7 ns, and 18 of 40 mismatch samples there take over 500 ns (557.9 ns most). Four attempts on this edge are recorded in doc/attempts.md. A smaller CC1 shortens the edge (504 ns most at 1.75 units, 444 ns at 1.5 units with a 25 kOhm filter), but it takes the class AB loop's margin at -20 C under its rows (54.3 degrees at ss_m20 and 5.5 dB at ff_m20 at 1.75 units), because CC1's Miller capacitance at X is part of that loop's dominant pole. Row settle_mismatch stays open in signoff/pending.

## The sizing's estimate

lib/gorvik/classab.tcl holds two estimates of this loop.

- The first estimate (`gorvik::classab::loop`) takes each side's node at X and Y, CC1's return at X, the sense filter's pole, the selector diodes' pole, the diode at S and the network. It leaves out the path through G, MP, OUT and CC2, and at tt_27 at rest it crosses at 13.1 MHz against the bench's 5.27 MHz (tests review-5.2 and review-5.3, listed misses). The sizing still prints it and divides the feeds' supply errors by it.
- The class AB estimate (`gorvik::classab::estimate`, printed by `gorvik classab`) is the full model of doc/model.md with Middlebrook's probe between SO and SI, the follower at rest and the inverting amplifier at each level. Its operating point at a level comes from the sizing's own states (`gorvik::size::operating`), with the idle currents of the split selector at that level's output current, MN's drain at the level and MP's at VDD less the level. The model carries G, OUT, CC2 and the sense filter, so it covers the path of the peak.

tests/classab.test holds the class AB estimate against the classab bench at tt_27 at rest and at every level, crossover within 30 % and margin within 10 degrees. The estimate's figures below are those of `gorvik classab -corner tt_27` on the files of the change that gives the model the kit's charge matrix (doc/model.md); the bench's are signoff's run of commit 24029b0.

| State | Estimate: crossover (MHz) / margin (deg) | Bench: crossover (MHz) / margin (deg) |
|---|---|---|
| rest | 5.33 / 64.4 | 5.27 / 64.1 |
| 0.15 V | 6.64 / 65.7 | 6.42 / 64.4 |
| 0.55 V | 5.51 / 64.6 | 5.45 / 63.7 |
| 0.95 V | 5.15 / 62.3 | 5.12 / 62.1 |
| 1.35 V | 8.10 / 63.3 | 7.68 / 63.1 |
| 1.55 V | 10.54 / 62.3 | 9.13 / 63.0 |
| 1.65 V | 11.64 / 56.1 | 8.84 / 59.5 |

Every state holds except 1.65 V, where the crossover lies 32 % high (listed miss classab-3.level_1p65). There MP's VSD is 0.15 V, under its VDSsat, and the model takes MP's gm as saturated. The margin lies within 1.3 degrees of the bench at the other states, where the ACM's own charges of commit da2fe66 put it 1 to 3.5 degrees high. The estimate reads the gain margin at 5.6 dB least (1.55 V), where the bench reads 6.81 dB least at tt_27. The network is still given by the targets, because the sizing does not yet search RS and CS with this estimate (it takes about 25 s for the 17 states of one corner).

## Costs

- CS is 97.2 pF, about 47,000 um^2 of plate in 10 um units, more than twice the area goal of 0.02 mm^2 by itself. It must sit over the devices and be drawn in few large plates (design review L-1).
- The supply current rose by 2 uA with the tail (104.5 uA at ss_m20), and on samples it reaches 118.2 uA against the 120 uA row.
- The margins are thin: 56.6 degrees and 6.08 dB for the class AB loop, 56.2 degrees for the main loop on samples at ff_85.
