# IQ of busdrv at rest

At rest the split selector's stacks must pass the current of the diode MS at S, because MS and the gates of M9 and M10 are all that line S feeds. MS is 4 mirror units at VDS = VGS on the gate of M9, whose 14 units carry the folding current at VDS9. The stacks' current fixes the senses MSN and MSI, and MN's 8 fingers copy MSN. The sizing's first-order IQ is sense x diode x unit current, 8 x 4 x 1 uA = 32 uA (design review case S-4). ngspice puts IQ at 34.7 to 38.0 uA.

We split the difference into three parts and measured each one apart, at the follower's own operating point with ideal sources. `gorvik::size::quiescent` (lib/gorvik/quiescent.tcl) carries all three from the ACM table and predicts IQ within 0.46 % of ngspice at every corner.

## Runs

Every figure below was printed by `tclsh studies/iq/study.tcl` on the committed cells/busdrv.spice, spec/busdrv_sizes.tcl and devices/sky130_acm.tcl with ngspice 45. The driver writes each deck to build/study/iq/DECK/deck.cir and runs one ngspice process a deck, with num_threads=1 and the kit's models loaded section by section. The part decks take only the FET files of the corner's section.

| Deck | Content |
|---|---|
| follower_CORNER | cells/busdrv.spice as the unity-gain follower of tests/busdrv.tcl (load 10 kOhm parallel 5 pF to 0.9 V, IBIAS 5 uA from VDD), an operating point |
| ms_CORNER | one nfet 3/2 unit with its gate at the follower's SI and its drain at SI (MS), and one with its drain at SX (M9) |
| stacks_CORNER | SM3, SM4 and the split stacks fed from ideal currents at the follower's MSN and MSI, drains held at SI, and a second copy fed at the mean of the two |
| devices_CORNER | stack A's devices alone at the follower's levels: SM1A with its drain held at XA, SM2A with its source held at XA (bulk at VDD, then bulk at its source), SM2A with its source at VDD, and a copy of SM4 at VSD = 0.2 V |
| output_CORNER | one finger each of MN, MSN, MI, MSI, MP and MD with gates and drains held at the follower's levels |

The follower runs at all eleven corners. IQ is highest at ss_m20 and lowest at ff_85, so the part decks run at tt_27, ss_m20 and ff_85.

## IQ at every corner

The prediction is `gorvik::size::quiescent` at the sizing's own VDS9 (`dict get [gorvik::size::design ...] checks vds9`), so it uses no ngspice figure. The other columns are the follower's (deck follower_CORNER).

| Corner | IQ ngspice (uA) | IQ predicted (uA) | error (%) | I(MS) (uA) | MSN (uA) | MSI (uA) | VDS9 ngspice (V) | VDS9 sizing (V) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 36.30 | 36.34 | +0.12 | 4.195 | 4.435 | 4.609 | 0.2232 | 0.2204 |
| tt_m20 | 37.95 | 38.06 | +0.28 | 4.244 | 4.565 | 4.864 | 0.1978 | 0.1976 |
| tt_85 | 34.85 | 34.88 | +0.09 | 4.151 | 4.326 | 4.379 | 0.2545 | 0.2499 |
| ss_m20 | 38.05 | 38.15 | +0.26 | 4.250 | 4.579 | 4.878 | 0.1993 | 0.1991 |
| ss_85 | 35.02 | 35.05 | +0.07 | 4.157 | 4.341 | 4.407 | 0.2565 | 0.2519 |
| ff_m20 | 37.87 | 37.98 | +0.29 | 4.238 | 4.550 | 4.851 | 0.1963 | 0.1960 |
| ff_85 | 34.67 | 34.70 | +0.10 | 4.146 | 4.312 | 4.349 | 0.2526 | 0.2481 |
| sf_m20 | 37.96 | 38.14 | +0.46 | 4.223 | 4.526 | 4.890 | 0.1973 | 0.1974 |
| sf_85 | 34.85 | 34.93 | +0.22 | 4.135 | 4.298 | 4.401 | 0.2540 | 0.2499 |
| fs_m20 | 37.96 | 37.99 | +0.07 | 4.265 | 4.605 | 4.840 | 0.1982 | 0.1977 |
| fs_85 | 34.85 | 34.83 | -0.07 | 4.168 | 4.355 | 4.357 | 0.2550 | 0.2501 |

IQ over 32 uA is the product of four ratios of the follower's own currents. The folding current is within 0.4 % of its units, so the three parts below carry the whole error.

| Corner | M9's finger over 1 uA | MS/M9 | MSN over I(MS) | MN/MSN | IQ over 32 uA |
|---|---|---|---|---|---|
| tt_27 | 0.9975 | 1.0514 | 1.0572 | 1.0229 | 1.1342 |
| ss_m20 | 0.9960 | 1.0667 | 1.0775 | 1.0386 | 1.1890 |
| ff_85 | 0.9992 | 1.0374 | 1.0401 | 1.0049 | 1.0834 |

