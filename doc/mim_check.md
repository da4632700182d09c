# Hand check of the MIM unit

The compensation capacitors of busdrv are arrays of `mim_unit`, one `sky130_fd_pr__cap_mim_m3_1` device of 10 x 10 um drawn by `layout/leaf/mim_unit.tcl`. Before the arrays are built we check that the unit's extracted netlist carries the capacitance a designer would expect from the kit's densities. `bin/gorvik mimcheck` measures the capacitance between TOP and BOT of `build/extracted/mim_unit.spice` in ngspice and compares it with a hand calculation from the sizes in `spec/leaf_sizes.tcl`. The unit passes when the two agree within 10 %, and the limit can't be changed from the command line.

## Hand calculation

The hand value uses the area and perimeter densities of the kit's typical rescap file (`$PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice`):

C = camimc W L + cpmimc 2 (W + L)

| Parameter | Value | Unit |
|---|---|---|
| camimc | 2.00e-15 | F/um^2 |
| cpmimc | 0.19e-15 | F/um |

For the nominal 10 x 10 um unit this gives 200 fF of area and 7.6 fF of perimeter, 207.6 fF in all. W and L come from `spec/leaf_sizes.tcl` through `gorvik::sizes::check`.

## Measurement

The check writes a deck into `build/run/mimcheck/`, which is emptied first, and runs ngspice there through the project's runner (`lib/gorvik/spice.tcl`, the one the ACM extraction uses), with `num_threads=1` and the kit's `ngbehavior=hsa` in the folder's `.spiceinit`. The models are taken from the `.lib tt` section of `combined/sky130.lib.spice`, in its order. The deck keeps the section's `.param` switch lines and only these include files:

- `continuous/parameters_fet_tt.spice`
- `continuous/parameters_res_nom.spice`
- `continuous/parameters_cap_nom.spice`
- `continuous/models_global.spice`
- `continuous/models_capacitors.spice`

The fet and resistor parameter files are needed because `models_global.spice` evaluates parameters from them. For the device alone (`tests/cases/mim_device.spice`) a deck that loads the whole tt section with `.lib` gave the same 206.045 fF as these five files, but took 4.2 s, while a whole `bin/gorvik mimcheck` run took 0.08 s with `ngspice -b` and 0.07 s on the runner.

TOP is driven with 1 V AC and BOT is held at 0 V through a 0 V source. The capacitance is C = |I| / (2 pi f) at 1 MHz, with I the current in the source on BOT. The current of the substrate capacitances returns through the netlist's own ground rather than through that source, so only the capacitance between TOP and BOT is measured.

The netlist is read by the check before ngspice sees it. It must contain a subcircuit `mim_unit` with ports TOP and BOT and at least one `sky130_fd_pr__cap_mim_m3_1` device, and every line must be a comment, an R or C element, or an X instance with numeric parameters. This is strict because ngspice reads a garbled value such as `w=1O` as `w=1` without a message. A missing file, an ngspice error line, an ngspice that ends early, a missing result or an unparsed result line fails the check, and the message names the run folder.

## Results

The nominal unit was run with `make check-mim`, which extracts the unit with `signoff extract signoff/busdrv.toml mim_unit` and then runs `bin/gorvik mimcheck`.

| Unit | Drawn W x L (um) | Extracted C (fF) | Hand C (fF) | Error | Verdict |
|---|---|---|---|---|---|
| nominal | 10 x 10 | 215.5 | 207.6 | 3.8 % | pass |
| twice the area | 14.14 x 14.14 | 426.8 | 207.6 | 105.6 % | fail |

The extracted netlist holds the device and a wiring capacitance `Cw0` of 9.49 fF in parallel between BOT and TOP. The kit's model gives 2e-15 F/um^2 (10.15 um)^2 = 206.0 fF for the device, so the measured 215.5 fF (2.155323e-13 F in the ngspice log) is the device plus `Cw0`.

`Cw0` grows with the plate area (18.36 fF in the twice-area unit), and it matches the metal 4 over metal 3 overlap of Magic's sky130A extraction rules (84.03 aF/um^2 over the 100 um^2 plate, plus fringe). Over the capacitor that metal 4 is the top plate's own connection, shielded from metal 3 by the MIM plate, so the overlap is most likely counted a second time on top of the device. Extracted benches would then see about 4.6 % more compensation capacitance than the silicon has. This was read from the tech file and the two netlists, and not measured. The 10 % check holds either way. The sizing does not allow for it, and with the extracted unit in place of the schematic's capacitors, CS included, the falling 1 V edge at ss_85 misses the settle row (signoff/pending).

The twice-area unit is drawn by `tests/mim.test` from `tests/cases/mim_double/sizes.tcl` (w = l = 14.142 um, which Magic draws as 14.14 um) and extracted with `signoff extract` in a project root of its own under `build/test/`. Its row above is the message of test mim-5.1, which runs the same check on that netlist against the nominal 10 x 10 um hand value. Against its own sizes the same netlist passes (hand 410.7 fF, error 3.9 %, test mim-5.2).

## Tests

`tclsh tests/mim.test` covers the hand formula, the limit at 9.9 % and 10.1 % on both sides, the refused inputs (`tests/cases/mim_*`), the measurement of the device alone against the kit's model formula sw_cap_mim_ca (w + dw)(l + dw), and the twice-area unit. It took 2.6 s on the project machine.
