# Supply rejection of busdrv

This study splits busdrv's supply rejection from VDD into its paths, holds the model's VDD column to the psrr bench at every corner, and compares CC1 returned to F1 with CC1 returned to SX. Its results and their reading are in doc/psrr.md.

## Running it

`tclsh studies/psrr/study.tcl` prints every figure as "label = value". It needs ngspice 45 and PDK_ROOT, and it writes only under build/study/psrr.

1. It writes build/study/psrr/busdrv_study.spice from cells/busdrv.spice. The file holds busdrv unchanged and two edited copies, busdrv_split and busdrv_sx (below). The committed netlist is only read.
2. It runs `signoff sim signoff/busdrv.toml psrr --schematic --samples 0 -j 2 --out build/study/psrr/signoff` and reads vdd_100k_db and vdd_1m_db of the eleven corners from what signoff prints.
3. It builds busdrv's design with `gorvik::size::design` as `gorvik predict` does and evaluates `gorvik::model::full $design $corner rest follower` at 100 kHz and 1 MHz from input VDD at each corner. At tt_27 it also moves CC1 from G to F1 onto G to SX in the model, as test model-6.5 does.
4. It runs three decks at tt_27, one ngspice process at a time, each in build/study/psrr/DECK with the project's .spiceinit (num_threads=1) and its log in ngspice.log. Each deck is built by `gorvik::bench::copy` and `gorvik::bench::deck`, so the kit's models load section by section. Each control block runs `op` before its AC analyses. No run has a time limit, and no run draws mismatch samples.

| Deck | Copies of the subcircuit | Analyses |
|---|---|---|
| f1 | busdrv as the follower with AC on VDD (psrr), opened above DC by 1 MH and 1 F with AC on INP (open), and with Middlebrook's probe between SO and SI (rest) | `ac dec 20 1 1e9` with the probe's voltage injection, then again with its current injection |
| sx | the same three copies of busdrv_sx | as f1 |
| split | one follower of busdrv_split, every rail at DC 1.8 V | `ac dec 10 1e4 1e7` once for each drive below, each alone, with line S free and then with 1 F from SI to VSS |

The open copy is read as `gorvik predict` reads it (`gorvik::predict::opened`), and its crossings by `gorvik::figures::crossing`. The probe's loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2), formed by `gorvik::figures::middlebrook` as the classab bench's post script forms it.

## The split copy

busdrv_split moves the VDD terminals of each group of pfets onto a port of its own. MP and MD stay on VDDO, which is already a port.

| Drive | Source driven | Devices |
|---|---|---|
| out | the VDDO rail | MP, MD |
| fold | vdd_fold | M3, M4 (source and bulk), M5, M6 (bulk) |
| vbp | vdd_vbp | M1P, M3P, the generator of M3 and M4's gate line VBP (fed by MF1) |
| vcp | vdd_vcp | MA5P, MB5P, MB7P, M6P, MA7P, the pfet cascode generator of VCP and VG7P (fed by MF2 and MF3) |
| feeds | vdd_feeds | MS1A, MS1B, MS2A, MS2B, the pfet feeds of VCN and VBN |
| sel | vdd_sel | SM1A, SM2A, SM1B, SM2B, SM3, SM4 of the selector |
| ibias | the top of the 5 uA IBIAS source | none inside busdrv |
| all | every source above at once | |
| common | 1 A into X and 1 A into Y, VDD quiet | X and Y are brought out as ports for this |

A pfet whose gate line comes from another group's generator (M3 and M4 from VBP, M3P, M5 and M6 from VCP, and the feeds from VBP and VCP) takes that line through an E source in series with its gate. The source adds the device's own rail and subtracts the generator's rail, so a device sees the line's error against its rail, whichever group carries the ripple. With every rail driven alike, each of these sources holds 0 V. The groups' responses then add up to the response with all rails driven, and that response equals the unsplit follower's. The driver prints both of these checks.
