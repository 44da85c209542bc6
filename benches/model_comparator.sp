Model block run: fine comparator decision time, offset and hysteresis, first-stage noise

* VCP as the pump leaves it
vvcp vcp_src 0 {2*vdd - 0.1}
rvcp vcp_src vcp 12.5k
xcvcp vcp 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* CLK pin through its level shifter, as at the top level, for the shifter's delay; the comparator
* clock itself comes from the controller's bridge with 200 ps edges
vvin vin_src 0 {vdd}
rvin vin_src vin 1
vclkpin clk_pin_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclkpin clk_pin_src clk_pin 500
xls clk_pin clk_hv vin vcp 0 level_shifter
vclk clk 0 pulse(0 {2*vdd - 0.1} 0 0.2n 0.2n 124.8n 250n)

* 5 mV above VREF for 1 us, then a ramp from 3 mV under to 3 mV over VREF and back, 10 us each way
vinp inp_src 0 pwl(0 {vref + 0.005} 1u {vref + 0.005} 1.001u {vref - 0.003} 11u {vref + 0.003} 21u {vref - 0.003})
rinp inp_src inp 10
cinp inp 0 100p
xcmp inp vref clk out valid vcp 0 comparator

* next stage: one controller input each
xl1_n out_b out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xl1_p out_b out vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xl2_n valid_b valid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xl2_p valid_b valid vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* copy for the noise run: the clock held at a level where the first stage has gain
vcpn vcpn 0 {2*vdd - 0.1}
vclkn clkn 0 0.8
vinpn inpn 0 dc {vref} ac 1
vinnn innn 0 {vref}
xnoise inpn innn clkn outn validn vcpn 0 comparator

.csparam vh_c={2*vdd - 0.1}
.csparam vdd_c={vdd}
.csparam vref_c={vref}
.options interp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* noise spectra in V/rtHz
set sqrt_noise
tran 0.5n 21u
let sentinel = -1e9
let half = vh_c/2

* decision time and integration time at 5 mV of overdrive, second decision
let t_dec = sentinel
let t_int = sentinel
meas tran t_dec trig v(clk) val=half rise=2 targ v(valid) val=half rise=2
meas tran t_int trig v(clk) val=half rise=2 targ v(xcmp.dn) val=0.5 fall=2
if (t_dec eq sentinel) | (t_int eq sentinel)
  echo "model_comparator: no decision at 5 mV"
  quit 1
end
let decide_ns = t_dec*1e9
let integrate_ns = t_int*1e9
echo "decide_ns = $&decide_ns"
echo "integrate_ns = $&integrate_ns"

* level shifter delay from the CLK pin to the controller's input threshold
let t_ls = sentinel
let pin_half = vdd_c/2
meas tran t_ls trig v(clk_pin) val=pin_half rise=2 targ v(clk_hv) val=0.65 rise=2
if t_ls eq sentinel
  echo "model_comparator: no shifted clock edge"
  quit 1
end
let shift_ns = t_ls*1e9
echo "shift_ns = $&shift_ns"
wrdata ramp.txt v(clk) v(inp) v(vref) v(out)

* First stage around mid-rail: the clock level that puts the pair's drains at half of VCP. The
* precharge devices conduct a little there, so their noise is counted too and the estimate errs high.
dc vclkn 0.3 1.2 0.005
let sentinel = -1e9
let half = vh_c/2
let mid = sentinel
meas dc mid when v(xnoise.dn)=half fall=1
if mid eq sentinel
  echo "model_comparator: the first stage never sits at mid-rail"
  quit 1
end
echo "noise_clock_v = $&mid"
alter vclkn dc = mid
op
let dn_op = v(xnoise.dn)
echo "noise_drain_v = $&dn_op"
noise v(xnoise.dn, xnoise.dp) vinpn dec 20 1k 10g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
