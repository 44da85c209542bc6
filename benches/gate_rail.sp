VELDO gate rail start-up, loop stability and NAP burst

* pins
vvin vin_src 0 {vdd}
rvin vin_src vin 1
vvref vref_src 0 {vref}
rvref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_src clk 500
ven en_src 0 pulse(0 {vdd} 0.5u 1n 1n 1 2)
ren en_src en 500
vvout vout_src 0 {vref}
rvout vout_src vout 1

* controller levels: half the fine and coarse-low units on, every coarse-high unit off
vhi hi 0 {2*vdd-0.1}
vlo lo 0 0
* NAP armed by the controller once regulating
varm arm 0 pwl(0 0 6u 0 6.0002u {2*vdd-0.1})

* start-up: the real pump and its loads
xpump vin clk en en vcp vcp_good 0 pump
xdut vcp vin vref vg 0 gate_rail
xdrv vg 0 hi hi hi hi lo lo lo lo hi hi lo lo gf0 gf1 gf2 gf3 gf4 gf5 gf6 gf7 gl0 gl1 gl2 gl3 drivers
xarr vin vout 0 gf0 gf1 gf2 gf3 gf4 gf5 gf6 gf7 gl0 gl1 gl2 gl3 gh0 gh1 gh2 gh3 gh4 gh5 gh6 gh7 gh8 gh9 gh10 gh11 gh12 gh13 gh14 gh15 array
* NAP with its coupling capacitor from VOUT, as at the top level
xcc nsense vout sky130_fd_pr__cap_mim_m3_1 w=50 l=100
xnap vg vcp nsense 0 arm hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi fn0 fn1 fn2 fn3 gh0 gh1 gh2 gh3 gh4 gh5 gh6 gh7 gh8 gh9 gh10 gh11 gh12 gh13 gh14 gh15 nap

* remaining fast-mode VCP load: controller, comparators and level shifters
rload vcp 0 {2*vdd/1.5u}

* NAP burst: a 2.7 pF MIM held discharged, switched onto VG at 16 us (about 4 pC in 3 ns)
vburst_g burst_g_src 0 pulse({2*vdd} 0 16u 1n 1n 1 2)
rburst_g burst_g_src burst_g 500
vburst_r burst_r_src 0 pulse({vdd} 0 15.9u 1n 1n 1 2)
rburst_r burst_r_src burst_r 500
xburst_sw burst burst_g vg vcp sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=41 ps=41
xburst_rst burst burst_r 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xburst_c burst 0 sky130_fd_pr__cap_mim_m3_1 w=36.7 l=36.7

* loop gain and idle current: a copy of the rail core at the settled point, broken at the
* amplifier input, with its own pins and VCP through the pump's output resistance
vina vina_src 0 {vdd}
rvina vina_src vina 1
vrefa vrefa_src 0 {vref}
rrefa vrefa_src vrefa 1k
vcp_ac vcp_ac_src 0 {2*vdd-0.05}
rcp_ac vcp_ac_src vcpa 12.5k
xcb_ac vcpa 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xac vcpa vina vrefa vga 0 asrc asense gate_rail_core
vprobe asense asrc dc 0 ac 1
* the copy's load: drivers and NAP, the NAP on a VCP of its own so the rail current is alone
* The NAP is armed, as it is while the rail regulates. Disarmed, its start-up copy draws about
* 5 uA from VG at ff_hot, which left the replica source 32 mV under VREF.
vcpn vcpn 0 {2*vdd-0.05}
xdrv_ac vga 0 hi hi hi hi lo lo lo lo hi hi lo lo af0 af1 af2 af3 af4 af5 af6 af7 al0 al1 al2 al3 drivers
xarr_ac vin vout 0 af0 af1 af2 af3 af4 af5 af6 af7 al0 al1 al2 al3 ah0 ah1 ah2 ah3 ah4 ah5 ah6 ah7 ah8 ah9 ah10 ah11 ah12 ah13 ah14 ah15 array
xcc_ac nsense_ac vout sky130_fd_pr__cap_mim_m3_1 w=50 l=100
xnap_ac vga vcpn nsense_ac 0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi an0 an1 an2 an3 ah0 ah1 ah2 ah3 ah4 ah5 ah6 ah7 ah8 ah9 ah10 ah11 ah12 ah13 ah14 ah15 nap

