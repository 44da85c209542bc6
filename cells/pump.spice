* Cross-coupled charge-pump doubler with its VCP level detector

* One doubler stage: bottom-plate drivers, flying capacitors and cross-coupled switches, with each
* bottom plate at the inverse of its phase input
.subckt doubler vin na nb vcp vss size=1

* bottom-plate drivers, taper of about 3 per stage
* The last stage is about 5 kOhm into C_F. A plate that settles in 2.5 time constants costs
* little VCP and saves gate charge and crowbar current.
xa1_n a1 na vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa1_p a1 na vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2_n a2 a1 vss vss sky130_fd_pr__nfet_01v8_lvt w={0.84*size} l=0.15 ad={0.2436*size} as={0.2436*size} pd={2*(0.84*size+0.29)} ps={2*(0.84*size+0.29)}
xa2_p a2 a1 vin vin sky130_fd_pr__pfet_01v8_lvt w={2.5*size} l=0.35 ad={0.725*size} as={0.725*size} pd={2*(2.5*size+0.29)} ps={2*(2.5*size+0.29)}
xa3_n bota a2 vss vss sky130_fd_pr__nfet_01v8_lvt w={3*size} l=0.15 ad={0.87*size} as={0.87*size} pd={2*(3*size+0.29)} ps={2*(3*size+0.29)}
xa3_p bota a2 vin vin sky130_fd_pr__pfet_01v8_lvt w={8*size} l=0.35 ad={2.32*size} as={2.32*size} pd={2*(8*size+0.29)} ps={2*(8*size+0.29)}

xb1_n b1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1_p b1 nb vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2_n b2 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w={0.84*size} l=0.15 ad={0.2436*size} as={0.2436*size} pd={2*(0.84*size+0.29)} ps={2*(0.84*size+0.29)}
xb2_p b2 b1 vin vin sky130_fd_pr__pfet_01v8_lvt w={2.5*size} l=0.35 ad={0.725*size} as={0.725*size} pd={2*(2.5*size+0.29)} ps={2*(2.5*size+0.29)}
xb3_n botb b2 vss vss sky130_fd_pr__nfet_01v8_lvt w={3*size} l=0.15 ad={0.87*size} as={0.87*size} pd={2*(3*size+0.29)} ps={2*(3*size+0.29)}
xb3_p botb b2 vin vin sky130_fd_pr__pfet_01v8_lvt w={8*size} l=0.35 ad={2.32*size} as={2.32*size} pd={2*(8*size+0.29)} ps={2*(8*size+0.29)}

* flying capacitors
* The metal3 plate faces the substrate, so it goes on the driven side. Its parasitic, about 1 %
* of C_F (area plus fringe to substrate), is charged from VIN every cycle.
* 12 pF each. The parasitic sets the ceiling on the slow stage's C_F, because at 14 pF the
* slow-mode iq at tt rose by 0.3 uA.
xcfa topa bota sky130_fd_pr__cap_mim_m3_1 w={77.5*sqrt(size)} l={77.5*sqrt(size)}
xcfb topb botb sky130_fd_pr__cap_mim_m3_1 w={77.5*sqrt(size)} l={77.5*sqrt(size)}
cpa bota vss {120f*size}
cpb botb vss {120f*size}

* cross-coupled switches
* lvt and wide: the gate drive is only VIN and the source sits at VIN, so at ss_cold the body
* effect leaves about 0.1 V of overdrive (W = 2 stalled VCP at 1.34 V there)
xsna topa topb vin vss sky130_fd_pr__nfet_01v8_lvt w={16*size} l=0.15 ad={4.64*size} as={4.64*size} pd={2*(16*size+0.29)} ps={2*(16*size+0.29)}
xsnb topb topa vin vss sky130_fd_pr__nfet_01v8_lvt w={16*size} l=0.15 ad={4.64*size} as={4.64*size} pd={2*(16*size+0.29)} ps={2*(16*size+0.29)}
* output side, bulk on VCP; their gate charge is lost every cycle
xspa topa topb vcp vcp sky130_fd_pr__pfet_01v8_lvt w={8*size} l=0.35 ad={2.32*size} as={2.32*size} pd={2*(8*size+0.29)} ps={2*(8*size+0.29)}
xspb topb topa vcp vcp sky130_fd_pr__pfet_01v8_lvt w={8*size} l=0.35 ad={2.32*size} as={2.32*size} pd={2*(8*size+0.29)} ps={2*(8*size+0.29)}
.ends doubler

