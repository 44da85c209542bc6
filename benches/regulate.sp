VELDO regulation: wake-up, main function at 1 mA and static error over load and speed
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=11"]
.include cells/veldo.spice
.include benches/pins.inc
xdut vin 0 vout vref clk en speed veldo

ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
vspeed speed_src 0 pwl(0 {vdd} 45u {vdd} 45.001u 0)
vset set 0 pwl(0 1 15u 1 15.003u 0.2 25u 0.2 25.003u 2.5 35u 2.5 35.003u 5
+ 45u 5 45.003u 2.2 60u 2.2 60.003u 0.2)

.save v(vout) v(vref) v(en) v(speed) i(vload)
.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 75u
wrdata waves.txt v(vout) v(vref) v(en) v(speed) i(vload)
.endc
.end
