VELDO fast-mode load steps: 0.2 to 5.2 mA and back in 3 ns
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=21"]
.include cells/veldo.spice
.include benches/pins.inc
xdut vin 0 vout vref clk en speed veldo

ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
vspeed speed_src 0 {vdd}
iload load 0 pwl(0 0.2m 25u 0.2m 25.003u 5.2m 45u 5.2m 45.003u 0.2m)

.save v(vout) v(vref) i(vload)
.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 65u
wrdata waves.txt v(vout) v(vref) i(vload)
.endc
.end
