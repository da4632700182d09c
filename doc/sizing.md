# Sizing busdrv

`bin/gorvik size` sizes busdrv from its targets (spec/busdrv.tcl), the specification (signoff/busdrv.limits.toml) and the ACM table (devices/sky130_acm.tcl), and writes three generated files:

| File | Content | Read by |
|---|---|---|
| spec/busdrv_sizes.tcl | every transistor with its unit, count, chain and nodes, the MIM arrays and the network resistor | the netlist writer, later the layout tiler |
| spec/leaf_sizes.tcl | the leaf units (pair_unit, mim_unit, mirror_unit, out_finger) | the leaf scripts in layout/leaf |
| cells/busdrv.spice | the flat schematic of busdrv, written from spec/busdrv_sizes.tcl | signoff (ROW/schematic, later LVS) |

`make test` builds all three into build/size/, and signoff's rebuilt check holds the committed copies equal to them. `make commit-size` copies a new build over the committed files. The command prints one line a step, a line a corner, the bias feeds, IQ with its mismatch spread, the current budget and its own wall time (1.5 s here), and writes nothing when an input is refused.

The figures below are from `bin/gorvik size` on the committed files unless a line says otherwise.

## Circuit as sized

The block is the folded-cascode class AB amplifier of Class AB CMOS Operational Amplifier for Low Supply Voltage (thesis), section 4.3, with an nMOS input pair, adapted to 1.8 V and a resistive load. The sizing settles these points of the circuit.

- **Units.** Every bias mirror device, M3 to M10, the tail M0 and the diode MS at S are fingers of one mirror unit per polarity, L = 2 um and W = 3 um, so that each gate line drives devices of one model bin (review case C-4). IBIAS is 5 units of nfet, 1 uA a unit at level 2.47 at tt_27. The pfet units carry the same 1 uA (level 5.1), so every feed is a whole number of units. The input pair is one pair_unit a side (two fingers of 5/1 um), the output devices are out_finger units of 5/0.5 um, and the selector's pfet devices are 5/0.5 um.
- **Bias root (case C-3).** IBIAS flows into MB0, the composite diode of the nfet generator (MB0A over the chain MB0B), which needs no other current. MB0's gate line drives the lowest device of the VCN stack (MB7N) and the three self-cascoded sinks MF1 to MF3 that feed the pfet generator's branches (VBP, VCP and VG7P). VBP and VCP then feed, through the cascoded pfet sources MS1 and MS2, the nfet generator's VCN stack and its mirror input VBN. Every branch therefore draws its current from IBIAS through devices that conduct at any VCN and VCP, and there is no zero-current state and no start-up device. `gorvik startup` shows the block reaching its biased state from VCN = 0 and VCP = VDD, from line S at 0 V and from a power-up at ss_m20 and ff_85 (below).
- **Line S.** The split selector of doc/selector.md steers the whole of line S (cases K-1, K-2, D-1). Its stacks drain into SO. SO joins SI at the level above, and SI carries the diode MS and the gates of M9 and M10. IQ is then sense x I(MS) to first order, and I(MS) is the folding current scaled by MS over M9, so IQ follows IBIAS.
- **Class AB compensation.** The lag-lead network RS in series with CS runs from SO to VSS. RS is an xhigh_po resistor of the kit, CS an array of mim_unit.
- **Ports (case C-5, D-4).** MP and MD have their sources and n-well on VDDO, MN its source on VSSO and MI its source on VSSI, so MP's current is I(VDDO) - I(VSSI). signoff/busdrv.toml lists VSSI among the ports.
- **Compensation.** CC1 runs from G to F1 and CC2 from SY to OUT, each with its top plate on the first node named. The bottom plates sit on F1 and OUT, both driven nodes, so their parasitic capacitance does not load G or SY.

## Procedure

The steps run in this order. A step that cannot meet its goal says so in its line and the sizing goes on, so every miss is printed with its figure.

