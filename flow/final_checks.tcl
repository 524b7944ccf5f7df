# corner slack and placement on the routed design
# The stock report gives the worst slack over both corners together, so each corner is written here.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -scenes $corner -path_delay $delay -sort_by_slack -group_path_count 1]
    if {![llength $ends]} { error "no constrained $check path at corner $corner" }
    puts $report "$corner $check [sta::format_time [[lindex $ends 0] slack] 4]"
  }
}
close $report

# check_placement stops with an error when it finds a violation, and its report file lists them.
set placement $::env(REPORTS_DIR)/6_check_placement.rpt
file delete -force $placement
set failed [catch {check_placement -verbose -report_file_name $placement} message]
set report [open $::env(REPORTS_DIR)/6_placement_status.rpt w]
puts $report "check_placement failed $failed"
close $report
