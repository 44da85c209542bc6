VELDO gate rail start-up, ringing after rail events, loop stability and idle current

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

* rail events, 4 us apart after the rail has settled
* burst: a 2.7 pF MIM held discharged, switched onto VG at 12 us (about 4 pC in 3 ns)
vburst_g burst_g_src 0 pulse({2*vdd} 0 12u 1n 1n 1 2)
vburst_r burst_r_src 0 pulse({vdd} 0 11.9u 1n 1n 1 2)
* lift: 1.8 V stepped onto a 2.7 pF MIM, about 100 mV on VG, at 16.1 us
* The lift is this large because a rail with a bang-bang pull-down went into a relaxation
* oscillation at ff_hot after a 93 mV lift, and came back cleanly from 30 and 65 mV.
vlift lift_src 0 pulse(0 1.8 16.1u 1n 1n 1 2)
* release: the load of an array whose gates sit on VG falls from 5.2 to 0.2 mA in 3 ns at 20.2 us

* Each VCP load has a station of its own: pump, rail and the rail's loads.
.subckt rail_station vin vref clk en vout arm hi lo burst_g_src burst_r_src lift_src vg vcp vcp_good

xpump vin clk en en vcp vcp_good 0 pump
xdut vcp vin vref vg 0 gate_rail
xdrv vg 0 hi hi hi hi lo lo lo lo hi hi lo lo gf0 gf1 gf2 gf3 gf4 gf5 gf6 gf7 gl0 gl1 gl2 gl3 drivers
xarr vin vout 0 gf0 gf1 gf2 gf3 gf4 gf5 gf6 gf7 gl0 gl1 gl2 gl3 gh0 gh1 gh2 gh3 gh4 gh5 gh6 gh7 gh8 gh9 gh10 gh11 gh12 gh13 gh14 gh15 array
* NAP with its coupling capacitor from VOUT, as at the top level
xcc nsense vout sky130_fd_pr__cap_mim_m3_1 w=50 l=100
xnap vg vcp nsense 0 arm hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi fn0 fn1 fn2 fn3 gh0 gh1 gh2 gh3 gh4 gh5 gh6 gh7 gh8 gh9 gh10 gh11 gh12 gh13 gh14 gh15 nap

* burst
rburst_g burst_g_src burst_g 500
rburst_r burst_r_src burst_r 500
xburst_sw burst burst_g vg vcp sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=41 ps=41
xburst_rst burst burst_r 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xburst_c burst 0 sky130_fd_pr__cap_mim_m3_1 w=36.7 l=36.7

* lift
rlift lift_src lift 500
xlift_c vg lift sky130_fd_pr__cap_mim_m3_1 w=36.7 l=36.7

* release: every unit on, 100 pF on its VOUT, and a mirrored sink that cannot pull the node
* below ground while the rail starts
xarr_rel vin vout_rel 0 vg vg vg vg vg vg vg vg vg vg vg vg vg vg vg vg vg vg vg vg vg vg vg vg vg vg vg vg array
xcload_rel vout_rel 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=500
irelease 0 sink_d pwl(0 5.2m 20.2u 5.2m 20.203u 0.2m)
xsink_d sink_d sink_d 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=40 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsink vout_rel sink_d 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=40 ad=1.45 as=1.45 pd=10.6 ps=10.6
.ends rail_station

* light end: nothing else on VCP
xlight vin vref clk en vout arm hi lo burst_g_src burst_r_src lift_src vg_light vcp_light vcp_good_light rail_station

* full fast-mode load on VCP: the controller's supply stand-in of the top level, its fast-mode
* share switched in by vcp_good, and the comparators, window and level shifters
xfull vin vref clk en vout arm hi lo burst_g_src burst_r_src lift_src vg_full vcp_full vcp_good_full rail_station
rctrl_supply vcp_full 0 425k
rctrl_fast vcp_full ctrl_fast 237k
xctrl_fast ctrl_fast vcp_full ctrl_fast_good 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctrl_good ctrl_fast_good vcp_good_full 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rload vcp_full 0 {2*vdd/1.5u}

