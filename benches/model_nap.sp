Model block run: NAP trip points on a slow ramp, and its drive into a forced fast dip

* pins
vvin vin_src 0 {vdd}
rvin vin_src vin 1
vvref vref_src 0 {vref}
rvref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_src clk 500
ven en_src 0 {vdd}
ren en_src en 500

* controller levels: arm rises at 4 us, every coarse-high unit off
varm arm_src 0 pwl(0 0 4u 0 4.0002u {2*vdd-0.1})
rarm arm_src arm 500
vchoff choff_src 0 {2*vdd-0.1}
rchoff choff_src choff 500

* Each copy has its own pump and gate rail, so that one copy's burst does not reach the other.
* copy f: VOUT forced along the dip of 100 pF under a 5 mA load edge of 3 ns with no response
* (a parabola to 75 mV at 3 ns, then 50 mV/ns) to 170 mV from 5 us
xpumpf vin clk en en vcpf vcp_goodf 0 pump
xrailf vcpf vin vref vgf 0 gate_rail
xccf sensef voutf sky130_fd_pr__cap_mim_m3_1 w=50 l=100
ccbotf voutf 0 1.5p
xnapf vgf vcpf sensef 0 arm choff choff choff choff choff choff choff choff choff choff choff choff choff choff choff choff
+ firenf0 firenf1 firenf2 firenf3 ghf0 ghf1 ghf2 ghf3 ghf4 ghf5 ghf6 ghf7 ghf8 ghf9 ghf10 ghf11 ghf12 ghf13 ghf14 ghf15 nap
vvoutf voutf_src 0 pwl(0 {vref} 5u {vref} 5000.5n {vref-0.002083} 5001n {vref-0.008333} 5001.5n {vref-0.018750} 5002n {vref-0.033333} 5002.5n {vref-0.052083} 5003n {vref-0.075000} 5004.9n {vref-0.170})
* forced through 10 mOhm, so the 20 mA or more of fired units moves it by well under 1 mV
rvoutf voutf_src voutf 0.01
* units of sense gate 0 (fire lines 0 and 1) and of sense gate 1 (lines 2 and 3), metered apart
vmeter0 vin drain0 0
xarr0 drain0 voutf 0 0 0 0 0 0 0 0 0 0 0 0 0 ghf0 ghf1 0 0 ghf4 ghf5 0 0 ghf8 ghf9 0 0 ghf12 ghf13 0 0 array
vmeter1 vin drain1 0
xarr1 drain1 voutf 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ghf2 ghf3 0 0 ghf6 ghf7 0 0 ghf10 ghf11 0 0 ghf14 ghf15 array

* copy s: VOUT down 150 mV at 50 mV/us from 4.5 us, for the static trip points
xpumps vin clk en en vcps vcp_goods 0 pump
xrails vcps vin vref vgs 0 gate_rail
xccs senses vouts sky130_fd_pr__cap_mim_m3_1 w=50 l=100
ccbots vouts 0 1.5p
xnaps vgs vcps senses 0 arm choff choff choff choff choff choff choff choff choff choff choff choff choff choff choff choff
+ firens0 firens1 firens2 firens3 ghs0 ghs1 ghs2 ghs3 ghs4 ghs5 ghs6 ghs7 ghs8 ghs9 ghs10 ghs11 ghs12 ghs13 ghs14 ghs15 nap
vvouts vouts_src 0 pwl(0 {vref} 4.5u {vref} 7.5u {vref-0.15})
rvouts vouts_src vouts 1
xarrs vin vouts 0 0 0 0 0 0 0 0 0 0 0 0 0 ghs0 ghs1 ghs2 ghs3 ghs4 ghs5 ghs6 ghs7 ghs8 ghs9 ghs10 ghs11 ghs12 ghs13 ghs14 ghs15 array

* charged rails, as the whole-circuit benches start
.ic v(vcpf)={2*vdd-0.1} v(vcps)={2*vdd-0.1}

