# Slack at each corner
# The flow's own metrics give the worst over both corners. This table splits it by corner and
# repeats it without the derate, which shows that the derate reached the final timing.
proc corner_slack_rows {label} {
  set rows {}
  foreach name [sta::scenes] {
    set scene [sta::find_scene $name]
    set setup [sta::time_sta_ui [sta::worst_slack_scene $scene max]]
    set hold [sta::time_sta_ui [sta::worst_slack_scene $scene min]]
    lappend rows [format "%-6s %-6s %10.4f %10.4f" $name $label $setup $hold]
  }
  return $rows
}

set corner_slack_file [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set corner_slack_out [open $corner_slack_file w]
puts $corner_slack_out "# corner derate setup_ns hold_ns"
set corner_slack_rows [corner_slack_rows 5%]

# Without the derate
unset_timing_derate
lappend corner_slack_rows {*}[corner_slack_rows none]
foreach row $corner_slack_rows {
  puts $corner_slack_out $row
  puts "corner slack: $row"
}
close $corner_slack_out

# Restore the 5% derate of the SDC for the pictures that follow
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
