VELDO quiescent current: slow mode, no load
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=41"]
.include cells/veldo.spice
.include benches/pins.inc
xdut vin 0 vout vref clk en speed veldo

ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
vspeed speed_src 0 0
iload load 0 0

.save v(vout) v(vref) i(vsup) i(vrefsup)
.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 50u
wrdata waves.txt v(vout) v(vref) i(vsup) i(vrefsup)
.endc
.end