1. **Units.** IBIAS is split into whole mirror units within 30 % of the target level, and the diode at S into whole units, choosing the pair whose first-order IQ = sense x diode x unit current comes nearest the target. Here that is 5 units and 4 units, IQ = 32 uA to first order against the target of 35 uA. The corner checks then predict IQ with its second-order terms (step 7), 36.3 uA at tt_27.
2. **Pair, tail and CC2.** Above a few kHz only the Y side carries the signal (review case F-1), so GBW = (gm1/2)/(2 pi CC2). CC2 is the largest whole number of mim_unit that meets the GBW goal with gm1 at its slowest corner, and at least 0.4 pF so that it, not the wiring, sets the poles. The tail grows in pairs of units until that CC2 exists and the settling estimate (slewing at (I0/2)/CC2, then linear settling at beta = 1/2 to 0.1 % of 1 V) meets its goal. The result is a tail of 8 uA, CC2 = 2 units (0.415 pF), GBW 15.2 MHz at tt_27 and 13.4 MHz at ss_85, and 194 ns of settling.
3. **Folding branches.** M7 and M8 must carry at least 3 gm1 (review case R1-3), which takes 14 units (14 uA) a branch. The count then grows until the first-estimate phase margin at tt_27 meets its goal, which it already does (77.6 degrees).
4. **Generators and gain.** Both generators run at the unit current with the design A of spec/busdrv.tcl (1000). The least gain over the corners must meet its goal, and the design A rises tenfold while it does not and still grows (case F-2). Here A = 1000 already gives 86.0 dB at sf_85, the least corner, against the goal of 83 dB. The generators put 0.220 V (nfet) and 0.260 V (pfet) across the mirrors at tt_27.
5. **Headroom.** At each of the eleven corners, with that corner's table, every device of the signal path must have VDS at least the table's VDSsat at the check gain A = 20 plus 30 mV, each at the output state where its VDS is least. At ff_85 and fs_85, X must hold VDS9 plus M7's need at full sink (MI at its floor) and Y must hold VDS10 plus M8's need at full source (case C-2). A stack that is short narrows the fingers of MI and MSI (for X) or MN and MSN (for Y). No row is short, and X keeps 150 mV to spare at ff_85. Full sink and full source are the swing rows' 75 uA into the load plus the 7.5 uA that the inverting benches' 100 kOhm feedback resistor carries at 0.15 V and 1.65 V, so 82.5 uA.
6. **Class AB loop.** The loop through S is estimated from the ACM figures with the capacitances of each node: M9 and M10 move X and Y together, X sees CC1's return from G through M5 below G's pole, the senses and the selector's diodes pass the change to the stacks, and the stacks return it into MS and the network. Without a network the loop crosses at 43.8 MHz with 23.1 degrees at tt_27 at rest (case K-1). The resistor sets the loop gain above the network's zero, so it places the crossover at a share of the selector diodes' pole, and the capacitor puts the zero at a share of the crossover. Candidates run from the smallest capacitor up, each over the eleven corners at rest, full sink and full source, and the first that holds 55 degrees everywhere is drawn. The result is RS = 1.68 kOhm (xhigh_po 1.41 um wide, 1.105 um long) and CS = 104 units (21.6 pF), with a least margin of 55.3 degrees at ff_m20 at full source, a crossing at 30.7 MHz and 19.4 dB of gain margin. The loop keeps 63.0 dB of gain at 100 kHz at tt_27.
7. **Feeds, IQ and budget.** Each bias feed's output resistance is printed with its share of the supply rejection at 100 kHz, alone and divided by the class AB loop (below). IQ at each corner comes from gorvik::size::quiescent (lib/gorvik/quiescent.tcl), which carries three second-order terms from the table: MS against M9 along their shared gate from VDS9 to VGS, the selector's diodes and stacks at their own VDS (the diodes' channel-length modulation, the lower stack device in the linear region, the upper one's body effect), and MN against MSN at their VDS. studies/iq/README.md derives each term and measures it apart. IQ is printed with its one-sigma mismatch spread from the kit's VT matching constants, and the supply current at its highest corner with IQ three sigma high must stay under the goal of 110 uA.

