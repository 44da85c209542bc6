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

* comparator clock from the controller, VCP level, 4 MHz, first evaluation at 1 us
vclk clk_src 0 pulse(0 {2*vdd - 0.1} 1u 1n 1n 124n 250n)
rclk clk_src clk 500

* VOUT ramps 60 mV across VREF in 30 us, 0.5 mV a clock period
vvout vout_src 0 pwl(0 {vref - 0.03} 1u {vref - 0.03} 31u {vref + 0.03})
rvout vout_src vout 10
cvout vout 0 100p

xdut vout vref clk fine low high vfine vlow vhigh vcp 0 window

* controller inputs
xl1_n fine_b fine 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xl1_p fine_b fine vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xl2_n low_b low 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xl2_p low_b low vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xl3_n high_b high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xl3_p high_b high vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xl4_n vfine_b vfine 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xl4_p vfine_b vfine vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xl5_n vlow_b vlow 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xl5_p vlow_b vlow vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xl6_n vhigh_b vhigh 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xl6_p vhigh_b vhigh vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

.csparam vdd_c={vdd}

.save v(vout) v(vref) v(fine) v(vcp)
.tran 0.5n 31.5u

.control
set num_threads=1
run

* first low-to-high decision of the fine comparator once the ramp is under way
let half = vdd_c
let sentinel = -1e9
let t_flip = sentinel
meas tran t_flip when v(fine)=half rise=1 td=1.6u
if t_flip ne sentinel
  let vdiff = v(vout) - v(vref)
  let diff_at = sentinel
  meas tran diff_at find vdiff at=t_flip
  if diff_at ne sentinel
    let offset_mv = diff_at*1e3
    echo "offset_mv = $&offset_mv"
  end
else
  echo "offset: the fine comparator never flipped within 30 mV of VREF"
end
.endc
.end
