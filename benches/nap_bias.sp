NAP bias start-up from a discharged pump rail, and the replica loop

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

* controller levels: arm rises at 12 us, every coarse-high unit off
varm arm_src 0 pwl(0 0 12u 0 12.0002u {2*vdd-0.1})
rarm arm_src arm 500
vhi hi 0 {2*vdd-0.1}

* start-up: the real pump and gate rail from 0 V
xpump vin clk en en vcp vcp_good 0 pump
xrail vcp vin vref vg 0 gate_rail
xcc sense vout sky130_fd_pr__cap_mim_m3_1 w=50 l=100
ccbot vout 0 1.5p
xnap vg vcp sense 0 arm hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ firen0 firen1 firen2 firen3 gh0 gh1 gh2 gh3 gh4 gh5 gh6 gh7 gh8 gh9 gh10 gh11 gh12 gh13 gh14 gh15 nap
xarray vin vout 0 0 0 0 0 0 0 0 0 0 0 0 0 gh0 gh1 gh2 gh3 gh4 gh5 gh6 gh7 gh8 gh9 gh10 gh11 gh12 gh13 gh14 gh15 array

* loop gain: an armed copy at the settled operating point, VCP through the pump's output resistance
* and VG at the level the transient settles to, behind C_G
vcp_ac vcp_ac_src 0 {2*vdd-0.15}
rcp_ac vcp_ac_src vcpa 12.5k
xcb_ac vcpa 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vvg_ac vga_src 0 1.4
rvg_ac vga_src vga 10k
xcg_ac vga 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcc_ac sensea vout sky130_fd_pr__cap_mim_m3_1 w=50 l=100
* the replica's diode connection is broken here, at the core's loop ports, by the probe vloop
xnap_ac vga vcpa sensea 0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ an0 an1 an2 an3 ah0 ah1 ah2 ah3 ah4 ah5 ah6 ah7 ah8 ah9 ah10 ah11 ah12 ah13 ah14 ah15 rgate_ac nbias_ac nap_core
vloop rgate_ac nbias_ac dc 0 ac 0
xarr_ac vin vout 0 0 0 0 0 0 0 0 0 0 0 0 0 ah0 ah1 ah2 ah3 ah4 ah5 ah6 ah7 ah8 ah9 ah10 ah11 ah12 ah13 ah14 ah15 array

.save v(sense) v(xnap.nbias) v(firen0) v(vg) v(vcp) v(nbias_ac) v(rgate_ac)

.control
set num_threads=1
tran 5n 30u 0 10n uic

* A failed meas keeps its old value, so every figure starts at a sentinel.
let sentinel = -1e9

* settled against the bias at the end of the run, so a late jump of the bias also counts
let vbias = sentinel
meas tran vbias find v(xnap.nbias) at=29.9u
let err = abs(v(sense) - vbias)
let tset = -1
meas tran tset when err=5m cross=LAST
let errend = 1e9
let fmin = sentinel
let vgend = 1e9
meas tran errend find err at=29.9u
meas tran fmin min v(firen0) from=12.5u to=30u
meas tran vgend find v(vg) at=29.9u
if (vbias ne sentinel) & (tset gt 0) & (errend lt 5m) & (fmin gt vgend/2)
  let tus = tset*1e6
  echo "startup_us = $&tus"
else
  echo "nap_bias: nap_sense never settled, or the NAP fired"
end

* replica loop opened at the probe, at the VG that the transient settled to
if vgend lt 1e8
  alter vvg_ac dc = vgend
  op
  alter @vloop[acmag] = 1
  ac dec 20 1k 10g
  let lg = -v(nbias_ac)/v(rgate_ac)
  let lg_db = db(lg)
  let lg_ph = 180/pi*cph(lg)
  * the ac plot does not see the transient's vectors, so its sentinel is written out
  let lg_dc = -1e9
  meas ac lg_dc find lg_db at=1k
  let f_unity = -1
  meas ac f_unity when lg_db=0 fall=1
  let ph_unity = -1e9
  if f_unity gt 0
    meas ac ph_unity find lg_ph at=f_unity
  end
  if (f_unity gt 0) & (lg_dc ne -1e9) & (ph_unity ne -1e9)
    let phase_margin_deg = 180 + ph_unity
    echo "loop_gain_db = $&lg_dc"
    echo "phase_margin_deg = $&phase_margin_deg"
  else
    echo "nap_bias: loop gain never crossed 0 dB"
  end
else
  echo "nap_bias: VG not measured, no loop gain run"
end
.endc
.end
