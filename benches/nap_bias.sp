NAP trip points on a slow VOUT ramp

.param vcp_level={2*vdd-0.1}
.param vg_level={min(2*vdd-0.1, vref+0.75)}

* supplies: pump and gate rail stand-ins with their output resistance and hold capacitors
vin vin_src 0 {vdd}
rin vin_src vin 1
vcpsrc vcp_src 0 pwl(0 0 5u {vcp_level})
rcp vcp_src vcp 12.5k
xcb vcp 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vgsrc vg_src 0 pwl(0 0 5u {vg_level})
rg vg_src vg 10k
xcg vg 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* VOUT held at VREF, then ramped down 150 mV at 50 mV/us
vout_src vout_s 0 pwl(0 {vref} 10u {vref} 13u {vref-0.15})
rout vout_s vout 1

* controller levels through 500 Ohm, 200 ps edges
varm arm_s 0 pwl(0 0 8u 0 8.0002u {vcp_level})
rarm arm_s arm 500
vchoff choff_s 0 {vcp_level}
rchoff choff_s choff 500

xnap vout vg vcp 0 arm choff choff choff choff choff choff choff choff choff choff choff choff choff choff choff choff
+ firen0 firen1 firen2 firen3 gh0 gh1 gh2 gh3 gh4 gh5 gh6 gh7 gh8 gh9 gh10 gh11 gh12 gh13 gh14 gh15 nap

* coarse-high units as gate loads
vinx vin vinx 0
xu0 vinx gh0 vout vss sky130_fd_pr__nfet_01v8_lvt w=18.06 l=0.15 ad=5.237 as=5.237 pd=36.7 ps=36.7
xu1 vinx gh1 vout vss sky130_fd_pr__nfet_01v8_lvt w=19.32 l=0.15 ad=5.603 as=5.603 pd=39.22 ps=39.22
xu2 vinx gh2 vout vss sky130_fd_pr__nfet_01v8_lvt w=21.0 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
xu3 vinx gh3 vout vss sky130_fd_pr__nfet_01v8_lvt w=22.68 l=0.15 ad=6.577 as=6.577 pd=45.94 ps=45.94
xu4 vinx gh4 vout vss sky130_fd_pr__nfet_01v8_lvt w=24.36 l=0.15 ad=7.064 as=7.064 pd=49.3 ps=49.3
xu5 vinx gh5 vout vss sky130_fd_pr__nfet_01v8_lvt w=26.04 l=0.15 ad=7.552 as=7.552 pd=52.66 ps=52.66
xu6 vinx gh6 vout vss sky130_fd_pr__nfet_01v8_lvt w=28.14 l=0.15 ad=8.161 as=8.161 pd=56.86 ps=56.86
xu7 vinx gh7 vout vss sky130_fd_pr__nfet_01v8_lvt w=30.24 l=0.15 ad=8.77 as=8.77 pd=61.06 ps=61.06
xu8 vinx gh8 vout vss sky130_fd_pr__nfet_01v8_lvt w=32.76 l=0.15 ad=9.5 as=9.5 pd=66.1 ps=66.1
xu9 vinx gh9 vout vss sky130_fd_pr__nfet_01v8_lvt w=35.28 l=0.15 ad=10.231 as=10.231 pd=71.14 ps=71.14
xu10 vinx gh10 vout vss sky130_fd_pr__nfet_01v8_lvt w=37.8 l=0.15 ad=10.962 as=10.962 pd=76.18 ps=76.18
xu11 vinx gh11 vout vss sky130_fd_pr__nfet_01v8_lvt w=40.74 l=0.15 ad=11.815 as=11.815 pd=82.06 ps=82.06
xu12 vinx gh12 vout vss sky130_fd_pr__nfet_01v8_lvt w=43.68 l=0.15 ad=12.667 as=12.667 pd=87.94 ps=87.94
xu13 vinx gh13 vout vss sky130_fd_pr__nfet_01v8_lvt w=47.04 l=0.15 ad=13.642 as=13.642 pd=94.66 ps=94.66
xu14 vinx gh14 vout vss sky130_fd_pr__nfet_01v8_lvt w=50.82 l=0.15 ad=14.738 as=14.738 pd=102.22 ps=102.22
xu15 vinx gh15 vout vss sky130_fd_pr__nfet_01v8_lvt w=54.6 l=0.15 ad=15.834 as=15.834 pd=109.78 ps=109.78

.save v(vout) v(firen0) v(firen1) v(firen2) v(firen3) v(vg)

.control
set num_threads=1
tran 5n 13u 0 10n
meas tran vset find v(vout) at=9.9u
meas tran vgset find v(vg) at=9.9u
let half = vgset/2
let ok = 1
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let v1 = -1
let v2 = -1
let v3 = -1
let v4 = -1
meas tran t1 when v(firen0)=half fall=1 from=10u
meas tran t2 when v(firen1)=half fall=1 from=10u
meas tran t3 when v(firen2)=half fall=1 from=10u
meas tran t4 when v(firen3)=half fall=1 from=10u
meas tran v1 find v(vout) when v(firen0)=half fall=1 from=10u
meas tran v2 find v(vout) when v(firen1)=half fall=1 from=10u
meas tran v3 find v(vout) when v(firen2)=half fall=1 from=10u
meas tran v4 find v(vout) when v(firen3)=half fall=1 from=10u
if (t1 gt 0) & (t2 gt 0) & (t3 gt 0) & (t4 gt 0)
  let trip1 = (vset - v1)*1e3
  let trip2 = (vset - v2)*1e3
  let trip3 = (vset - v3)*1e3
  let trip4 = (vset - v4)*1e3
  echo "trip1_mv = $&trip1"
  echo "trip2_mv = $&trip2"
  echo "trip3_mv = $&trip3"
  echo "trip4_mv = $&trip4"
  if (t1 lt t2) & (t2 lt t3) & (t3 lt t4)
    let order = 1
  else
    let order = 0
  end
  echo "order_ok = $&order"
end
.endc
.end
