# The tree builder moves the clock-gating cells' CLK pins onto cloned inverters, which a dont_touch
# instance forbids, so the cells are released here and counted again in the final report.
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match sky130_fd_sc_hd__dlclkp_* [[$inst getMaster] getName]] } {
    $inst setDoNotTouch 0
  }
}
