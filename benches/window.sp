VELDO window comparator thresholds

* supplies and pins
vvin vin_src 0 {vdd}
rvin vin_src vin 1
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* VCP as the pump leaves it: 2 x VIN less its droop, behind its output resistance and C_B
vvcp vcp_src 0 {2*vdd - 0.1}
rvcp vcp_src vcp 12.5k
xcvcp vcp 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* comparator clock from the controller, VCP level, 4 MHz
vclk clk_src 0 pulse(0 {2*vdd - 0.1} 0.5u 1n 1n 124n 250n)
rclk clk_src clk 500

* VOUT ramps from VREF - 0.1 V to VREF + 0.1 V and back, 2 mV a clock period
vvout vout_src 0 pwl(0 {vref - 0.1} 1u {vref - 0.1} 26u {vref + 0.1} 27u {vref + 0.1} 52u {vref - 0.1})
rvout vout_src vout 10
cvout vout 0 100p

xdut vout vref clk fine low high vfine vlow vhigh vcp 0 window

* controller inputs
.include benches/window_load.inc

.csparam vdd_c={vdd}
.save v(vout) v(vref) v(vcp) v(fine) v(low) v(high) v(vfine) v(vlow) v(vhigh)
.tran 0.5n 52u

.control
set num_threads=1
run
let half = vdd_c
let sentinel = -1e9
let failed = 0

* the VREF node, below the pin by the ladder current in 1 kOhm
let vref_node = sentinel
meas tran vref_node avg v(vref) from=1u to=52u
if vref_node eq sentinel
  let failed = 1
end

* flip times on the rising ramp, then on the falling ramp
let t1 = sentinel
let t2 = sentinel
let t3 = sentinel
let t4 = sentinel
let t5 = sentinel
let t6 = sentinel
meas tran t1 when v(low)=half fall=1 td=1u
meas tran t2 when v(fine)=half rise=1 td=1u
meas tran t3 when v(high)=half rise=1 td=1u
meas tran t4 when v(high)=half fall=1 td=27u
meas tran t5 when v(fine)=half fall=1 td=27u
meas tran t6 when v(low)=half rise=1 td=27u
if (t1 eq sentinel) or (t2 eq sentinel) or (t3 eq sentinel)
  let failed = 1
end
if (t4 eq sentinel) or (t5 eq sentinel) or (t6 eq sentinel)
  let failed = 1
end

* VOUT at each flip
if failed eq 0
  let v1 = sentinel
  let v2 = sentinel
  let v3 = sentinel
  let v4 = sentinel
  let v5 = sentinel
  let v6 = sentinel
  meas tran v1 find v(vout) at=t1
  meas tran v2 find v(vout) at=t2
  meas tran v3 find v(vout) at=t3
  meas tran v4 find v(vout) at=t4
  meas tran v5 find v(vout) at=t5
  meas tran v6 find v(vout) at=t6
  if (v1 ne sentinel) and (v2 ne sentinel) and (v3 ne sentinel) and (v4 ne sentinel) and (v5 ne sentinel) and (v6 ne sentinel)
    let vref_v = vref_node
    let low_fall_v = v1
    let fine_rise_v = v2
    let high_rise_v = v3
    let high_fall_v = v4
    let fine_fall_v = v5
    let low_rise_v = v6
    let low_ratio = (v1 + v6)/2/vref_node
    let high_ratio = (v3 + v4)/2/vref_node
    let fine_mv = ((v2 + v5)/2 - vref_node)*1e3
    echo "vref_v = $&vref_v"
    echo "low_fall_v = $&low_fall_v"
    echo "low_rise_v = $&low_rise_v"
    echo "fine_rise_v = $&fine_rise_v"
    echo "fine_fall_v = $&fine_fall_v"
    echo "high_rise_v = $&high_rise_v"
    echo "high_fall_v = $&high_fall_v"
    echo "low_ratio = $&low_ratio"
    echo "high_ratio = $&high_ratio"
    echo "fine_mv = $&fine_mv"
  end
else
  echo "window: a comparator did not flip on the ramp"
end
.endc
.end
