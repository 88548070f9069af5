# ----------------------------------------------------------------------
# Makefile: ALCENT netlists, sequencer, benches and sign-off
# ----------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SIGNOFF  ?= signoff
CONFIG   := signoff/alcent.toml

CELLS := alcent_opamp alcent_follower alcent_pair alcent_switch \
         alcent_divider alcent_aggregator alcent_buffer alcent_bias \
         alcent_injector

NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM    := build/rtl/alcent_sequencer_cosim.vvp

.PHONY: all netlists rtl sim test check-measure oppoint clean

all: netlists rtl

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

test: all check-measure
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

# Operating-point table of doc/, outside CI
oppoint: all
	python3 benches/oppoint_table.py

clean:
	rm -rf build
