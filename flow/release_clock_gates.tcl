# The clock gates are held only through synthesis and the floorplan's buffer removal. They are
# sized before the tree is built, and the tree builder moves their CLK pins onto cloned inverters,
# which a dont_touch instance forbids. The final report counts them again.
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match sky130_fd_sc_hd__dlclkp_* [[$inst getMaster] getName]] } {
    $inst setDoNotTouch 0
  }
}
