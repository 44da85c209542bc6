* Gate rail: VG is VREF plus the gate-source voltage of a replica unit stack
.subckt gate_rail_core vcp vin vref vg vss src sense

* replica
* 40 array fingers in series carry about 1/50 of one finger's current at the same gate
* voltage, so VG puts an array finger at about 50 times the replica current. With 32 the whole
* array gave 5.4 mA at ss_cold, short of the 6 mA it must hold there.
xrep0 vin vg rep0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep1 rep0 vg rep1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep2 rep1 vg rep2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep3 rep2 vg rep3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep4 rep3 vg rep4 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep5 rep4 vg rep5 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep6 rep5 vg rep6 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep7 rep6 vg rep7 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep8 rep7 vg rep8 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep9 rep8 vg rep9 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep10 rep9 vg rep10 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep11 rep10 vg rep11 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep12 rep11 vg rep12 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep13 rep12 vg rep13 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep14 rep13 vg rep14 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep15 rep14 vg rep15 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep16 rep15 vg rep16 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep17 rep16 vg rep17 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep18 rep17 vg rep18 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep19 rep18 vg rep19 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep20 rep19 vg rep20 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep21 rep20 vg rep21 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep22 rep21 vg rep22 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep23 rep22 vg rep23 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep24 rep23 vg rep24 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep25 rep24 vg rep25 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep26 rep25 vg rep26 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep27 rep26 vg rep27 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep28 rep27 vg rep28 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep29 rep28 vg rep29 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep30 rep29 vg rep30 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep31 rep30 vg rep31 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep32 rep31 vg rep32 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep33 rep32 vg rep33 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep34 rep33 vg rep34 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep35 rep34 vg rep35 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep36 rep35 vg rep36 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep37 rep36 vg rep37 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep38 rep37 vg rep38 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrep39 rep38 vg src vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bias
* (VCP - Vgs of xbias)/R_b, about 160 nA at tt (7 MOhm). It follows neither VREF nor the loop,
* so the rail has no dead operating point and needs no start-up circuit.
xrb vcp bias vss sky130_fd_pr__res_high_po_0p35 l=7500
xbias bias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 m=2 ad=0.15 as=0.15 pd=1.6 ps=1.6

* replica current, equal to the bias branch
xrep_sink src bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 m=2 ad=0.15 as=0.15 pd=1.6 ps=1.6

* error amplifier
* tail, half the bias branch; it sets the loop's unity-gain frequency, which must stay well
* under the pass gate pole at ff_cold
xtail tail bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6
* input pair, lvt for the headroom under VREF; weak inversion
xin_ref pa vref tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xin_rep pb sense tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xload_a pa pa vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_b pb pb vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output on the pass gate, 1 : 2 mirrors into R_X
* Ratioed mirrors are m copies of the diode's device: a W = 2 device sits in another model bin
* and gave 0.46 and 1.3 of the intended ratios at ss_cold, an offset that put VG in dropout.
* L = 4 keeps the unequal VDS of mirror and diode from adding offset of its own.
xcopy_b pg pb vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_a nd pa vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_d nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=2 ad=0.15 as=0.15 pd=1.6 ps=1.6
xsink pg nd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=4 ad=0.15 as=0.15 pd=1.6 ps=1.6

* pass gate load
* R_X sets the amplifier gain low enough that C_G stays the dominant pole. xgd holds its far
* end near the pass gate's resting level.
xrx pg pgb vss sky130_fd_pr__res_high_po_0p35 l=2690
xgd pgb pgb vcp vcp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgd_bias pgb bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.6 ps=1.6

* pass device, several mA at 1 V of gate drive
* Its gate capacitance with R_X is the loop's second pole, about 1 MHz at ff_cold, so it is
* kept no wider than this.
xpass vg pg vcp vcp sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.6 ps=10.6

* class-AB pull-down
* pdn is fed 2 I_b - I_a, a few nA at rest, so xdis idles at 15 to 250 nA over the corners and
* carries several uA once VG is tens of mV high. It is part of the small-signal loop, and it turns
* off within about 0.1 us once the error reverses, because the I_a sink then pulls pdn down.
xc_pdn pdn pb vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_pdn pdn nd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=2 ad=0.15 as=0.15 pd=1.6 ps=1.6
* R_S under the diode lifts pdn by I R_S, so xdis grows faster than its input; L = 0.15 keeps pdn light
xdn pdn pdn pds vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs pds vss vss sky130_fd_pr__res_high_po_0p35 l=2000
xdis vg pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up precharge from VIN
* Until VCP passes VIN + |Vtp| (about 1.2 V), xpre ties VG to VIN with its gate at VCP and xhold
* keeps the pass device off. The pump then charges only its own C_B, which is quick, and the
* stiff input rather than the weak early pump delivers the first 0.6 V or so of C_G's charge.
* With the pump stopped the switch gate is at VSS, so VG stays discharged while EN is low.
xdet det vin vcp vcp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdet_n det bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.6 ps=1.6
* holds det low while VCP ramps, against the coupling of the inverter's gate
xdet_c det vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* latch: once tripped, det stays at VCP through the pass device's first pull on the pump
xdet_l det preg vcp vcp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre_ip preg det vcp vcp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre_in preg det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpre vin preg vg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold pg det vcp vcp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold capacitor C_G, 40 pF in two plates; metal3 plate on VSS, about 1 % bottom-plate parasitic on VG
xcg1 vg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcg2 vg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
cbp vg vss 400f
.ends gate_rail_core

.subckt gate_rail vcp vin vref vg vss
xcore vcp vin vref vg vss src src gate_rail_core
.ends gate_rail
