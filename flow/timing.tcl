# The logic at one Liberty corner, clocks propagated, with the flow's own SDC and its 5 % derate:
# parasitics from the flow's extraction of the routed layout, or estimated from the placement after
# the clock tree. Run by benches/flow.py once a corner.
foreach lib $::env(FLOW_LIBS) {
    read_liberty $lib
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
if { $::env(FLOW_SPEF) ne "" } {
    read_spef $::env(FLOW_SPEF)
} else {
    source $::env(FLOW_RC)
    estimate_parasitics -placement
}

puts "---- check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

puts "---- worst paths"
report_checks -path_delay max -group_path_count 2 -format full_clock_expanded -digits 1
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded -digits 1
report_check_types -max_slew -max_capacitance -violators

puts "---- figures"
puts "setup_slack_ps [format %.2f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ps [format %.2f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