* loop gain and idle current: copies of the rail core at the settled point, broken at the
* amplifier input, with their own pins and VCP through the pump's output resistance. One copy's
* NAP is armed, as while the rail regulates; the other's is disarmed, as from EN until the first
* arming and after every fire until the controller re-arms it. Their pins are apart, so each
* AC source drives its own loop only.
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
vcpn vcpn 0 {2*vdd-0.05}
xdrv_ac vga 0 hi hi hi hi lo lo lo lo hi hi lo lo af0 af1 af2 af3 af4 af5 af6 af7 al0 al1 al2 al3 drivers
xarr_ac vin vout 0 af0 af1 af2 af3 af4 af5 af6 af7 al0 al1 al2 al3 ah0 ah1 ah2 ah3 ah4 ah5 ah6 ah7 ah8 ah9 ah10 ah11 ah12 ah13 ah14 ah15 array
xcc_ac nsense_ac vout sky130_fd_pr__cap_mim_m3_1 w=50 l=100
xnap_ac vga vcpn nsense_ac 0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi an0 an1 an2 an3 ah0 ah1 ah2 ah3 ah4 ah5 ah6 ah7 ah8 ah9 ah10 ah11 ah12 ah13 ah14 ah15 nap

* the disarmed copy, the same with the NAP's arm at VSS
* Its NAP's VCP is ideal too, so the precharge OTA's 4 to 5 uA does not load this copy's VCP.
vind vind_src 0 {vdd}
rvind vind_src vind 1
vrefd vrefd_src 0 {vref}
rrefd vrefd_src vrefd 1k
vcp_dc vcp_dc_src 0 {2*vdd-0.05}
rcp_dc vcp_dc_src vcpd 12.5k
xcb_dc vcpd 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xdc vcpd vind vrefd vgd 0 dsrc dsense gate_rail_core
vprobed dsense dsrc dc 0 ac 1
vcpnd vcpnd 0 {2*vdd-0.05}
voutd voutd_src 0 {vref}
rvoutd voutd_src voutd 1
xdrv_dc vgd 0 hi hi hi hi lo lo lo lo hi hi lo lo df0 df1 df2 df3 df4 df5 df6 df7 dl0 dl1 dl2 dl3 drivers
xarr_dc vind voutd 0 df0 df1 df2 df3 df4 df5 df6 df7 dl0 dl1 dl2 dl3 dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 dh8 dh9 dh10 dh11 dh12 dh13 dh14 dh15 array
xcc_dc nsense_dc voutd sky130_fd_pr__cap_mim_m3_1 w=50 l=100
xnap_dc vgd vcpnd nsense_dc 0 0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi dn0 dn1 dn2 dn3 dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 dh8 dh9 dh10 dh11 dh12 dh13 dh14 dh15 nap

* The armed trip latches are bistable, and a plain operating point lands on the fired state.
* The copy therefore starts at its resting point in the transient, which checks the latches,
* and the loop gain's operating point is checked against the settled transient.
.ic v(vga)={vref+0.64} v(vcpa)={2*vdd-0.17} v(asrc)={vref} v(asense)={vref}
+ v(xac.pg)={vref+0.65} v(xac.det)={2*vdd-0.17} v(xac.preg)=0
+ v(xnap_ac.xcore.x0)={vref+0.64} v(xnap_ac.xcore.x1)={vref+0.64}
+ v(xnap_ac.xcore.f0)=0 v(xnap_ac.xcore.f1)=0
+ v(an0)={2*vdd-0.05} v(an1)={2*vdd-0.05} v(an2)={2*vdd-0.05} v(an3)={2*vdd-0.05}
.ic v(vgd)={vref+0.64} v(vcpd)={2*vdd-0.17} v(dsrc)={vref} v(dsense)={vref}
+ v(xdc.pg)={vref+0.65} v(xdc.det)={2*vdd-0.17} v(xdc.preg)=0
* stations from a discharged pump
.ic v(vcp_light)=0 v(vg_light)=0 v(xlight.burst)=0 v(xlight.vout_rel)=0
+ v(xlight.xpump.xslow.topa)=0 v(xlight.xpump.xslow.topb)=0 v(xlight.xpump.xfast.topa)=0 v(xlight.xpump.xfast.topb)=0
.ic v(vcp_full)=0 v(vg_full)=0 v(xfull.burst)=0 v(xfull.vout_rel)=0
+ v(xfull.xpump.xslow.topa)=0 v(xfull.xpump.xslow.topb)=0 v(xfull.xpump.xfast.topa)=0 v(xfull.xpump.xfast.topb)=0

