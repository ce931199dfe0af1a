read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]

set report [open $::env(REPORT) w]
puts $report "corner $::env(CORNER)"
puts $report "liberty [file tail $::env(LIBERTY)]"
puts $report "time_unit [sta::unit_scale_abbrev_suffix time]"
puts $report "setup_slack [format %.6g $setup]"
puts $report "hold_slack [format %.6g $hold]"
close $report

# worst paths for reading
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose
