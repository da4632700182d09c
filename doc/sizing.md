# Sizing busdrv

`bin/gorvik size` sizes busdrv from its targets (spec/busdrv.tcl), the specification (signoff/busdrv.limits.toml) and the ACM table (devices/sky130_acm.tcl), and writes three generated files:

| File | Content | Read by |
|---|---|---|
| spec/busdrv_sizes.tcl | every transistor with its unit, count, chain and nodes, the MIM arrays and the resistors | the netlist writer, later the layout tiler |
| spec/leaf_sizes.tcl | the leaf units (pair_unit, mim_unit, mirror_unit, out_finger) | the leaf scripts in layout/leaf |
| cells/busdrv.spice | the flat schematic of busdrv, written from spec/busdrv_sizes.tcl | signoff (ROW/schematic, later LVS) |

`make test` builds all three into build/size/, and signoff's rebuilt check holds the committed copies equal to them. `make commit-size` copies a new build over the committed files. The command prints one line a step, a line a corner, the bias feeds, a line a device, IQ with its mismatch spread, the current budget and its own wall time (0.65 s here), and writes nothing when an input is refused.

The figures of the sizing below are from `tclsh bin/gorvik size -out /tmp/sizing_doc` on the files of commit 24029b0, unless a line says otherwise. The three files that run wrote are equal to the committed copies.

## Circuit as sized

The block is the folded-cascode class AB amplifier of Class AB CMOS Operational Amplifier for Low Supply Voltage (thesis), section 4.3, with an nMOS input pair, adapted to 1.8 V and a resistive load. The sizing settles these points of the circuit.

- **Units.** Every bias mirror device, M3 to M10, the tail M0 and the diode MS at S are fingers of one mirror unit per polarity, L = 2 um and W = 3 um, so that each gate line drives devices of one model bin (review case C-4). IBIAS is 5 units of nfet, 1 uA a unit at level 2.47 at tt_27. The pfet units carry the same 1 uA (level 5.1), so every feed is a whole number of units. The input pair is one pair_unit a side (two fingers of 5/1 um), the output devices are out_finger units of 5/0.5 um, and the selector's pfet devices are 5/0.5 um.
- **Bias root (case C-3).** IBIAS flows into MB0, the composite diode of the nfet generator (MB0A over the chain MB0B), which needs no other current. MB0's gate line drives the lowest device of the VCN stack (MB7N) and the three self-cascoded sinks MF1 to MF3 that feed the pfet generator's branches (VBP, VCP and VG7P). VBP and VCP then feed, through the cascoded pfet sources MS1 and MS2, the nfet generator's VCN stack and its mirror input VBN. Every branch therefore draws its current from IBIAS through devices that conduct at any VCN and VCP, and there is no zero-current state and no start-up device. `gorvik startup` shows the block reaching its biased state from VCN = 0 and VCP = VDD, from line S at 0 V and from a power-up at ss_m20 and ff_85 (below).
- **Sense filter (case S-1, S-5).** The senses do not sit on X and Y. MSN's gate (YF) is fed from Y through RFN and MSI's gate (XF) from X through RFP, both xhigh_po resistors of the kit, and one mim_unit (CFN, CFP) runs from each sense gate to VSS. The filter keeps the main loop's mid-band swing at X and Y out of the selector, which otherwise peaks the class AB loop when the output sources heavily. It carries no DC current and does not move the operating point (doc/classab.md).
- **Line S.** The split selector of doc/selector.md steers the whole of line S (cases K-1, K-2, D-1). Its stacks drain into SO. SO joins SI at the level above, and SI carries the diode MS and the gates of M9 and M10. IQ is then sense x I(MS) to first order, and I(MS) is the folding current scaled by MS over M9, so IQ follows IBIAS.
- **Class AB compensation.** The lag-lead network RS in series with CS runs from SO to VSS. RS is an xhigh_po resistor of the kit, CS an array of mim_unit. Both values come from the targets (step 6).
- **Ports (case C-5, D-4).** MP and MD have their sources and n-well on VDDO, MN its source on VSSO and MI its source on VSSI, so MP's current is I(VDDO) - I(VSSI). signoff/busdrv.toml lists VSSI among the ports.
- **Compensation.** CC1 runs from G to F1 and CC2 from SY to OUT, each with its top plate on the first node named. The bottom plates sit on F1 and OUT, both driven nodes, so their parasitic capacitance does not load G or SY.

