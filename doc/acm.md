# ACM parameters of nfet_01v8 and pfet_01v8

gorvik sizes every device from the ACM model, so its specific current, slope factors and threshold are taken from the kit's own DC sweeps at each corner of the specification. `bin/gorvik extract` writes them to `devices/sky130_acm.tcl`, one entry for each device, length, finger width and corner. The lengths are 0.5, 1, 2 and 4 um, each at the lower edge of a model bin, and the finger widths are 1, 3 and 5 um, one in each width bin. The kit's bins follow the finger width and not the total width, so an entry holds for any number of fingers of its width (review case C-4 below).

## Sweeps

One ngspice process runs a whole corner. Its circuit holds all 24 devices (nf = 1) on a shared gate and drain, each with its own 0 V source in the drain for its current and its own gate offset source. Each device has a twin for the capacitance step (below), so the circuit holds 48. The pfet copies see the gate and drain voltages negated through unit-gain sources, with the bulk at 0 V. `.options abstol=1e-15` keeps the weak-inversion currents resolved.

| Sweep | Bias | Used for |
|---|---|---|
| saturation | VG from 0 to 1.8 V in 5 mV steps, VDS = 1 V | n, IS, VT0, nb |
| linear | the same, VDS = phi_t/2 | the thesis's set, reported beside |
| drain | VD from 0 to 1.8 V in 5 mV steps, gate at the level of if = 0.3, 1, 3, 5, 10 and 30 | gds/ID and gms/ID against VDS |
| capacitance | one AC point at 1 MHz, the twins' gates at the level of if = 3, VD = 0.9 V | cgd and cdb a finger |
| charge | an operating point at each level of `charges` (0.01 to 30), the twins' gates at the level's voltage, VD = 0.9 V | BSIM4's charge matrix a finger |

The models are taken from the corner's section of `libs.tech/combined/sky130.lib.spice` in the section's order, keeping its `.param` switches and the FET files only (`parameters_fet_<process>`, the resistor and capacitor parameter files, `models_global`, `models_fet`). For the ss and ff corners the limits pair res and cap high or low, and those parameter files replace the nominal ones. A one-off deck at ss 85 C gave the same gm and gds to seven digits for one nfet and one pfet with this subset as with the whole section.

The runner (`lib/gorvik/spice.tcl`) drives ngspice in pipe mode, so the models load once and every step of a corner runs in the same process. Each process has its own folder under `build/run/` with `num_threads=1` in its `.spiceinit`, and processes run in parallel up to the core count (`GORVIK_JOBS` overrides it). An ngspice error line, a process that ends before its last step, a missing data file and an unparsed row all stop the run with a message that names the folder.

## Fit in moderate inversion

n and IS are fitted to the saturation sweep over the design window, if from 0.3 to 30:

gm/ID = 2 / (n phi_t (1 + sqrt(1 + if))),  if = ID / IS

For a trial IS, each point in the window gives its own n. The n that minimises the worst relative error of gm/ID is the mean of the least and greatest of these, and the worst error is then (max - min) / (max + min). IS is searched on a logarithmic grid of 201 points over every value that keeps the window inside the sweep, and then on a second grid of 201 points around the best one. A trial IS that puts fewer than 10 points in the window is skipped. VT0 is the gate voltage where ID = 3 IS, because F(3) = 0 (VP = VS there).

Each fit reports its worst gm/ID error and its worst VG error, with VG = VT0 + n phi_t F(if) from the unified charge-control model. A fit past 10 % or 10 mV is refused, and the message names the device, length, width and corner.

nb is the median of 1 + gmb/gm over the same points, reported with its spread (greatest minus least, over the median).

## Why the gate and the source need separate slopes

The ACM model uses one slope factor for the gate and for the source. On this kit the two differ. The fitted gate-side n is 1.44 to 1.77 (nfet) and 1.84 to 2.10 (pfet) over all corners, while 1 + gmb/gm is 1.21 to 1.24 and 1.23 to 1.28 and varies by 0.5 to 2.4 % over the window. Used on the source side, the gate-side n puts gms and the body effect far too high, which is review case C-1. The table therefore keeps both, and the tool uses them as follows.

| Quantity | Taken from |
|---|---|
| gm, VG, inversion level | n, IS and VT0 of the fit |
| gms | nb gm |
| VGS shift for a source VSB above the bulk | (nb - 1) VSB |
| VDSsat at gain A | phi_t [ln(A) + sqrt(1 + if_s) - 1], with if_s the level whose gms/ID = 2 / (phi_t (1 + sqrt(1 + if_s))) equals nb times the gate-side gm/ID |

## The thesis's linear-region method