Lengths and finger widths come only from the ACM table. A corner, length or finger width that the table lacks stops the sizing with a message that names it.

## Sizes

| Device | Unit W/L (um) | Count | ID at tt_27 (uA) | Level | gm (uS) |
|---|---|---|---|---|---|
| MB0A (IBIAS root) | nfet 3/2 | 5 | 5 | 2.47 | 90.7 |
| MB0B | nfet 3/2 | 5 chains of 5 | 5 | | |
| M0 (tail) | nfet 3/2 | 8 | 8 | 2.47 | 145.1 |
| M1, M2 | nfet 5/1 | 2 | 4 | 1.45 | 79.5 |
| M3, M4 | pfet 3/2 | 18 | 18 | 5.1 | 204 |
| M5, M6 | pfet 3/2 | 14 | 14 | 5.1 | 158.7 |
| M7, M8 | nfet 3/2 | 14 | 14 | 2.47 | 253.9 |
| M9, M10 | nfet 3/2 | 14 | 14 | 2.47 | 253.9 |
| MS (diode at S) | nfet 3/2 | 4 | 4 | 2.47 | 72.6 |
| MN | nfet 5/0.5 | 8 | 36.3 | 1.61 | 697.0 |
| MP | pfet 5/0.5 | 8 | 36.3 | 3.46 | 458.5 |
| MI | nfet 5/0.5 | 1 | 4.54 | 1.61 | 87.1 |
| MD | pfet 5/0.5 | 1 | 4.54 | 3.46 | 57.3 |
| MSN, MSI | nfet 5/0.5 | 1 | 4.54 | 1.61 | 87.1 |
| SM3, SM4 (selector diodes) | pfet 5/0.5 | 1 | 4.54 | 3.46 | 57.3 |
| SM1A, SM2A, SM1B, SM2B (stacks) | pfet 5/0.5 | 1 | 2.27 | 1.73 | 33.6 |
| nfet generator (MA5N, M3N, M1N; MB5N, MB7N) | nfet 3/2 | 1; chains of 5 | 1 | 2.47 | 18.1 |
| pfet generator (M1P, M3P, MA5P, M6P; MB5P, MB7P, MA7P) | pfet 3/2 | 1; chains of 3 | 1 | 5.1 | 11.3 |
| feeds MF1 to MF3 (self-cascoded sinks) | nfet 3/2 | 1 over a chain of 5 | 1 | 2.47 | 18.1 |
| feeds MS1, MS2 (cascoded sources) | pfet 3/2 | 1 and 1 | 1 | 5.1 | 11.3 |
| MDP1, MDP2 (pair dummies) | nfet 5/1 | 2 | 0 | | |
| CC1, CC2 | mim_unit 10 x 10 | 2 each | | | |
| CS | mim_unit 10 x 10 | 104 | | | |
| RS | res_xhigh_po_1p41, L 1.105 um | 1 | | | |

The nfet generator draws its series devices at r = 1/5 for r = 0.206, and the pfet generator at 1/3 for 0.322 (design A = 1000). The netlist has one instance a finger and a device a unit of a chain, 244 transistors, 108 capacitor units and the resistor. The output stage's currents in the table are the sizing's IQ at tt_27 and IQ over the sense ratio, and the stacks' half of it, as `gorvik size` prints them. Each transistor carries ad, as, pd and ps of one finger as xschem's sky130 symbols write them for nf = 1 (W x 0.29 um and 2 (W + 0.29) um).

## Corners

