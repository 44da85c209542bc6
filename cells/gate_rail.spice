* Gate rail: VG is VREF plus the gate-source voltage of a replica unit stack
.subckt gate_rail vcp vin vref vg vss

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

* replica current and amplifier bias
* (VREF - Vgs of xbias)/R_s sets about 0.2 uA; 3300 squares
xrs src bias vss sky130_fd_pr__res_high_po_0p35 l=1150
xbias_a bias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6
xbias_b bias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6

* amplifier, symmetrical OTA with its output on VG
* tail, half the replica current
xtail tail bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6
* input pair, lvt for the headroom under VREF; weak inversion
xin_ref pg vref tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xin_rep pn sense tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

* Loop-gain probe: a 0 V source the stability bench drives with AC.
vloop sense src 0

* pmos mirrors, 1 : 8
xload_g pg pg vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_n pn pn vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass device, 8 fingers of the mirror load
xpass vg pg vcp vcp sky130_fd_pr__pfet_01v8 w=8 l=1 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
xcopy_n nd pn vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink, 8 fingers of the nmos diode
xsink_d nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink vg nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64

* start-up kick
* While VCP ramps, xck lifts kick and xkick pulls the pass gate down, so VG follows VCP.
* Once the replica source rises past a threshold, xkrel holds kick low. No static current.
xck vcp kick sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkick pg kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkrel kick src vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkleak kick vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold capacitor C_G, 10 pF; metal3 plate on VSS, about 1 % bottom-plate parasitic on VG
xcg vg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
cbp vg vss 100f
.ends gate_rail