Class AB CMOS Operational Amplifier for Low Supply Voltage (thesis) extracts VT0 and IS from gm/ID at VDS = phi_t/2. We run it beside the fit and report its figures as `n_linear`, `vt0_linear`, `isq_linear` and `plateau_spread`. They are not used for sizing.

At VG = VT0 the pinch-off voltage equals the source voltage, so F(if) = 0 and if = 3. At the drain, F(ir) = (VP - VD) / phi_t = -1/2, and with f = F + 1 this gives ir = f^-1(1/2) = 2.1196. Then

- ID = IS (if - ir) = 0.8804 IS,
- gm = (gms - gmd) / n = (2 IS / (n phi_t)) (2 - sqrt(1 + ir)), from (3.4),
- gm/ID over its weak-inversion value 1/(n phi_t) is 2 (2 - sqrt(1 + ir)) / (3 - ir) = 0.5310.

These are the thesis's 0.88 and 0.531, and `gorvik::acm::linearconstants` computes them rather than storing them. The weak-inversion value of gm/ID is the median over currents from 100 pA to 3 nA, so a one-point spike does not move it (review finding R1-7). VT0 is the gate voltage where gm/ID falls to 0.531 of it, and IS is ID there over 0.88.

On this kit the method does not hold. The pfet's gm/ID still varies by 13 to 41 % between 100 pA and 3 nA, so it has no plateau, and the nfet's by 2.2 to 17 %. The table at tt_27 (`devices/sky130_acm.tcl`, from `make devices`) shows how far the two sets lie apart at 5 um fingers.

| Device | L (um) | n fitted | n linear | Isq fitted (nA) | Isq linear (nA) | VT0 fitted (V) | VT0 linear (V) | plateau spread |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.5 | 1.542 | 1.452 | 283 | 151 | 0.675 | 0.657 | 2.7 % |
| nfet_01v8 | 1 | 1.518 | 1.438 | 276 | 160 | 0.643 | 0.626 | 3.7 % |
| nfet_01v8 | 4 | 1.474 | 1.476 | 269 | 189 | 0.605 | 0.596 | 6.2 % |
| pfet_01v8 | 0.5 | 1.969 | 1.491 | 131 | 23.8 | 1.045 | 0.945 | 22.6 % |
| pfet_01v8 | 1 | 1.969 | 1.551 | 136 | 30.4 | 1.084 | 0.993 | 25.2 % |
| pfet_01v8 | 4 | 1.974 | 1.924 | 133 | 68.2 | 1.111 | 1.082 | 37.6 % |

Over all 264 entries the worst fit errors are 7.13 % and 8.65 mV for the nfet (L = 2, W = 5 at fs_85) and 6.43 % (L = 1, W = 5 at ss_m20) and 7.02 mV (L = 4, W = 3 at sf_85) for the pfet, all inside the 10 % and 10 mV limits.

## Output conductance

The long-channel ACM model has no output conductance in saturation, so the table adds it. From each drain sweep, at the gate voltage where the saturation sweep carried the current of the level, the table holds gds/ID and gms/ID (gms = gm + gmbs + gds) at 14 drain voltages from 50 mV to 1.2 V. `gds_id` and `gms_id` have a row for each level of `levels` and a column for each VDS of `vds`.

## Capacitances

The open-loop model (doc/model.md) adds the overlap and junction capacitances to each device's intrinsic charge matrix. The table holds them a finger. The twin of each device carries the drain and source areas and perimeters that busdrv's netlists draw (`gorvik::cells::geometry`) and sits on 0 V sources of its own in the gate and the drain, so the sweeps' devices keep the bare geometry that the fit was made with. After the drain sweeps, one AC point at 1 MHz runs with 1 V of AC on the shared drain at 0.9 V and every twin's gate at its level-3 voltage. The gate source then carries Cgd's current and the drain source Cgd + Cdb's, in opposite senses. `cgd` is the gate current over omega and `cdb` the drain current over omega less `cgd`. A missing or non-numeric print, currents in the same sense, or a value that is not positive stops the extraction.

In saturation the intrinsic Cgd is nearly zero, so `cgd` is the overlap and fringe. `cdb` is the drain junction at VDB = 0.9 V. The model uses it for the source junction too.

| Entry at tt_27 | cgd (fF) | cdb (fF) |
|---|---|---|
| nfet_01v8 L = 2 W = 3 | 0.7456 | 1.377 |
| pfet_01v8 L = 2 W = 3 | 0.2268 | 1.217 |

