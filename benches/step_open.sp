VELDO fast-mode 5 mA step with the NAP coupling capacitor left out
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=21"]
.include cells/veldo.spice
.include benches/pins.inc
* the top level without C_C: the NAP sense node is left to its bias resistor
xdut vin 0 vout vref clk en speed sense veldo_blocks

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
