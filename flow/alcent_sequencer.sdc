# ----------------------------------------------------------------------
# alcent_sequencer.sdc: sequencer timing constraints
# ----------------------------------------------------------------------

current_design alcent_sequencer

# ----------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------

# The tester strobes once a 10 ms dwell. A 10 ns clock is timed, so the
# layout holds far beyond any tester rate.
create_clock -name strobe -period 10.0 [get_ports strobe]
set_clock_uncertainty -setup 0.2  [get_clocks strobe]
set_clock_uncertainty -hold  0.05 [get_clocks strobe]
set_clock_transition 0.15 [get_clocks strobe]

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Each select drives one kit buffer (sky130_fd_sc_hd__buf_2, 1.7 fF) at
# the injector, about 10 fF with its route across the array.
set_load 0.010 [all_outputs]

# rst_n is asynchronous, so its bounds time the recovery and removal of
# the reset release only. The tester releases it between strobes; 2 ns
# late and 0.1 ns early stand for its driver and the route to the block.
set_input_delay -clock strobe -max 2.0 [get_ports rst_n]
set_input_delay -clock strobe -min 0.1 [get_ports rst_n]

# The selects close analog switches that settle for milliseconds, so the
# budget outside is a generous 2 ns for the kit buffer and its route.
set_output_delay -clock strobe -max 2.0 [all_outputs]
set_output_delay -clock strobe -min 0.0 [all_outputs]

# ----------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
