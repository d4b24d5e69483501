PDK_ROOT ?= /opt/pdk
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS = $(wildcard signoff/*.toml)
LOCKED = $(wildcard signoff/*.limits.toml)
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all sizing logic logic-bench flow model staircase datasheet layout layout-png sim test pytest signoff blocks crossings tester clean

all: sizing logic model

# GM/ID TABLES
sizing: build/sizing/nfet_tt.csv

build/sizing/nfet_tt.csv: sizing/gmid.py tools/corners.py signoff/sulith.limits.toml
	$(PYTHON) sizing/gmid.py --out build/sizing

# TEST LOGIC
logic: build/logic/test_ctrl.spice

build/logic/test_ctrl.spice: rtl/test_ctrl.sv rtl/synth.ys rtl/netlist.py
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -s rtl/synth.ys
	$(PYTHON) rtl/netlist.py build/logic/test_ctrl.json $(KIT_CELLS) $@ --top test_ctrl \
		--ports VDD VSS TE SEL EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7

# The self-checking bench and the reset test, RTL and netlist, in build/logic/bench
logic-bench: logic
	sh benches/logic/run.sh

# STOCK OPENROAD FLOW
# Slow and fast corners of the routed test logic, outputs in build/flow
flow:
	flow/run.sh

# RECEPTOR MODEL
model: build/model/receptor.osdi

build/model/receptor.osdi: model/receptor.va
	mkdir -p build/model
	openvaf $< -o $@

# The model alone on five decades of background, with parameters from the model bench at tt
staircase: model logic layout
	$(SIGNOFF) sim signoff/sulith.toml model --corner tt --out build/model/tt
	$(PYTHON) model/staircase.py build/model/tt/spec/model/tt/model_cards.spice \
		--table doc/model_staircase.rst --plot doc/staircase.png

# DATASHEET
# The table and curves from the last signoff run of signoff/sulith.toml, and from ac and testmode
# runs at each corner. The step response and the staircase come from make sim and make staircase.
DATASHEET_CORNERS = tt ss_cold ff_hot

datasheet: logic layout
	$(PYTHON) tools/md_table.py build/signoff/sulith/spec/table.md --title "Electrical characteristics" \
		--source "signoff run signoff/sulith.toml" --view "drawn core extracted, other blocks schematic" \
		> doc/datasheet_table.rst
	for corner in $(DATASHEET_CORNERS); do \
		$(SIGNOFF) sim signoff/sulith.toml ac testmode --corner $$corner --out build/datasheet/$$corner > build/datasheet.$$corner.log 2>&1; \
	done
	$(PYTHON) tools/datasheet_plots.py --values build/signoff/sulith/spec/values.csv --runs build/datasheet --out doc

# DRAWN CORE
# The script runs every time: it takes a second, and a planted fault patches it.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout:
	$(PYTHON) layout/core.py --out build/gds

layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/core.gds doc/core_layout.png

# TYPICAL RUN OF THE COLUMN
# A row missed at tt makes signoff sim exit 1. The plot still needs every run, and fails without one.
sim: logic layout
	-$(SIGNOFF) sim signoff/sulith.toml step --corner tt
	$(PYTHON) tools/plot_response.py build/signoff/sulith.sim.step/spec/step doc/response.png

# TESTS AND SIGN-OFF
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic layout model
	@status=0; for config in $(filter-out $(LOCKED),$(CONFIGS)); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# BLOCK RUNS
# Outside CI; each writes a table into doc/blocks/, which doc/blocks.rst discusses.
BLOCK_RUNS = doc/blocks/slow_elements.rst doc/blocks/headroom.rst doc/blocks/startup.rst \
	doc/blocks/filter.rst doc/blocks/slowbias_restart.rst doc/blocks/noise_gmin.rst \
	doc/blocks/loop_gain.rst
NETLISTS = $(wildcard spice/*.sp) benches/photodiode.sp benches/blocks/core_rig.sp tools/corners.py

blocks: $(BLOCK_RUNS)

# Three corners at gmin 1e-16 unless a run needs more
BLOCK_CORNERS = tt,ss_cold,ff_hot
BLOCK_GMIN = 1e-16
doc/blocks/headroom.rst: BLOCK_CORNERS = tt,ss_cold,ff_hot,ff_70C_1v62
doc/blocks/slow_elements.rst: BLOCK_GMIN = 1e-16,1e-18
doc/blocks/noise_gmin.rst: BLOCK_GMIN = 1e-13,1e-16

doc/blocks/%.rst: benches/blocks/%.tpl $(NETLISTS) tools/blockrun.py
	mkdir -p doc/blocks
	$(PYTHON) tools/blockrun.py $< --corners $(BLOCK_CORNERS) --gmin $(BLOCK_GMIN) > $@.part
	mv $@.part $@

# CROSSINGS
# Each block's shortest bench once, on the schematic, at the crossings of the specification's ranges, outside CI.
# A missed row makes signoff sim exit 1; the table records it.
CROSSINGS = ss_cold ff_70C_1v62 ss_cold_low_rc ff_hot_high_rc
CROSSING_BENCHES = step ac idle testmode buffer

crossings: doc/blocks/crossings.rst

doc/blocks/crossings.rst: benches/crossings.toml signoff/sulith.toml $(NETLISTS) $(wildcard benches/*.sp) tools/md_table.py build/logic/test_ctrl.spice
	mkdir -p doc/blocks
	rm -f $@.part
	for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --schematic --corner $$corner --out build/crossings/$$corner > build/crossings.$$corner.log 2>&1; \
		test -s build/crossings/$$corner/spec/table.md || { cat build/crossings.$$corner.log; exit 1; }; \
		$(PYTHON) tools/md_table.py build/crossings/$$corner/spec/table.md --title $$corner \
			--source "signoff sim benches/crossings.toml $(CROSSING_BENCHES) --schematic --corner $$corner" >> $@.part; \
		echo >> $@.part; \
	done
	mv $@.part $@

# TESTER TOLERANCES
# The testmode bench at the tester's logic levels, at IREF 20% off and at both ends of the TSTEP
# range, extracted core, outside CI. Each table gives the worst corner of its condition.
TESTER_CONDITIONS = logic_low=0.2,logic_drop=0.3 iref=8e-9 iref=1.2e-8 tstep=0.3 tstep=0.5

tester: doc/blocks/tester.rst

doc/blocks/tester.rst: benches/testmode.sp benches/rig.sp signoff/sulith.toml $(NETLISTS) tools/md_table.py build/logic/test_ctrl.spice
	mkdir -p doc/blocks
	rm -f $@.part
	for condition in $(TESTER_CONDITIONS); do \
		at="--at $$(echo $$condition | sed 's/,/ --at /g')"; \
		$(SIGNOFF) sim signoff/sulith.toml testmode --corner tt,ss_cold,ff_hot $$at --out build/tester/$$condition > build/tester.$$condition.log 2>&1; \
		test -s build/tester/$$condition/spec/table.md || { cat build/tester.$$condition.log; exit 1; }; \
		$(PYTHON) tools/md_table.py build/tester/$$condition/spec/table.md --title "$$condition" \
			--view "drawn core extracted, test port schematic" \
			--source "signoff sim signoff/sulith.toml testmode --corner tt,ss_cold,ff_hot $$at" >> $@.part; \
		echo >> $@.part; \
	done
	mv $@.part $@

clean:
	rm -rf build
