# Dapwing builds and runs
CELLS := lna_stage1 lna_stage2 lna_stage3 lna_gain_switch lna_lin_switch lna_bias lna_pdn
BENCHES := sparam noise wakeup_hg wakeup_lg wakeup_lin standby power kick switch
PYTHON ?= python3
JOBS ?= 6
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists layout lef antenna mimfix holdtime tt test signoff crossings mismatch currents vss iip3 iip3plot wakemodel picture switching clean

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

# the drawn core, its level-above netlist for LVS without the estimated wire loads, and its abstract
layout: build/layout/lna_core.mag build/lvs/lna_core.spice build/lef/lna_core.lef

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

# Antenna rules of the kit on the drawn core, run on a copy of the cells so that Magic's .ext
# files stay out of build/layout
antenna: layout
	rm -rf build/antenna
	mkdir -p build/antenna
	cp build/layout/*.mag build/antenna/
	cd build/antenna && ANTENNA_CELL=lna_core magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/antenna.tcl </dev/null > lna_core.log 2> lna_core.err
	$(PYTHON) -m dapwing.antenna build/antenna/lna_core.log build/antenna/lna_core.err

# the core's abstract for an integrator, which the analog configuration's lef check judges
lef: build/lef/lna_core.lef

build/lef/lna_core.lef: build/layout/lna_core.mag layout/lef.tcl
	mkdir -p build/lef
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/lef.tcl </dev/null
	test -s $@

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

# Every bench and the model at the five crossings. The wake-up benches take most of the time, so
# the benches can be split, each part with its own record, for example
# CROSSING_BENCHES="wakeup_hg wakeup_lg wakeup_lin" CROSSING_RECORD=crossings_wake.
CROSSING_BENCHES ?= $(BENCHES) model
CROSSING_RECORD ?= crossings
CROSSING_COMMAND = signoff sim runs/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0
crossings: setup netlists layout
	status=0; $(CROSSING_COMMAND) -j $(JOBS) --out build/$(CROSSING_RECORD) > build/$(CROSSING_RECORD).log 2>&1 || status=$$?; \
	{ $(call RECORD_HEAD,Corner crossings,$(CROSSING_COMMAND)); cat build/$(CROSSING_RECORD)/spec/table.md; } \
	  > runs/$(CROSSING_RECORD).md

# the gain step's mismatch at the crossing where it is smallest
MISMATCH_CORNER := ff_cold_rchigh
mismatch: setup netlists layout
	status=0; signoff sim runs/crossings.toml sparam --corner $(MISMATCH_CORNER) --samples 20 -j $(JOBS) \
	  --out build/mismatch > build/mismatch.log 2>&1 || status=$$?; \
	$(call RECORD,Mismatch at $(MISMATCH_CORNER),signoff sim runs/crossings.toml sparam --corner $(MISMATCH_CORNER) --samples 20,build/mismatch); \
	{ echo; echo "Spread over the samples, as signoff printed it:"; echo; echo '```'; \
	  grep 'mismatch:' build/mismatch.log | tr ',' '\n' | sed 's/^ *//'; echo '```'; } >> runs/$@.md

# each stage's current at every corner, the power bench's extra figures
currents: setup netlists layout
	status=0; signoff sim signoff/dapwing.toml power --corner $(CORNERS) --samples 0 -j $(JOBS) \
	  --out build/currents > build/currents.log 2>&1 || status=$$?; \
	{ $(call RECORD_HEAD,Stage currents,signoff sim signoff/dapwing.toml power --corner $(CORNERS) --samples 0); \
	  $(PYTHON) -m dapwing table build/currents/spec/power p_hg_mw i_stage1_ma i_stage2_ma i_stage3_ma i_bias_ma; \
	} > runs/$@.md

# The returns at ff_cold and the ff crossing: K, S11 and the kick against the ground bonds, then
# with L1 returned to the board's supply in copies of the netlist, the board and the two decks.
# L1 keeps its 7.0 nH from D1 to the supply, so only the D1 bond is taken out of its value, and
# the bond of its own VDD pad is left open at the board.
VSS_COIL := build/vss_coil
VSS_BONDS := 0.1n,0.2n,0.3n,0.4n,0.5n
VSS_SPARAM := k_hg_min k_lg_min s11_hg_db s11_lg_db
VSS_KICK := ringdown_db $(foreach range,hg lg,$(foreach node,d1 d2 d3,ringdown_$(range)_$(node)_db))
VSS_COMMAND = signoff sim runs/vss.toml sparam kick --corner $(1) --samples 0 --at lvss=$(VSS_BONDS)
VSS_COIL_COMMAND := signoff sim runs/vss.toml sparam_l1_supply kick_l1_supply --corner ff_cold,ff_cold_rchigh --samples 0

$(VSS_COIL)/dapwing_lna.spice: spice/dapwing_lna.spice
	mkdir -p $(@D)
	sed -e '/^\.subckt dapwing_lna /s/$$/ SUPPLY/' \
	  -e 's/^xl1 D1_BOND VDD1_BOND lna_coil l=7.0n bond={2\*lbond}$$/xl1 D1_BOND SUPPLY lna_coil l=7.0n bond={lbond}/' $< > $@
	grep -q '^\.subckt dapwing_lna .* GND LIN SUPPLY$$' $@ && grep -q '^xl1 D1_BOND SUPPLY ' $@

$(VSS_COIL)/board.spice: benches/board.spice
	mkdir -p $(@D)
	sed 's|^\.include spice/dapwing_lna\.spice$$|.include $(VSS_COIL)/dapwing_lna.spice|' $< > $@
	grep -q '^\.include $(VSS_COIL)/dapwing_lna\.spice$$' $@

$(VSS_COIL)/%.sp: benches/%.sp
	mkdir -p $(@D)
	sed -e 's|^\.include benches/board\.spice$$|.include $(VSS_COIL)/board.spice|' \
	  -e 's/^\(xdut .* vdd 0 lin\) dapwing_lna$$/\1 supply dapwing_lna/' $< > $@
	grep -q '^\.include $(VSS_COIL)/board\.spice$$' $@ && grep -q ' supply dapwing_lna$$' $@

VSS_DECKS := $(addprefix $(VSS_COIL)/,dapwing_lna.spice board.spice sparam.sp kick.sp)
vss: setup netlists layout $(VSS_DECKS)
	rm -rf build/vss; mkdir -p build/vss; : > build/vss.log; status=0; \
	for corner in ff_cold ff_cold_rchigh; do \
	  $(call VSS_COMMAND,$$corner) -j $(JOBS) --out build/vss/$$corner >> build/vss.log 2>&1 || status=$$?; \
	done; \
	$(VSS_COIL_COMMAND) -j $(JOBS) --out build/vss/l1_supply >> build/vss.log 2>&1 || status=$$?; \
	{ echo "# Returns at ff_cold and the ff crossing"; echo; \
	  echo "Written by \`make $@\` on $$(date -u +%Y-%m-%d). The commands below exited with status $$status."; echo; \
	  echo '```'; for corner in ff_cold ff_cold_rchigh; do echo "$(call VSS_COMMAND,$$corner)"; done; \
	  echo "$(VSS_COIL_COMMAND)"; echo '```'; echo; \
	  for corner in ff_cold ff_cold_rchigh; do \
	    echo "## $$corner against the ground bonds"; echo; \
	    $(PYTHON) -m dapwing table build/vss/$$corner/spec/sparam $(VSS_SPARAM); echo; \
	    $(PYTHON) -m dapwing table build/vss/$$corner/spec/kick $(VSS_KICK); echo; \
	  done; \
	  echo "## L1 returned to the board's supply, 0.3 nH ground bonds"; echo; \
	  $(PYTHON) -m dapwing table build/vss/l1_supply/spec/sparam_l1_supply $(VSS_SPARAM); echo; \
	  $(PYTHON) -m dapwing table build/vss/l1_supply/spec/kick_l1_supply $(VSS_KICK); } > runs/$@.md

# The sparam and noise benches and the tank fits on Magic's extraction and on a copy less the
# MIM overlap, at tt and ss_hot. BENCH_magic is the same deck run by dapwing.mimfix on signoff's
# netlist, and must equal signoff's own run of BENCH, so that the change comes from the
# correction alone.
MIMFIX_CORNERS := tt,ss_hot
MIMFIX_COMMAND := signoff sim runs/mimfix.toml sparam sparam_magic sparam_mimfix noise noise_magic noise_mimfix tanks_magic tanks_mimfix --corner $(MIMFIX_CORNERS) --samples 0
mimfix: setup netlists layout
	rm -rf build/mimfix
	status=0; $(MIMFIX_COMMAND) -j $(JOBS) --out build/mimfix > build/mimfix.log 2>&1 || status=$$?; \
	table=0; { $(call RECORD_HEAD,The MIM overlap,$(MIMFIX_COMMAND)); \
	  echo "Magic's extraction against the copy less 84.03 aF/um2 over each MIM, both from the same"; \
	  echo "deck on the extracted leaves (a figure in dB that moves by more than 0.2 dB is marked *)."; echo; \
	  for bench in sparam noise; do \
	    $(PYTHON) -m dapwing.mimfix compare build/mimfix/spec/$$bench build/mimfix/spec/$${bench}_magic \
	      --same > /dev/null || table=$$?; \
	    echo "## $$bench"; echo; \
	    $(PYTHON) -m dapwing.mimfix compare build/mimfix/spec/$${bench}_magic build/mimfix/spec/$${bench}_mimfix \
	      || table=$$?; echo; \
	  done; \
	  echo "## Tank centres in high gain (GHz), from the model bench's fits"; echo; \
	  $(PYTHON) -m dapwing.mimfix compare build/mimfix/spec/tanks_magic build/mimfix/spec/tanks_mimfix \
	    --names f0_1_ghz f0_2_ghz f0_3_ghz --table-only || table=$$?; echo; \
	  echo "The capacitance taken off at tt, by the MIMs between each pair of nets:"; echo; \
	  cat build/mimfix/spec/sparam_mimfix/tt/corrections.md || table=$$?; \
	} > runs/$@.md; \
	test $$status -eq 0 && test $$table -eq 0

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

# Two-tone IIP3 at every corner in the three ranges, each level backoff dB below the range's top
# level. IIP3_BENCHES picks ranges, for example IIP3_BENCHES="iip3_lin".
IIP3_LEVELS := 0,5,10
IIP3_BENCHES := iip3_hg iip3_lg iip3_lin
IIP3_COMMAND = signoff sim runs/iip3.toml $(IIP3_BENCHES) --corner $(CORNERS) --samples 0 --at backoff=$(IIP3_LEVELS)
iip3: setup netlists layout
	status=0; $(IIP3_COMMAND) -j $(JOBS) --out build/iip3 > build/iip3.log 2>&1 || status=$$?; \
	table=0; { echo "# Two-tone IIP3 on the extracted core, written by make iip3 on $$(date -u +%Y-%m-%d)"; \
	  echo "# command: $(IIP3_COMMAND)"; echo "# exit status: $$status"; \
	  $(PYTHON) -m dapwing iip3 build/iip3/spec --corners $(CORNERS) --at backoff=$(IIP3_LEVELS) \
	    --benches $(subst $(eval) ,$(COMMA),$(strip $(IIP3_BENCHES))) || table=$$?; \
	} > runs/$@.csv; \
	test $$status -eq 0 && test $$table -eq 0

# the datasheet's two-tone plot of the linear range at its worst corner, from make iip3's runs
iip3plot: setup
	$(PYTHON) -m dapwing iip3plot build/iip3/spec doc/iip3_lin.png --bench iip3_lin --corners $(CORNERS) \
	  --at backoff=$(IIP3_LEVELS) --source 'runs/iip3.csv'

# Wake time against sleep time at tt and ff_hot in both ranges. The sleep runs hold the nodes at
# three values of gmin, then each wake starts from one sleep's held nodes by .ic, two at a time,
# and the wake-up benches give the warm and long-sleep wakes beside them.
HOLD := build/holdtime
HOLD_CORNERS := tt,ff_hot
HOLD_JOBS ?= 2
HOLD_SLEEP_COMMAND := signoff sim runs/holdtime.toml sleep sleep_tenth sleep_default --corner $(HOLD_CORNERS) --samples 0 --at hg_level=0,1
HOLD_WAKE_COMMAND := signoff sim runs/holdtime.toml wakeup_held --samples 0
HOLD_REFERENCE_COMMAND := signoff sim signoff/dapwing.toml wakeup_hg wakeup_lg --corner $(HOLD_CORNERS) --samples 0
holdtime: setup netlists layout
	rm -rf $(HOLD); mkdir -p $(HOLD)/wake; status=0; \
	$(HOLD_SLEEP_COMMAND) -j $(HOLD_JOBS) --out $(HOLD)/sleep > $(HOLD)/sleep.log 2>&1 || status=$$?; \
	$(PYTHON) -m dapwing holdtime starts $(HOLD) > $(HOLD)/starts.txt || status=$$?; \
	xargs -P $(HOLD_JOBS) -L 1 sh -c '$(HOLD_WAKE_COMMAND) -j 1 --out $(HOLD)/wake/$$0 "$$@" > $(HOLD)/wake/$$0.log 2>&1' \
	  < $(HOLD)/starts.txt || status=$$?; \
	$(HOLD_REFERENCE_COMMAND) -j $(HOLD_JOBS) --out $(HOLD)/wakeup > $(HOLD)/wakeup.log 2>&1 || status=$$?; \
	record=0; { echo "# Wake-up against sleep time"; echo; \
	  echo "Written by \`make $@\` on $$(date -u +%Y-%m-%d) from commit $$(git rev-parse --short HEAD), on the extracted leaves."; \
	  echo "The commands below exited with status $$status, and each wake run adds \`--corner\`, \`--at hg_level\`"; \
	  echo "and the four held nodes' \`--at NODE_start\` from its sleep run."; echo; \
	  echo '```'; echo "$(HOLD_SLEEP_COMMAND)"; echo "$(HOLD_WAKE_COMMAND)"; echo "$(HOLD_REFERENCE_COMMAND)"; echo '```'; echo; \
	  $(PYTHON) -m dapwing holdtime record $(HOLD) --plot doc/wake_sleep.png \
	    --source "make holdtime, commit $$(git rev-parse --short HEAD)" || record=$$?; \
	} > runs/$@.md; \
	test $$status -eq 0 && test $$record -eq 0

# The model's wake-up against the transistors' worst wake, from a sign-off run. The model and
# the wake-up benches may come from separate runs, e.g. MODEL_RUN=build/model5.
MODEL_RUN ?= build/signoff/dapwing
WAKE_RUN ?= $(MODEL_RUN)
WAKEMODEL_COMMAND = $(PYTHON) -m dapwing wakemodel $(MODEL_RUN) $(WAKE_RUN) --corners $(CORNERS)
wakemodel: setup
	status=0; $(WAKEMODEL_COMMAND) > build/wakemodel.table 2> build/wakemodel.log || status=$$?; \
	{ echo "# Wake-up model against the transistors"; echo; \
	  echo "Written by \`make $@\` on $$(date -u +%Y-%m-%d). Command:"; echo; \
	  echo "    $(WAKEMODEL_COMMAND)"; echo; \
	  echo "It exited with status $$status. The model columns are model_wake_hg_ns and model_wake_lg_ns, and"; \
	  echo "their coupled variants, of the model bench in $(MODEL_RUN). The others are from the wake-up"; \
	  echo "benches in $(WAKE_RUN). A row fails when the model is more than 25 % off the worst wake."; echo; \
	  cat build/wakemodel.table; echo; sed 's/^/    /' build/wakemodel.log; } > runs/$@.md; \
	test $$status -eq 0

# The awake edges that the switch row leaves out, and the wakes after HG changed in sleep.
# SWITCH_CORNERS=tt gives a quick record.
SWITCH_CORNERS ?= $(CORNERS)
SWITCH_JOBS ?= 3
SWITCH_EDGES := 34,43,24,42,14,41,23,32
SWITCH_COMMAND = signoff sim signoff/dapwing.toml switch --corner $(SWITCH_CORNERS) --samples 0 --at edge=$(SWITCH_EDGES)
WAKE_CHANGE_COMMAND = signoff sim runs/switching.toml wake_change --corner $(SWITCH_CORNERS) --samples 0 --at change=12,21
switching: setup netlists layout
	rm -rf build/switching; mkdir -p build/switching; status=0; \
	$(SWITCH_COMMAND) -j $(SWITCH_JOBS) --out build/switching/switch > build/switching/switch.log 2>&1 || status=$$?; \
	$(WAKE_CHANGE_COMMAND) -j $(SWITCH_JOBS) --out build/switching/wake > build/switching/wake.log 2>&1 || status=$$?; \
	table=0; { echo "# Range switching"; echo; \
	  echo "Written by \`make $@\` on $$(date -u +%Y-%m-%d) from commit $$(git rev-parse --short HEAD), on the extracted leaves."; \
	  echo "The commands below exited with status $$status."; echo; \
	  echo '```'; echo "$(SWITCH_COMMAND)"; echo "$(WAKE_CHANGE_COMMAND)"; echo '```'; echo; \
	  echo "## Awake edges (edge = 10*a + b, states 1 hg, 2 lg, 3 lin, 4 lowest), time in ns"; echo; \
	  $(PYTHON) -m dapwing table build/switching/switch/spec/switch switch_ns step_db expected_step_db --by edge || table=$$?; echo; \
	  echo "## Wakes after HG changed in sleep (change 12 high to low gain, 21 the reverse)"; echo; \
	  $(PYTHON) -m dapwing table build/switching/wake/spec/wake_change wake_ns gain_db --by change || table=$$?; \
	  echo; echo "Runs that gave no value, as signoff printed them:"; echo; echo '```'; \
	  grep -h 'exited with\|timed out\|no value' build/switching/switch.log build/switching/wake.log | cut -c1-400; \
	  echo '```'; \
	} > runs/$@.md; \
	test $$status -eq 0 && test $$table -eq 0

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlists layout
	signoff run signoff/dapwing.toml -j $(JOBS)
	signoff run signoff/lna_core.toml -j $(JOBS)

clean:
	rm -rf build
