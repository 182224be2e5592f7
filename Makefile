CELLS := bias level_shifter input_stage summing output_stage cmfb
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLIST_DIR := build/netlist
CONFIG := signoff/wisgm.toml
BENCH ?= wake
CORNER ?= tt

.PHONY: all netlists layout layout-image extract sim wake signoff test unit crossings headroom review-runs offset-contributions flow flow-image datasheet clean
.SECONDARY:

all: netlists

# NETLISTS
netlists: $(patsubst %,$(NETLIST_DIR)/%.spice,$(CELLS))

# xschem writes the schematic netlist, then estimated wire loads are added to every net.
$(NETLIST_DIR)/raw/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(NETLIST_DIR)/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(NETLIST_DIR)/raw) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

$(NETLIST_DIR)/%.spice: $(NETLIST_DIR)/raw/%.spice tools/wire_loads.py
	python3 tools/wire_loads.py $< $@

# LAYOUT
# Magic draws the input core from its script. The .mag and .gds are built, never committed.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/input_stage.mag

build/layout/input_stage.mag: layout/input_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Picture of the core for the documents, from the GDS that Magic writes beside the .mag
layout-image: doc/input_stage.png

doc/input_stage.png: build/layout/input_stage.mag layout/render.py
	$(PYTHON_EXE) layout/render.py build/layout/input_stage.gds $@

# Extraction and LVS of the core alone, in seconds, while drawing
extract: layout $(NETLIST_DIR)/raw/input_stage.spice
	signoff extract signoff/core.toml input_stage

# ONE BENCH AT ONE CORNER
sim: netlists layout build/sim/wake_sequencer
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# MAIN JOB
# The whole circuit wakes from power-down and buffers 0.5 V differential at tt.
wake:
	$(MAKE) sim BENCH=wake CORNER=tt

# TESTS
# Tests of the measurement code, then the whole sign-off.
test: unit signoff

unit:
	python3 -m pytest -q tests

# Both configurations run even when the first fails, so that CI reports every check.
signoff: netlists layout build/sim/wake_sequencer
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending
	signoff run signoff/core.toml; core=$$?; signoff run $(CONFIG); whole=$$?; \
	  test $$core -eq 0 && test $$whole -eq 0

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
crossings: netlists layout build/sim/wake_sequencer
	python3 tools/crossings.py

# REVIEW RUNS
# Outside CI: wake at source common mode 0 V and VDD, supply ramps of 100 ns and 10 us, into runs/.
review-runs: netlists layout build/sim/wake_sequencer
	python3 tools/review_runs.py

clean:
	rm -rf build

# OPERATING-POINT TABLE
# Outside CI: every signal-path device in the gain-one loop at the worst corners, into doc/headroom.rst.
RUNS_CONFIG := benches/runs.toml
HEADROOM_SIM := signoff sim $(RUNS_CONFIG) headroom --schematic
HEADROOM_RECORD = build/headroom/$(1)/spec/headroom/$(1)/headroom.csv

headroom: netlists
	$(HEADROOM_SIM) --corner ss_cold --out build/headroom/ss_cold
	$(HEADROOM_SIM) --corner ss_hot --out build/headroom/ss_hot
	$(HEADROOM_SIM) --corner ff_hot --out build/headroom/ff_hot
	$(HEADROOM_SIM) --corner ff_hot --at vdd=3.0 --out build/headroom/ff_hot_vdd_3.0
	python3 tools/headroom_table.py --reasons tools/headroom_reasons.toml --out doc/headroom.rst \
	  --command '$(HEADROOM_SIM) --corner CORNER [--at vdd=3.0] --out build/headroom/RUN' \
	  $(foreach run,ss_cold ss_hot ff_hot ff_hot_vdd_3.0,$(call HEADROOM_RECORD,$(run)))

# OFFSET CONTRIBUTIONS
# Fixed-seed offset samples with mismatch on one group of devices at a time, outside CI, about
# 18 min on two cores. OFFSET_FLAGS=--schematic simulates the schematic core in place of its layout.
OFFSET_FLAGS ?=
offset-contributions: netlists layout
	python3 tools/offset_contributions.py --out build/offset $(OFFSET_FLAGS)

# SEQUENCER FLOW
# The kit's stock OpenROAD flow through finish, into build/flow, then slack at both corners.
FLOW_RESULTS := build/flow/results/sky130hd/wake_sequencer/base

flow:
	python3 flow/run.py

$(FLOW_RESULTS)/6_final.gds: rtl/wake_sequencer.sv flow/config.mk flow/wake_sequencer.sdc flow/slack.tcl flow/run.py
	python3 flow/run.py

flow-image: doc/sequencer_layout.png

doc/sequencer_layout.png: $(FLOW_RESULTS)/6_final.gds flow/render.py
	$(PYTHON_EXE) flow/render.py $< $@

# DATASHEET
# Outside CI: the figure table and plots of doc/datasheet.rst from the sign-off run left in
# build/signoff, named by RUN, and gm_ratio on the schematic core at every corner. Needs matplotlib.
DATASHEET_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
datasheet: netlists
	@test -n "$(RUN)" || { echo "name the sign-off run in build/signoff: make datasheet RUN=..."; exit 1; }
	@test -f build/signoff/wisgm/spec/values.csv || { echo "no sign-off run in build/signoff"; exit 1; }
	$(foreach corner,$(DATASHEET_CORNERS),signoff sim $(CONFIG) gm --schematic --corner $(corner) \
	  --out build/datasheet/gm/$(corner) &&) true
	python3 tools/datasheet.py --run $(RUN) --schematic build/datasheet/gm \
	  --schematic-run "$(RUN) schematic gm"

# SEQUENCER FOR D_COSIM
build/sim/wake_sequencer: rtl/wake_sequencer.sv
	@mkdir -p build/sim
	iverilog -g2012 -o $@ $<
