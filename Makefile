# gorvik: busdrv on sky130A
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LEAVES := pair_unit mim_unit
LIB := $(wildcard lib/gorvik/*.tcl)
DEVICES := build/devices/sky130_acm.tcl
CELLS := $(foreach cell,cascode_nfet cascode_pfet selector,build/cells/$(cell).spice)
SIZED := build/size/busdrv_sizes.tcl build/size/leaf_sizes.tcl build/size/busdrv.spice

# Prints how long a stage took; the stage's exit code passes through
STAGE = tclsh bin/stage

.PHONY: all leaves devices acmcheck commit-devices cells cellcheck commit-cells size commit-size opcheck startup predict signoff test tcltest check-mim clean

all: leaves devices cells size signoff

leaves: $(LEAVES:%=build/layout/%.mag)

build/layout/%.mag: layout/leaf/%.tcl spec/leaf_sizes.tcl $(LIB)
	mkdir -p build
	$(MAGIC) $< </dev/null >build/$*.magic.log 2>&1 || { cat build/$*.magic.log; exit 1; }
	test -f $@

# The ACM table of nfet_01v8 and pfet_01v8 at every corner of the limits
devices: $(DEVICES)

$(DEVICES): $(LIB) signoff/busdrv.limits.toml
	$(STAGE) extract bin/gorvik extract -out $@

# The second simulation of the table at tt_27; tests/acmcheck.test runs it too
acmcheck: devices
	$(STAGE) acmcheck bin/gorvik acmcheck -table $(DEVICES)

# Copies the table just built over the committed one; never run by CI
commit-devices: devices
	cp $(DEVICES) devices/sky130_acm.tcl

# The cascode generator and selector cells, typed out from spec/busdrv.tcl and
# the table just built
cells: $(CELLS)

$(CELLS) &: $(DEVICES) $(LIB) spec/busdrv.tcl
	$(STAGE) cells bin/gorvik cells -table $(DEVICES) -out build/cells

# Their ngspice check; tests/cells.test runs it too
cellcheck: cells
	$(STAGE) cellcheck bin/gorvik cellcheck -table $(DEVICES) -cells build/cells

# Copies the cells just built over the committed ones; never run by CI
commit-cells: cells
	cp build/cells/*.spice cells/

# busdrv's sizes, leaf sizes and schematic from spec/busdrv.tcl, the limits
# and the table just built
size: $(SIZED)

$(SIZED) &: $(DEVICES) $(LIB) spec/busdrv.tcl signoff/busdrv.limits.toml signoff/busdrv.toml
	$(STAGE) size bin/gorvik size -table $(DEVICES) -out build/size

# Copies the sized files over the committed ones; never run by CI
commit-size: size
	cp build/size/busdrv_sizes.tcl build/size/leaf_sizes.tcl spec/
	cp build/size/busdrv.spice cells/

# busdrv's operating point at every corner against the sizing, into
# build/size/opcheck.tsv and opcheck.txt, and its start from the
# zero-current states
opcheck: size
	$(STAGE) opcheck bin/gorvik opcheck -table $(DEVICES) -sizes build/size/busdrv_sizes.tcl -netlist build/size/busdrv.spice -out build/size

startup: size
	$(STAGE) startup bin/gorvik startup -table $(DEVICES) -netlist build/size/busdrv.spice

# The open-loop model against ngspice at tt_27, into build/size/predict.tsv;
# tests/predict.test runs it on the committed files
predict: size
	$(STAGE) predict bin/gorvik predict -table $(DEVICES) -sizes build/size/busdrv_sizes.tcl -netlist build/size/busdrv.spice -out build/size

signoff: leaves devices cells size
	$(STAGE) signoff signoff run signoff/busdrv.toml -v

check-mim: leaves
	$(STAGE) mim-check sh -c 'signoff extract signoff/busdrv.toml mim_unit && bin/gorvik mimcheck'

# tests/pending.test reads the report of the last signoff run, so make test
# runs the suite after signoff
tcltest:
	$(STAGE) tcltest tclsh tests/all.tcl

test: clean
	$(STAGE) leaf-cells $(MAKE) --no-print-directory leaves
	$(MAKE) --no-print-directory devices
	$(MAKE) --no-print-directory cells
	$(MAKE) --no-print-directory size
	$(MAKE) --no-print-directory opcheck
	$(MAKE) --no-print-directory startup
	$(MAKE) --no-print-directory check-mim
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory tcltest

clean:
	rm -rf build
