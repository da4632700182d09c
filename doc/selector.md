# Minimum-current selector

busdrv holds its output quiescent current with the minimum-current selector of Class AB CMOS Operational Amplifier for Low Supply Voltage (thesis), section 4.2, in the split form of its figure 4.6. Two nfet senses copy the output currents. MSN shares Y with MN, and MSI shares X with MI, whose current MD mirrors into MP. The copies flow out of two pfet diodes, M4 for IN and M3 for IP. Two stacks of pfet devices, each on the gates of both diodes, pass a current that the class AB loop holds equal to a reference. That current reaches line S through the nfet diode SEL. The relation between IP and IN that the stacks impose is what the class AB control does to the output stage.

| Device | Size in the cell | Role |
|---|---|---|
| MN | 8 fingers of the output nfet unit | output nfet, gate Y |
| MSN | 1 finger of the same unit | sense of MN, IN/8 |
| MP, MD | 8 fingers and 1 finger of the output pfet unit | output pfet and its diode |
| MI, MSI | 1 finger each of the output nfet unit | phase inverter and its sense, IP/8 |
| M3, M4 | 1 selector pfet unit each | diodes of the IP and IN copies |
| M1A, M2A, M1B, M2B | 1 selector pfet unit each | the split stacks |
| SEL | 1 selector nfet unit | the selector's output diode |

The units and ratios are targets in spec/busdrv.tcl (output units L = 0.5 um, W = 5 um, selector unit L = 0.5 um, W = 5 um, sense ratio 8, IQ = 35 uA). The sizing of busdrv chose the sense ratio of 8 and the 0.5 um selector unit, because the class AB loop's estimate needs the selector's diode poles high and a loop gain that the network can bring down with a smaller capacitor (doc/sizing.md). `bin/gorvik cells` writes the cell, cells/selector.spice, from them.

## Relations

We use the unified charge-control model as (A2.1) of the thesis gives it. At each end of the channel (VP - VS)/phi_t = F(i), with F(i) = sqrt(1 + i) - 2 + ln(sqrt(1 + i) - 1), i the forward level at the source or the reverse level at the drain, and VP set by the gate alone. The selector's f of annex 2 is F + 1, so the relations below read the same in f.

In the unsplit circuit of figure 4.2(b) the diodes M3 and M4 sit at levels iP and iN with their sources on the rail. M1 shares M4's gate and M2 shares M3's gate. M2 sits on M1, and both carry iB at the diodes' aspect ratio. Call the node between them X.

- M2 is saturated at level iB with its source at X, and M3 is at iP with its source on the rail, so VX/phi_t = F(iP) - F(iB).
- M1 has M4's gate and source, so its forward level is iN. It carries iB, so its reverse level at X is iN - iB, and VX/phi_t = F(iN) - F(iN - iB).

Equating the two gives the unsplit relation

f(iP) + f(iN - iB) = f(iN) + f(iB)

This is (A2.7), f(iP) + f(iN) = f(iB) + f(iN + iB), with the iN of (A2.7) standing for iN - iB, the reverse level of M1. It also gives what section 4.2 describes, IP = IN = 2 IB at the crossing and both tending to IB at the ends, at every level. Read with iN as M4's current, (A2.7) does not. The tool keeps (A2.7) as the thesis states it (form thesis), the relation above (form unsplit) and the split relation (form split).

In the split circuit M1 becomes M1A and M1B and M2 becomes M2A and M2B, all at the diodes' unit. Stack A has M1A on M4's gate under M2A on M3's gate. Stack B has the gates crossed. The two drains are joined. With a and b the levels of the two stacks, the same steps give

f(iP) + f(iN - a) = f(iN) + f(a)
f(iN) + f(iP - b) = f(iP) + f(b)
a + b = iB

Swapping iP and iN swaps a and b and leaves their sum, so the split selector treats IP and IN alike (review case R1-1). At rest a = b and both diodes sit at iB, so the output stage rests at IQ = sense x IB whatever the level. The reference of the cell is therefore IQ/8 = 4.375 uA.

Every term is a channel potential at a source or a drain, and the gates enter only as shared gates. The levels are therefore source-side levels (doc/acm.md). We convert currents with one scale for the whole selector, the current of one unit of source-side level at the sense current at rest. At tt_27 the diodes' fitted level 3.34 gives a source-side level of 13.7.

## Idle currents

