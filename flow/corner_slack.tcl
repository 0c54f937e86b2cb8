#==============================================================================
# corner_slack.tcl
# Worst setup and hold slack of each corner
#==============================================================================

# Sourced by the final report stage. The stock report gives one worst slack
# over all corners, and setup only, so each corner is written here.
set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report_file w]
puts $channel [format "%-8s %-6s %s" Corner Check "Worst slack (ns)"]

foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set paths [find_timing_paths -path_delay $side -corner $corner -sort_by_slack]
    if { [llength $paths] == 0 } {
      close $channel
      error "corner_slack: no $check path at corner $corner"
    }
    set slack [sta::format_time [[lindex $paths 0] slack] 4]
    puts $channel [format "%-8s %-6s %s" $corner $check $slack]
  }
}

close $channel
