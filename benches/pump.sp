VELDO pump start-up, droop and input current

* supplies and pins
vvin vin_src 0 {vdd}
rvin vin_src vin 1
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_src clk 500
ven en_src 0 pulse(0 {vdd} 0.5u 1n 1n 1 2)
ren en_src en 500

xdut vin clk en en vcp vcp_good 0 pump

* next stage of vcp_good: one controller input gate
xgood_n good_b vcp_good 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xgood_p good_b vcp_good vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* fast-mode load as the whole circuit draws it at 5.2 mA (ss_cold): the analog blocks' 7.3 uA at
* 2 x VIN - 0.15 V, and the controller's supply stand-in of both modes as in the top level
rload vcp 0 {(2*vdd-0.15)/7.3u}
rctrl_supply vcp 0 425k
rctrl_fast vcp 0 237k

* NAP burst: a 0.4 pF MIM held discharged, then switched onto VCP at 7.5 us (about 0.6 pC)
vburst_g burst_g_src 0 pulse({2*vdd} 0 7.5u 1n 1n 1 2)
rburst_g burst_g_src burst_g 500
vburst_r burst_r_src 0 pulse({vdd} 0 7.4u 1n 1n 1 2)
rburst_r burst_r_src burst_r 500
xburst_sw burst burst_g vcp vcp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xburst_rst burst burst_r 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xburst_c burst 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* everything discharged at time zero, EN rises at 0.5 us
.ic v(vcp)=0 v(xdut.xslow.topa)=0 v(xdut.xslow.topb)=0 v(xdut.xfast.topa)=0 v(xdut.xfast.topb)=0 v(burst)=0

* supply level for the control block
.csparam vdd_c={vdd}

.save v(vcp) v(vcp_good) v(en) i(vvin)
.tran 0.5n 9u uic

.control
set num_threads=1
run

let target = 2*vdd_c - 0.15
let en_half = vdd_c/2
let sentinel = -1e9

let t_en = sentinel
meas tran t_en when v(en)=en_half rise=1
let t_up = sentinel
meas tran t_up when v(vcp)=target rise=1
if (t_en ne sentinel) and (t_up ne sentinel)
  let startup_us = (t_up - t_en)*1e6
  echo "startup_us = $&startup_us"
else
  echo "pump: VCP never reached 2 x VIN - 0.15 V"
end

let t_good = sentinel
meas tran t_good when v(vcp_good)=0.65 rise=1
let vcp_trip = sentinel
meas tran vcp_trip find v(vcp) when v(vcp_good)=0.65 rise=1
if (t_en ne sentinel) and (t_good ne sentinel) and (vcp_trip ne sentinel)
  let vcp_good_us = (t_good - t_en)*1e6
  echo "vcp_good_us = $&vcp_good_us"
  echo "vcp_good_trip_v = $&vcp_trip"
else
  echo "pump: vcp_good never rose"
end

* settled level and input current over whole clock periods before the burst
let vcp_avg = sentinel
meas tran vcp_avg avg v(vcp) from=6.5u to=7.5u
let ivin_avg = sentinel
meas tran ivin_avg avg i(vvin) from=4.5u to=7.5u
if (vcp_avg ne sentinel) and (ivin_avg ne sentinel)
  let ivin_ua = -ivin_avg*1e6
  echo "vcp_v = $&vcp_avg"
  echo "ivin_ua = $&ivin_ua"
  let margin_mv = (vcp_avg - target)*1e3
  echo "vcp_margin_mv = $&margin_mv"
end

let vcp_min = sentinel
meas tran vcp_min min v(vcp) from=7.5u to=9u
if (vcp_avg ne sentinel) and (vcp_min ne sentinel)
  let droop_mv = (vcp_avg - vcp_min)*1e3
  echo "droop_mv = $&droop_mv"
end
.endc
.end