| Corner | Least headroom | Gain (dB) | GBW (MHz) | Settling (ns) | First-estimate PM (deg) | IQ (uA) | Supply (uA) |
|---|---|---|---|---|---|---|---|
| tt_27 | M3 at rest, +70.0 mV | 88.7 | 15.2 | 194 | 77.6 | 36.34 | 100.5 |
| tt_m20 | M3 at rest, +52.6 mV | 90.2 | 17.0 | 183 | 78.2 | 38.06 | 103.1 |
| tt_85 | M3 at rest, +83.1 mV | 86.4 | 13.5 | 209 | 77.1 | 34.88 | 98.3 |
| ss_m20 | M3 at rest, +53.7 mV | 90.5 | 16.9 | 183 | 78.2 | 38.15 | 103.2 |
| ss_85 | M3 at rest, +84.0 mV | 86.8 | 13.4 | 209 | 77.1 | 35.05 | 98.6 |
| ff_m20 | M3 at rest, +51.7 mV | 89.9 | 17.0 | 182 | 78.2 | 37.98 | 103.0 |
| ff_85 | M3 at rest, +82.2 mV | 86.0 | 13.5 | 208 | 77.0 | 34.70 | 98.1 |
| sf_m20 | M3 at rest, +53.0 mV | 90.1 | 17.0 | 183 | 78.2 | 38.14 | 103.2 |
| sf_85 | M3 at rest, +83.7 mV | 86.0 | 13.5 | 209 | 77.1 | 34.93 | 98.4 |
| fs_m20 | M3 at rest, +52.3 mV | 90.3 | 17.0 | 183 | 78.2 | 37.99 | 103.0 |
| fs_85 | M3 at rest, +82.5 mV | 86.9 | 13.4 | 209 | 77.0 | 34.83 | 98.2 |

The gain is (gm1/2) R_X (gm_N + 8 gm_MI) R_L, with R_X the cascoded resistances up and down in parallel, each gds read from the table at its own VDS and level. GBW and settling use the Y-side form of step 2.

## Current budget

| Branch | Current (uA) |
|---|---|
| IBIAS (MB0) | 5 |
| generator feeds (MF1 to MF3, MS1, MS2) | 5 |
| M3 and M4 (folding branches and the tail) | 36 |
| MN and MP at rest (IQ) | 36.3 |
| MI and MD | 4.5 |
| senses MSN and MSI | 9.1 |
| selector stacks into MS | 4.5 |
| total | 100.5 |

The budget is at tt_27, and the highest corner is ss_m20 with 103.2 uA. IQ's one-sigma mismatch spread is 11.9 % (4.3 uA) by the kit's VT matching constants, most of it from the selector's stacks. With IQ three sigma high the supply comes to 117.8 uA, under the limit of 120 uA but over the goal of 110 uA, and `gorvik size` marks the budget line MISS. On 40 mismatch samples at ss_m20 the op bench found 91.9 to 114.2 uA (row iq_mismatch/schematic of `signoff run signoff/busdrv.toml`, SIGNOFF OPEN) with IQ's sigma at 9.0 %, so the estimate is pessimistic, but the largest sample is still over the goal.

## Bias feeds

| Feed | Output resistance | Share of PSRR at 100 kHz alone | with the class AB loop |
|---|---|---|---|
| MF1, M3 and M4's gate line (self-cascode) | 56.2 MOhm | 41.9 dB | 105 dB |
| MF2, MF3 (pfet generator) | 56.2 MOhm | 41.9 dB | 105 dB |
| MS1, MS2 (nfet generator, cascoded) | 4140 MOhm | 86.3 dB | 149 dB |
| tail M0 (plain) | 0.67 MOhm | 28.5 dB | 91.5 dB |

A self-cascoded feed is a mirror unit over r units in the linear region. Its output resistance is r_u + (1 + gms r_u)/gmd, with gmd the lower devices' drain conductance at the joint, where their reverse level is the unit's source-side level and their specific current the source-side one scaled by r. A feed of current I and output resistance R moves the device it biases, of current ID, by ID/(I R) per volt of its rail, and that error reaches the input as if divided by gm1/2. The class AB loop divides a common-mode error of X and Y by 1 + T at 100 kHz. Every share stays far over the psrr goal of 60 dB with the loop closed, so no feed is cascoded further. The tail is referred to VSS and to the input's common mode, not to VDD. The psrr bench decides.