.csparam vdd_c={vdd}
.save v(en) v(vg_light) v(vcp_light) v(vg_full) v(vcp_full)
+ v(xlight.vout_rel) v(xfull.vout_rel)
+ v(xlight.xnap.xcore.f0) v(xlight.xnap.xcore.f1) v(xfull.xnap.xcore.f0) v(xfull.xnap.xcore.f1)
+ v(asrc) v(asense) v(vga) v(vcpa) v(vrefa) v(xac.pg) i(vina) i(vrefa) i(vcp_ac)
+ v(xnap_ac.xcore.f0) v(xnap_ac.xcore.f1)
+ v(dsrc) v(dsense) v(vgd) v(vcpd) v(vrefd) v(xdc.pg) v(xnap_dc.xcore.vsen)

.control
set num_threads=1
let sentinel = -1e9

tran 10n 24.25u
let en_half = vdd_c/2
let t_en = sentinel
meas tran t_en when v(en)=en_half rise=1

* event times; each event's ringing is VG's peak-to-peak over the microsecond from 3 us after it
let t_burst = 12u
let t_lift = 16.1u
let t_release = 20.2u
let t_end = 24.2u

foreach station light full
  echo "gate_rail: $station load on VCP"

* settled before the first event: final level, and VG flat within 5 mV over the last microsecond
  let vg_final = sentinel
  meas tran vg_final avg v(vg_{$station}) from=10u to=11.9u
  let vcp_final = sentinel
  meas tran vcp_final avg v(vcp_{$station}) from=10u to=11.9u
  let vg_top = sentinel
  meas tran vg_top max v(vg_{$station}) from=10.9u to=11.9u
  let vg_bottom = sentinel
  meas tran vg_bottom min v(vg_{$station}) from=10.9u to=11.9u
  let settled = 0
  if (vg_final ne sentinel) and (vg_top ne sentinel) and (vg_bottom ne sentinel)
    let settle_pp_mv = (vg_top - vg_bottom)*1e3
    echo "settle_pp_mv = $&settle_pp_mv"
    if settle_pp_mv lt 5
      let settled = 1
    end
  end
  if settled eq 0
    echo "gate_rail: VG not settled before the first event, no figures at this load"
  end

* A NAP that fires stays latched here, with no controller to clear it, and its keepers then
* load VG by a few uA: the rail would be in a different state. Each event is judged only while
* both latches have stayed at rest since arming, to the end of its window.
  let rest_until = 6u
  foreach t_check 11.9u 16u 20.1u 24.2u
    let f0 = sentinel
    meas tran f0 max v(x{$station}.xnap.xcore.f0) from=6.5u to=$t_check
    let f1 = sentinel
    meas tran f1 max v(x{$station}.xnap.xcore.f1) from=6.5u to=$t_check
    if (f0 ne sentinel) and (f1 ne sentinel) and (f0 lt 0.1) and (f1 lt 0.1) and (rest_until ge 6u)
      let rest_until = $t_check
    else
      let rest_until = -1
    end
  end
  if rest_until lt 24.2u
    echo "gate_rail: the NAP fired at this load, no figures after it"
  end

  if (settled eq 1) and (t_en ne sentinel) and (rest_until ge 11.9u)
    echo "vg_v = $&vg_final"
    if vcp_final ne sentinel
      echo "vcp_v = $&vcp_final"
    end
* last time VG was outside 20 mV of its settled level
    let outside = (abs(v(vg_{$station}) - vg_final) gt 0.02)*(time lt t_burst)
    let t_settle = vecmax(outside*time)
    let startup_us = (t_settle - t_en)*1e6
    echo "startup_us = $&startup_us"
    let t_trace = 2u
    while t_trace lt 12u
      let vg_trace = sentinel
      meas tran vg_trace find v(vg_{$station}) at=$&t_trace
      let vcp_trace = sentinel
      meas tran vcp_trace find v(vcp_{$station}) at=$&t_trace
      echo "trace (t, vg, vcp): $&t_trace $&vg_trace $&vcp_trace"
      let t_trace = t_trace + 2u
    end
  end

