# Dapwing builds and runs
CELLS := lna_stage1 lna_stage2 lna_stage3 lna_gain_switch lna_bias lna_pdn
BENCHES := sparam noise wakeup_hg wakeup_lg standby power
PYTHON ?= python3
JOBS ?= 6
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists layout tt test signoff clean

all: netlists

setup: build/.setup
build/.setup: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem, so it gets a home of its own under build/
build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --tcl 'set undo_type memory' \
	  --rcfile $(XSCHEMRC) -o build/xschem $<
	test -s $@

# the drawn core, and its level-above netlist for LVS without the estimated wire loads
layout: build/layout/lna_core.mag build/lvs/lna_core.spice

build/layout/lna_core.mag: layout/lna_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/lna_core.tcl </dev/null
	test -s $@ && test -s build/layout/lna_core.gds

build/lvs/lna_core.spice: spice/lna_core.spice
	mkdir -p build/lvs
	grep -v '^cw_' $< > $@

# typical-corner benches and their table
tt: setup netlists
	signoff sim signoff/dapwing.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/tt
	cat build/tt/spec/table.md

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlists
	signoff run signoff/dapwing.toml -j $(JOBS)

clean:
	rm -rf build