## Procedure

The steps run in this order. A step that cannot meet its goal says so in its line and the sizing goes on, so every miss is printed with its figure.

1. **Units.** IBIAS is split into whole mirror units within 30 % of the target level, and the diode at S into whole units, choosing the pair whose first-order IQ = sense x diode x unit current comes nearest the target. Here that is 5 units and 4 units, IQ = 32 uA to first order against the target of 35 uA. The corner checks then predict IQ with its second-order terms (step 7), 36.34 uA at tt_27.
2. **Pair, tail and CC2.** Above a few kHz only the Y side carries the signal (review case F-1), so GBW = (gm1/2)/(2 pi CC2). CC2 is the largest whole number of mim_unit that meets the GBW goal with gm1 at its slowest corner, and at least 0.6 pF (three units). With the sense filter, three units are what holds the main loop's phase and gain margins on the schematic (doc/classab.md). The tail grows two units at a time until that CC2 exists and the settling estimate (slewing at (I0/2)/CC2, then linear settling at beta = 1/2 to 0.1 % of 1 V) meets its goal. The result is a tail of 10 uA, one pair unit a side (gm1 95.16 uS), CC2 = 3 units (0.6228 pF), GBW 12.16 MHz at tt_27 and 10.71 MHz at ss_85 against the goal of 10.5 MHz, and 238.4 ns of settling. CC1 is CC2 times the targets' ratio of 0.67, which gives 2 units (0.4152 pF). More CC1 slows the falling edge, and less takes the class AB loop's margin at -20 C (doc/attempts.md).
3. **Folding branches.** M7 and M8 must carry at least the targets' folding ratio times gm1 (review case R1-3). The ratio is 2.6, under the 3 of that case, so that the branches stay at 14 units (14 uA) with the larger tail and the supply stays under its row on mismatch samples. M7 and M8 then carry 253.9 uS, 2.67 gm1. The count grows until the first-estimate phase margin at tt_27 meets its goal, which it already does (87.5 degrees). M3 and M4 carry a branch and half the tail, 19 units.
4. **Generators and gain.** Both generators run at the unit current with the design A of spec/busdrv.tcl (1000). The least gain over the corners must meet its goal, and the design A rises tenfold while it does not and still grows (case F-2). Here A = 1000 already gives 87.46 dB at sf_85, the least corner, against the goal of 83 dB. The generators put 0.2204 V (nfet) and 0.2601 V (pfet) across the mirrors at tt_27.
5. **Headroom.** At each of the eleven corners, with that corner's table, every device of the signal path must have VDS at least the table's VDSsat at the check gain A = 20 plus 30 mV, each at the output state where its VDS is least. At ff_85 and fs_85, X must hold VDS9 plus M7's need at full sink (MI at its floor) and Y must hold VDS10 plus M8's need at full source (case C-2). A stack that is short narrows the fingers of MI and MSI (for X) or MN and MSN (for Y). No row is short, and X keeps 150.2 mV to spare at ff_85. Full sink and full source are the swing rows' 75 uA into the load plus the 7.5 uA that the inverting benches' 100 kOhm feedback resistor carries at 0.15 V and 1.65 V, so 82.5 uA.
6. **Class AB loop.** The sense filter is drawn first from the targets' `sense` entry. Its resistors come to 20 kOhm (sky130_fd_pr__res_xhigh_po_0p35, L 2.74 um) and its capacitors to one mim unit (0.2076 pF) each, a pole at 38.34 MHz with the plates alone. The loop through S is then estimated by gorvik::classab (lib/gorvik/classab.tcl) from the ACM figures with the capacitances of each node. M9 and M10 move X and Y together, X sees CC1's return from G through M5 below G's pole, the filters, the senses and the selector's diodes pass the change to the stacks, and the stacks return it into MS and the network. Without a network the loop crosses at 36.57 MHz with -19.9 degrees at tt_27 at rest (case K-1). The network is drawn as the targets give it (`classab network`), with the values chosen on the classab bench over the eleven corners (doc/classab.md). That is RS = 1.21 kOhm (sky130_fd_pr__res_xhigh_po_2p85, L 1.625 um) and CS = 468 units (97.16 pF). The estimate only prints its least margin over the eleven corners at rest, full sink and full source, which is 36.8 degrees at ff_m20 at full source with a crossing at 22.49 MHz and 10 dB of gain margin. By the estimate the loop keeps 61.5 dB of gain at 100 kHz at tt_27 at rest. The margin is not held to the goal of 55 degrees, because this first estimate leaves out the path through G, MP, OUT and CC2 and crosses at 13.1 MHz at tt_27 at rest where the bench crosses at 5.27 MHz (review-5.2, a listed miss). `gorvik classab` gives the full model's loop at rest and at every level instead, which tests/classab.test holds to the bench (doc/classab.md, "The sizing's estimate"). Targets without a network still get the earlier search by this estimate, with the crossover at a share of the selector diodes' pole, the network's zero at a share of the crossover, and candidates from the smallest capacitor up.
7. **Feeds, IQ and budget.** Each bias feed's output resistance is printed with its share of the supply rejection at 100 kHz, alone and divided by the class AB loop (below). IQ at each corner comes from gorvik::size::quiescent (lib/gorvik/quiescent.tcl), which carries three second-order terms from the table: MS against M9 along their shared gate from VDS9 to VGS, the selector's diodes and stacks at their own VDS (the diodes' channel-length modulation, the lower stack device in the linear region, the upper one's body effect), and MN against MSN at their VDS. studies/iq/README.md derives each term and measures it apart. IQ is printed with its one-sigma mismatch spread from the kit's VT matching constants, and the supply current at its highest corner with IQ three sigma high must stay under the goal of 110 uA.