At full sink the output sinks IOUT, so IN = IP + IOUT, and the relation at the fixed iB gives IP. At full source the roles swap. `bin/gorvik selector -ib IB -iq IQ -iout IOUT` prints, for each form, the rest level and the idle current of each output device and its ratio to IQ. With IQ = 35 uA and IOUT = 75 uA (the swing rows' 0.15 V and 1.65 V into 10 kOhm returned to 0.9 V) it gives the ratios below.

| iB | thesis, sink | thesis, source | unsplit, sink | unsplit, source | split, both |
|---|---|---|---|---|---|
| 0.1 | 0.757 | 0.206 | 0.621 | 0.601 | 0.611 |
| 1 | 0.780 | 0.146 | 0.659 | 0.562 | 0.608 |
| 3 | 0.793 | 0.102 | 0.685 | 0.536 | 0.604 |

The thesis form, read with iN as M4's current, keeps IP near 0.78 IQ at full sink and lets IN fall to 0.10 to 0.21 IQ at full source. This is the asymmetry that the first review reported (R1-1). Its figures, 0.72 IQ and 0.02 to 0.09 IQ, were taken at an output current that the review does not state. The unsplit circuit itself is only mildly asymmetric, and the split one is symmetric (review case E-1).

## Checks in ngspice

tests/cells.test feeds the diodes of each stack circuit from ideal sources at tt_27 (tests cells-6.1 to cells-6.7). The sense current at rest is 4.375 uA, and the other points put one diode at eight times and the other at half of it. The stacks drain into an nfet diode as SEL does in the cell.

| Circuit | IP (uA) | IN (uA) | ngspice (uA) | its relation (uA) | (A2.7) read with iN = IN (uA) |
|---|---|---|---|---|---|
| unsplit | 4.375 | 4.375 | 2.036 | 2.188 | 2.528 |
| unsplit | 35.0 | 2.19 | 1.955 | 2.187 | 11.67 |
| unsplit | 2.19 | 35.0 | 1.859 | 1.851 | 1.859 |
| split | 4.375 | 4.375 | 4.064 | 4.375 | |
| split | 35.0 | 2.19 | 3.809 | 4.038 | |
| split | 2.19 | 35.0 | 3.809 | 4.038 | |

The split relation holds within 7.1 % of its circuit and the unsplit within 10.6 %. Test cells-6.2, the unsplit stacks at 35 and 2.19 uA, misses its 10 % limit with the 0.5 um unit and stands in tests/misses. With the earlier 1 um unit every point was within 4.5 %. (A2.7) read with iN as M4's current puts 11.7 uA through a stack whose smaller input is 2.19 uA. These figures are from the stack circuits of tests/cells.test run through `gorvik::cells::stacks` on the committed sizes.

The whole cell runs in `bin/gorvik cellcheck` (and in tests/cells.test). Two servos stand in for the amplifier. One moves X and Y together until the selector's current equals the reference, and the other moves them apart until OUT sits at 0.9 V. A current source drives OUT from full source (82.5 uA out of the pin) to full sink (82.5 uA into it), the swing rows' 75 uA into the load and the 7.5 uA that the inverting benches' 100 kOhm feedback resistor adds at 0.15 V and 1.65 V. The check runs at tt_27 and at the corner where the predicted idle current is least, which is ss_m20 (0.5870 IQ against 0.5886 IQ at most, so the spread over corners is small). The idle current is held to the prediction within 20 %.

| Corner | Figure | ngspice (uA) | predicted (uA) | error |
|---|---|---|---|---|
| tt_27 | IQ at rest | 37.98 | 35.00 | +8.5 % |
| tt_27 | MP at full sink | 22.51 | 20.57 | +9.4 % |
| tt_27 | MN at full source | 23.00 | 20.57 | +11.8 % |
| ss_m20 | IQ at rest | 39.24 | 35.00 | +12.1 % |
| ss_m20 | MP at full sink | 22.96 | 20.54 | +11.8 % |
| ss_m20 | MN at full source | 23.99 | 20.54 | +16.8 % |

These figures are from `bin/gorvik cellcheck` on the committed cells. Most of the error is in IQ at rest, and the idle currents are 0.59 to 0.61 of the simulated IQ. Note that the cell holds OUT at 0.9 V. At the swing levels MN or MP leaves saturation while its sense does not, so the sense overstates the busy device's current and the idle device sits a little lower. The swing bench measures that case on the block.

MD carries MP's current over 8, so its floor at full sink (review case R2-3) is 2.57 uA by prediction and 2.81 uA in the cell at tt_27.
