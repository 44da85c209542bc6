VELDO speed toggle at no load: the NAP must not fire and VOUT stays within 25 mV
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=61"]
.include cells/veldo.spice
.include benches/pins.inc
xdut vin 0 vout vref clk en speed veldo

* Charged rails: VCP and VOUT are held for the operating point, which settles the gate rail and the
* NAP bias from them. EN is low for the first 0.2 us, so the controller leaves reset as after a wake.
.ic v(xdut.xblocks.vcp)={2*vdd-0.1} v(vout)={vref}

ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
vspeed speed_src 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 8u 0 8.001u {vdd} 12u {vdd} 12.001u 0)
vset set 0 0

.save v(vout) v(vref) v(speed) v(xdut.xblocks.firen0) v(xdut.xblocks.firen1) v(xdut.xblocks.firen2) v(xdut.xblocks.firen3) v(xdut.xblocks.vg)
.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 16u
wrdata waves.txt v(vout) v(vref) v(speed) v(xdut.xblocks.firen0) v(xdut.xblocks.firen1) v(xdut.xblocks.firen2) v(xdut.xblocks.firen3) v(xdut.xblocks.vg)
.endc
.end