* burst: dip and recovery to within 10 mV
  if (settled eq 1) and (rest_until ge 16u)
    let vg_dip = sentinel
    meas tran vg_dip min v(vg_{$station}) from=$&t_burst to=$&t_lift
    if vg_dip ne sentinel
      let burst_dip_mv = (vg_final - vg_dip)*1e3
      echo "burst_dip_mv = $&burst_dip_mv"
      let away = (abs(v(vg_{$station}) - vg_final) gt 0.01)*(time gt t_burst)*(time lt t_lift)
      let t_away = vecmax(away*time)
      if t_away gt t_lift - 0.1u
        echo "gate_rail: VG not back within 10 mV of its level before the lift"
      else
        let burst_recovery_us = 0
        if t_away gt t_burst
          let burst_recovery_us = (t_away - t_burst)*1e6
        end
        echo "burst_recovery_us = $&burst_recovery_us"
      end
    end
  end

* lift: its size, for reference, from the level just before it
  if (settled eq 1) and (rest_until ge 20.1u)
    let vg_pre_lift = sentinel
    meas tran vg_pre_lift avg v(vg_{$station}) from=15.9u to=16.09u
    let vg_lift = sentinel
    meas tran vg_lift max v(vg_{$station}) from=16.1u to=16.2u
    if (vg_pre_lift ne sentinel) and (vg_lift ne sentinel)
      let lift_mv = (vg_lift - vg_pre_lift)*1e3
      echo "lift_mv = $&lift_mv"
    end
  end

* release: the array copy must have carried the 5.2 mA in saturation of its sink
  let carried = 0
  let vout_loaded = sentinel
  meas tran vout_loaded avg v(x{$station}.vout_rel) from=19.9u to=20.19u
  let vout_released = sentinel
  meas tran vout_released avg v(x{$station}.vout_rel) from=23.2u to=24.2u
  if (vout_loaded ne sentinel) and (vout_released ne sentinel)
    echo "release_vout_loaded_v = $&vout_loaded"
    echo "release_vout_released_v = $&vout_released"
    if vout_loaded gt 0.3
      let carried = 1
    end
  end
  if carried eq 0
    echo "gate_rail: the array copy did not carry its load before the release"
  end

* ringing after each event
  let vg_top = sentinel
  let vg_bottom = sentinel
  if (settled eq 1) and (rest_until ge 16u)
    meas tran vg_top max v(vg_{$station}) from=15u to=16u
    meas tran vg_bottom min v(vg_{$station}) from=15u to=16u
    if (vg_top ne sentinel) and (vg_bottom ne sentinel)
      let ringing_burst_mv = (vg_top - vg_bottom)*1e3
      echo "ringing_burst_mv = $&ringing_burst_mv"
    end
  end
  let vg_top = sentinel
  let vg_bottom = sentinel
  if (settled eq 1) and (rest_until ge 20.1u)
    meas tran vg_top max v(vg_{$station}) from=19.1u to=20.1u
    meas tran vg_bottom min v(vg_{$station}) from=19.1u to=20.1u
    if (vg_top ne sentinel) and (vg_bottom ne sentinel)
      let ringing_lift_mv = (vg_top - vg_bottom)*1e3
      echo "ringing_lift_mv = $&ringing_lift_mv"
    end
  end
  let vg_top = sentinel
  let vg_bottom = sentinel
  if (settled eq 1) and (rest_until ge 24.2u) and (carried eq 1)
    meas tran vg_top max v(vg_{$station}) from=23.2u to=24.2u
    meas tran vg_bottom min v(vg_{$station}) from=23.2u to=24.2u
    if (vg_top ne sentinel) and (vg_bottom ne sentinel)
      let ringing_release_mv = (vg_top - vg_bottom)*1e3
      echo "ringing_release_mv = $&ringing_release_mv"
    end
  end
end

* idle current of the copy, VCP current counted twice
let fired_tran = sentinel
meas tran fired_tran max v(xnap_ac.xcore.f0) from=6u to=24.2u
let fired_tran1 = sentinel
meas tran fired_tran1 max v(xnap_ac.xcore.f1) from=6u to=24.2u
let copy_at_rest = 0
if (fired_tran ne sentinel) and (fired_tran1 ne sentinel)
  if (fired_tran lt 0.1) and (fired_tran1 lt 0.1)
    let copy_at_rest = 1
  end
