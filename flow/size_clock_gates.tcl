# The tree builder stops at the clock gates, and repair leaves clock nets alone, so a gate that
# drives the loop or coarse-high registers is sized here. At dlclkp_1 their clock slew was 1.58 ns
# at the slow corner, over the 1.5 ns limit.
foreach inst [[ord::get_db_block] getInsts] {
  if { ![string match sky130_fd_sc_hd__dlclkp_* [[$inst getMaster] getName]] } {
    continue
  }
  set sinks [llength [[[$inst findITerm GCLK] getNet] getITerms]]
  if { $sinks > 9 } {
    replace_cell [$inst getName] sky130_fd_sc_hd__dlclkp_2
    puts "[$inst getName]: $sinks pins on GCLK, sized to dlclkp_2"
  }
}
