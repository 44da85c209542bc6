NAP drive: rest current, trip to the first milliampere, NAP-only undershoot

* pins
vvin vin_src 0 {vdd}
rvin vin_src vin 1
vvref vref_src 0 {vref}
rvref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_src clk 500
ven en_src 0 {vdd}
ren en_src en 500

* controller levels: arm rises at 12 us, every coarse-high unit off
varm arm_src 0 pwl(0 0 12u 0 12.0002u {2*vdd-0.1})
rarm arm_src arm 500
vchoff choff_src 0 {2*vdd-0.1}
rchoff choff_src choff 500

* Each copy has its own pump and gate rail, so one copy's gate-charge burst does not reach another.
* copy a: pump, gate rail, NAP and its loads
xpumpa vin clk en en vcpa vcp_gooda 0 pump
xraila vcpa vin vref vga 0 gate_rail
vmcpa vcpa nvcpa 0
vmvga vga nvga 0
xcca sensea vouta sky130_fd_pr__cap_mim_m3_1 w=50 l=100
ccbota vouta 0 1.5p
xnapa nvga nvcpa sensea 0 arm choff choff choff choff choff choff choff choff choff choff choff choff choff choff choff choff
+ firena0 firena1 firena2 firena3 gha0 gha1 gha2 gha3 gha4 gha5 gha6 gha7 gha8 gha9 gha10 gha11 gha12 gha13 gha14 gha15 nap
* 0.2 mA held by 20 fine and coarse-low fingers at VG, coarse-high current metered apart
xholda vin vouta 0 vga vga vga vga 0 0 0 0 vga vga 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 array
vmha vin draina 0
xarra draina vouta 0 0 0 0 0 0 0 0 0 0 0 0 0 gha0 gha1 gha2 gha3 gha4 gha5 gha6 gha7 gha8 gha9 gha10 gha11 gha12 gha13 gha14 gha15 array
xcla vouta 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=500
iloada vouta 0 pwl(0 0 8u 0 9u 0.2m 16u 0.2m 16.003u 5.2m)

* the same step with C_C left out
* copy b: pump, gate rail, NAP and its loads
xpumpb vin clk en en vcpb vcp_goodb 0 pump
xrailb vcpb vin vref vgb 0 gate_rail
vmcpb vcpb nvcpb 0
vmvgb vgb nvgb 0
xnapb nvgb nvcpb senseb 0 arm choff choff choff choff choff choff choff choff choff choff choff choff choff choff choff choff
+ firenb0 firenb1 firenb2 firenb3 ghb0 ghb1 ghb2 ghb3 ghb4 ghb5 ghb6 ghb7 ghb8 ghb9 ghb10 ghb11 ghb12 ghb13 ghb14 ghb15 nap
* 0.2 mA held by 20 fine and coarse-low fingers at VG, coarse-high current metered apart
xholdb vin voutb 0 vgb vgb vgb vgb 0 0 0 0 vgb vgb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 array
vmhb vin drainb 0
xarrb drainb voutb 0 0 0 0 0 0 0 0 0 0 0 0 0 ghb0 ghb1 ghb2 ghb3 ghb4 ghb5 ghb6 ghb7 ghb8 ghb9 ghb10 ghb11 ghb12 ghb13 ghb14 ghb15 array
xclb voutb 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=500
iloadb voutb 0 pwl(0 0 8u 0 9u 0.2m 16u 0.2m 16.003u 5.2m)

* static trip level of nap_sense on a 50 mV/us ramp
* copy c: pump, gate rail, NAP and its loads
xpumpc vin clk en en vcpc vcp_goodc 0 pump
xrailc vcpc vin vref vgc 0 gate_rail
vmcpc vcpc nvcpc 0
vmvgc vgc nvgc 0
xccc sensec voutc sky130_fd_pr__cap_mim_m3_1 w=50 l=100
ccbotc voutc 0 1.5p
xnapc nvgc nvcpc sensec 0 arm choff choff choff choff choff choff choff choff choff choff choff choff choff choff choff choff
+ firenc0 firenc1 firenc2 firenc3 ghc0 ghc1 ghc2 ghc3 ghc4 ghc5 ghc6 ghc7 ghc8 ghc9 ghc10 ghc11 ghc12 ghc13 ghc14 ghc15 nap
vvoutc voutc_src 0 pwl(0 {vref} 16u {vref} 19u {vref-0.15})
rvoutc voutc_src voutc 1
xarrc vin voutc 0 0 0 0 0 0 0 0 0 0 0 0 0 ghc0 ghc1 ghc2 ghc3 ghc4 ghc5 ghc6 ghc7 ghc8 ghc9 ghc10 ghc11 ghc12 ghc13 ghc14 ghc15 array

.save v(vouta) v(voutb) v(vga) i(vmha) i(vmhb) i(vmcpa) i(vmvga) v(firena0) v(firenb0) v(firenc0) v(vgc)
+ v(sensea) v(sensec) v(gha0) v(vgb) v(senseb) v(vcpa) v(vcpb) v(vcpc) v(voutc)

