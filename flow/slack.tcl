# Routed slack of mbatspc_ctrl at one corner, from the extracted SPEF

foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# The worst paths go to the report, the figures to stdout.
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} > $::env(FLOW_REPORT)
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} >> $::env(FLOW_REPORT)
# worst_slack_cmd returns seconds whatever the Liberty's time unit is.
puts "setup_slack_ns = [format %.6g [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.6g [expr {[sta::worst_slack_cmd min] * 1e9}]]"