## MS against M9

MS and M9 share SI, so the ratio of their unit currents is the drain ratio along one gate voltage, exp of gds/ID integrated from VDS9 to VGS. The table's rows sit at fixed gate voltages, and ln gds/ID is linear in VDS between its grid points, so each piece of the integral has a closed form. Deck ms_CORNER reproduces the follower's ratio, so the whole of this part is channel-length modulation.

| Corner | VDS9 (V) | VGS of MS (V) | follower MS/M9 | deck MS/M9 | table | table error (%) |
|---|---|---|---|---|---|---|
| tt_27 | 0.2232 | 0.6195 | 1.0514 | 1.0514 | 1.0519 | +0.05 |
| ss_m20 | 0.1993 | 0.6677 | 1.0667 | 1.0667 | 1.0672 | +0.05 |
| ff_85 | 0.2526 | 0.5657 | 1.0374 | 1.0374 | 1.0379 | +0.05 |

## The stacks at rest

The split relation of doc/selector.md puts the stacks' current at the senses' mean at rest (4.520 uA at tt_27). Fed from ideal currents at the follower's MSN and MSI (deck stacks_CORNER), the stacks pass exactly the follower's I(MS), 7.2 % under the mean at tt_27, 10.0 % under at ss_m20 and 4.3 % under at ff_85. Fed at the mean on both diodes they pass the same current within 0.1 %, so the imbalance between MSN and MSI does not move the sum.

| Corner | MSN (uA) | MSI (uA) | follower I(MS) (uA) | deck (uA) | table model (uA) | error (%) | deck at the mean (uA) | deck over the mean |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 4.435 | 4.609 | 4.195 | 4.195 | 4.205 | +0.23 | 4.197 | 0.9280 |
| ss_m20 | 4.579 | 4.878 | 4.250 | 4.250 | 4.258 | +0.21 | 4.253 | 0.8995 |
| ff_85 | 4.312 | 4.349 | 4.146 | 4.146 | 4.151 | +0.11 | 4.146 | 0.9575 |

Deck devices_CORNER holds stack A's devices at the follower's drop across SM1A and shows where the error sits. The column "ACM" reads each device as the split relation does, at its diode's source-side level without output conductance.

| Corner | Device | ngspice (uA) | ACM (uA) | table model (uA) |
|---|---|---|---|---|
| tt_27 | SM4's copy at VSD 0.2 V | 3.9249 | 4.4352 (+13.00 %) | 3.9184 (-0.17 %) |
| tt_27 | SM1A, drain 43.4 mV under VDD | 2.1046 | 2.4271 (+15.32 %) | 2.0996 (-0.24 %) |
| tt_27 | SM2A, source 43.4 mV under VDD | 2.1046 | 2.1044 (-0.01 %) | 2.1189 (+0.68 %) |
| tt_27 | SM2A, as above, level from the fit's VGS | 2.1046 | | 2.1986 (+4.47 %) |
| tt_27 | SM2A, source at VDD | 4.6633 | 4.6086 (-1.17 %) | 4.6633 (-0.00 %) |
| tt_27 | SM2A, source 43.4 mV under VDD, bulk at its source | 2.5017 | | |
| ss_m20 | SM4's copy at VSD 0.2 V | 4.0165 | 4.5791 (+14.01 %) | 4.0098 (-0.17 %) |
| ss_m20 | SM1A, drain 40.4 mV under VDD | 2.1369 | 2.5580 (+19.71 %) | 2.1365 (-0.02 %) |
| ss_m20 | SM2A, source 40.4 mV under VDD | 2.1369 | 2.1869 (+2.34 %) | 2.1449 (+0.37 %) |
| ss_m20 | SM2A, as above, level from the fit's VGS | 2.1369 | | 2.2478 (+5.19 %) |
| ss_m20 | SM2A, source at VDD | 4.8667 | 4.8778 (+0.23 %) | 4.8660 (-0.01 %) |
| ss_m20 | SM2A, source 40.4 mV under VDD, bulk at its source | 2.5497 | | |
| ff_85 | SM4's copy at VSD 0.2 V | 3.8536 | 4.3123 (+11.90 %) | 3.8479 (-0.15 %) |
| ff_85 | SM1A, drain 46.5 mV under VDD | 2.0745 | 2.3259 (+12.12 %) | 2.0642 (-0.50 %) |
| ff_85 | SM2A, source 46.5 mV under VDD | 2.0745 | 2.0065 (-3.28 %) | 2.0900 (+0.75 %) |
| ff_85 | SM2A, as above, level from the fit's VGS | 2.0745 | | 2.1318 (+2.76 %) |
| ff_85 | SM2A, source at VDD | 4.4762 | 4.3486 (-2.85 %) | 4.4768 (+0.01 %) |
| ff_85 | SM2A, source 46.5 mV under VDD, bulk at its source | 2.4592 | | |

