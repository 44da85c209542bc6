VELDO slow-mode load step: 0.2 to 2.2 mA in 3 ns
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=31"]
.include cells/veldo.spice
.include benches/pins.inc
xdut vin 0 vout vref clk en speed veldo

* wakes in fast mode, slow from 10 us
ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
vspeed speed_src 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
vset set 0 pwl(0 0.2 15u 0.2 15.003u 2.2)

.save v(vout) v(vref) v(set) i(vload)
.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 45u
wrdata waves.txt v(vout) v(vref) v(set) i(vload)
.endc
.end
