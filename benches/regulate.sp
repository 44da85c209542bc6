VELDO regulation: wake-up, main function at 1 mA and static error over load and speed
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=11"]
.include cells/veldo.spice
.include benches/pins.inc
xdut vin 0 vout vref clk en speed veldo

ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
vspeed speed_src 0 pwl(0 {vdd} 57u {vdd} 57.001u 0)
* 0.25 mA sits next to the first coarse-high carry at tt and ff (40 to 43 LSB of 6 uA). The load
* falls back to 0.2 mA before the slow plateaus, which a 1 MHz loop would take long to walk down to.
vset set 0 pwl(0 1 15u 1 15.003u 0.2 23u 0.2 23.003u 0.25 31u 0.25 31.003u 2.5 39u 2.5 39.003u 5
+ 47u 5 47.003u 0.2 63u 0.2 63.003u 2.2)

.save v(vout) v(vref) v(en) v(speed) v(set) i(vload)
.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 88u
wrdata waves.txt v(vout) v(vref) v(en) v(speed) v(set) i(vload)
.endc
.end
