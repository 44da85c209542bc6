VELDO enable toggle: EN low for 1 us under a 1 mA load, then high again
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=51"]
.include cells/veldo.spice
.include benches/pins.inc
xdut vin 0 vout vref clk en speed veldo

ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd} 12u {vdd} 12.001u 0 13u 0 13.001u {vdd})
vspeed speed_src 0 {vdd}
vset set 0 1

.save v(vout) v(vref) v(en) v(set) i(vload)
.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 30u
wrdata waves.txt v(vout) v(vref) v(en) v(set) i(vload)
.endc
.end