The open-loop model takes each device's intrinsic charge matrix from the kit too. After the AC point, an operating point runs at each of the eight levels of `charges` (0.01, 0.03, 0.1, 0.3, 1, 3, 10 and 30), every twin's gate at the voltage where its saturation sweep carried the level's current and the drain at 0.9 V. Each twin prints BSIM4's nine derivatives dQj/dVk over gate, drain and source (cgg, cgd, cgs, cdg, cdd, cds, csg, csd, css, in the kit's sign). `charge` holds them a finger, a row a level. A missing print, a word that is not a number or a Cgg that is not positive stops the extraction.

The ACM's own charge, from the levels of the I-V fit, is far smaller than the kit's in weak and moderate inversion. The nfet's model card sets capMod 2, noff 3.40 and voffcv -0.173 V, which lower the C-V threshold below the I-V one and widen its onset. For nfet_01v8 L = 2 W = 3 at tt_27 the kit gives Cgs = 12.6 fF a finger at level 0.01 and 26.8 fF at level 3 (Cox is 49.8 fF), where the ACM gives 0.12 and 14.8 fF. The charge of the folded cascodes sets the main loop's gain margin (studies/mainloop/README.md), so the model takes the kit's.

| Entry at tt_27, level 3 | cgg | cgs | cdg | cds | csg | css (fF) |
|---|---|---|---|---|---|---|
| nfet_01v8 L = 2 W = 3 | 30.84 | -26.78 | -9.90 | 12.65 | -14.84 | 18.95 |
| pfet_01v8 L = 2 W = 3 | 27.69 | -23.98 | -8.97 | 11.45 | -13.44 | 17.17 |
| nfet_01v8 L = 0.5 W = 5 | 12.18 | -10.78 | -3.82 | 4.78 | -5.73 | 7.16 |

`gorvik predict` holds the model's Cgs and Cds of every held device in busdrv, taken from these rows at the device's own level, to ngspice's at the operating point within 20 %. They agree within 3.3 % at tt_27 (doc/model.md).

Test extract-8.6 runs both devices at that bias again, once as the step's own AC point and once as a transient with the drain ramped at 2 mV/us through 0.9 V and back, where C = i/(dV/dt). The three figures (table, AC and transient) agree to four digits.

The gds table's levels include 5 because the pfet mirror units of busdrv sit at level 5.1. Between levels 3 and 10 gds/ID at 0.25 to 0.3 V falls 1.6 to 2.1 times. With that gap and an integer division in the interpolation, the prediction check read the gds of M3 and M4 22 % off (review case E-7).

## Second simulation at tt

`bin/gorvik acmcheck` checks the table against ngspice at tt_27 for every device, length and width at if = 1, 3, 10 and 30. Each device is biased at the current of the level, Isq (W/L) if, by a current source into its drain, and a voltage-controlled source of gain 1000 drives its gate so that its drain sits at 1 V. A second copy runs with its source 0.35 V above the bulk and its drain at 1.35 V. A third copy, in a circuit of its own, has its gate held at the first copy's gate voltage and its drain swept. VDSsat is read where gms/gds rises through 10, and gds/ID and gms/ID at VDS = 0.5 V are set against the table's row of the level. The drain sweep runs apart because with the servos in the same circuit every sweep point needed source stepping, and that run was stopped unfinished after ten minutes.

| Figure | ngspice | Table | Limit |
|---|---|---|---|
| gm | gm at the servo's current | gm/ID of the fit times ID | 10 % |
| VGS | the servo's gate voltage | VT0 + n phi_t F(if) | 10 mV |
| gms | gm + gmbs + gds | nb gm of the table | 10 % |
| VGS shift | VGS of the lifted copy minus VGS | (nb - 1) 0.35 V | 10 mV |
| VDSsat | VDS where gms/gds = 10 | (3.5) at if_s, A = 10 | 15 % |
| gds/ID, gms/ID | at VDS = 0.5 V in the drain sweep | the table's row of the level | 5 % |

`bin/gorvik acmcheck -table devices/sky130_acm.tcl` on the committed table (672 figures, about 22 s in one process) passed 660 of them. Errors are the table's value relative to ngspice's.

| Figure | nfet_01v8 | pfet_01v8 |
|---|---|---|
| gm | -5.3 to +6.3 % | -6.5 to +6.1 % |
| VGS | -1.3 to +4.1 mV | -3.6 to +5.0 mV |
| gms | -5.6 to +5.8 % | -7.3 to +6.0 % |
| VGS shift | +4.0 to +8.5 mV | +4.1 to +10.3 mV |
| VDSsat | -9.7 to +14.2 % | -11.4 to +24.2 % |
| gds/ID | -0.09 to +0.18 % | -0.56 to +0.20 % |
| gms/ID | +0.07 to +0.24 % | +0.06 to +0.26 % |

The gds table and this sweep find each level's gate voltage in different ways (interpolation in the saturation sweep against the servo). The 5 % limit catches a factor of 2, but a row or column out of place only where its neighbour differs by more than 5 % at 0.5 V, which is not everywhere. At tt_27 the neighbouring VDS points differ by at least 3.3 %, and for the pfet at L = 4, W = 3 the rows of if = 1 and 3 are equal at 0.5 V.

The twelve misses are listed in `tests/misses` with their figures. Eleven are the pfet's VDSsat at if = 1, where (3.5) gives 104 to 110 mV against 86 to 91 mV in ngspice at every size but L = 1, W = 1. The cause is (3.5) at low levels for this device and not nb. For L = 0.5, W = 1, the if_s that ngspice's own gms/ID gives (6.7) still yields 105.6 mV against 91.2 mV (a one-off calculation in tclsh from the check's figures). The twelfth is the VGS shift of the pfet at L = 0.5, W = 1 and if = 30, 86.7 mV against 76.4 mV, because nb is taken at VSB = 0 and the body effect flattens as VSB grows. Both misses put the table's value above ngspice's, so a headroom check made with them leaves more room than the device needs.

## Review cases

C-1 is shown by the planted bug `tests/patches/nb_as_n.patch`, which writes the gate-side n as nb. With it, the check at L = 1, W = 5 (test acmcheck-4.3) gives the following, against the table's own figures beside.

| Figure | nfet_01v8 with nb = n | nfet_01v8 | pfet_01v8 with nb = n | pfet_01v8 |
|---|---|---|---|---|
| gms error | +18 to +29 % | -4.5 to +4.5 % | +46 to +65 % | -6.3 to +5.8 % |
| VGS shift, table against ngspice | 181 against 73 to 76 mV | 82 against 73 to 76 mV | 339 against 84 to 88 mV | 94 against 84 to 88 mV |
| VDSsat error | -22 to -6 % | -5.5 to +12.8 % | -41 to -23 % | -10.4 to +15.1 % |

C-4 is shown by the table at tt_27 and by test acmcheck-5.1. At L = 1 um, VT0 of the pfet is 1.024 V with 1 um fingers and 1.084 V with 5 um fingers, and gds/ID of the nfet at if = 3 and VDS = 0.3 V is 0.239 against 0.173 per volt. When the 1 um devices are checked against the 5 um entries, VGS fails for both devices.

## Run time

`bin/gorvik extract -out build/devices/sky130_acm.tcl` wrote the whole table (2 devices, 11 corners, 4 lengths, 3 finger widths, 264 entries) in 26.7 s with `GORVIK_JOBS=2` and in 20.0 s with 8 processes on the project machine, with about 44 s of processor time each, and both tables were byte for byte the committed one. The machine reports 8 processors, but the 8-process run kept only 2.2 of them busy on average. One corner alone takes 3.9 s, of which the fits, run in the Tcl process between ngspice steps, take about 0.7 s. CI prints the time of its extraction as `stage extract`.

## Commands

| Command | Does |
|---|---|
| `bin/gorvik extract ?-corners C ...? ?-devices D ...? ?-lengths L ...? ?-widths W ...? ?-out F? ?-limits F?` | writes the table (default `build/devices/sky130_acm.tcl`, corners from `signoff/busdrv.limits.toml`) |
| `bin/gorvik acm -device D -length L -width W ?-corner C? ?-table F?` | prints one entry, one `name = value` a line (default corner tt_27, table `devices/sky130_acm.tcl`) |
| `bin/gorvik acmcheck ?-table F? ?-corner C? ?-out F?` | the second simulation, written to `build/acm/acmcheck.tsv`, exit 1 when a figure is past its limit |
| `make devices`, `make acmcheck` | the two runs on the built table |
| `make commit-devices` | copies the built table over `devices/sky130_acm.tcl` |

An unknown device, length, width or corner, or a kit other than sky130A, is refused before anything runs. The table is written to a scratch file and renamed at the end, so a failed run leaves the earlier table as it was.

## Tests

| File | Covers |
|---|---|
| `tests/acm.test` | the equations at points worked by hand, f and its inverse, the linear-region constants, the table reader and `gorvik acm` |
| `tests/extract.test` | the fit and the linear method on sweeps computed from the model, a recorded sweep and its bent copies at 9.5 and 10.5 % and mV (`tests/cases/fit/`, written by `generate.tcl` there), the limits just past and inside, ngspice data and runs that fail, the refused options, the limits file reader, the capacitance step's printed currents and its second simulation by a transient ramp, the charge step's printed matrices and its refused prints |
| `tests/acmcheck.test` | the check's limits, the second simulation at tt for each device, length and width, the three planted bugs of `tests/patches/`, and 1 um fingers against the 5 um entry |
