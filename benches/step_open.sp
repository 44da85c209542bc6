VELDO fast-mode 5 mA step with the NAP coupling capacitor left out
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=21"]
.include cells/veldo.spice
.include benches/pins.inc
* C_C's VOUT plate on ground: the NAP sees no dip
xdut vin 0 vout 0 vref clk en speed veldo_blocks

ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
vspeed speed_src 0 {vdd}
vset set 0 pwl(0 0.2 12u 0.2 12.003u 5.2)

.save v(vout) v(vref) v(set) i(vload)
.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 25u
wrdata waves.txt v(vout) v(vref) v(set) i(vload)
.endc
.end
