VELDO slow-mode load step: 0.2 to 2.2 mA in 3 ns
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=31"]
.include cells/veldo.spice
.include benches/pins.inc
xdut vin 0 vout vref clk en speed veldo

ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
vspeed speed_src 0 0
iload load 0 pwl(0 0.2m 30u 0.2m 30.003u 2.2m)

.save v(vout) v(vref) i(vload)
.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 110u
wrdata waves.txt v(vout) v(vref) i(vload)
.endc
.end
