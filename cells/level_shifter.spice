* VIN to VCP level shifter
.subckt level_shifter in out vin vcp vss

* input inverter on VIN
xinv_n inb in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xinv_p inb in vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6

* pull-downs
* lvt, wide: they must overpower the cross-coupled pmos with only VIN (0.8 V at ss) on the gate
xpd_a nx in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpd_b ny inb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* cross-coupled load, standard vt and long, so it stays weak against the pull-downs at ff
xpu_a nx ny vcp vcp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpu_b ny nx vcp vcp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* output inverter on VCP
xout_n out nx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xout_p out nx vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
.ends level_shifter
