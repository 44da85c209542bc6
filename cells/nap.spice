* VELDO NAND-based high-pass analog path (NAP)

.subckt nap vout vg vcp vss arm choff0 choff1 choff2 choff3 choff4 choff5 choff6 choff7 choff8 choff9 choff10 choff11 choff12 choff13 choff14 choff15 firen0 firen1 firen2 firen3 gh0 gh1 gh2 gh3 gh4 gh5 gh6 gh7 gh8 gh9 gh10 gh11 gh12 gh13 gh14 gh15

* arm inverse on VCP
xarm_p armb arm vcp vcp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; no load beyond four gates
xarm_n armb arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* filtered VG reference
* R_F x C_F matches R_B x C_C in kind and value, so the sense supply and nap_sense settle together over corners.
xrf vg vgf vss sky130_fd_pr__res_high_po_0p35 l=5380  ; 5 MOhm, 15400 squares
xcf vgf vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70  ; 10 pF
xfbyp vgf arm vg vg sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; bypasses R_F while arm is low, charges 10 pF in well under 1 us

* sense supply follower
xfol vcp vgf vsen vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 1.2 uA at about 0.45 V Vgs, drop set by density
xsdec vss vsen vss vss sky130_fd_pr__nfet_01v8 w=10.0 l=10.0 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; 0.9 pF, holds vsen through a trip

* replica, self-biased at 60 mV above the first trip
xrep_p nbias nbias vsen vsen sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same pull-up as sense gate 0
xrep_n nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; weak pull-down sets the 60 mV offset

* start-up copy of follower and replica, forty times stronger, on only while arm is low
* The replica alone settles nbias in tens of nA, far too weakly to charge C_C in time. The copy has
* a follower of its own so that its extra current does not pull vsen.
xbsp bd arm vcp vcp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drain switch, follower stays saturated
xbf bd vgf bsen vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8  ; main follower density
xbp nbias nbias bsen bsen sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=40  ; forty replica pull-ups
xbn nbias nbias bn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=40  ; forty replica pull-downs
xbsn bn armb vss vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; switch, few mV drop

* R_B and precharge
xrb nbias nsense vss sky130_fd_pr__res_high_po_0p35 l=5380  ; 5 MOhm, R_B x C_C = 50 us
xpre nsense armb nbias vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; closed while arm is low, gate at VCP

* coupling capacitor, bottom plate on VOUT
xcc nsense vout sky130_fd_pr__cap_mim_m3_1 w=70 l=70  ; 10 pF
ccbot vout vss 0.4p  ; metal3 bottom plate to substrate, estimated

* sense gate 0
xsp0 sense0 nsense vsen vsen sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sets rest current
xsn0 sense0 nsense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; trip steps of 15 mV

* trip latch 0
xip0 trip0 sense0 vg vg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; off at the sense high level
xin0 trip0 sense0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; low threshold, small load
xlpa0 la0 armb vg vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpt0 fire0 trip0 la0 vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sets fire quickly
xlpf0 fire0 firen0 la0 vg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlna0 fire0 armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlnt0 fire0 trip0 lb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; weak hold low
xlnf0 lb0 firen0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xop0 firen0 fire0 vg vg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xon0 firen0 fire0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives four NAND2 inputs

* sense gate 1
xsp1 sense1 nsense vsen vsen sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1 sense1 nsense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1.0 ad=0.435 as=0.435 pd=3.58 ps=3.58

* trip latch 1
xip1 trip1 sense1 vg vg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; off at the sense high level
xin1 trip1 sense1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; low threshold, small load
xlpa1 la1 armb vg vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpt1 fire1 trip1 la1 vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sets fire quickly
xlpf1 fire1 firen1 la1 vg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlna1 fire1 armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlnt1 fire1 trip1 lb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; weak hold low
xlnf1 lb1 firen1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xop1 firen1 fire1 vg vg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xon1 firen1 fire1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives four NAND2 inputs

