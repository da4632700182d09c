# gorvik

gorvik sizes analog blocks on SKY130 from the ACM all-region MOSFET model and carries them through layout and sign-off. The first block is busdrv, the class AB column-bus driver at the end of each column of a column-parallel imager readout. It sits beside the row decoders and the counter logic, so supply rejection comes first in its design. Its specification is signoff/busdrv.limits.toml, a locked copy that the project never edits.

busdrv is a folded-cascode amplifier with an nMOS input pair, cascoded Miller compensation and a push-pull output whose quiescent current is held by a minimum-current selector. It follows Class AB CMOS Operational Amplifier for Low Supply Voltage (thesis), section 4.3, adapted to 1.8 V and a resistive load.

| Port | Type | Description |
|---|---|---|
| VDD | supply | 1.8 V |
| VSS | supply | 0 V, also the substrate |
| INP, INN | input | non-inverting and inverting inputs, common mode 0.9 V |
| OUT | output | column-bus output, 5 pF in parallel with 10 kOhm to 0.9 V |
| IBIAS | input | 5 uA bias reference, sourced into the pin from VDD |
| VDDO, VSSO | supply | sources of the output devices MP and MN (VDDO also MD's), joined to VDD and VSS at the level above |
| VSSI | supply | source of the phase inverter MI, joined to VSS at the level above |
| SO, SI | internal | line S cut in two, from the selectors and to the gates of M9 and M10, joined at the level above |

VDDO, VSSO and VSSI let a bench measure each output device's current on the extracted netlist, where device names are renumbered. MP's current is I(VDDO) - I(VSSI), because MD carries MI's current. SO and SI let the classab bench place its loop probe on the extracted netlist. Every bench joins each pair through a 0 V source.

## What is built now

The first two leaf cells, the ACM parameter table, the cascode generator and selector cells, busdrv's sizes and schematic, its open-loop model and the op, loop, psrr, settle and classab benches exist. The swing, noise, offset, cmrr and couple benches and the block's layout are not built yet, and each stands as a row of signoff/pending. Until the layout exists, `signoff run` holds busdrv's schematic to each row (the items ROW/schematic). On the schematic every binding row, the class AB loop's margins and the main loop's gain margin included, holds at all eleven corners. On 40 mismatch samples the class AB loop's margins and the falling settle edge at ss_85 still miss, and stand pending (doc/classab.md, doc/schematic.md, doc/psrr.md). benches/README.md lists the benches and their figures. The loop, settle and classab decks write their waveforms, and `bin/gorvik figures -bench NAME`, their post script in signoff/busdrv.toml, reads the crossings, margins and edges from them.

| Leaf | Content | Layout | Schematic |
|---|---|---|---|
| pair_unit | one nfet_01v8 input-pair unit (2 fingers of 5/1 um), a dummy gate at each end and a substrate tap | layout/leaf/pair_unit.tcl | cells/leaf/pair_unit.spice |
| mim_unit | one cap_mim_m3_1 unit of 10 x 10 um | layout/leaf/mim_unit.tcl | cells/leaf/mim_unit.spice |

The dummies' gates and outer diffusions are tied to the tap (port B), so the schematic lists them as two devices from S to B. The unit sizes come from spec/leaf_sizes.tcl, which `gorvik size` writes. The schematics are written apart from the layout, and signoff's LVS holds the two together.

The two circuits that busdrv takes from the thesis are built and checked in ngspice on their own. `bin/gorvik cells` types them out of spec/busdrv.tcl and the ACM table, and `bin/gorvik cellcheck` runs them at their corners.

| Cell | Content | Note |
|---|---|---|
| cells/cascode_nfet.spice, cells/cascode_pfet.spice | low-voltage cascode mirror with the series-device generator of thesis section 3.4, at the current density of busdrv's mirrors | doc/cascode.md |
| cells/selector.spice | the split minimum-current selector with its two senses and an output pair standing in for MN and MP | doc/selector.md |

`bin/gorvik size` sizes the whole block from spec/busdrv.tcl, the limits and the ACM table, checks its headroom, gain, GBW and settling at the eleven corners from the table, prints its class AB estimate, and writes spec/busdrv_sizes.tcl, spec/leaf_sizes.tcl and the flat schematic cells/busdrv.spice. doc/sizing.md gives the procedure, the sizes and the budget. `bin/gorvik opcheck` runs that schematic's operating point at every corner, at rest as a follower and at full sink and full source as the inverting amplifier, holds every signal-path device to saturation (VDS at least ngspice's vdsat and gms/gds at least the check gain) and IQ to its prediction, and writes the table to build/size/opcheck.tsv. `bin/gorvik startup` starts the schematic from VCN = 0 V and VCP = VDD, from line S at 0 V (each as an operating point and as a transient) and from a power-up, at ss_m20 and ff_85, and holds MN's and MP's currents to the plain operating point's. Both exit non-zero on a miss, and `make test` runs them. `bin/gorvik predict` builds busdrv's open-loop model from the ACM figures of the sizing (the four-node matrix of the thesis and a full model with the bias network and the class AB loop), runs ngspice at tt_27 on cells/busdrv.spice, compares gm and gds of the signal path, the selector's stacks and the bias network's units and feeds, VDSsat and the charges Cgs and Cds of the signal path, the DC gain, the poles, the phase margin, the main loop's gain margin against a Middlebrook copy of the loop bench, PSRR from VDD and the class AB loop at three states against the project's limits, writes build/size/predict.tsv and exits non-zero when a row fails. doc/model.md gives the model and its results. tests/predict.test runs it on the committed files, and on copies with the planted bugs of tests/patches/, so `make test` does not run it again as a stage.