Lengths and finger widths come only from the ACM table. A corner, length or finger width that the table lacks stops the sizing with a message that names it.

## Sizes

| Device | Unit W/L (um) | Count | ID at tt_27 (uA) | Level | gm (uS) |
|---|---|---|---|---|---|
| MB0A (IBIAS root) | nfet 3/2 | 5 | 5 | 2.47 | 90.7 |
| MB0B | nfet 3/2 | 5 chains of 5 | 5 | | |
| M0 (tail) | nfet 3/2 | 10 | 10 | 2.47 | 181.4 |
| M1, M2 | nfet 5/1 | 2 | 5 | 1.81 | 95.2 |
| M3, M4 | pfet 3/2 | 19 | 19 | 5.1 | 215.4 |
| M5, M6 | pfet 3/2 | 14 | 14 | 5.1 | 158.7 |
| M7, M8 | nfet 3/2 | 14 | 14 | 2.47 | 253.9 |
| M9, M10 | nfet 3/2 | 14 | 14 | 2.47 | 253.9 |
| MS (diode at S) | nfet 3/2 | 4 | 4 | 2.47 | 72.6 |
| MN | nfet 5/0.5 | 8 | 36.3 | 1.61 | 697.0 |
| MP | pfet 5/0.5 | 8 | 36.3 | 3.46 | 458.5 |
| MI | nfet 5/0.5 | 1 | 4.54 | 1.61 | 87.1 |
| MD | pfet 5/0.5 | 1 | 4.54 | 3.46 | 57.3 |
| MSN, MSI (gates on YF and XF) | nfet 5/0.5 | 1 | 4.54 | 1.61 | 87.1 |
| SM3, SM4 (selector diodes) | pfet 5/0.5 | 1 | 4.54 | 3.46 | 57.3 |
| SM1A, SM2A, SM1B, SM2B (stacks) | pfet 5/0.5 | 1 | 2.27 | 1.73 | 33.6 |
| nfet generator (MA5N, M3N, M1N; MB5N, MB7N) | nfet 3/2 | 1; chains of 5 | 1 | 2.47 | 18.1 |
| pfet generator (M1P, M3P, MA5P, M6P; MB5P, MB7P, MA7P) | pfet 3/2 | 1; chains of 3 | 1 | 5.1 | 11.3 |
| feeds MF1 to MF3 (self-cascoded sinks) | nfet 3/2 | 1 over a chain of 5 | 1 | 2.47 | 18.1 |
| feeds MS1, MS2 (cascoded sources) | pfet 3/2 | 1 and 1 | 1 | 5.1 | 11.3 |
| MDP1, MDP2 (pair dummies) | nfet 5/1 | 2 | 0 | | |
| CC1 (G to F1) | mim_unit 10 x 10 | 2 | | | |
| CC2 (SY to OUT) | mim_unit 10 x 10 | 3 | | | |
| CS (NS to VSS) | mim_unit 10 x 10 | 468 | | | |
| CFN, CFP (YF and XF to VSS) | mim_unit 10 x 10 | 1 each | | | |
| RS (SO to NS) | res_xhigh_po_2p85, L 1.625 um | 1 | | | |
| RFN (Y to YF), RFP (X to XF) | res_xhigh_po_0p35, L 2.740 um | 1 each | | | |

