VELDO regulation: wake-up, main function at 1 mA and static error over load and speed
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=11"]
.include cells/veldo.spice
.include benches/pins.inc
xdut vin 0 vout vref clk en speed veldo

ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
vspeed speed_src 0 pwl(0 {vdd} 70u {vdd} 70.001u 0)
iload load 0 pwl(0 1m 25u 1m 25.003u 0.2m 40u 0.2m 40.003u 2.5m 55u 2.5m 55.003u 5m
+ 70u 5m 70.003u 2.2m 95u 2.2m 95.003u 0.2m)

.save v(vout) v(vref) v(en) v(speed) i(vload)
.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 125u
wrdata waves.txt v(vout) v(vref) v(en) v(speed) i(vload)
.endc
.end
