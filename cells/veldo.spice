* VELDO top level
.include cells/core.spice

.subckt veldo vin vss vout vref clk en speed
xblocks vin vss vout vout vref clk en speed veldo_blocks
.ends veldo

* vcc is the VOUT plate of the NAP's coupling capacitor
.subckt veldo_blocks vin vss vout vcc vref clk en speed

* supplies
xpump vin clk en speed vcp vcp_good vss pump
xrail vcp vin vref vg vss gate_rail

* pin level shifters
xls_clk clk clk_hv vin vcp vss level_shifter
xls_en en en_hv vin vcp vss level_shifter
xls_speed speed speed_hv vin vcp vss level_shifter

* comparators on the window ladder
xwindow vout vref cmp_clk fine low high vfine vlow vhigh vcp vss window

xcore vin vout vcc vg vcp arm
+ inf0 inf1 inf2 inf3 inf4 inf5 inf6 inf7 inl0 inl1 inl2 inl3
+ choff0 choff1 choff2 choff3 choff4 choff5 choff6 choff7
+ choff8 choff9 choff10 choff11 choff12 choff13 choff14 choff15
+ firen0 firen1 firen2 firen3 vss core

* estimated wire loads
xcore_wires vcc vss core_wires
cw_cmp_clk cmp_clk vss 20f
cw_arm arm vss 30f

* controller supply stand-in
* The cosimulated controller draws nothing, so its current from VCP stands here, set from the
* controller flow's power report (routed netlist, gate-level activity of each mode, tt_025C_1v80):
* 4.24 uA in slow mode and 11.83 uA in fast mode at 1.8 V. Resistors scale the current with VCP, as
* C x V x f does. The fast-mode share is switched in by SPEED and vcp_good, because the loop
* registers are held in reset, with their clock gate shut, until vcp_good rises. The switches are
* wide enough that the resistor sets the current.
rctrl_supply vcp vss 425k
rctrl_fast vcp ctrl_fast 237k
xctrl_fast ctrl_fast speed_hv ctrl_fast_good vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctrl_good ctrl_fast_good vcp_good vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controller: d_cosim of rtl/veldo_ctrl.sv; each bench gives the model ctrl_logic its power-up seed
aread [clk_hv en_hv vcp_good speed_hv fine low high vfine vlow vhigh firen3 firen2 firen1 firen0]
+ [d_clk d_en d_good d_speed d_fine d_low d_high d_vfine d_vlow d_vhigh d_fire3 d_fire2 d_fire1 d_fire0] ctrl_in
actrl [d_clk d_en d_good d_speed d_fine d_low d_high d_vfine d_vlow d_vhigh d_fire3 d_fire2 d_fire1 d_fire0]
+ [d_cmp_clk d_arm d_inf7 d_inf6 d_inf5 d_inf4 d_inf3 d_inf2 d_inf1 d_inf0 d_inl3 d_inl2 d_inl1 d_inl0
+ d_choff15 d_choff14 d_choff13 d_choff12 d_choff11 d_choff10 d_choff9 d_choff8
+ d_choff7 d_choff6 d_choff5 d_choff4 d_choff3 d_choff2 d_choff1 d_choff0] null ctrl_logic
adrive [d_cmp_clk d_arm d_inf7 d_inf6 d_inf5 d_inf4 d_inf3 d_inf2 d_inf1 d_inf0 d_inl3 d_inl2 d_inl1 d_inl0
+ d_choff15 d_choff14 d_choff13 d_choff12 d_choff11 d_choff10 d_choff9 d_choff8
+ d_choff7 d_choff6 d_choff5 d_choff4 d_choff3 d_choff2 d_choff1 d_choff0]
+ [cmp_clk arm inf7 inf6 inf5 inf4 inf3 inf2 inf1 inf0 inl3 inl2 inl1 inl0
+ choff15 choff14 choff13 choff12 choff11 choff10 choff9 choff8
+ choff7 choff6 choff5 choff4 choff3 choff2 choff1 choff0] ctrl_out

* One threshold: a bridge input between in_low and in_high reads as unknown, and a clock that
* passes through unknown on a slow edge clocked the registers twice.
.model ctrl_in adc_bridge(in_low=0.65 in_high=0.65 rise_delay=1p fall_delay=1p)
.model ctrl_out dac_bridge(out_low=0 out_high={2*vdd-0.1} t_rise=200p t_fall=200p)
.ends veldo_blocks

* estimated wiring of the core while it is a schematic
* The MIM model has no bottom plate: C_C's is about 15 % of C_C, on vcc.
.subckt core_wires vcc vss
ccc_bottom vcc vss 1.5p
.ends core_wires