* sense gate 2
xsp2 sense2 nsense vsen vsen sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 sense2 nsense vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=1.0 ad=0.638 as=0.638 pd=4.98 ps=4.98

* trip latch 2
xip2 trip2 sense2 vg vg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; off at the sense high level
xin2 trip2 sense2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; low threshold, small load
xlpa2 la2 armb vg vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpt2 fire2 trip2 la2 vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sets fire quickly
xlpf2 fire2 firen2 la2 vg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlna2 fire2 armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlnt2 fire2 trip2 lb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; weak hold low
xlnf2 lb2 firen2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xop2 firen2 fire2 vg vg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xon2 firen2 fire2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives four NAND2 inputs

* sense gate 3
xsp3 sense3 nsense vsen vsen sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn3 sense3 nsense vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=1.0 ad=0.957 as=0.957 pd=7.18 ps=7.18

* trip latch 3
xip3 trip3 sense3 vg vg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; off at the sense high level
xin3 trip3 sense3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; low threshold, small load
xlpa3 la3 armb vg vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpt3 fire3 trip3 la3 vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; sets fire quickly
xlpf3 fire3 firen3 la3 vg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlna3 fire3 armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlnt3 fire3 trip3 lb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; weak hold low
xlnf3 lb3 firen3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xop3 firen3 fire3 vg vg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xon3 firen3 fire3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives four NAND2 inputs

* NAND2 per coarse-high unit, skewed for a fast rise
xga0 gh0 firen0 vg vg sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 55 fC into 50 fF in well under 1 ns
xgb0 gh0 choff0 vg vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc0 gh0 firen0 gm0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgd0 gm0 choff0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xga1 gh1 firen1 vg vg sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb1 gh1 choff1 vg vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc1 gh1 firen1 gm1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgd1 gm1 choff1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xga2 gh2 firen2 vg vg sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb2 gh2 choff2 vg vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc2 gh2 firen2 gm2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgd2 gm2 choff2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xga3 gh3 firen3 vg vg sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb3 gh3 choff3 vg vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc3 gh3 firen3 gm3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgd3 gm3 choff3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xga4 gh4 firen0 vg vg sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb4 gh4 choff4 vg vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc4 gh4 firen0 gm4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgd4 gm4 choff4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xga5 gh5 firen1 vg vg sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb5 gh5 choff5 vg vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc5 gh5 firen1 gm5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgd5 gm5 choff5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xga6 gh6 firen2 vg vg sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb6 gh6 choff6 vg vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc6 gh6 firen2 gm6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgd6 gm6 choff6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xga7 gh7 firen3 vg vg sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb7 gh7 choff7 vg vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc7 gh7 firen3 gm7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgd7 gm7 choff7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xga8 gh8 firen0 vg vg sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb8 gh8 choff8 vg vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc8 gh8 firen0 gm8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgd8 gm8 choff8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xga9 gh9 firen1 vg vg sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb9 gh9 choff9 vg vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc9 gh9 firen1 gm9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgd9 gm9 choff9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xga10 gh10 firen2 vg vg sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb10 gh10 choff10 vg vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc10 gh10 firen2 gm10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgd10 gm10 choff10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xga11 gh11 firen3 vg vg sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb11 gh11 choff11 vg vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc11 gh11 firen3 gm11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgd11 gm11 choff11 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xga12 gh12 firen0 vg vg sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb12 gh12 choff12 vg vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc12 gh12 firen0 gm12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgd12 gm12 choff12 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xga13 gh13 firen1 vg vg sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb13 gh13 choff13 vg vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc13 gh13 firen1 gm13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgd13 gm13 choff13 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xga14 gh14 firen2 vg vg sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb14 gh14 choff14 vg vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc14 gh14 firen2 gm14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgd14 gm14 choff14 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xga15 gh15 firen3 vg vg sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb15 gh15 choff15 vg vg sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc15 gh15 firen3 gm15 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgd15 gm15 choff15 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends nap
