# worst slack at each corner on its own, antennas and unrouted nets of the final layout
set report $::env(REPORTS_DIR)/6_mode_ctrl.rpt
set file [open $report w]
puts $file "setup slack, corner slow"
close $file
report_checks -path_delay max -scenes slow -format slack_only -digits 4 >> $report

set file [open $report a]
puts $file "hold slack, corner fast"
close $file
report_checks -path_delay min -scenes fast -format slack_only -digits 4 >> $report

set antenna_nets [check_antennas]
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] eq "NULL"} {
    incr unrouted
  }
}

set file [open $report a]
puts $file "antenna violations $antenna_nets"
puts $file "unrouted nets $unrouted"
close $file
