VELDO enable toggle: EN low for 1 us under a 1 mA load, then high again
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=51"]
.include cells/veldo.spice
.include benches/pins.inc
xdut vin 0 vout vref clk en speed veldo

* Charged rails: VCP and VOUT are held for the operating point, which settles the gate rail and the
* NAP bias from them. EN is low for the first 0.2 us, so the controller leaves reset as after a wake.
.ic v(xdut.xblocks.vcp)={2*vdd-0.1} v(vout)={vref}

* EN falls at 9 us, after the slowest corner's wake-up and the settling of its overshoot
ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd} 9u {vdd} 9.001u 0 10u 0 10.001u {vdd})
vspeed speed_src 0 {vdd}
vset set 0 1

.save v(vout) v(vref) v(en) v(set) i(vload) v(xdut.xblocks.vg)
.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 27u
wrdata waves.txt v(vout) v(vref) v(en) v(set) i(vload) v(xdut.xblocks.vg)
.endc
.end
