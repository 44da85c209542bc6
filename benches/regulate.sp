VELDO regulation: wake-up, main function at 1 mA and static error over fast-mode plateaus
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=11"]
.include cells/veldo.spice
.include benches/pins.inc
xdut vin 0 vout vref clk en speed veldo

* Wake-up from a discharged pump at 1 mA, judged up to 20 us to leave room for the slowest
* corner, then 5, 2.5 and 0.2 mA. The slow-mode plateaus are judged in step_slow.
ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
vspeed speed_src 0 {vdd}
vset set 0 pwl(0 1 20u 1 20.003u 5 26u 5 26.003u 2.5 33u 2.5 33.003u 0.2)

.save v(vout) v(vref) v(en) v(speed) v(set) i(vload) v(xdut.xblocks.vg)
.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 40u
wrdata waves.txt v(vout) v(vref) v(en) v(speed) v(set) i(vload) v(xdut.xblocks.vg)
.endc
.end
