VELDO core alone: 0.2 to 5.2 mA in 3 ns with 100 pF, NAP armed

* pins
vvin vin_src 0 {vdd}
rvin vin_src vin 1
vvref vref_src 0 {vref}
rvref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_src clk 500
ven en_src 0 {vdd}
ren en_src en 500

* rails from the schematic pump and gate rail
.include cells/pump.spice
.include cells/gate_rail.spice
xpump vin clk en en vcp vcp_good 0 pump
xrail vcp vin vref vg 0 gate_rail

* Charged rails: VCP and VOUT are held for the operating point, which settles the gate rail and the
* NAP bias from them. VCP starts at the level that both pump stages reach at this light load, and
* the step waits until 6 us, after the pump's first cycles have lifted VCP and the gate rail has
* come back from them.
.ic v(vcp)={2*vdd-0.015} v(vout)={vref}

* controller levels on VCP, through 500 Ohm with 200 ps edges
* 8 fine and 2 coarse-low units hold the 0.2 mA, every coarse-high unit is off, arm rises at 1 us
vhi hi_src 0 {2*vdd-0.1}
rhi hi_src hi 500
rlo lo 0 500
varm arm_src 0 pwl(0 0 1u 0 1.0002u {2*vdd-0.1})
rarm arm_src arm 500

xcore vin vout vout vg vcp arm
+ hi hi hi hi hi hi hi hi hi hi lo lo
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ firen0 firen1 firen2 firen3 0 core

* the controller's fire inputs and their wiring, estimated
cf0 firen0 0 10f
cf1 firen1 0 10f
cf2 firen2 0 10f
cf3 firen3 0 10f

* 100 pF on-chip load and the step
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=500
iload vout 0 pwl(0 0.2m 6u 0.2m 6.003u 5.2m)

.save v(vout) v(vg) v(vcp) v(arm) v(firen0) v(firen1) v(firen2) v(firen3)

.control
set num_threads=1
tran 0.5n 6.6u

* A failed meas keeps its old value, so every figure starts at a sentinel.
let sentinel = -1e9

* settled before the step: VOUT and VG within 5 mV peak to peak over the last microsecond,
* no fire line down
let v_before = sentinel
let vg_before = sentinel
let vout_pp = sentinel
let vg_pp = sentinel
meas tran v_before avg v(vout) from=5.9u to=5.99u
meas tran vg_before avg v(vg) from=5.9u to=5.99u
meas tran vout_pp pp v(vout) from=5u to=6u
meas tran vg_pp pp v(vg) from=5u to=6u
let fire_min = 1e9
let fmin = sentinel
meas tran fmin min v(firen0) from=1.5u to=5.99u
if fmin lt fire_min
  let fire_min = fmin
end
let fmin = sentinel
meas tran fmin min v(firen1) from=1.5u to=5.99u
if fmin lt fire_min
  let fire_min = fmin
end
let fmin = sentinel
meas tran fmin min v(firen2) from=1.5u to=5.99u
if fmin lt fire_min
  let fire_min = fmin
end
let fmin = sentinel
meas tran fmin min v(firen3) from=1.5u to=5.99u
if fmin lt fire_min
  let fire_min = fmin
end

let v_min = sentinel
meas tran v_min min v(vout) from=6u to=6.6u

if (v_before eq sentinel) | (vg_before eq sentinel) | (vout_pp eq sentinel) | (vg_pp eq sentinel) | (v_min eq sentinel)
  echo "core_step: VOUT or VG not measured"
else
  let half = vg_before/2
  if (vout_pp gt 5m) | (vg_pp gt 5m)
    echo "core_step: VOUT or VG not settled before the step"
  else
    if fire_min lt half
      echo "core_step: a fire line fell before the step"
    else
      let undershoot = (v_before - v_min)*1e3
      echo "undershoot_mv = $&undershoot"
    end
  end
end
.endc
.end