* The armed trip latches are bistable, and a plain operating point lands on the fired state.
* The copy therefore starts at its resting point, here and in the transient operating point
* before the loop gain, and both analyses check the latches before using the copy.
.ic v(vga)={vref+0.64} v(vcpa)={2*vdd-0.17} v(asrc)={vref} v(asense)={vref}
+ v(xac.pg)={vref+0.65} v(xac.det)={2*vdd-0.17} v(xac.preg)=0
+ v(xnap_ac.xcore.x0)={vref+0.64} v(xnap_ac.xcore.x1)={vref+0.64}
+ v(xnap_ac.xcore.f0)=0 v(xnap_ac.xcore.f1)=0
+ v(an0)={2*vdd-0.05} v(an1)={2*vdd-0.05} v(an2)={2*vdd-0.05} v(an3)={2*vdd-0.05}
.ic v(vcp)=0 v(vg)=0 v(xpump.xslow.topa)=0 v(xpump.xslow.topb)=0 v(xpump.xfast.topa)=0 v(xpump.xfast.topb)=0 v(burst)=0

.csparam vdd_c={vdd}
.save v(vg) v(vcp) v(en) v(burst) v(asrc) v(asense) v(vga) v(vcpa) v(vrefa) i(vina) i(vrefa) i(vcp_ac)
+ v(xnap_ac.xcore.f0) v(xnap_ac.xcore.f1) v(xnap.xcore.f0) v(xnap.xcore.f1)

.control
set num_threads=1
let sentinel = -1e9

* start-up and burst
tran 2n 20u
let en_half = vdd_c/2
let t_en = sentinel
meas tran t_en when v(en)=en_half rise=1
let vg_final = sentinel
meas tran vg_final avg v(vg) from=14u to=15.9u
let vcp_final = sentinel
meas tran vcp_final avg v(vcp) from=14u to=15.9u
* A NAP that fires as it is armed stays latched here, with no controller to clear it, and its
* keepers then load VG by a few uA: the rail's final level would be a different state.
let nap_fired = sentinel
meas tran nap_fired max v(xnap.xcore.f0) from=6u to=15.9u
let nap_fired1 = sentinel
meas tran nap_fired1 max v(xnap.xcore.f1) from=6u to=15.9u
let nap_rest = 0
if (nap_fired ne sentinel) and (nap_fired1 ne sentinel)
  if (nap_fired lt 0.1) and (nap_fired1 lt 0.1)
    let nap_rest = 1
  end
end
if nap_rest eq 0
  echo "gate_rail: the NAP fired when armed, no start-up or burst figures"
  let vg_final = sentinel
end
if (t_en ne sentinel) and (vg_final ne sentinel)
  echo "vg_v = $&vg_final"
  if vcp_final ne sentinel
    echo "vcp_v = $&vcp_final"
  end
* last time VG was outside 20 mV of its final level before the burst
  let outside = (abs(v(vg) - vg_final) gt 0.02)*(time lt 15.9u)
  let t_settle = vecmax(outside*time)
  let startup_us = (t_settle - t_en)*1e6
  echo "startup_us = $&startup_us"
  let t_probe = 2u
  while t_probe lt 14u
    let vg_probe = sentinel
    meas tran vg_probe find v(vg) at=$&t_probe
    let vcp_probe = sentinel
    meas tran vcp_probe find v(vcp) at=$&t_probe
    echo "trace (t, vg, vcp): $&t_probe $&vg_probe $&vcp_probe"
    let t_probe = t_probe + 2u
  end
end

let vg_dip = sentinel
meas tran vg_dip min v(vg) from=16u to=20u
if (vg_dip ne sentinel) and (vg_final ne sentinel)
  let burst_dip_mv = (vg_final - vg_dip)*1e3
  echo "burst_dip_mv = $&burst_dip_mv"
