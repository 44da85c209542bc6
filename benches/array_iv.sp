VELDO array unit current, capacity, LSB step and carry cost

* pins
vvin vin_src 0 {vdd}
rvin vin_src vin 1
vvref vref_src 0 {vref}
rvref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_src clk 500
ven en_src 0 pulse(0 {vdd} 0.5u 1n 1n 1 2)
ren en_src en 500

* controller levels
.param vh={2*vdd-0.1}
vhi hi 0 {vh}
vlo lo 0 0
* NAP armed by the controller once regulating, and disarmed again at 51 us, as on a full-load
* plateau that VOUT cannot reach from below, where the controller never sees the reversal that arms it.
* At ss_cold VG is still ramping at 6 us, and a NAP armed then fired at once and stayed latched,
* its keepers drawing about 3 uA from VG, which pulled VCP down and the rail into dropout.
varm arm 0 pwl(0 0 12u 0 12.0002u {vh} 51u {vh} 51.0002u 0)

* rails: the real pump and gate rail, with the drivers and NAP on VG
xpump vin clk en en vcp vcp_good 0 pump
xrail vcp vin vref vg 0 gate_rail
xcc nsense vout_a sky130_fd_pr__cap_mim_m3_1 w=50 l=100
xnap vg vcp nsense 0 arm hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi fn0 fn1 fn2 fn3 gha0 gha1 gha2 gha3 gha4 gha5 gha6 gha7 gha8 gha9 gha10 gha11 gha12 gha13 gha14 gha15 nap

* window comparators and pin level shifters, as VCP loads
* 1.4 uA at ss_cold (VCP 1.5 V) and 2.0 uA at ff_hot (1.7 V) in block runs at 4 MHz, and 1.8 uA
* in step_fast at ss_cold, so 2.5 uA at 2 x VIN - 0.1 V covers every corner.
rblocks vcp 0 {(2*vdd-0.1)/2.5u}

* controller supply stand-in, off until 34 us and then at its fast-mode current
rctrl_supply vcp ctrl 425k
rctrl_fast vcp ctrl 237k
vctrl_on ctrl_on_src 0 pwl(0 0 34u 0 34.001u {vh})
rctrl_on ctrl_on_src ctrl_on 500
xctrl_on ctrl ctrl_on 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* unit at VG: fine unit 0 on, VOUT held at VREF
vouta vout_a_src 0 {vref}
routa vout_a_src vout_a 1
xdrv_a vg 0 hi lo lo lo lo lo lo lo lo lo lo lo gfa0 gfa1 gfa2 gfa3 gfa4 gfa5 gfa6 gfa7 gla0 gla1 gla2 gla3 drivers
xarr_a vin vout_a 0 gfa0 gfa1 gfa2 gfa3 gfa4 gfa5 gfa6 gfa7 gla0 gla1 gla2 gla3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 array
* the NAP's gate loads, on an array of their own so that a fired unit never counts as unit current
voutn vout_n_src 0 {vref}
routn vout_n_src vout_n 1
xarr_n vin vout_n 0 0 0 0 0 0 0 0 0 0 0 0 0 gha0 gha1 gha2 gha3 gha4 gha5 gha6 gha7 gha8 gha9 gha10 gha11 gha12 gha13 gha14 gha15 array

* capacity: every unit on, VOUT held 10 mV under VREF, drains on a VIN pin of their own
* The coarse-high gates sit at VG as a NAND2 output does at DC with its unit's ch_off low.
vinf vin_f_src 0 {vdd}
rinf vin_f_src vin_f 1
voutf vout_f_src 0 {vref-0.01}
routf vout_f_src vout_f 0.05
xdrv_f vg 0 hi hi hi hi hi hi hi hi hi hi hi hi gff0 gff1 gff2 gff3 gff4 gff5 gff6 gff7 glf0 glf1 glf2 glf3 drivers
xarr_f vin_f vout_f 0 gff0 gff1 gff2 gff3 gff4 gff5 gff6 gff7 glf0 glf1 glf2 glf3 vg vg vg vg vg vg vg vg vg vg vg vg vg vg vg vg array

* unit at VCP
voutb vout_b_src 0 {vref}
routb vout_b_src vout_b 1
xarr_b vin vout_b 0 vcp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 array