The nfet generator draws its series devices at r = 1/5 for r = 0.206, and the pfet generator at 1/3 for 0.322 (design A = 1000). The netlist has one instance a finger and a device a unit of a chain, 248 transistors, 475 capacitor units and three resistors. The output stage's currents in the table are the sizing's IQ at tt_27 and IQ over the sense ratio, and the stacks' half of it, as `gorvik size` prints them. Each transistor carries ad, as, pd and ps of one finger as xschem's sky130 symbols write them for nf = 1 (W x 0.29 um and 2 (W + 0.29) um).

## Corners

| Corner | Least headroom | Gain (dB) | GBW (MHz) | Settling (ns) | First-estimate PM (deg) | Full model PM (deg) | Full model GM (dB) | IQ (uA) | Supply (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | M3 at rest, +70.0 mV | 90.2 | 12.16 | 238.4 | 87.5 | 70.6 | 9.97 | 36.34 | 102.5 |
| tt_m20 | M3 at rest, +52.6 mV | 91.67 | 13.53 | 224.3 | 87.8 | 71.1 | 9.56 | 38.06 | 105.1 |
| tt_85 | M3 at rest, +83.1 mV | 87.92 | 10.76 | 256.9 | 87.2 | 70.0 | 10.4 | 34.88 | 100.3 |
| ss_m20 | M3 at rest, +53.7 mV | 91.94 | 13.48 | 224.8 | 87.8 | 70.8 | 9.4 | 38.15 | 105.2 |
| ss_85 | M3 at rest, +84.0 mV | 88.31 | 10.71 | 257.6 | 87.2 | 69.7 | 10.2 | 35.05 | 100.6 |
| ff_m20 | M3 at rest, +51.7 mV | 91.37 | 13.58 | 223.9 | 87.8 | 71.3 | 9.74 | 37.98 | 105.0 |
| ff_85 | M3 at rest, +82.2 mV | 87.47 | 10.8 | 256.1 | 87.2 | 70.3 | 10.6 | 34.70 | 100.1 |
| sf_m20 | M3 at rest, +53.0 mV | 91.53 | 13.53 | 224.3 | 87.8 | 71.1 | 9.65 | 38.14 | 105.2 |
| sf_85 | M3 at rest, +83.7 mV | 87.46 | 10.77 | 256.7 | 87.2 | 70.2 | 10.5 | 34.93 | 100.4 |
| fs_m20 | M3 at rest, +52.3 mV | 91.78 | 13.53 | 224.4 | 87.8 | 71.0 | 9.49 | 37.99 | 105.0 |
| fs_85 | M0 at rest, +79.8 mV | 88.37 | 10.75 | 257.0 | 87.2 | 69.9 | 10.3 | 34.83 | 100.2 |

The gain is (gm1/2) R_X (gm_N + 8 gm_MI) R_L, with R_X the cascoded resistances up and down in parallel, each gds read from the table at its own VDS and level. GBW and settling use the Y-side form of step 2. The full model's phase and gain margins are those of the main loop read from INN as the loop bench reads it (doc/model.md), with the mim units and resistors at their typical values. On the schematic the loop bench reads 9.10 to 10.92 dB (doc/schematic.md), within 1.2 dB of these at every corner.

## Current budget

| Branch | Current (uA) |
|---|---|
| IBIAS (MB0) | 5 |
| generator feeds (MF1 to MF3, MS1, MS2) | 5 |
| M3 and M4 (folding branches and the tail) | 38 |
| MN and MP at rest (IQ) | 36.3 |
| MI and MD | 4.5 |
| senses MSN and MSI | 9.1 |
| selector stacks into MS | 4.5 |
| total | 102.5 |

The budget is at tt_27, from the device lines of the run, and the highest corner is ss_m20 with 105.2 uA. IQ's one-sigma mismatch spread is 12 % (4.35 uA) by the kit's VT matching constants, most of it from the selector's stacks (SM1A and SM2B). With IQ three sigma high the supply comes to 119.9 uA, under the limit of 120 uA but over the goal of 110 uA, and `gorvik size` marks the budget line MISS. In the signoff run of doc/classab.md ("Results on the schematic") the largest of the 40 mismatch samples of row iq_mismatch at ss_m20 also lies over the goal and under the limit.

## Bias feeds

| Feed | Output resistance | Share of PSRR at 100 kHz alone | with the class AB loop |
|---|---|---|---|
| MF1, M3 and M4's gate line (self-cascode) | 56.2 MOhm | 43 dB | 104 dB |
| MF2, MF3 (pfet generator) | 56.2 MOhm | 43 dB | 104 dB |
| MS1, MS2 (nfet generator, cascoded) | 4140 MOhm | 85.9 dB | 147 dB |
| tail M0 (plain) | 0.503 MOhm | 27.6 dB | 89.1 dB |

A self-cascoded feed is a mirror unit over r units in the linear region. Its output resistance is r_u + (1 + gms r_u)/gmd, with gmd the lower devices' drain conductance at the joint, where their reverse level is the unit's source-side level and their specific current the source-side one scaled by r. A feed of current I and output resistance R moves the device it biases, of current ID, by ID/(I R) per volt of its rail, and that error reaches the input as if divided by gm1/2. The class AB loop divides a common-mode error of X and Y by 1 + T at 100 kHz. Every share stays far over the psrr goal of 60 dB with the loop closed, so no feed is cascoded further. The tail is referred to VSS and to the input's common mode, not to VDD. The psrr bench decides.

## Checks against ngspice

The sizing's figures are first estimates. The runs below compared them with the kit's models on the sizing of commit 271205d, before the sense filter (tail of 8 units, M3 and M4 at 18, CC2 at 2 units, RS 1.68 kOhm and CS 104 units). The figures they name are that sizing's. In `make test` on the files of commit 24029b0 every check of this list passed again except four, which are listed misses (tests/misses). The follower's unity-gain frequency is 15.96 MHz against the Y-side GBW of 12.16 MHz (+31.3 %, size-9.9), its phase margin 72.4 degrees against the first estimate's 87.5 (size-9.10), and Middlebrook's probe reads the class AB loop at 5.27 MHz and 53.4 dB at 100 kHz against the estimate's 13.1 MHz and 61.5 dB (review-5.2 and review-5.3).

- tests/size.test runs an operating point of cells/busdrv.spice at tt_27 in a unity-gain follower and holds five of the sizing's own figures to it. On those files the supply current was 100.1 uA against 100.5 uA (-0.4 %, limit 15 %), MN's current 36.30 uA against IQ = 36.34 uA (-0.1 %, limit 20 %), VDS9 0.2232 V against 0.2204 V (+1.3 %), VSD3 0.2675 V against 0.2601 V (+2.9 %) and X 0.6432 V against 0.6399 V (+0.5 %, limit 10 %).
- The same file opens the follower's loop above DC (1 MH and 1 F) at tt_27. The gain at 1 Hz was 89.6 dB against the sizing's 88.7 dB (limit 3 dB), the unity-gain frequency 18.7 MHz against the Y-side GBW of 15.2 MHz (+23 %, limit 30 %), and the phase margin 72.0 degrees against the first estimate's 77.6 (limit 10 degrees).
- It sweeps the drain of the feed MF1, fed from the root MB0, from 0.65 to 0.75 V at tt_27. It read 59.9 MOhm against the sizing's 56.2 MOhm (limit 30 %). A first version took the lower devices' gate-side specific current and left out the unit's own resistance, which put the feed at 23.1 MOhm, and a scratch sweep of 67 MOhm found it.
- The same file measures RS alone in ngspice and holds it within 2 % of the formula the sizing draws it by, the nominal xhigh_po of the kit's combined models (two heads of 188.2/(weff + 1.41) Ohm and a body of 2000 (l - 0.0592)/weff Ohm). A first version took the libs.ref wrapper's base model, whose one end of rcon and body of 2000 l/w put RS 7.5 % above ngspice, and that test found it.
- `gorvik opcheck` runs the operating point at all eleven corners and three states (below). A first version of the sizing predicted IQ as sense x diode x unit current, 32 uA, and the check found 34.7 to 38.0 uA, 8 to 19 % high (review case S-4, doc/attempts.md). studies/iq/README.md splits that into MS against M9 (+4 to +7 %), the selector's stacks at rest (4 to 10 % under the senses' mean, from the diodes' channel-length modulation and the upper stack devices' body effect) and MN against MSN (+0.5 to +3.9 %), and the sizing now carries all three.
- A one-off open-loop AC run of the same kind at ss_85 and ff_85 (not kept) gave 14.3 and 20.7 MHz with 76 and 64 degrees of phase. An earlier version sized with GBW = gm1/(2 pi CC2) put CC2 at 1.04 pF, and the same run gave 8.8 MHz at tt_27 and 6.9 MHz at ss_85, under the 10 MHz limit. That is why step 2 uses the Y-side form.
- tests/review.test probes the class AB loop at tt_27 at rest with Middlebrook's voltage and current injections between SO and SI. On that sizing it crossed at 10.6 MHz with 67.4 degrees and had 58.8 dB of gain at 100 kHz. tests/classab.test compares the estimate with the classab bench on this sizing (doc/classab.md, tests/misses).
- tests/review.test also simulates the review cases on the schematic (doc/design_review.rst). Without RS and CS the class AB loop oscillated at tt_27 (MN from -2.5 to 701 uA), and with them MN settled after a 10 mV step. I(VDDO) - I(VSSI) equalled MN's current at rest. PSRR from VDD at tt_27 was 80.4 dB at 100 kHz and 57.9 dB at 1 MHz.