* last time VG was more than 10 mV away from its level before the burst
  let away = (abs(v(vg) - vg_final) gt 0.01)*(time gt 16u)
  let t_away = vecmax(away*time)
  if t_away gt 19.9u
    echo "gate_rail: VG not back within 10 mV by 20 us"
  else
    if t_away gt 16u
      let burst_recovery_us = (t_away - 16u)*1e6
    else
      let burst_recovery_us = 0
    end
    echo "burst_recovery_us = $&burst_recovery_us"
  end
end

* idle current of the copy, VCP current counted twice
let i_vin = sentinel
meas tran i_vin avg i(vina) from=10u to=15.9u
let i_ref = sentinel
meas tran i_ref avg i(vrefa) from=10u to=15.9u
let i_vcp = sentinel
meas tran i_vcp avg i(vcp_ac) from=10u to=15.9u
let fired_tran = sentinel
meas tran fired_tran max v(xnap_ac.xcore.f0) from=10u to=15.9u
let fired_tran1 = sentinel
meas tran fired_tran1 max v(xnap_ac.xcore.f1) from=10u to=15.9u
let copy_at_rest = 0
if (fired_tran ne sentinel) and (fired_tran1 ne sentinel)
  if (fired_tran lt 0.1) and (fired_tran1 lt 0.1)
    let copy_at_rest = 1
  end
end
if copy_at_rest eq 0
  echo "gate_rail: the copy's NAP latches are not at rest, no idle current"
end
if (copy_at_rest eq 1) and (i_vin ne sentinel) and (i_ref ne sentinel) and (i_vcp ne sentinel)
  let iq_ua = -(i_vin + i_ref + 2*i_vcp)*1e6
  echo "iq_ua = $&iq_ua"
end

* loop gain, from a transient operating point that starts at the .ic values
optran 0 0 0 10n 5u 0
op
let vga_op = v(vga)
let vcpa_op = v(vcpa)
let headroom_op = (vcpa_op - vga_op)*1e3
set headroom = "$&headroom_op"
let error_op = abs(v(asrc) - v(vrefa))*1e3
set error_ac = "$&error_op"
let fired_op = vecmax(v(xnap_ac.xcore.f0))
if vecmax(v(xnap_ac.xcore.f1)) gt fired_op
  let fired_op = vecmax(v(xnap_ac.xcore.f1))
end
set fired_ac = "$&fired_op"
echo "vg_ac_v = $&vga_op"
echo "vcp_ac_v = $&vcpa_op"
ac dec 20 10 100meg
let headroom_mv = $headroom
let error_ac_mv = $error_ac
let fired_ac_v = $fired_ac
let lg = -v(asrc)/v(asense)
let lg_db = db(lg)
let lg_ph = 180*cph(lg)/pi
let lg_dc = lg_db[0]
echo "loop_gain_db = $&lg_dc"
* In dropout the amplifier is saturated with the pass gate low: no loop to measure.
if fired_ac_v gt 0.1
  echo "gate_rail: the copy's NAP latches are fired at the operating point, no loop gain to measure"
end
if (fired_ac_v lt 0.1) and (headroom_mv gt 20) and (lg_dc gt 0) and (error_ac_mv lt 20)
  let f_unity = sentinel
  meas ac f_unity when lg_db=0 fall=1
  let ph_unity = sentinel
  meas ac ph_unity find lg_ph when lg_db=0 fall=1
  if (f_unity ne sentinel) and (ph_unity ne sentinel)
    let phase_margin_deg = 180 + ph_unity
    let unity_khz = f_unity/1e3
    echo "unity_khz = $&unity_khz"
    echo "phase_margin_deg = $&phase_margin_deg"
  end
end
if (headroom_mv le 20) or (lg_dc le 0) or (error_ac_mv ge 20)
  echo "gate_rail: copy not regulating (in dropout, or replica source $&error_ac_mv mV from VREF), no loop gain to measure"
end
.endc
.end
