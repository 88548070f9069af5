# ----------------------------------------------------------------------
# flow_timing.tcl: routed sequencer timed at one corner
# ----------------------------------------------------------------------

# One corner a session, so a propagated clock never mixes the two corners
read_liberty $::env(TIMING_LIBERTY)
read_db      $::env(TIMING_RESULTS)/6_final.odb
read_spef    $::env(TIMING_RESULTS)/6_final.spef
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# An unconstrained endpoint or port would leave its paths out of the slack
if {![check_setup -verbose]} {
    puts "flow_timing: check_setup found unconstrained paths"
    exit 1
}

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