## Operating point

`bin/gorvik opcheck` (lib/gorvik/opcheck.tcl, `make opcheck`) runs the committed schematic at all eleven corners, one ngspice process a corner, with three copies of busdrv in each deck: at rest as the unity-gain follower at 0.9 V, and at full sink and full source as the inverting amplifier of gain -1 (100 kOhm input and feedback resistors) with the output at the swing rows' 0.15 V and 1.65 V. It reads every device's first finger (VDS, VGS, ID, ngspice's vdsat, gm, gds and gmbs), and writes one row a device, state and corner to build/size/opcheck.tsv with the sizing's predicted current, VGS and VDS and the table's VDSsat at the check gain of 20 beside it. The summary goes to build/size/opcheck.txt.

A held device is in saturation when its VDS is at least ngspice's vdsat and its gms/gds at least the check gain. The held devices are the signal path: M0 to M10, MS, MN, MP, MD, MI, MSN, MSI and the selector's diodes SM3 and SM4. The selector's stacks run one device in the linear region by design, the bias generators' series chains run there too, and the pair's dummies are off, so those rows are printed and not held. MN at full sink and MP at full source sit with their drains at the swing rows' levels (gms/gds of 13 and 3.3 at ff_85), which the swing rows judge, so they are not held there either. IQ (MN's current at rest) must lie within 5 % of the sizing's prediction at every corner.

The figures below are from the opcheck stage of `make test` on the files of commit 24029b0 (`bin/gorvik opcheck` on build/size), where the check passed. Margins are VDS over ngspice's vdsat.

| Corner | IQ ngspice (uA) | IQ predicted (uA) | Supply ngspice (uA) | Supply predicted (uA) | Tightest at rest | Tightest at full sink | Tightest at full source | Least gms/gds held | Largest VDS difference at rest (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 36.31 | 36.34 | 102.1 | 102.5 | M3 +129 mV | M4 +129 mV | M3 +129 mV | 117 (M9, sink) | -10.9 (M5) |
| tt_m20 | 37.97 | 38.06 | 104.4 | 105.1 | M3 +118 mV | M4 +118 mV | M3 +118 mV | 111 (M9, sink) | -13.5 (M5) |
| tt_85 | 34.86 | 34.88 | 100.1 | 100.3 | M3 +142 mV | M4 +142 mV | M3 +141 mV | 121 (M10, source) | -10.4 (M5) |
| ss_m20 | 38.07 | 38.15 | 104.5 | 105.2 | M3 +119 mV | M4 +119 mV | M3 +119 mV | 109 (M0, rest) | -13.8 (M5) |
| ss_85 | 35.04 | 35.05 | 100.3 | 100.6 | M3 +143 mV | M4 +143 mV | M3 +143 mV | 117 (M0, rest) | -11.0 (M5) |
| ff_m20 | 37.87 | 37.98 | 104.2 | 105.0 | M3 +117 mV | M4 +117 mV | M3 +117 mV | 110 (M9, sink) | -13.2 (M5) |
| ff_85 | 34.67 | 34.70 | 99.86 | 100.1 | M3 +140 mV | M4 +140 mV | M3 +140 mV | 120 (M9, sink) | -9.8 (M5) |
| sf_m20 | 37.96 | 38.14 | 104.3 | 105.2 | M3 +118 mV | M4 +118 mV | M3 +118 mV | 110 (M9, sink) | -14.1 (M5) |
| sf_85 | 34.86 | 34.93 | 100.1 | 100.4 | M3 +142 mV | M4 +142 mV | M3 +142 mV | 121 (M9, sink) | -11.1 (M5) |
| fs_m20 | 37.99 | 37.99 | 104.4 | 105.0 | M0 +116 mV | M0 +116 mV | M0 +116 mV | 100 (M0, rest) | -12.8 (M5) |
| fs_85 | 34.88 | 34.83 | 100.1 | 100.2 | M3 +141 mV | M4 +141 mV | M3 +141 mV | 110 (M0, rest) | -9.9 (M2) |

Every held device is in saturation at every corner and state, and IQ lies within 0.5 % of its prediction. The tightest device is M3 or M4, the folding sources, at 117 to 143 mV over vdsat, except at fs_m20, where the tail M0 at 10 units is tightest (+116 mV). The sizing puts VDS of the signal path within 15 mV of ngspice at rest. The largest differences are M5's and M6's VSD, which the sizing reads 10 to 14 mV high. The stacks of review case C-2 (M7 at full sink and M8 at full source) were last read on the files of commit 271205d (0.289 V or more at 85 C) and are not quoted again here.

tests/opcheck.test holds the check's own figures to second measurements at tt_27 at rest. On the same schematic MN's current from its first finger times 8 matched the VSSO port current (36.295 uA both), M5's and M7's VDS matched node voltages within 0.2 mV, and M9's gms/gds matched a drain and source step of a lone device at its measured bias (117.05 against 117.07).

## Start-up

`bin/gorvik startup` (`make startup`) runs the schematic as the follower at ss_m20 and ff_85 from five starts, each in its own ngspice process, and holds MN's and MP's currents to the plain operating point's within 20 %. The plain operating point itself must carry at least half the target IQ (17.5 uA) in both devices, so that a reference in a zero-current state is refused.

| Start | How |
|---|---|
| zero | an operating point with .nodeset VCN = 0 V and VCP = VDD |
| line | an operating point with .nodeset SO = SI = 0 V |
| zero_tran | 20 us of transient from .ic VCN = 0 V and VCP = VDD, every other node at 0 V, supplies on |
| line_tran | the same from SO = SI = 0 V |
| power | VDD ramped from 0 V to VDD in 1 us with every node at 0 V, 20 us, currents averaged over the last 2 us |

In the startup stage of `make test` on the files of commit 24029b0 every start ended in the biased state at both corners, within 0.1 % of the plain operating point (38.07 uA at ss_m20 and 34.67 uA at ff_85). tests/patches/feeds_on_vcn.patch moves the gates of the three feeds MF1A to MF3A from IBIAS to VCN in a copy of the netlist, which recreates the zero-current state of review case C-3. There the power, zero_tran and line_tran starts fail at both corners (MN under 0.42 uA), while the two operating points still find the biased state, because ngspice's Newton leaves the nodeset. The zero start on that copy is the listed miss opcheck-9.3, so the transient starts are the ones that can see a zero-current state.

## Not yet done

- The network comes from the targets and is not sized. The sizing's first estimate misses the classab bench at every state at tt_27. The full model's class AB estimate (`gorvik classab`) follows the bench at rest and at every level but 1.65 V at tt_27 (doc/classab.md), but it takes about 25 s a corner, and the sizing does not search RS and CS with it yet.
- CS at 97 pF is more than twice the area goal of 0.02 mm^2 by itself. It must sit over the devices in few large plates (design review L-1), unless a compensation that reaches the same margins with less capacitance replaces it (doc/attempts.md).
- The main loop's phase margin estimate leaves out the X path and G's pole. It gives 87.2 to 87.8 degrees, where the loop bench reads 60.29 to 74.33 degrees on the schematic (doc/classab.md).
- The unit choice of step 1 compares first-order IQ. With the second-order terms the chosen pair gives 36.3 uA at tt_27 (+3.8 % on the target), and 4 units over a diode of 3 would give about 33.8 uA (-3.4 %), so the two lie about equally far from it. The choice was left as it is while the class AB redesign of review case S-1 could move the output stage. That redesign (the sense filter) kept the output stage, and the choice can be taken up again.
- The three-sigma supply estimate of 119.9 uA misses the goal of 110 uA and lies 0.1 uA under the 120 uA limit. The largest mismatch sample at ss_m20 misses the goal as well (above).
- Rows classab_pm_mismatch, classab_gm_mismatch and settle_mismatch miss on mismatch samples and stand in signoff/pending (doc/classab.md, doc/attempts.md).
- IQ's second-order terms are predicted at rest only. At full sink and full source the senses leave their rest levels, and the idle currents there are the swing bench's (`gorvik:bench:imin_ratio`).