- The diodes' own channel-length modulation is the main part. A diode of the 0.5 um selector unit sits at VSD = VSG (1.05 V at tt_27, 1.15 V at ss_m20) and carries 12 to 14 % more than the same device at VSD = 0.2 V. SM1A shares the diode's gate but works in the linear region at about 43 mV, where it gets none of that, so the split relation puts it 12 to 20 % high. The stacks then settle at a drop where SM2A carries less too.
- Once the diode's current is taken back along the table's row to the drop, ACM's linear region (F(irs) = F(ifs) - VDS/phi_t at the source-side level) holds SM1A within 0.5 %. The table's grid starts at 50 mV, so the last few mV are ACM's.
- The body effect of SM2A is large at this drop. With its bulk at its source it carries 18.5 to 19.3 % more. The table's gms/ID includes gmb, and integrated over the source's drop with gate, drain and bulk held it puts SM2A within 1 %. Taking the level from the fit's VGS with (nb - 1) VSB instead puts it 2.8 to 5.2 % high, because the fit's gm/ID runs low at these levels (the worst gm error of its fit is 6.0 % at tt_27, by its table entry).

## MN against MSN, MP against MD

MN and MSN share Y, MI and MSI share X, and MP and MD share G, so each pair differs only by its VDS. Deck output_CORNER reproduces the follower's ratios from one finger each, and the table's drain ratio matches them within 0.01 %. MI and MSI sit at equal VDS because MD and SM3 are the same pfet unit at the same current.

| Corner | Pair | VDS (V) | follower ratio | deck ratio | table ratio |
|---|---|---|---|---|---|
| tt_27 | MN/MSN | 0.9, 0.7466 | 1.0229 | 1.0229 | 1.0229 |
| tt_27 | MP/MD | 0.9, 1.0562 | 0.9844 | 0.9844 | 0.9844 |
| ss_m20 | MN/MSN | 0.9, 0.6479 | 1.0386 | 1.0386 | 1.0386 |
| ss_m20 | MP/MD | 0.9, 1.1563 | 0.9751 | 0.9751 | 0.9749 |
| ff_85 | MN/MSN | 0.9, 0.8668 | 1.0049 | 1.0049 | 1.0049 |
| ff_85 | MP/MD | 0.9, 0.9339 | 0.9965 | 0.9965 | 0.9965 |

MP over MD matters for the selector. At rest IP = IN, so MSI carries MSN's current times (MN/MSN)/(MP/MD), 3.9 % more than MSN at tt_27 and 6.5 % more at ss_m20. The stacks' sum follows the senses' mean, so taking the senses as equal would put MSN 1.9 % too high at tt_27 and 3.2 % at ss_m20.

## The prediction

`gorvik::size::quiescent table design corner vds9 vdd` takes the unit on M9's gate at vds9 and reads VGS of MS from its row, so I(MS) = diode x unit current x MS/M9. It then solves for the senses at rest. MSN and its diode SM4 give MN's fingers at the return level, MD and MP carry IQ back to MSI through MI, and the stacks of both diodes must pass I(MS). Every figure is the table's: the fit for levels and VGS, gds/ID along rows for drain ratios, gms/ID for the upper devices' source drop, and ACM's linear region under the grid. It returns iq with its parts (ms, stack, in, ip, mn, mp, si) and took 0.67 and 0.68 s for the eleven corners in two runs of the study (0.36 s on the same machine for the version before the upper devices' gms/ID was read through gorvik::cascode::tabulated).

| Corner | MS/M9 | I(MS) (uA) | MSN (uA) | MSI (uA) | stacks over the senses' mean | MN/MSN | MP/MD | IQ (uA) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 1.0525 | 4.210 | 4.440 | 4.615 | 0.9298 | 1.0230 | 0.9843 | 36.34 |
| ss_m20 | 1.0672 | 4.269 | 4.590 | 4.892 | 0.9004 | 1.0389 | 0.9748 | 38.15 |
| ff_85 | 1.0387 | 4.155 | 4.317 | 4.353 | 0.9584 | 1.0049 | 0.9965 | 34.70 |

tests/quiescent.test holds the prediction within 5 % of the follower's operating point at every corner and checks the drain ratio and MS/M9 by hand.

## Not covered

- Only the rest state with OUT at the return level was run. Full sink and full source, where the senses leave the rest levels, were not.
- The prediction takes the folding current as exactly its units (M9's finger is 0.25 % under 1 uA at tt_27) and VDS9 from the sizing, which is up to 4.9 mV under ngspice's at 85 C.
- Mismatch, and other unit sizes or sense ratios than the committed ones, were not run.
