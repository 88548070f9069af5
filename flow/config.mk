# ----------------------------------------------------------------------
# config.mk: ORFS configuration of the sequencer on sky130hd
# ----------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = alcent_sequencer
export DESIGN_NICKNAME = alcent_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/alcent_sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/alcent_sequencer.sdc

# Slow and fast corners
#
# The kit has no Liberty at the specification's 1.62 V and 1.98 V. At
# 1.60 V the ss cells are slower at -40 C than at 100 C (the worst setup
# path by about 0.3 ns), so the slow corner is cold, as the project's
# ss_0C_1v62 is. The fast corner is the kit's fastest, 30 mV short of the
# highest supply; at -40 C it leaves less hold slack than at 100 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
#
# Eight flip-flops need about 400 um2. The 40 um core holds one met4 and
# one met5 strap pair of the stock grid (27 um pitch).
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10.12 10.88 49.68 48.96

export PLACE_DENSITY = 0.35

# Timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