* LSB step: a copy of the fine and coarse-low units near VREF at 0.2 mA, one fine unit added at
* 30 us and taken off again at 47 us
* The on count per corner (nl coarse-low units and nf fine units) is taken from the sized unit currents.
.param nt={(vdd > 0.875) ? 18 : ((vdd > 0.825) ? 31 : 39)}
.param nl={floor(nt/8)}
.param nf={nt - 8*floor(nt/8)}
vfs0 sf0 0 pwl(0 {(0 < nf) ? vh : 0} 30u {(0 < nf) ? vh : 0} 30.001u {(0 < nf+1) ? vh : 0} 47u {(0 < nf+1) ? vh : 0} 47.001u {(0 < nf) ? vh : 0})
vfs1 sf1 0 pwl(0 {(1 < nf) ? vh : 0} 30u {(1 < nf) ? vh : 0} 30.001u {(1 < nf+1) ? vh : 0} 47u {(1 < nf+1) ? vh : 0} 47.001u {(1 < nf) ? vh : 0})
vfs2 sf2 0 pwl(0 {(2 < nf) ? vh : 0} 30u {(2 < nf) ? vh : 0} 30.001u {(2 < nf+1) ? vh : 0} 47u {(2 < nf+1) ? vh : 0} 47.001u {(2 < nf) ? vh : 0})
vfs3 sf3 0 pwl(0 {(3 < nf) ? vh : 0} 30u {(3 < nf) ? vh : 0} 30.001u {(3 < nf+1) ? vh : 0} 47u {(3 < nf+1) ? vh : 0} 47.001u {(3 < nf) ? vh : 0})
vfs4 sf4 0 pwl(0 {(4 < nf) ? vh : 0} 30u {(4 < nf) ? vh : 0} 30.001u {(4 < nf+1) ? vh : 0} 47u {(4 < nf+1) ? vh : 0} 47.001u {(4 < nf) ? vh : 0})
vfs5 sf5 0 pwl(0 {(5 < nf) ? vh : 0} 30u {(5 < nf) ? vh : 0} 30.001u {(5 < nf+1) ? vh : 0} 47u {(5 < nf+1) ? vh : 0} 47.001u {(5 < nf) ? vh : 0})
vfs6 sf6 0 pwl(0 {(6 < nf) ? vh : 0} 30u {(6 < nf) ? vh : 0} 30.001u {(6 < nf+1) ? vh : 0} 47u {(6 < nf+1) ? vh : 0} 47.001u {(6 < nf) ? vh : 0})
vfs7 sf7 0 pwl(0 {(7 < nf) ? vh : 0} 30u {(7 < nf) ? vh : 0} 30.001u {(7 < nf+1) ? vh : 0} 47u {(7 < nf+1) ? vh : 0} 47.001u {(7 < nf) ? vh : 0})
vls0 sl0 0 {(0 < nl) ? vh : 0}
vls1 sl1 0 {(1 < nl) ? vh : 0}
vls2 sl2 0 {(2 < nl) ? vh : 0}
vls3 sl3 0 {(3 < nl) ? vh : 0}
xdrv_c vg 0 sf0 sf1 sf2 sf3 sf4 sf5 sf6 sf7 sl0 sl1 sl2 sl3 gfc0 gfc1 gfc2 gfc3 gfc4 gfc5 gfc6 gfc7 glc0 glc1 glc2 glc3 drivers
xarr_c vin vout_c 0 gfc0 gfc1 gfc2 gfc3 gfc4 gfc5 gfc6 gfc7 glc0 glc1 glc2 glc3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 array
iload vout_c 0 200u
cload vout_c 0 100p

.ic v(vcp)=0 v(vg)=0 v(xpump.xslow.topa)=0 v(xpump.xslow.topb)=0 v(xpump.xfast.topa)=0 v(xpump.xfast.topb)=0 v(vout_c)={vref}

.csparam nt_c={nt}
.csparam vref_c={vref}
.save v(vg) v(vcp) i(vouta) i(voutb) i(voutf) v(vout_f) v(vout_c)

.control
set num_threads=1
let sentinel = -1e9
tran 5n 61u

* coarse-high weights, as in the sizing output
compose weights values 43 46 50 54 59 63 68 74 80 87 94 101 110 119 128 139
let first_on = 40

* three states, each measured over its last 3 us: no controller current, the fast-mode
* controller current, and the same with the NAP disarmed
compose window_start values 27e-6 44e-6 58e-6
compose step_time values 30e-6 47e-6 0
let state = 0
while state lt 3
  let win_from = window_start[state]
  let win_to = win_from + 3e-6
  let win_quiet = win_from - 1e-6
  if state eq 0
    echo "array_iv: no controller current"
  end
  if state eq 1
    echo "array_iv: fast-mode controller current"
  end
  if state eq 2
    echo "array_iv: fast-mode controller current, NAP disarmed"
  end

