VELDO fast-mode load steps: 0.2 to 5.2 mA and back in 3 ns
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=21"]
.include cells/veldo.spice
.include benches/pins.inc
xdut vin 0 vout vref clk en speed veldo

ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
vspeed speed_src 0 {vdd}
vset set 0 pwl(0 0.2 12u 0.2 12.003u 5.2 22u 5.2 22.003u 0.2)

.save v(vout) v(vref) v(set) i(vload)
.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 32u
wrdata waves.txt v(vout) v(vref) v(set) i(vload)
.endc
.end
