VELDO enable toggle: EN low for 1 us under a 1 mA load, then high again
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=51"]
.include cells/veldo.spice
.include benches/pins.inc
xdut vin 0 vout vref clk en speed veldo

ven en_src 0 pwl(0 0 1u 0 1.001u {vdd} 25u {vdd} 25.001u 0 26u 0 26.001u {vdd})
vspeed speed_src 0 {vdd}
iload load 0 1m

.save v(vout) v(vref) v(en) i(vload)
.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 50u
wrdata waves.txt v(vout) v(vref) v(en) i(vload)
.endc
.end
