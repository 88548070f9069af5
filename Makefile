# ----------------------------------------------------------------------
# Makefile: ALCENT netlists, sequencer, benches and sign-off
# ----------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SIGNOFF  ?= signoff
CONFIG   := signoff/alcent.toml
CONFIGS  := signoff/alcent.toml signoff/alcent_array.toml signoff/alcent_core.toml
PYTHON_EXE ?= python3

CELLS := alcent_opamp alcent_assist alcent_follower alcent_pair \
         alcent_switch alcent_divider alcent_aggregator alcent_buffer \
         alcent_bias alcent_clamp alcent_injector

NETLISTS := $(CELLS:%=build/xschem/%.spice)
BLOCKS   := aggregator buffer injector bias clamp
COSIM    := build/rtl/alcent_sequencer_cosim.vvp

.PHONY: all netlists lvs-netlist rtl sim test check-measure oppoint clean

all: netlists lvs-netlist rtl layout

# ----------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol, so an empty subcircuit is an error here
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }
	@! grep -qi 'error' build/xschem/$*.log || { cat build/xschem/$*.log; exit 1; }

# Array schematic for LVS: the leaves it holds, the cell and the array
ARRAY_LEAVES := alcent_opamp alcent_assist alcent_follower alcent_pair alcent_switch \
                alcent_divider

lvs-netlist: build/lvs/alcent_array.spice build/lvs/alcent_core.spice build/lvs/alcent.spice

build/lvs/alcent_array.spice: $(ARRAY_LEAVES:%=build/xschem/%.spice) spice/alcent_cell.spice spice/alcent_array.spice
	@mkdir -p build/lvs
	cat $^ >$@

# Macro schematic for LVS: every leaf, the cell, the array and the macro
build/lvs/alcent_core.spice: $(NETLISTS) spice/alcent_cell.spice spice/alcent_array.spice spice/alcent_core.spice
	@mkdir -p build/lvs
	cat $^ >$@

# Integrator view: the macro with the top level's joins; the include lines
# of alcent.spice are dropped, since the file holds what they name
build/lvs/alcent.spice: build/lvs/alcent_core.spice spice/alcent.spice
	@mkdir -p build/lvs
	{ cat build/lvs/alcent_core.spice; grep -v '^\.include' spice/alcent.spice; } >$@

# ----------------------------------------------------------------------
# Layout: the array alone and the macro
# ----------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: build/layout/alcent_array.gds build/core/alcent_core.gds

# Magic loads an old .mag of the same name and draws over it, so every
# build starts in an empty folder. The exports (buses, pins, MIM boxes and
# outline for the macro script) are written beside the GDS.
build/layout/alcent_array.gds: layout/alcent_array.tcl layout/alcent_lib.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/alcent_array.tcl >magic.log 2>&1 || { cat magic.log; rm -f alcent_array.gds; exit 1; }
	@test -s $@ && test -s build/layout/alcent_array.mag && test -s build/layout/alcent_array.exports \
	  || { echo "no layout written"; exit 1; }

# The macro script draws the array and the output-stage blocks again in
# its own folder, places and wires them, and writes the integrator view
# alcent and the LEF of both; the macro's GDS is taken out of alcent's
CORE_SCRIPTS := layout/alcent_core.tcl layout/cell_gds.py layout/alcent_lib.tcl layout/alcent_array.tcl \
                $(BLOCKS:%=layout/alcent_%.tcl)

build/core/alcent_core.gds: $(CORE_SCRIPTS)
	rm -rf build/core
	mkdir -p build/core
	cd build/core && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/alcent_core.tcl >magic.log 2>&1 || { cat magic.log; rm -f alcent.gds; exit 1; }
	$(PYTHON_EXE) layout/cell_gds.py build/core/alcent.gds alcent_core $@
	@for view in alcent_core.gds alcent_core.lef alcent.gds alcent.lef; do \
	  test -s build/core/$$view || { echo "no $$view written"; exit 1; }; done

# ----------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------

rtl: $(COSIM)

$(COSIM): rtl/alcent_sequencer.sv tb/alcent_sequencer_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

sim: all
	$(SIGNOFF) sim $(CONFIG) tracking --corner tt_27C_1v80
	@grep '^position' build/signoff/alcent.sim.tracking/spec/tracking/tt_27C_1v80/run.log

check-measure:
	python3 tests/run_cases.py

# Every configuration runs, even when another fails. They run side by side,
# because the drawn views need nothing of the whole circuit and its tracking
# corners leave cores idle; each log is printed whole once all have ended.
test: all check-measure
	@mkdir -p build/test; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config >build/test/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/test/$$(basename $$config .toml).log; done; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

# Operating-point table of doc/, outside CI
oppoint: all
	python3 benches/oppoint_table.py

# Records of doc/ outside CI: 200 mismatch samples a corner, and the
# corner crossings
.PHONY: mismatch crossings

mismatch: all
	python3 benches/mismatch_table.py

crossings: all
	python3 benches/crossings_table.py