.control
set num_threads=1
* The default truncation tolerance lets the step grow to the 2 ns limit while the sense stage
* and latch switch. On a block deck at tt that gave 2.0 ns and 141 mV where 10 ps steps gave
* 2.8 ns and 167 mV; trtol=1 comes within 2 mV of the fine steps.
option trtol=1
tran 0.5n 19u 0 2n uic

* A failed meas keeps its old value, so every figure starts at a sentinel.
let sentinel = -1e9

* settled before the step, copy by copy, over 15 to 16 us
* VG, VOUT and the sense node are bounded peak to peak at 5 mV. VCP carries the pump's 4 MHz
* ripple (tens of millivolts peak to peak, printed for copy a), so its average over one clock
* period is bounded instead, taken every 125 ns, which still shows any ringing slower than the
* clock.
let settled_a = 1
let settled_b = 1
let settled_c = 1
foreach copy a b c
  let settled = 1
  foreach node vg$copy vout$copy sense$copy
    let swing = sentinel
    meas tran swing pp v($node) from=15u to=16u
    if (swing eq sentinel) | (swing gt 5m)
      let settled = 0
      echo "nap_drive: $node not settled before the step"
    end
  end
  let high = -1e9
  let low = 1e9
  let start = 15e-6
  while start lt 15.76e-6
    let stop = start + 250e-9
    let mean = sentinel
    meas tran mean avg v(vcp$copy) from=$&start to=$&stop
    if mean eq sentinel
      let high = 1e9
    end
    if mean gt high
      let high = mean
    end
    if mean lt low
      let low = mean
    end
    let start = start + 125e-9
  end
  if (high - low) gt 5m
    let settled = 0
    echo "nap_drive: vcp$copy not settled before the step"
  end
  let settled_$copy = settled
end
let ripple = sentinel
meas tran ripple pp v(vcpa) from=15u to=16u
if ripple ne sentinel
  let vcp_ripple_mv = ripple*1e3
  echo "vcp_ripple_mv = $&vcp_ripple_mv"
end

* rest current of copy a, armed, VOUT steady
let icp = sentinel
let ivg = sentinel
meas tran icp avg i(vmcpa) from=15u to=15.95u
meas tran ivg avg i(vmvga) from=15u to=15.95u
if (icp ne sentinel) & (ivg ne sentinel) & (settled_a eq 1)
  let rest = (icp + ivg)*1e6
  echo "rest_ua = $&rest"
else
  echo "nap_drive: rest current not measured"
end

* static trip level of nap_sense, then trip to 1 mA of coarse-high current
* (vg_c, not vgc: a vector named after a node would replace that node's waveform)
let vg_c = sentinel
meas tran vg_c find v(vgc) at=15.9u
if vg_c eq sentinel
  echo "nap_drive: VG of copy c not measured"
  let vg_c = 1e9
end
let half = vg_c/2
let strip = -1
meas tran strip find v(sensec) when v(firenc0)=half fall=1 from=16u
let ttrip = -1
let t1ma = -1
if strip gt 0
  meas tran ttrip when v(sensea)=strip fall=1 from=16u
  meas tran t1ma when i(vmha)=1m rise=1 from=16u
end
if (ttrip gt 0) & (t1ma gt 0) & (settled_a eq 1) & (settled_c eq 1)
  let tdelay = (t1ma - ttrip)*1e9
  echo "trip_to_1ma_ns = $&tdelay"
else
  echo "nap_drive: no trip, no coarse-high current or not settled"
end

* no copy may fire before the step
let famin = sentinel
let fbmin = sentinel
meas tran famin min v(firena0) from=12.5u to=16u
meas tran fbmin min v(firenb0) from=12.5u to=19u

* undershoot from the settled level, with and without C_C
let va0 = sentinel
let vb0 = sentinel
let vamin = sentinel
let vbmin = sentinel
meas tran va0 avg v(vouta) from=15.5u to=15.99u
meas tran vb0 avg v(voutb) from=15.5u to=15.99u
meas tran vamin min v(vouta) from=16u to=19u
meas tran vbmin min v(voutb) from=16u to=19u
if (va0 eq sentinel) | (vb0 eq sentinel) | (vamin eq sentinel) | (vbmin eq sentinel)
  echo "nap_drive: VOUT of copies a and b not measured"
else
  if (settled_a eq 0) | (settled_b eq 0)
    echo "nap_drive: copy a or b not settled, no undershoot"
  else
    if (famin gt half) & (fbmin gt half)
      let ua = (va0 - vamin)*1e3
      let ub = (vb0 - vbmin)*1e3
      echo "undershoot_mv = $&ua"
      echo "undershoot_open_mv = $&ub"
    else
      echo "nap_drive: a NAP fired before the step"
    end
  end
end
.endc
.end
