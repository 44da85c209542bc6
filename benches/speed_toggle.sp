VELDO speed toggle at no load: the NAP must not fire and VOUT stays within 25 mV
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=61"]
.include cells/veldo.spice
.include benches/pins.inc
xdut vin 0 vout vref clk en speed veldo

ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
vspeed speed_src 0 pwl(0 {vdd} 10u {vdd} 10.001u 0 15u 0 15.001u {vdd} 20u {vdd} 20.001u 0)
vset set 0 0

.save v(vout) v(vref) v(speed) v(xdut.xblocks.firen0) v(xdut.xblocks.firen1) v(xdut.xblocks.firen2) v(xdut.xblocks.firen3)
.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 25u
wrdata waves.txt v(vout) v(vref) v(speed) v(xdut.xblocks.firen0) v(xdut.xblocks.firen1) v(xdut.xblocks.firen2) v(xdut.xblocks.firen3)
.endc
.end
