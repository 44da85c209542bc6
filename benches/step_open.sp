VELDO fast-mode 5 mA step with the NAP coupling capacitor left out
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=21"]
.include cells/veldo.spice
.include benches/pins.inc
* C_C's VOUT plate on ground: the NAP sees no dip
xdut vin 0 vout 0 vref clk en speed veldo_blocks
* charged rails, as in step_fast
.ic v(xdut.vcp)={2*vdd-0.1} v(vout)={vref}

ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
vspeed speed_src 0 {vdd}
vset set 0 pwl(0 0.2 6u 0.2 6.003u 5.2)

.save v(vout) v(vref) v(en) v(speed) v(set) i(vload) v(xdut.vg)
* Every time point is written, so that the lowest sample is the simulator's own: on a 2 ns
* output grid it missed the bottom of the dip by up to 6 mV.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 12u
wrdata waves.txt v(vout) v(vref) v(en) v(speed) v(set) i(vload) v(xdut.vg)
.endc
.end