# Pictures of the drawn array and macro for the datasheet (generated,
# committed)
.PHONY: picture

picture: doc/alcent_array.png doc/alcent_core.png

doc/alcent_array.png: build/layout/alcent_array.gds layout/render_png.py
	$(PYTHON_EXE) layout/render_png.py $< \
	  $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $@ 1200

# The metal5 shield (72/20) is left out of the macro's picture
doc/alcent_core.png: build/core/alcent_core.gds layout/render_png.py
	$(PYTHON_EXE) layout/render_png.py $< \
	  $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $@ 1600 72/20

# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

# Record of doc/, outside CI: the model bench at the three corners
.PHONY: model-record

model-record: all
	python3 benches/model_table.py

# ----------------------------------------------------------------------
# Step deck
# ----------------------------------------------------------------------

# Three steps at one corner (make step-deck CORNER=ff_70C_1v98). signoff run
# skips the bench, since no row reads it.
# Vout, the inputs, the A and B lines and the gates of cells 5 to 7 are
# written to step_nodes.txt beside the run log.
CORNER    ?= tt_27C_1v80
STEP_DECK := build/step_deck/$(CORNER)

.PHONY: step-deck

step-deck: all
	$(SIGNOFF) sim $(CONFIG) step_nodes --corner $(CORNER) --out $(STEP_DECK)
	@grep -E '^(settle_us|excursion_mv|overshoot_mv|gate[0-9]_us)_' \
	  $(STEP_DECK)/spec/step_nodes/$(CORNER)/run.log

# The step back from 7 after a 2 ms walk, at one corner (make walk-deck
# CORNER=ss_0C_1v62, or AT=temp=70 for a crossing). signoff run skips the
# bench, since no row reads it. Vout, vpd, inputs and gates of cells 4 to 7
# are written to walk_nodes.txt beside the run log.
AT        ?=
WALK_DECK := build/walk_deck/$(CORNER)$(if $(AT),_$(subst =,,$(AT)))

.PHONY: walk-deck

walk-deck: all
	$(SIGNOFF) sim $(CONFIG) walk_nodes --corner $(CORNER) $(if $(AT),--at $(AT)) --out $(WALK_DECK)
	@grep -E '^(rise_us|settle_us|excursion_mv|overshoot_mv|in[0-9]_|gate[0-9]_us)' \
	  $(WALK_DECK)/spec/walk_nodes/$(CORNER)/run.log

# One gate-assist variant of benches/assist_attempts.py against the macro as
# drawn, on one bench at one corner (make assist-attempt ATTEMPT=A2
# BENCH=walk_nodes CORNER=ff_70C_1v98, AT=temp=70 for a crossing). Runs
# in build/attempts/.
ATTEMPT ?= A1
BENCH   ?= walk_nodes

.PHONY: assist-attempt

assist-attempt: all
	python3 benches/assist_attempts.py $(ATTEMPT) $(BENCH) $(CORNER) $(AT)

# Gate-assist detector candidates on a ramp, with mismatch samples
# (make detector-ramp CORNER=ss_0C_1v62 SAMPLES=24). signoff run skips the
# bench, since no row reads it.
SAMPLES ?= 24

.PHONY: detector-ramp

detector-ramp: all
	python3 benches/detector_table.py $(CORNER) $(SAMPLES)

# Output-stage blocks, each drawn alone into build/blocks/BLOCK

.PHONY: blocks

blocks:
	@for block in $(BLOCKS); do \
	  rm -rf build/blocks/$$block && mkdir -p build/blocks/$$block && \
	  ( cd build/blocks/$$block && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../../layout/alcent_$$block.tcl >magic.log 2>&1 ) || { cat build/blocks/$$block/magic.log; exit 1; }; \
	  test -s build/blocks/$$block/alcent_$$block.gds || { echo "no layout of $$block"; exit 1; }; \
	done

# ----------------------------------------------------------------------
# Sequencer bench and flow
# ----------------------------------------------------------------------

.PHONY: sequencer-bench sequencer-flow

# Both compile and run on their own, as signoff runs them
sequencer-bench:
	bash benches/sequencer.sh

sequencer-flow:
	python3 benches/flow.py

# ----------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------

# Runs outside CI. Every bench that the datasheet reads is run into
# build/datasheet before doc/datasheet.md and its curves are written.
# matplotlib is not on the machine image, so it is installed at a pinned
# version in an environment of its own.
MATPLOTLIB     := 3.10.3
DATASHEET_ENV  := build/datasheet/venv
DATASHEET_PLOT := $(DATASHEET_ENV)/matplotlib-$(MATPLOTLIB).stamp

.PHONY: datasheet

datasheet: all $(DATASHEET_PLOT)
	$(DATASHEET_ENV)/bin/python benches/datasheet.py

$(DATASHEET_PLOT):
	rm -rf $(DATASHEET_ENV)
	python3 -m venv $(DATASHEET_ENV)
	$(DATASHEET_ENV)/bin/pip install --quiet matplotlib==$(MATPLOTLIB)
	touch $@

clean:
	rm -rf build
