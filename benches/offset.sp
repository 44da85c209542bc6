VELDO fine comparator input offset

* supplies and pins
vvin vin_src 0 {vdd}
rvin vin_src vin 1
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* VCP as the pump leaves it: 2 x VIN less its droop, behind its output resistance and C_B
vvcp vcp_src 0 {2*vdd - 0.1}
rvcp vcp_src vcp 12k
cvcp vcp 0 20p

* comparator clock from the controller, VCP level, 4 MHz
vclk clk_src 0 pulse(0 {2*vdd - 0.1} 0.1u 1n 1n 124n 250n)
rclk clk_src clk 500

* VOUT held at a level that the control block steps
vvout vout_src 0 {vref}
rvout vout_src vout 10
cvout vout 0 100p

xdut vout vref clk fine low high vfine vlow vhigh vcp 0 window

* controller inputs
.include benches/window_load.inc

.csparam vdd_c={vdd}
.csparam vref_c={vref}

.save v(vout) v(vref) v(fine)

.control
set num_threads=1

* Successive approximation on VOUT - VREF over +-32 mV, eight steps to 0.25 mV. Each step runs
* two clock periods and reads the decision latched in the second reset phase.
let sentinel = -1e9
let lo = -0.032
let hi = 0.032
let failed = 0
let step = 0
while step lt 8
  let mid = (lo + hi)/2
  let level = vref_c + mid
  alter vvout = $&level
  tran 0.5n 0.6u
  let decision = sentinel
  meas tran decision find v(fine) at=0.59u
  if decision eq sentinel
    let failed = 1
  end
  if decision gt vdd_c
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end

* the VREF node sits below the pin by the ladder current in 1 kOhm
let vref_node = sentinel
let vout_node = sentinel
meas tran vref_node avg v(vref) from=0.1u to=0.6u
meas tran vout_node avg v(vout) from=0.1u to=0.6u
if (failed eq 0) and (vref_node ne sentinel) and (vout_node ne sentinel)
  if (hi lt 0.0315) and (lo gt -0.0315)
    let offset_mv = ((lo + hi)/2 + (vout_node - vref_c - mid) - (vref_node - vref_c))*1e3
    echo "offset_mv = $&offset_mv"
  else
    echo "offset: the fine comparator did not flip within 32 mV of VREF"
  end
end
.endc
.end
