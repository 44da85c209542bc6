* pin drivers and load shared by the whole-circuit benches
vsup vin_src 0 {vdd}
rsup vin_src vin 1
vrefsup vref_src 0 {vref}
rref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_src clk 500
ren en_src en 500
rspeed speed_src speed 500

* 100 pF on-chip load
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=500

* load current in mA set by v(set), behind an ammeter. Like the logic it stands for, the load gives
* up its current below 0.2 V, so a discharged rail is not driven negative.
vload vout load 0
bload load 0 i = 1m * v(set) * max(0, min(1, v(load) / 0.2))
