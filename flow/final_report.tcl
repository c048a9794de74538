# each corner's worst slack, and its worst paths beside it
set corners_report $::env(REPORTS_DIR)/6_corners.rpt
set stream [open $corners_report w]
foreach corner $::env(CORNERS) {
  puts $stream "corner $corner"
  puts $stream [format "worst slack max %.4f" [worst_slack -corner $corner -max]]
  puts $stream [format "worst slack min %.4f" [worst_slack -corner $corner -min]]
}
close $stream

set paths_report $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete $paths_report
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -corner $corner -format full_clock_expanded >> $paths_report
}

# Power at the nominal 78.1 MHz of ref4 and fb4 and pclk at its rate. The clocks are made again
# for it, so this comes last.
set power_report $::env(REPORTS_DIR)/6_power.rpt
set power_corner fast
create_clock -name ref4 -period 12.8 [get_ports ref4]
create_clock -name fb4 -period 12.8 [get_ports fb4]
create_clock -name pclk -period 20.0 [get_ports pclk]
set_propagated_clock [all_clocks]
set stream [open $power_report w]
puts $stream "corner $power_corner"
close $stream
report_power -corner $power_corner -digits 6 >> $power_report
