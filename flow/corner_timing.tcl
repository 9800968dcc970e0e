# DESIGN AT ONE CORNER
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

proc worst_slacks { } {
  return [list [sta::time_sta_ui [sta::worst_slack_cmd max]] \
            [sta::time_sta_ui [sta::worst_slack_cmd min]]]
}

# UNDERATED SLACKS
# They show that the derates below act on the worst paths.
set_timing_derate -early 1.0
set_timing_derate -late 1.0
lassign [worst_slacks] plain_setup plain_hold

# DERATED SLACKS
# The constraint file sets the same derates, and the flow repairs against them.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
lassign [worst_slacks] setup hold

# CONSTRAINTS
# check_setup lists unconstrained endpoints, unclocked registers and loops in the log.
set complete [check_setup -verbose]

# FIGURES
set report [open $::env(FLOW_REPORT) w]
puts $report "corner $::env(FLOW_CORNER)"
puts $report "liberty [file tail $::env(FLOW_LIBERTY)]"
puts $report "derate 0.95 1.05"
puts $report "constraints [expr { $complete ? "complete" : "incomplete" }]"
puts $report [format "setup_slack_ns %.4f" $setup]
puts $report [format "hold_slack_ns %.4f" $hold]
puts $report [format "underated_setup_slack_ns %.4f" $plain_setup]
puts $report [format "underated_hold_slack_ns %.4f" $plain_hold]
close $report

# PATHS
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