## Checks against ngspice

The sizing's figures are first estimates. These runs compared them with the kit's models.

- tests/size.test runs an operating point of cells/busdrv.spice at tt_27 in a unity-gain follower and holds five of the sizing's own figures to it. In its run on the committed files the supply current was 100.1 uA against 100.5 uA (-0.4 %, limit 15 %), MN's current 36.30 uA against IQ = 36.34 uA (-0.1 %, limit 20 %), VDS9 0.2232 V against 0.2204 V (+1.3 %), VSD3 0.2675 V against 0.2601 V (+2.9 %) and X 0.6432 V against 0.6399 V (+0.5 %, limit 10 %).
- The same file opens the follower's loop above DC (1 MH and 1 F) at tt_27. The gain at 1 Hz was 89.6 dB against the sizing's 88.7 dB (limit 3 dB), the unity-gain frequency 18.7 MHz against the Y-side GBW of 15.2 MHz (+23 %, limit 30 %), and the phase margin 72.0 degrees against the first estimate's 77.6 (limit 10 degrees).
- It sweeps the drain of the feed MF1, fed from the root MB0, from 0.65 to 0.75 V at tt_27: 59.9 MOhm against the sizing's 56.2 MOhm (limit 30 %). A first version took the lower devices' gate-side specific current and left out the unit's own resistance, which put the feed at 23.1 MOhm; a scratch sweep of 67 MOhm found it.
- The same file measures RS alone in ngspice and holds it within 2 % of the formula the sizing draws it by, the nominal xhigh_po of the kit's combined models (two heads of 188.2/(weff + 1.41) Ohm and a body of 2000 (l - 0.0592)/weff Ohm). A first version took the libs.ref wrapper's base model, whose one end of rcon and body of 2000 l/w put RS 7.5 % above ngspice, and that test found it.
- `gorvik opcheck` runs the operating point at all eleven corners and three states (below). A first version of the sizing predicted IQ as sense x diode x unit current, 32 uA, and the check found 34.7 to 38.0 uA, 8 to 19 % high (review case S-4, doc/attempts.md). studies/iq/README.md splits that into MS against M9 (+4 to +7 %), the selector's stacks at rest (4 to 10 % under the senses' mean, from the diodes' channel-length modulation and the upper stack devices' body effect) and MN against MSN (+0.5 to +3.9 %), and the sizing now carries all three.
- A one-off open-loop AC run of the same kind at ss_85 and ff_85 (not kept) gave 14.3 and 20.7 MHz with 76 and 64 degrees of phase. An earlier version sized with GBW = gm1/(2 pi CC2) put CC2 at 1.04 pF, and the same run gave 8.8 MHz at tt_27 and 6.9 MHz at ss_85, under the 10 MHz limit. That is why step 2 uses the Y-side form.
- tests/review.test probes the class AB loop at tt_27 at rest with Middlebrook's voltage and current injections between SO and SI. It crosses at 10.6 MHz with 67.4 degrees against the estimate's 17.5 MHz and 73.2 degrees, and has 58.8 dB of gain at 100 kHz against 63.0 dB. The estimate is therefore high on the crossover (a factor of 1.65) and close on the margin at this point. The other corners and states are the classab bench's.
- tests/review.test also simulates the review cases on the committed schematic (doc/design_review.rst). Without RS and CS the class AB loop oscillates at tt_27 (MN from -2.5 to 701 uA), and with them MN settles after a 10 mV step. I(VDDO) - I(VSSI) equals MN's current at rest. PSRR from VDD at tt_27 is 80.4 dB at 100 kHz and 57.9 dB at 1 MHz.

## Operating point

