VELDO fast-mode load steps: 0.2 to 5.2 mA and back in 3 ns
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=21"]
.include cells/veldo.spice
.include benches/pins.inc
xdut vin 0 vout vref clk en speed veldo

* Charged rails: VCP and VOUT are held for the operating point, which settles the gate rail and the
* NAP bias from them. EN is low for the first 0.2 us, so the controller leaves reset as after a wake.
* The step waits until 8 us: at ss and 70 C the fine loop was still walking down from the climb's
* overshoot at 6 us, 14 mV over VREF.
.ic v(xdut.xblocks.vcp)={2*vdd-0.1} v(vout)={vref}

ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
vspeed speed_src 0 {vdd}
vset set 0 pwl(0 0.2 8u 0.2 8.003u 5.2 16u 5.2 16.003u 0.2)

.save v(vout) v(vref) v(en) v(speed) v(set) i(vload) v(xdut.xblocks.vg)
* Every time point is written, so that the lowest sample is the simulator's own: on a 2 ns
* output grid it missed the bottom of the dip by up to 6 mV.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 24u
wrdata waves.txt v(vout) v(vref) v(en) v(speed) v(set) i(vload) v(xdut.xblocks.vg)
.endc
.end