.csparam vref_c={vref}
.save v(voutf) v(vgf) v(sensef) v(firenf0) v(firenf2) v(ghf0) v(ghf2) i(vmeter0) i(vmeter1)
+ v(vouts) v(vgs) v(senses) v(firens0) v(firens2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the truncation setting of the NAP drive bench, which tracks fine time steps within 2 mV
option trtol=1
tran 0.5n 7.6u 0 2n
let sentinel = -1e9

* settled levels before the ramps
let vg_f = sentinel
let vg_s = sentinel
let f0 = sentinel
let f2 = sentinel
meas tran vg_f avg v(vgf) from=4.6u to=4.99u
meas tran vg_s avg v(vgs) from=4.3u to=4.49u
meas tran f0 min v(firenf0) from=4.2u to=4.99u
meas tran f2 min v(firens0) from=4.2u to=4.49u
if (vg_f eq sentinel) | (vg_s eq sentinel) | (f0 eq sentinel) | (f2 eq sentinel)
  echo "model_nap: settled levels not measured"
  quit 1
end
if (f0 lt vg_f/2) | (f2 lt vg_s/2)
  echo "model_nap: a NAP fired before its ramp"
  quit 1
end
echo "vg_v = $&vg_f"

* static trip points, as VOUT dips below VREF
let half = vg_s/2
let t0 = sentinel
let t1 = sentinel
meas tran t0 when v(firens0)=half fall=1 from=4.5u
meas tran t1 when v(firens2)=half fall=1 from=4.5u
if (t0 eq sentinel) | (t1 eq sentinel)
  echo "model_nap: a sense gate did not trip on the slow ramp"
  quit 1
end
let s0 = sentinel
let s1 = sentinel
let s_rest = sentinel
meas tran s_rest find v(senses) at=4.49u
let v0 = sentinel
let v1 = sentinel
meas tran s0 find v(senses) at=t0
meas tran s1 find v(senses) at=t1
meas tran v0 find v(vouts) at=t0
meas tran v1 find v(vouts) at=t1
if s_rest eq sentinel
  echo "model_nap: rest level of the sense node not measured"
  quit 1
end
let sense_drop0 = (s_rest - s0)*1e3
let ramp_time0 = (t0 - 4.5u)*1e6
echo "sense_drop0_mv = $&sense_drop0"
echo "ramp_time0_us = $&ramp_time0"
let trip0 = (vref_c - v0)*1e3
let trip1 = (vref_c - v1)*1e3
echo "trip0_mv = $&trip0"
echo "trip1_mv = $&trip1"

* on the fast dip: times at which the sense node crosses each static trip level
let c0 = sentinel
let c1 = sentinel
meas tran c0 when v(sensef)=s0 fall=1 from=5u
meas tran c1 when v(sensef)=s1 fall=1 from=5u
let h0 = sentinel
let h1 = sentinel
meas tran h0 when v(firenf0)=half fall=1 from=5u
meas tran h1 when v(firenf2)=half fall=1 from=5u
if (c0 eq sentinel) | (c1 eq sentinel) | (h0 eq sentinel) | (h1 eq sentinel)
  echo "model_nap: the fast dip did not fire both sense gates"
  quit 1
end
let d0 = (h0 - c0)*1e9
let d1 = (h1 - c1)*1e9
let r0 = (c0 - 5u)*1e9
let r1 = (c1 - 5u)*1e9
echo "cross0_ns = $&r0"
echo "cross1_ns = $&r1"
echo "fire_delay0_ns = $&d0"
echo "fire_delay1_ns = $&d1"

* share of the VOUT dip that reaches the sense node, over its first 2 ns
let sa = sentinel
let sb = sentinel
meas tran sa find v(sensef) at=5u
meas tran sb find v(sensef) at=5.002u
let alpha = (sa - sb)/(0.1/3)
echo "alpha = $&alpha"

wrdata drive.txt v(voutf) v(vgf) i(vmeter0) i(vmeter1) v(ghf0) v(ghf2) v(firenf0) v(firenf2)
.endc
.end