`bin/gorvik opcheck` (lib/gorvik/opcheck.tcl, `make opcheck`) runs the committed schematic at all eleven corners, one ngspice process a corner, with three copies of busdrv in each deck: at rest as the unity-gain follower at 0.9 V, and at full sink and full source as the inverting amplifier of gain -1 (100 kOhm input and feedback resistors) with the output at the swing rows' 0.15 V and 1.65 V. It reads every device's first finger (VDS, VGS, ID, ngspice's vdsat, gm, gds and gmbs), and writes one row a device, state and corner to build/size/opcheck.tsv with the sizing's predicted current, VGS and VDS and the table's VDSsat at the check gain of 20 beside it. The summary goes to build/size/opcheck.txt.

A held device is in saturation when its VDS is at least ngspice's vdsat and its gms/gds at least the check gain. The held devices are the signal path: M0 to M10, MS, MN, MP, MD, MI, MSN, MSI and the selector's diodes SM3 and SM4. The selector's stacks run one device in the linear region by design, the bias generators' series chains run there too, and the pair's dummies are off, so those rows are printed and not held. MN at full sink and MP at full source sit with their drains at the swing rows' levels (gms/gds of 13 and 3.3 at ff_85), which the swing rows judge, so they are not held there either. IQ (MN's current at rest) must lie within 5 % of the sizing's prediction at every corner.

The figures below are from `bin/gorvik opcheck -out build/size` on the committed files, which passes. Margins are VDS over ngspice's vdsat.

| Corner | IQ ngspice (uA) | IQ predicted (uA) | Supply ngspice (uA) | Supply predicted (uA) | Tightest at rest | Tightest at full sink | Tightest at full source | Least gms/gds held | Largest VDS difference at rest (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 36.30 | 36.34 | 100.1 | 100.5 | M3 +129 mV | M4 +129 mV | M3 +129 mV | 117 (M9, sink) | -10.9 (M5) |
| tt_m20 | 37.95 | 38.06 | 102.4 | 103.1 | M3 +118 mV | M4 +118 mV | M3 +118 mV | 111 (M9, sink) | -13.5 (M5) |
| tt_85 | 34.85 | 34.88 | 98.08 | 98.32 | M3 +142 mV | M4 +142 mV | M3 +142 mV | 121 (M9, sink) | -10.4 (M5) |
| ss_m20 | 38.05 | 38.15 | 102.5 | 103.2 | M3 +119 mV | M4 +119 mV | M3 +119 mV | 112 (M9, sink) | -13.8 (M5) |
| ss_85 | 35.02 | 35.05 | 98.32 | 98.57 | M3 +143 mV | M4 +143 mV | M3 +143 mV | 122 (M9, sink) | -11.0 (M5) |
| ff_m20 | 37.87 | 37.98 | 102.2 | 103.0 | M3 +117 mV | M4 +117 mV | M3 +117 mV | 110 (M9, sink) | -13.2 (M5) |
| ff_85 | 34.67 | 34.70 | 97.84 | 98.05 | M3 +140 mV | M4 +140 mV | M3 +140 mV | 120 (M9, sink) | -9.8 (M5) |
| sf_m20 | 37.96 | 38.14 | 102.3 | 103.2 | M3 +118 mV | M4 +118 mV | M3 +118 mV | 110 (M9, sink) | -14.1 (M5) |
| sf_85 | 34.85 | 34.93 | 98.08 | 98.40 | M3 +142 mV | M4 +142 mV | M3 +142 mV | 121 (M9, sink) | -11.1 (M5) |
| fs_m20 | 37.96 | 37.99 | 102.4 | 103.0 | M3 +117 mV | M4 +117 mV | M3 +117 mV | 108 (M0, rest) | -12.8 (M5) |
| fs_85 | 34.85 | 34.83 | 98.10 | 98.24 | M3 +141 mV | M4 +141 mV | M3 +141 mV | 117 (M0, rest) | -9.8 (M2) |

Every held device is in saturation at every corner and state, and IQ lies within 0.5 % of its prediction. The tightest device everywhere is M3 or M4, the folding sources, at 117 to 143 mV over vdsat (0.24 to 0.30 V against 0.12 to 0.16 V). M7 at full sink and M8 at full source, the stacks of review case C-2, keep 0.289 V or more at 85 C (0.302 V at ff_85, against a vdsat of 0.096 V and gms/gds of 145). The sizing puts VDS and VGS of the signal path within 15 mV of ngspice at rest. The largest differences are M5's and M6's VSD, which the sizing reads 10 to 14 mV high, mostly because it puts VSD3 7.4 mV low and X 3.3 mV low at tt_27 (0.2601 V against 0.2675 V, and 0.6399 V against 0.6432 V).

tests/opcheck.test holds the check's own figures to second measurements at tt_27 at rest: MN's current from its first finger times 8 against the VSSO port current (36.295 uA both), M5's and M7's VDS against node voltages (within 0.2 mV) and M9's gms/gds against a drain and source step of a lone device at its measured bias (117.05 against 117.07).

## Start-up

`bin/gorvik startup` (`make startup`) runs the schematic as the follower at ss_m20 and ff_85 from five starts, each in its own ngspice process, and holds MN's and MP's currents to the plain operating point's within 20 %. The plain operating point itself must carry at least half the target IQ (17.5 uA) in both devices, so that a reference in a zero-current state is refused.

| Start | How |
|---|---|
| zero | an operating point with .nodeset VCN = 0 V and VCP = VDD |
| line | an operating point with .nodeset SO = SI = 0 V |
| zero_tran | 20 us of transient from .ic VCN = 0 V and VCP = VDD, every other node at 0 V, supplies on |
| line_tran | the same from SO = SI = 0 V |
| power | VDD ramped from 0 V to VDD in 1 us with every node at 0 V, 20 us, currents averaged over the last 2 us |

On the committed schematic every start ends in the biased state at both corners, within 0.1 % of the plain operating point (38.05 uA at ss_m20 and 34.67 uA at ff_85). tests/patches/feeds_on_vcn.patch moves the gates of the three feeds MF1A to MF3A from IBIAS to VCN in a copy of the netlist, which recreates the zero-current state of review case C-3. There the power, zero_tran and line_tran starts fail at both corners (MN under 0.42 uA), while the two operating points still find the biased state, because ngspice's Newton leaves the nodeset. The zero start on that copy is the listed miss opcheck-9.3, so the transient starts are the ones that can see a zero-current state.

## Not yet done

- The class AB loop's margins are first estimates with rough capacitances. `gorvik predict` (doc/model.md) measures the loop at tt_27 at rest, full sink and full source, and at full source it reads 17.6 degrees where this estimate holds at least 55.3 (review case E-5). The classab bench (rows classab_pm and classab_gm) must measure every corner and output level, and the network's zero must be run at the resistor and capacitor corners.
- The main loop's phase margin estimate leaves out the X path and G's pole, which the AC run above shows to matter at ff_85.
- MD stays at one finger, the output mirror's ratio of 8. G's pole at full sink is 10.8 MHz at tt_27, and the class AB estimate carries G through CC1's return at X. Whether MD needs more current at full sink (review case R2-3, D-3) is left to the classab bench.
- The unit choice of step 1 compares first-order IQ. With the second-order terms the chosen pair gives 36.3 uA at tt_27 (+3.8 % on the target), and 4 units over a diode of 3 would give about 33.8 uA (-3.4 %), so the two lie about equally far from it. The choice was left as it is, since the class AB redesign of review case S-1 may move the output stage.
- The three-sigma supply estimate of 117.8 uA misses the goal of 110 uA, and the largest of 40 mismatch samples at ss_m20 (114.2 uA) does too. Both are under the 120 uA limit.
- IQ's second-order terms are predicted at rest only. At full sink and full source the senses leave their rest levels, and the idle currents there are the swing bench's (`gorvik:bench:imin_ratio`).
