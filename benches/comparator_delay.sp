VELDO comparator decision time, level shifter delay and their VCP current

* supplies
vvin vin_src 0 {vdd}
rvin vin_src vin 1

* VCP as the pump leaves it, one rail for the comparator and one for the shifter to read
* their currents apart
vvcp vcp_src 0 {2*vdd - 0.1}
rvcp vcp_src vcp 12.5k
xcvcp vcp 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vvcp_ls vcp_ls_src 0 {2*vdd - 0.1}
rvcp_ls vcp_ls_src vcp_ls 12.5k
xcvcp_ls vcp_ls 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* CLK pin through the level shifter, as in the top level
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 124n 250n)
rclk clk_src clk_in 500
xls clk_in clk vin vcp_ls 0 level_shifter

* 5 mV of overdrive, alternating in sign every 2 us
vinp inp_src 0 pwl(0 {vref + 0.005} 2u {vref + 0.005} 2.001u {vref - 0.005} 4u {vref - 0.005})
rinp inp_src inp 10
cinp inp 0 100p
xcmp inp vref clk out valid vcp 0 comparator

* controller inputs
xl1_n out_b out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xl1_p out_b out vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xl2_n valid_b valid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xl2_p valid_b valid vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xl3_n clk_b clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xl3_p clk_b clk vcp_ls vcp_ls sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

.csparam vdd_c={vdd}
.save v(clk_in) v(clk) v(out) v(valid) i(vvcp) i(vvcp_ls)
.tran 0.1n 4u

.control
set num_threads=1
run
let vhalf = vdd_c/2
let chalf = vdd_c - 0.05
let sentinel = -1e9

* level shifter, rising and falling
let t_a = sentinel
let t_b = sentinel
meas tran t_a trig v(clk_in) val=vhalf rise=2 targ v(clk) val=chalf rise=2
meas tran t_b trig v(clk_in) val=vhalf fall=2 targ v(clk) val=chalf fall=2
if (t_a ne sentinel) and (t_b ne sentinel)
  let ls_rise_ns = t_a*1e9
  let ls_fall_ns = t_b*1e9
  echo "ls_rise_ns = $&ls_rise_ns"
  echo "ls_fall_ns = $&ls_fall_ns"
end

* decision time at 5 mV, from the shifted clock to valid
let t_d = sentinel
let t_e = sentinel
meas tran t_d trig v(clk) val=chalf rise=3 targ v(valid) val=chalf rise=3
meas tran t_e trig v(clk) val=chalf rise=11 targ v(valid) val=chalf rise=11
if (t_d ne sentinel) and (t_e ne sentinel)
  let decide_pos_ns = t_d*1e9
  let decide_neg_ns = t_e*1e9
  echo "decide_pos_ns = $&decide_pos_ns"
  echo "decide_neg_ns = $&decide_neg_ns"
end

* out follows the sign of the input
let o_pos = sentinel
let o_neg = sentinel
meas tran o_pos find v(out) at=1.9u
meas tran o_neg find v(out) at=3.9u
if (o_pos ne sentinel) and (o_neg ne sentinel)
  echo "out_pos_v = $&o_pos"
  echo "out_neg_v = $&o_neg"
end

* average VCP current over whole clock periods
let i_c = sentinel
let i_l = sentinel
meas tran i_c avg i(vvcp) from=1u to=3u
meas tran i_l avg i(vvcp_ls) from=1u to=3u
if (i_c ne sentinel) and (i_l ne sentinel)
  let comparator_ua = -i_c*1e6
  let shifter_ua = -i_l*1e6
  echo "comparator_ua = $&comparator_ua"
  echo "shifter_ua = $&shifter_ua"
end
.endc
.end