end
if copy_at_rest eq 0
  echo "gate_rail: the copy's NAP latches are not at rest, no idle current or loop gain"
end
* the copy's settled state, which the operating point below must reproduce
let vga_top = sentinel
meas tran vga_top max v(vga) from=20u to=24.2u
let vga_bottom = sentinel
meas tran vga_bottom min v(vga) from=20u to=24.2u
let vga_settled = sentinel
meas tran vga_settled avg v(vga) from=23.2u to=24.2u
let pga_settled = sentinel
meas tran pga_settled avg v(xac.pg) from=23.2u to=24.2u
let copy_settled = 0
if (vga_top ne sentinel) and (vga_bottom ne sentinel) and (vga_settled ne sentinel) and (pga_settled ne sentinel)
  if (vga_top - vga_bottom) lt 1m
    let copy_settled = 1
  end
end
if copy_settled eq 0
  echo "gate_rail: the copy's VG is not settled in the transient, no idle current or loop gain"
end
let i_vin = sentinel
meas tran i_vin avg i(vina) from=20u to=24.2u
let i_ref = sentinel
meas tran i_ref avg i(vrefa) from=20u to=24.2u
let i_vcp = sentinel
meas tran i_vcp avg i(vcp_ac) from=20u to=24.2u
if (copy_at_rest eq 1) and (copy_settled eq 1) and (i_vin ne sentinel) and (i_ref ne sentinel) and (i_vcp ne sentinel)
  let iq_ua = -(i_vin + i_ref + 2*i_vcp)*1e6
  echo "iq_ua = $&iq_ua"
end
* the disarmed copy's settled state
let vgd_top = sentinel
meas tran vgd_top max v(vgd) from=20u to=24.2u
let vgd_bottom = sentinel
meas tran vgd_bottom min v(vgd) from=20u to=24.2u
let vgd_settled = sentinel
meas tran vgd_settled avg v(vgd) from=23.2u to=24.2u
let pgd_settled = sentinel
meas tran pgd_settled avg v(xdc.pg) from=23.2u to=24.2u
let disarmed_settled = 0
if (vgd_top ne sentinel) and (vgd_bottom ne sentinel) and (vgd_settled ne sentinel) and (pgd_settled ne sentinel)
  if (vgd_top - vgd_bottom) lt 1m
    let disarmed_settled = 1
  end
end
if disarmed_settled eq 0
  echo "gate_rail: the disarmed copy's VG is not settled in the transient, no loop gain"
end
* Vectors made here stay with the transient's plot, so the operating point below gets the
* copies' states through shell variables.
let copy_ok = copy_at_rest*copy_settled*disarmed_settled
set copy_ok_s = "$&copy_ok"
set vga_settled_s = "$&vga_settled"
set pga_settled_s = "$&pga_settled"
set vgd_settled_s = "$&vgd_settled"
set pgd_settled_s = "$&pgd_settled"

* loop gain
* Newton iteration fails on this deck and ngspice falls back to a transient operating point,
* which lands on either state of the armed NAP's latches depending on its step. The steps below
* are tried in turn, and the first whose operating point has the latches at rest and puts both
* copies within 2 mV of their settled transients (VG and the pass gate) is kept. The AC analysis
* then repeats that same operating point.
set op_found = 0
foreach step 500n 200n 1u 100n 50n 2u
  if $op_found eq 0
    optran 0 0 0 $step 300u 0
    op
    let copy_ok_op = $copy_ok_s
    let fired_op = vecmax(v(xnap_ac.xcore.f0))
    if vecmax(v(xnap_ac.xcore.f1)) gt fired_op
      let fired_op = vecmax(v(xnap_ac.xcore.f1))
    end
    let vga_settled_op = $vga_settled_s
    let pga_settled_op = $pga_settled_s
    let vgd_settled_op = $vgd_settled_s
    let pgd_settled_op = $pgd_settled_s
    let op_shift = abs(v(vga) - vga_settled_op)
    if abs(v(xac.pg) - pga_settled_op) gt op_shift
      let op_shift = abs(v(xac.pg) - pga_settled_op)
    end
    if abs(v(vgd) - vgd_settled_op) gt op_shift
      let op_shift = abs(v(vgd) - vgd_settled_op)
    end
    if abs(v(xdc.pg) - pgd_settled_op) gt op_shift
      let op_shift = abs(v(xdc.pg) - pgd_settled_op)
    end
    let op_shift_mv = op_shift*1e3
    echo "operating point with a $step step: $&op_shift_mv mV from the settled transients, latches at $&fired_op V"
    if (copy_ok_op eq 1) and (fired_op lt 0.1) and (op_shift_mv le 2)
      set op_found = 1
      set op_step = $step
      echo "op_shift_mv = $&op_shift_mv"
