NAP trip points on a slow VOUT ramp

* pins
vvin vin_src 0 {vdd}
rvin vin_src vin 1
vvref vref_src 0 {vref}
rvref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_src clk 500
ven en_src 0 {vdd}
ren en_src en 500

* rails from the real pump and gate rail
xpump vin clk en en vcp vcp_good 0 pump
xrail vcp vin vref vg 0 gate_rail

* controller levels: arm rises at 12 us, every coarse-high unit off
varm arm_src 0 pwl(0 0 12u 0 12.0002u {2*vdd-0.1})
rarm arm_src arm 500
vchoff choff_src 0 {2*vdd-0.1}
rchoff choff_src choff 500

* VOUT at VREF, then down 150 mV at 50 mV/us
vvout vout_src 0 pwl(0 {vref} 14u {vref} 17u {vref-0.15})
rvout vout_src vout 1

* C_C at the top level, top plate on nap_sense, with its bottom-plate estimate
xcc sense vout sky130_fd_pr__cap_mim_m3_1 w=50 l=100
ccbot vout 0 1.5p

xnap vg vcp sense 0 arm choff choff choff choff choff choff choff choff choff choff choff choff choff choff choff choff
+ firen0 firen1 firen2 firen3 gh0 gh1 gh2 gh3 gh4 gh5 gh6 gh7 gh8 gh9 gh10 gh11 gh12 gh13 gh14 gh15 nap

* coarse-high gates as loads, units off
xarray vin vout 0 0 0 0 0 0 0 0 0 0 0 0 0 gh0 gh1 gh2 gh3 gh4 gh5 gh6 gh7 gh8 gh9 gh10 gh11 gh12 gh13 gh14 gh15 array

.save v(vout) v(vg) v(firen0) v(firen1) v(firen2) v(firen3) v(sense)

.control
set num_threads=1
tran 5n 17u 0 10n uic
* A failed meas keeps its old value, so every figure starts at a sentinel.
let sentinel = -1e9
let vset = sentinel
let vgset = sentinel
let fmin = sentinel
let fmin2 = sentinel
meas tran vset find v(vout) at=13.9u
meas tran vgset find v(vg) at=13.9u
meas tran fmin min v(firen0) from=12.5u to=14u
meas tran fmin2 min v(firen2) from=12.5u to=14u

if (vset eq sentinel) | (vgset eq sentinel) | (fmin eq sentinel) | (fmin2 eq sentinel)
  echo "nap_trip: the settled levels were not measured"
else
  let half = vgset/2
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let t4 = -1
  meas tran t1 when v(firen0)=half fall=1 from=14u
  meas tran t2 when v(firen1)=half fall=1 from=14u
  meas tran t3 when v(firen2)=half fall=1 from=14u
  meas tran t4 when v(firen3)=half fall=1 from=14u
* nothing may fire before the ramp, and every line must fire on it
  if (t1 gt 0) & (t2 gt 0) & (t3 gt 0) & (t4 gt 0) & (fmin gt half) & (fmin2 gt half)
    let v1 = sentinel
    let v3 = sentinel
    meas tran v1 find v(vout) at=t1
    meas tran v3 find v(vout) at=t3
    if (v1 ne sentinel) & (v3 ne sentinel)
* each sense gate's latch drives two fire lines, so lines 0 and 2 stand for the two trips
      let trip1 = (vset - v1)*1e3
      let trip2 = (vset - v3)*1e3
      let first = trip1
      let late = 0
      if t3 lt t1
        let first = trip2
        let late = 1
      end
      echo "trip1_mv = $&trip1"
      echo "trip2_mv = $&trip2"
      echo "first_trip_mv = $&first"
      echo "out_of_order = $&late"
    else
      echo "nap_trip: VOUT at a trip was not measured"
    end
  else
    echo "nap_trip: a fire_n fell before the ramp or never fell"
  end
end
.endc
.end
