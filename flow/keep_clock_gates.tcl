# clock gates kept as placed by synthesis
set gates 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match sky130_fd_sc_hd__dlclkp_* [[$inst getMaster] getName]] } {
    $inst setDoNotTouch 1
    incr gates
  }
}
if { $gates != 3 } {
  error "expected 3 clock-gating cells after synthesis, found $gates"
}
puts "Kept $gates clock-gating cells"
