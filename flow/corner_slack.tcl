# clock gates still in place
set gates 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match sky130_fd_sc_hd__dlclkp_* [[$inst getMaster] getName]] } {
    incr gates
  }
}
if { $gates != 3 } {
  error "expected 3 clock-gating cells in the final design, found $gates"
}

# worst slack at each corner, on the extracted parasitics
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set stream [open $corner_report w]
close $stream
foreach corner $::env(CORNERS) {
  foreach path_delay {max min} {
    set stream [open $corner_report a]
    puts $stream "corner $corner $path_delay"
    close $stream
    report_checks -path_delay $path_delay -scenes $corner -format slack_only -digits 4 >> $corner_report
  }
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(REPORTS_DIR)/6_electrical.rpt
