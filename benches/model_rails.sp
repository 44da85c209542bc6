Model block run: pump and gate rail levels and output resistance

* pins
vvin vin_src 0 {vdd}
rvin vin_src vin 1
vvref vref_src 0 {vref}
rvref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_src clk 500
ven en_src 0 {vdd}
ren en_src en 500
vvout vout_src 0 {vref}
rvout vout_src vout 1

* controller levels: the fine and coarse-low units on, coarse high off, the NAP armed at 2 us
* once VG has come up from its initial condition, as the controller arms it once regulating, and
* disarmed again at 12 us, as after a fire until VOUT is back in the window
vhi hi 0 {2*vdd-0.1}
vlo lo 0 0
varm arm 0 pwl(0 0 2u 0 2.0002u {2*vdd-0.1} 12u {2*vdd-0.1} 12.0002u 0)

xpump vin clk en en vcp vcp_good 0 pump
xrail vcp vin vref vg 0 gate_rail
xdrv vg 0 hi hi hi hi hi hi hi hi hi hi hi lo gf0 gf1 gf2 gf3 gf4 gf5 gf6 gf7 gl0 gl1 gl2 gl3 drivers
xarr vin vout 0 gf0 gf1 gf2 gf3 gf4 gf5 gf6 gf7 gl0 gl1 gl2 gl3 gh0 gh1 gh2 gh3 gh4 gh5 gh6 gh7 gh8 gh9 gh10 gh11 gh12 gh13 gh14 gh15 array
xcc nsense vout sky130_fd_pr__cap_mim_m3_1 w=50 l=100
xnap vg vcp nsense 0 arm hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi fn0 fn1 fn2 fn3 gh0 gh1 gh2 gh3 gh4 gh5 gh6 gh7 gh8 gh9 gh10 gh11 gh12 gh13 gh14 gh15 nap

* the controller's supply stand-in of the top level, and 2 uA more on VCP from 6 us and on VG from 9 us
rctrl_supply vcp 0 1.25meg
rctrl_fast vcp 0 770k
iextra vcp 0 pwl(0 0 6u 0 6.01u 2u)
ivg vg 0 pwl(0 0 9u 0 9.01u 2u)

* NAP burst: a 2.7 pF MIM held discharged, switched onto VG at 10.5 us (about 4 pC in 3 ns)
vburst_g burst_g_src 0 pulse({2*vdd} 0 10.5u 1n 1n 1 2)
rburst_g burst_g_src burst_g 500
vburst_r burst_r_src 0 pulse({vdd} 0 10.4u 1n 1n 1 2)
rburst_r burst_r_src burst_r 500
xburst_sw burst burst_g vg vcp sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=41 ps=41
xburst_rst burst burst_r 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xburst_c burst 0 sky130_fd_pr__cap_mim_m3_1 w=36.7 l=36.7

.ic v(vcp)={2*vdd-0.1} v(burst)=0
.save v(vcp) v(vg) v(fn0) v(fn2)

.control
set num_threads=1
tran 5n 16u 0 10n
let sentinel = -1e9
let cp_a = sentinel
let cp_b = sentinel
let cp_c = sentinel
let vg_a = sentinel
let vg_b = sentinel
let vg_c = sentinel
let vg_d = sentinel
meas tran cp_a avg v(vcp) from=5u to=6u
meas tran cp_b avg v(vcp) from=8u to=9u
meas tran vg_a avg v(vg) from=4.5u to=5u
meas tran vg_b avg v(vg) from=5.5u to=6u
meas tran vg_c avg v(vg) from=8u to=9u
meas tran vg_d avg v(vg) from=10u to=10.4u
if (cp_a eq sentinel) | (cp_b eq sentinel) | (vg_a eq sentinel) | (vg_b eq sentinel) | (vg_c eq sentinel) | (vg_d eq sentinel)
  echo "model_rails: levels not measured"
  quit 1
end
* a fired NAP holds its latches, whose keepers load VG
let fire_min = sentinel
meas tran fire_min min v(fn0) from=2.1u to=10.4u
let fire_min2 = sentinel
meas tran fire_min2 min v(fn2) from=2.1u to=10.4u
if (fire_min lt cp_a/2) | (fire_min2 lt cp_a/2)
  echo "model_rails: the NAP fired"
  quit 1
end
if abs(vg_b - vg_a) gt 5m
  echo "model_rails: VG not settled by 6 us"
  quit 1
end
echo "vcp_v = $&cp_a"
echo "vg_rail_v = $&vg_b"
let r_pump = (cp_a - cp_b)/2u/1e3
let r_rail = (vg_c - vg_d)/2u/1e3

* recovery from the burst: time from the burst until 63 % of the dip is made up
let vg_low = sentinel
meas tran vg_low min v(vg) from=10.5u to=12u
if vg_low eq sentinel
  echo "model_rails: no burst dip"
  quit 1
end
let back = vg_low + 0.63*(vg_d - vg_low)
let t_back = sentinel
meas tran t_back when v(vg)=back rise=1 from=10.51u
if t_back eq sentinel
  echo "model_rails: VG did not recover from the burst by 12 us"
  quit 1
end
let recover_us = (t_back - 10.5u)*1e6

* VG around the disarm
let vg_e = sentinel
let vg_f = sentinel
meas tran vg_e avg v(vg) from=11.5u to=12u
meas tran vg_f avg v(vg) from=15u to=16u
if (vg_e eq sentinel) | (vg_f eq sentinel)
  echo "model_rails: VG around the disarm not measured"
  quit 1
end
let disarmed_mv = (vg_e - vg_f)*1e3
echo "disarmed_drop_mv = $&disarmed_mv"
let burst_mv = (vg_d - vg_low)*1e3
echo "burst_dip_mv = $&burst_mv"
echo "recovery_us = $&recover_us"
echo "pump_kohm = $&r_pump"
echo "rail_kohm = $&r_rail"
.endc
.end
