# valset_seq: checks in the flow's final timing session (after extraction)
source [file join [file dirname [info script]] kit_cells.tcl]

# the routed design still holds every kit cell the RTL instantiates
check_kit_cells

# worst setup and hold slack at each corner, into the flow's reports
set rpt [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack \
      -group_path_count 1]
    if { [llength $ends] == 0 } {
      close $rpt
      error "no constrained $check path at corner $corner"
    }
    puts $rpt "$corner $check slack_ns [sta::format_time [[lindex $ends 0] slack] 4]"
  }
}
close $rpt
