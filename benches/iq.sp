VELDO quiescent current: slow mode, no load
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=41"]
.include cells/veldo.spice
.include benches/pins.inc
xdut vin 0 vout vref clk en speed veldo

* Charged rails: VCP and VOUT are held for the operating point, which settles the gate rail and the
* NAP bias from them. EN is low for the first 0.2 us, so the controller leaves reset as after a wake.
.ic v(xdut.xblocks.vcp)={2*vdd-0.1} v(vout)={vref}

* slow from 3 us, averaged over the last 10 us
ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
vspeed speed_src 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
vset set 0 0

.save v(vout) v(vref) i(vsup) i(vrefsup) v(xdut.xblocks.vg)
.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 16u
wrdata waves.txt v(vout) v(vref) i(vsup) i(vrefsup) v(xdut.xblocks.vg)
.endc
.end