devices/sky130_acm.tcl holds the ACM parameters of nfet_01v8 and pfet_01v8 at the eleven corners of the limits, for lengths of 0.5, 1, 2 and 4 um and finger widths of 1, 3 and 5 um, with a table of gds against VDS and each finger's gate-drain and drain-bulk capacitance. `bin/gorvik extract` writes it from ngspice DC sweeps and one AC point, and `bin/gorvik acmcheck` compares it with a second simulation at tt_27. doc/acm.md gives the method and the results.

The leaf scripts run in Magic with the kit's rc file and take their inputs from the environment.

| Variable | Default | Meaning |
|---|---|---|
| GORVIK_SIZES | spec/leaf_sizes.tcl | sizes file, a dict of cell name to parameters in um |
| GORVIK_OUT | build/layout | folder that receives CELL.mag and CELL.gds |
| PDK | sky130A | kit; every other name is refused |

A missing, non-numeric, negative or below-minimum size, or another kit, stops the script with a message naming the cell and the value, exit code 1 and no view written. A view from an earlier run is left as it was.

## Use

    make            # builds the leaf cells and the ACM table, and runs signoff on them
    make test       # from a clean build: leaf cells, ACM table, cells, sizes, opcheck, startup, the MIM check, signoff run, then the tcltest suite
    make acmcheck   # the second simulation of the built ACM table at tt_27
    make cellcheck  # the generator and selector cells in ngspice
    make size       # busdrv's sizes, leaf sizes and schematic into build/size
    make opcheck    # busdrv's operating point at every corner against the sizing, into build/size/opcheck.tsv
    make startup    # busdrv's start from the zero-current states and a power-up at ss_m20 and ff_85
    make predict    # busdrv's open-loop model against ngspice at tt_27, into build/size/predict.tsv
    bin/gorvik acm -device pfet_01v8 -length 1 -width 5 -corner ss_85
    bin/gorvik cascode -device nfet_01v8 -length 1 -width 5 -if 6 -gain 1000 -check 20
    bin/gorvik selector -ib 1 -iq 35e-6 -iout 75e-6
    bin/gorvik classab -corner tt_27   # the full model's class AB loop at rest and at every output level of the classab bench
    bin/gorvik pending    # after signoff: does a row of signoff/pending cover an item that passes?

`make test` fails when any of its stages fails. It builds every layout from source into build/, extracts the ACM table into build/devices/, writes the generated cells into build/cells/, sizes busdrv into build/size/, checks the MIM unit's extracted capacitance against a hand calculation (doc/mim_check.md), runs `signoff run signoff/busdrv.toml` whole, and then runs tests/all.tcl (which ends with the line `N passed, N failed`). The suite comes last because tests/pending.test reads the report of that signoff run. signoff's rebuilt check holds the committed devices/sky130_acm.tcl, cells/*.spice, spec/busdrv_sizes.tcl and spec/leaf_sizes.tcl equal to the ones just built, so a change that moves them is committed with `make commit-devices`, `make commit-cells` and `make commit-size`. Each stage prints its wall time. A test that fails and is named in tests/misses is printed as a listed miss and does not fail the suite. .ci/run installs the Debian packages it needs, then calls `make test` with an empty HOME and prints signoff/pending.

ngspice runs use as many processes as the machine has cores, one folder and one thread each. `GORVIK_JOBS=N` sets another count.

## Sign-off

The project needs the `signoff` command of this machine. It judges DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and Netgen), extraction and the specification's rows. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row, cell and fault not built yet. A row leaves that list as soon as nothing fails under it. A row of busdrv names the exact items that fail, each with its reason and best figure, because signoff's `*` matches any part of an item's name, a slash included, and would also hide a passing item's regression. A wildcard stays only where every item it covers fails. `bin/gorvik pending` reads build/signoff/busdrv/report.json and signoff/pending, names each row that covers a passing item and exits 1 if there is one, and tests/pending.test runs it in `make test`.

## Tools and packages

| Tool | Version here | Used for |
|---|---|---|
| tclsh with tcltest | 8.6.16, tcltest 2.5.9 (Debian tcl8.6) | gorvik, the test suite |
| Magic | 8.3.629 | leaf layouts, extraction inside signoff |
| Netgen | 1.5.321 | LVS inside signoff |
| ngspice | 45 | the ACM extraction and its check, the MIM check, the cell checks, later every bench |
| KLayout | 0.30.8 | the kit's DRC deck inside signoff |
| sky130A | sky130_fd_pr under PDK_ROOT | every device |
| GNU Make | 4.4.1 (Debian make) | the build |
| GNU patch | 2.8 (Debian patch) | applies the planted bugs of tests/patches/ to a copy |
| tcllib | 2.0 (Debian tcllib), json 1.3.6 | reads signoff's report.json in `gorvik pending` |

Every tool the specification names is served on this machine, so no substitute is used. Magic, Netgen, ngspice, KLayout, signoff and the kit come with the machine image and have no Debian package.

## Layout of the repository

| Folder | Content |
|---|---|
| bin/ | `gorvik`, the command; `stage`, which times a build stage |
| lib/gorvik/ | the Tcl package `gorvik` (`package require gorvik` with lib/ on auto_path) |
| spec/ | busdrv's design targets (busdrv.tcl) and the generated sizes and leaf sizes |
| devices/ | the ACM parameter table, written by `gorvik extract` |
| cells/ | schematics, the generated ones with their generator named in line 1 |
| layout/leaf/ | leaf cells in Magic Tcl |
| benches/ | ngspice benches of the specification (benches/README.md) |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | tcltest files, their inputs in tests/cases/, planted bugs in tests/patches/, listed misses in tests/misses |
| doc/ | design notes, the design review and the record of attempts (doc/attempts.md) |