* The second stage, three times the first, runs in fast mode only. The controller draws about three
* times as much from VCP at 4 MHz as at 1 MHz, and one stage that holds VCP in fast mode costs
* slow-mode quiescent current in its bottom-plate parasitics.
.subckt pump vin clk en speed vcp vcp_good vss

* clock inverse
* lvt throughout: standard devices are too slow at 0.8 V and ss, and slow edges cost crowbar
* current in the drivers
xclk_n clkb clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclk_p clkb clk vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slow stage phases, NAND with EN: EN low parks both bottom plates at VSS
xslow_na_n1 na_slow clk na_slow_s vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xslow_na_n2 na_slow_s en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xslow_na_p1 na_slow clk vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslow_na_p2 na_slow en vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

xslow_nb_n1 nb_slow clkb nb_slow_s vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xslow_nb_n2 nb_slow_s en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xslow_nb_p1 nb_slow clkb vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslow_nb_p2 nb_slow en vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fast-mode off, NAND of EN and SPEED
* minimum sizes: it switches only with the mode and drives four gates
xfe_n1 fast_off speed fast_off_s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfe_n2 fast_off_s en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfe_p1 fast_off speed vin vin sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfe_p2 fast_off en vin vin sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fast stage phases, NOR with fast_off, so a parked stage rests with both bottom plates at VIN
* Parked at VSS, the plate that had been delivering fell by VIN and its switch then recharged the
* 36 pF from VCP, which dropped VCP by 0.2 V at ss_cold at every change to slow mode.
* The series pull-ups are twice the NAND's parallel ones so that both gates give the first driver
* stage about the same edge. The first driver stage is not scaled with size, so its taper into the
* fast stage is about 7 instead of 3; its edge still settles within the 125 ns phase.
xfast_na_n1 na_fast clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfast_na_n2 na_fast fast_off vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfast_na_p1 na_fast_s clk vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_na_p2 na_fast fast_off na_fast_s vin sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_nb_n1 nb_fast clkb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfast_nb_n2 nb_fast fast_off vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfast_nb_p1 nb_fast_s clkb vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_nb_p2 nb_fast fast_off nb_fast_s vin sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

xslow vin na_slow nb_slow vcp vss doubler
xfast vin na_fast nb_fast vcp vss doubler size=3

* holding capacitor, metal3 plate on VSS
xcb vcp vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* VCP level detector
* The sense pmos conducts once VCP is about a threshold above VIN and overcomes the pull-down.
* The trip then cuts the pull-down through its series switch, so the detector is left with
* leakage only. The lvt leaker returns sense to 0 once VCP falls back to about VIN.
* about 0.1 uA at 0.5 V of source-gate voltage (tt), matching the pull-down
xgs sense vin vcp vcp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.24 as=0.24 pd=2.3 ps=2.3
* pull-down, about 0.1 uA, sets the trip point
xgd1 sense senseb pull vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
* (four of L = 10 in series: the ss model of this width is invalid at L = 20)
xgd2 pull vin pull2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
xgd3 pull2 vin pull3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
xgd4 pull3 vin pull4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
xgd5 pull4 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
xgl sense vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* Hold sense low and senseb at VCP while VCP ramps, so the detector powers up untripped.
xcs sense vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcsb vcp senseb sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* output inverters, long first stage to limit crowbar current near the trip
xgi1_n senseb sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xgi1_p senseb sense vcp vcp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xgi2_n vcp_good senseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xgi2_p vcp_good senseb vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
.ends pump
