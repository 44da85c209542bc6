VELDO regulation: wake-up, main function at 1 mA and static error over load and speed
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=11"]
.include cells/veldo.spice
.include benches/pins.inc
xdut vin 0 vout vref clk en speed veldo

ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
vspeed speed_src 0 pwl(0 {vdd} 62u {vdd} 62.001u 0)
* The first plateau leaves room for the 14 us wake-up at ss_cold. 0.25 mA sits next to the first
* coarse-high carry at tt and ff (40 to 43 LSB of 6 uA). The load falls back to 0.2 mA before the
* slow plateaus, which a 1 MHz loop would take long to walk down to.
vset set 0 pwl(0 1 20u 1 20.003u 0.2 28u 0.2 28.003u 0.25 36u 0.25 36.003u 2.5 44u 2.5 44.003u 5
+ 52u 5 52.003u 0.2 68u 0.2 68.003u 2.2)

.save v(vout) v(vref) v(en) v(speed) v(set) i(vload)
.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 93u
wrdata waves.txt v(vout) v(vref) v(en) v(speed) v(set) i(vload)
.endc
.end