* settled: VG within 5 mV peak to peak from 1 us before the window to its end. VCP carries the
* pump's 4 MHz ripple (17 mV peak to peak at ss_cold to 57 mV at ff_hot), so its average over one
* clock period is bounded instead, taken every 125 ns, which still shows any ringing slower than
* the clock.
  let settled = 1
  let vg_swing = sentinel
  meas tran vg_swing pp v(vg) from=$&win_quiet to=$&win_to
  if (vg_swing eq sentinel) | (vg_swing gt 5m)
    let settled = 0
  end
  let high = -1e9
  let low = 1e9
  let start = win_quiet
  while start lt (win_to - 249e-9)
    let stop = start + 250e-9
    let mean = sentinel
    meas tran mean avg v(vcp) from=$&start to=$&stop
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
  end
  let vcp_swing = sentinel
  meas tran vcp_swing pp v(vcp) from=$&win_quiet to=$&win_to

  let ia = sentinel
  let ib = sentinel
  let vg_avg = sentinel
  let vcp_avg = sentinel
  let i_full = sentinel
  let v_full = sentinel
  meas tran ia avg i(vouta) from=$&win_from to=$&win_to
  meas tran ib avg i(voutb) from=$&win_from to=$&win_to
  meas tran vg_avg avg v(vg) from=$&win_from to=$&win_to
  meas tran vcp_avg avg v(vcp) from=$&win_from to=$&win_to
  meas tran i_full avg i(voutf) from=$&win_from to=$&win_to
  meas tran v_full avg v(vout_f) from=$&win_from to=$&win_to
  if (vg_avg eq sentinel) | (vcp_avg eq sentinel)
    let settled = 0
  end

  if settled eq 0
    echo "array_iv: VG or VCP not settled, nothing measured"
  end

  if (settled eq 1) & (i_full ne sentinel) & (v_full ne sentinel)
    if abs(v_full - (vref_c - 0.01)) lt 2m
      if state lt 2
        let capacity_ma = i_full*1e3
        echo "capacity_ma = $&capacity_ma"
      else
        let capacity_disarmed_ma = i_full*1e3
        echo "capacity_disarmed_ma = $&capacity_disarmed_ma"
      end
      echo "capacity_vout_v = $&v_full"
      echo "vg_v = $&vg_avg"
      echo "vcp_v = $&vcp_avg"
      if vcp_swing ne sentinel
        let vcp_ripple_mv = vcp_swing*1e3
        echo "vcp_ripple_mv = $&vcp_ripple_mv"
      end
    else
      echo "array_iv: full array's VOUT off its 10 mV mark, no capacity"
    end
  end

  if (settled eq 1) & (state lt 2)
    if (ia ne sentinel) & (ib ne sentinel)
      let i_lsb_ua = ia*1e6
      let i_lsb_vcp_ua = ib*1e6
      echo "i_lsb_ua = $&i_lsb_ua"
      echo "i_lsb_vcp_ua = $&i_lsb_vcp_ua"
    else
      echo "array_iv: unit currents not measured"
    end

*   LSB step across the unit switched at the end of the window; the copy's VOUT must be flat
    let t_step = step_time[state]
    let before_from = t_step - 1e-6
    let after_from = t_step + 2e-6
    let after_to = t_step + 4e-6
    let v_before = sentinel
    let v_after = sentinel
    let vc_swing = sentinel
    meas tran v_before avg v(vout_c) from=$&before_from to=$&t_step
    meas tran v_after avg v(vout_c) from=$&after_from to=$&after_to
    meas tran vc_swing pp v(vout_c) from=$&before_from to=$&t_step
    if (v_before ne sentinel) & (v_after ne sentinel) & (vc_swing ne sentinel) & (ia ne sentinel)
      if vc_swing gt 1m
        echo "array_iv: 0.2 mA copy not settled, no LSB step"
      else
        let lsb_step_mv = abs(v_after - v_before)*1e3
        echo "lsb_step_mv = $&lsb_step_mv"
        echo "vout_02ma_v = $&v_before"
*       follower I/g from the measured step: one LSB in nt_c + 1 units
        let i_over_g = abs(v_after - v_before)*(nt_c + 1)
        let worst = 0
        let load = first_on
        let k = 0
        while k lt length(weights)
          if load*i_lsb_ua*1e-6 le 5.46e-3
            let cost = i_over_g*(weights[k] - first_on)/load
            if cost gt worst
              let worst = cost
            end
          end
          let load = load + weights[k]
          let k = k + 1
        end
        let carry_cost_mv = worst*1e3
        echo "carry_cost_mv = $&carry_cost_mv"
      end
    else
      echo "array_iv: LSB step not measured"
    end
  end
  let state = state + 1
end
.endc
.end