* each copy's headroom and replica error at this point, for the regulating check after the AC
      let vg_op = v(vga)
      let vcp_op = v(vcpa)
      echo "vg_ac_v = $&vg_op"
      echo "vcp_ac_v = $&vcp_op"
      let headroom_op = (v(vcpa) - v(vga))*1e3
      set headroom_1 = "$&headroom_op"
      let error_op = abs(v(asrc) - v(vrefa))*1e3
      set error_1 = "$&error_op"
      let vg_op = v(vgd)
      let vcp_op = v(vcpd)
      echo "vg_disarmed_ac_v = $&vg_op"
      echo "vcp_disarmed_ac_v = $&vcp_op"
      let headroom_op = (v(vcpd) - v(vgd))*1e3
      set headroom_2 = "$&headroom_op"
      let error_op = abs(v(dsrc) - v(vrefd))*1e3
      set error_2 = "$&error_op"
    end
  end
end
if $op_found eq 0
  echo "gate_rail: no operating point reproduces the copies' settled transients with the armed latches at rest, no loop gain to measure"
else
  optran 0 0 0 $op_step 300u 0
  ac dec 20 10 100meg
  let pm_armed = sentinel
  let pm_disarmed = sentinel
* copy 1 is armed, copy 2 disarmed
  foreach k 1 2
    if $k eq 1
      let lg = -v(asrc)/v(asense)
      set copy = armed
      let headroom_mv = $headroom_1
      let error_mv = $error_1
    else
      let lg = -v(dsrc)/v(dsense)
      set copy = disarmed
      let headroom_mv = $headroom_2
      let error_mv = $error_2
    end
    let lg_db = db(lg)
    let lg_ph = 180*cph(lg)/pi
    let lg_dc = lg_db[0]
    if $k eq 1
      echo "loop_gain_db = $&lg_dc"
      echo "replica_error_mv = $&error_mv"
    else
      echo "loop_gain_disarmed_db = $&lg_dc"
      echo "replica_error_disarmed_mv = $&error_mv"
    end
* In dropout the amplifier is saturated with the pass gate low: no loop to measure. A regulating
* rail rests 12 to 25 mV under VREF at its replica source, the error of its finite loop gain,
* which is largest at ss_cold. The bound is 40 mV, where the input pair is about 3 to 1 out of
* balance.
    if (headroom_mv le 20) or (lg_dc le 0) or (error_mv ge 40)
      echo "gate_rail: $copy copy not regulating (in dropout, or replica source $&error_mv mV from VREF), no loop gain to measure"
    else
      let f_unity = sentinel
      meas ac f_unity when lg_db=0 fall=1
      let ph_unity = sentinel
      meas ac ph_unity find lg_ph when lg_db=0 fall=1
      if (f_unity ne sentinel) and (ph_unity ne sentinel)
        let pm_copy = 180 + ph_unity
        let unity_copy_khz = f_unity/1e3
        if $k eq 1
          let pm_armed = pm_copy
          echo "unity_khz = $&unity_copy_khz"
          echo "phase_margin_armed_deg = $&pm_copy"
        else
          let pm_disarmed = pm_copy
          echo "unity_disarmed_khz = $&unity_copy_khz"
          echo "phase_margin_disarmed_deg = $&pm_copy"
        end
      end
    end
  end
* the rail's margin is the worse of its two states, and needs both
  if (pm_armed ne sentinel) and (pm_disarmed ne sentinel)
    let phase_margin_deg = pm_armed
    if pm_disarmed lt pm_armed
      let phase_margin_deg = pm_disarmed
    end
    echo "phase_margin_deg = $&phase_margin_deg"
  end
end
.endc
.end
