VELDO quiescent current: slow mode, no load
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=41"]
.include cells/veldo.spice
.include benches/pins.inc
xdut vin 0 vout vref clk en speed veldo

* wakes in fast mode, slow from 8 us
ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
vspeed speed_src 0 pwl(0 {vdd} 8u {vdd} 8.001u 0)
vset set 0 0

.save v(vout) v(vref) i(vsup) i(vrefsup)
.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 25u
wrdata waves.txt v(vout) v(vref) i(vsup) i(vrefsup)
.endc
.end
