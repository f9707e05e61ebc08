# Worst slack of one die's routed logic at one corner, with that corner's Liberty alone,
# because a divided clock's latency mixes corners when both are loaded in one session

foreach library $::env(CORNER_LIBS) {
  read_liberty $library
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# A generated clock's period is known once the timing has been updated
set setup [worst_slack -max]
set hold [worst_slack -min]
set report [open $::env(REPORT) w]
foreach clock [all_clocks] {
  puts $report [format "clock %s period_ps %.3f" [get_name $clock] [get_property $clock period]]
}
puts $report [format "corner %s setup_slack_ps %.3f" $::env(CORNER_NAME) $setup]
puts $report [format "corner %s hold_slack_ps %.3f" $::env(CORNER_NAME) $hold]
close $report
