# Dapwing builds and runs
CELLS := lna_stage1 lna_stage2 lna_stage3 lna_gain_switch lna_bias lna_pdn
BENCHES := sparam noise wakeup_hg wakeup_lg standby power
PYTHON ?= python3
JOBS ?= 6
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists layout tt test signoff crossings mismatch currents vss iip3 picture clean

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

# The strap inductances go too. The die joins VDD1, VDD2 and VDD3 to VDD on metal, and VSSI to VSS
# on metal and through the substrate, so each of those pins is tied to its net by an ntap1 or
# ptap1 element, which signoff's LVS reads as a plain connection (a net with several pins).
LVS_TIES := 'xtie_vdd1 VDD1 VDD ntap1' 'xtie_vdd2 VDD2 VDD ntap1' 'xtie_vdd3 VDD3 VDD ntap1' \
  'xtie_vssi VSSI VSS ptap1'
build/lvs/lna_core.spice: spice/lna_core.spice
	mkdir -p build/lvs
	{ grep -v '^cw_\|^lw_\|^\.param\|^\.ends' $< | sed 's/\bVSS_IN\b/VSSI/g; s/\bVDD_BUS_[A-Z]\b/VDD/g; s/\bVDD\([23]\)_TANK\b/VDD\1/g'; printf '%s\n' $(LVS_TIES) '.ends lna_core'; } > $@

# the core's picture for the README, from the built GDS; needs a Python with KLayout's module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/lna_core.gds doc/lna_core.png --width 900

# typical-corner benches and their table
tt: setup netlists layout
	signoff sim signoff/dapwing.toml $(BENCHES) model --corner tt --samples 0 -j $(JOBS) --out build/tt
	cat build/tt/spec/table.md

# runs outside CI, recorded in runs/ with their command and date, failed rows too
CROSSINGS := ss_cold_rclow,ff_hot_lowvdd_rchigh,ff_cold_rchigh,tt_rclow,tt_rchigh
CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold
COMMA := ,
RECORD_HEAD = echo "\# $(1)"; echo; echo "Written by \`make $@\` on $$(date -u +%Y-%m-%d). Command: \`$(2)\`, which"; \
  echo "exited with status $$status."; echo
RECORD = { $(call RECORD_HEAD,$(1),$(2)); cat $(3)/spec/table.md; } > runs/$@.md

crossings: setup netlists layout
	status=0; signoff sim runs/crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	  --out build/crossings > build/crossings.log 2>&1 || status=$$?; \
	$(call RECORD,Corner crossings,signoff sim runs/crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0,build/crossings)

mismatch: setup netlists layout
	status=0; signoff sim signoff/dapwing.toml sparam --corner ss_cold --samples 20 -j $(JOBS) \
	  --out build/mismatch > build/mismatch.log 2>&1 || status=$$?; \
	$(call RECORD,Mismatch at ss_cold,signoff sim signoff/dapwing.toml sparam --corner ss_cold --samples 20,build/mismatch); \
	{ echo; echo "Spread over the samples, as signoff printed it:"; echo; echo '```'; \
	  grep 'mismatch:' build/mismatch.log | tr ',' '\n' | sed 's/^ *//'; echo '```'; } >> runs/$@.md

# each stage's current at every corner, the power bench's extra figures
currents: setup netlists layout
	status=0; signoff sim signoff/dapwing.toml power --corner $(CORNERS) --samples 0 -j $(JOBS) \
	  --out build/currents > build/currents.log 2>&1 || status=$$?; \
	{ $(call RECORD_HEAD,Stage currents,signoff sim signoff/dapwing.toml power --corner $(CORNERS) --samples 0); \
	  $(PYTHON) -m dapwing table build/currents/spec/power p_hg_mw i_stage1_ma i_stage2_ma i_stage3_ma i_bias_ma; \
	} > runs/$@.md

# K at ff_cold against the VSS bond wire, with the input-side strap as drawn and lumped into it
VSS_FIGURES := s21_hg_db gain_step_db s11_hg_db s11_lg_db k_hg_min k_lg_min
vss: setup netlists layout
	status=0; signoff sim signoff/dapwing.toml sparam --corner ff_cold --samples 0 --at lvss=0.1n,0.2n \
	  -j $(JOBS) --out build/vss > build/vss.log 2>&1 || status=$$?; \
	signoff sim signoff/dapwing.toml sparam --corner ff_cold --samples 0 --at lvss=0.45n,0.55n \
	  --at vss_strap=1f -j $(JOBS) --out build/vss_lumped >> build/vss.log 2>&1 || status=$$?; \
	{ $(call RECORD_HEAD,VSS inductance at ff_cold,signoff sim signoff/dapwing.toml sparam --corner ff_cold --samples 0 --at lvss=0.1n$(COMMA)0.2n and the same with --at lvss=0.45n$(COMMA)0.55n --at vss_strap=1f); \
	  echo "With the input-side strap as drawn (vss_strap of 0.35 nH in lna_core.spice):"; echo; \
	  $(PYTHON) -m dapwing table build/vss/spec/sparam $(VSS_FIGURES); echo; \
	  echo "With the strap lumped into the bond wire:"; echo; \
	  $(PYTHON) -m dapwing table build/vss_lumped/spec/sparam $(VSS_FIGURES); } > runs/$@.md

# the datasheet's plots from a sign-off run's raw files
.PHONY: plots touchstone
RUN ?= build/signoff/dapwing/spec
RUN_NAME ?= run $(RUN)
plots: setup
	$(PYTHON) -m dapwing plots $(RUN) doc --source '$(RUN_NAME)'

# 50 ohm S-parameters of both gain ranges at every corner, for system simulation
TOUCHSTONE_COMMAND = signoff sim signoff/dapwing.toml sparam --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/touchstone_runs
touchstone: setup netlists layout
	rm -rf build/touchstone_runs build/touchstone
	$(TOUCHSTONE_COMMAND)
	$(PYTHON) -m dapwing touchstone build/touchstone_runs/spec/sparam build/touchstone \
	  --corners $(CORNERS) --command '$(TOUCHSTONE_COMMAND)'

# two-tone IIP3 at every corner in both ranges, each level backoff dB below the range's top level
IIP3_LEVELS := 0,5,10
IIP3_COMMAND := signoff sim runs/iip3.toml iip3_hg iip3_lg --corner $(CORNERS) --samples 0 --at backoff=$(IIP3_LEVELS)
iip3: setup netlists layout
	status=0; $(IIP3_COMMAND) -j $(JOBS) --out build/iip3 > build/iip3.log 2>&1 || status=$$?; \
	table=0; { echo "# Two-tone IIP3 on the extracted core, written by make iip3 on $$(date -u +%Y-%m-%d)"; \
	  echo "# command: $(IIP3_COMMAND)"; echo "# exit status: $$status"; \
	  $(PYTHON) -m dapwing iip3 build/iip3/spec --corners $(CORNERS) --at backoff=$(IIP3_LEVELS) || table=$$?; \
	} > runs/$@.csv; \
	test $$status -eq 0 && test $$table -eq 0

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlists layout
	signoff run signoff/dapwing.toml -j $(JOBS)
	signoff run signoff/lna_core.toml -j $(JOBS)

clean:
	rm -rf build
