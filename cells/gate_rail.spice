* Gate rail: VG is VREF plus the gate-source voltage of a replica unit stack
.subckt gate_rail_core vcp vin vref vg vss src sense

* replica
* 32 array fingers in series carry about 1/40 of one finger's current at the same gate
* voltage, across tt, ff_cold and ff_hot within 12 %, so VG tracks the unit at 0.2 uA.
xrep0 vin vg rep0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep1 rep0 vg rep1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep2 rep1 vg rep2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep3 rep2 vg rep3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep4 rep3 vg rep4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep5 rep4 vg rep5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep6 rep5 vg rep6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep7 rep6 vg rep7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep8 rep7 vg rep8 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep9 rep8 vg rep9 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep10 rep9 vg rep10 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep11 rep10 vg rep11 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep12 rep11 vg rep12 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep13 rep12 vg rep13 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep14 rep13 vg rep14 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep15 rep14 vg rep15 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep16 rep15 vg rep16 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep17 rep16 vg rep17 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep18 rep17 vg rep18 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep19 rep18 vg rep19 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep20 rep19 vg rep20 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep21 rep20 vg rep21 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep22 rep21 vg rep22 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep23 rep22 vg rep23 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep24 rep23 vg rep24 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep25 rep24 vg rep25 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep26 rep25 vg rep26 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep27 rep26 vg rep27 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep28 rep27 vg rep28 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep29 rep28 vg rep29 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep30 rep29 vg rep30 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep31 rep30 vg src vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias
* (VREF - Vgs of xbias)/R_b, about 70 nA from VREF at tt (3.8 MOhm, 9,860 squares). It does not depend on
* the loop, so the rail has no dead operating point and needs no start-up circuit.
xrb vref bias vss sky130_fd_pr__res_high_po_0p35 l=3450
xbias_a bias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbias_b bias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6

* replica current, 1.5 times the bias branch
xrep_sink src bias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.44 as=0.44 pd=3.6 ps=3.6

* error amplifier
* tail, as the bias branch
xtail tail bias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
* input pair, lvt for the headroom under VREF; weak inversion
xin_ref pa vref tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xin_rep pb sense tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xload_a pa pa vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_b pb pb vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output on the pass gate, 1 : 1 mirrors
xcopy_b pg pb vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_a nd pa vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_d nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink pg nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass gate load
* R_X sets the amplifier gain low enough that C_G stays the dominant pole, and it lets the
* full amplifier current swing the pass gate by about 0.5 V, so the pass device can reach
* milliamperes. xgd holds its far end near the pass gate's resting level.
xrx pg pgb vss sky130_fd_pr__res_high_po_0p35 l=5380
xgd pgb pgb vcp vcp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgd_bias pgb bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.6 ps=1.6

* pass device, several mA at 1 V of gate drive
xpass vg pg vcp vcp sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21 ps=21

* static pull-down, about 0.2 uA, keeps the pass device near threshold
xpd vg bias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6

* hold capacitor C_G, 40 pF in two plates; metal3 plate on VSS, about 1 % bottom-plate parasitic on VG
xcg1 vg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcg2 vg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
cbp vg vss 400f
.ends gate_rail_core

.subckt gate_rail vcp vin vref vg vss
xcore vcp vin vref vg vss src src gate_rail_core
.ends gate_rail
