set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]

# derates of the SDC that this session read
set sdc [open $::env(RESULTS_DIR)/6_1_fill.sdc]
foreach line [split [read $sdc] "\n"] {
  if {[regexp {^set_timing_derate\s+-(early|late)\s+(\S+)$} $line -> side factor]} {
    puts $report "derate $side $factor"
  }
}
close $sdc
puts $report ""

foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report "corner $corner"
  foreach {check side} {setup max hold min} {
    set worst [sta::worst_slack_scene $scene $side]
    set total [sta::total_negative_slack_scene_cmd $scene $side]
    puts $report [format "%s worst_slack_ns %.4f" $check [expr {$worst * 1e9}]]
    puts $report [format "%s tns_ns %.4f" $check [expr {$total * 1e9}]]
  }
  puts $report ""
}
close $report

# worst paths at each corner
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay min_max -format full_clock_expanded \
    -fields {slew cap input net fanout} >> $::env(REPORTS_DIR)/6_corner_paths.rpt
}
