# Dapwing builds and runs
CELLS := lna_stage1 lna_stage2 lna_stage3 lna_gain_switch lna_bias lna_pdn
BENCHES := sparam noise wakeup_hg wakeup_lg standby power
PYTHON ?= python3
JOBS ?= 6
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists tt test signoff clean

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
