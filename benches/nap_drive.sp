NAP drive, rest current and NAP-only undershoot

.param vcp_level={2*vdd-0.1}
.param vg_level={min(2*vdd-0.1, vref+0.75)}

* supplies: pump and gate rail stand-ins with their output resistance and hold capacitors
vin vin_src 0 {vdd}
rin vin_src vin 1
vcpsrc vcp_src 0 pwl(0 0 0.5u {vcp_level})
rcp vcp_src vcp 12.5k
xcb vcp 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vgsrc vg_src 0 pwl(0 0 0.5u {vg_level})
rg vg_src vg 10k
xcg vg 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* controller levels through 500 Ohm, 200 ps edges
varm arm_s 0 pwl(0 0 8u 0 8.0002u {vcp_level})
rarm arm_s arm 500
vchoff choff_s 0 {vcp_level}
rchoff choff_s choff 500

* NAP with C_C on VOUT
xnapa vouta vg vcp 0 arm choff choff choff choff choff choff choff choff choff choff choff choff choff choff choff choff
+ firena0 firena1 firena2 firena3 gha0 gha1 gha2 gha3 gha4 gha5 gha6 gha7 gha8 gha9 gha10 gha11 gha12 gha13 gha14 gha15 nap
vma vin drain_a 0
xua0 drain_a gha0 vouta 0 sky130_fd_pr__nfet_01v8_lvt w=18.06 l=0.15 ad=5.237 as=5.237 pd=36.7 ps=36.7
xua1 drain_a gha1 vouta 0 sky130_fd_pr__nfet_01v8_lvt w=19.32 l=0.15 ad=5.603 as=5.603 pd=39.22 ps=39.22
xua2 drain_a gha2 vouta 0 sky130_fd_pr__nfet_01v8_lvt w=21.0 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
xua3 drain_a gha3 vouta 0 sky130_fd_pr__nfet_01v8_lvt w=22.68 l=0.15 ad=6.577 as=6.577 pd=45.94 ps=45.94
xua4 drain_a gha4 vouta 0 sky130_fd_pr__nfet_01v8_lvt w=24.36 l=0.15 ad=7.064 as=7.064 pd=49.3 ps=49.3
xua5 drain_a gha5 vouta 0 sky130_fd_pr__nfet_01v8_lvt w=26.04 l=0.15 ad=7.552 as=7.552 pd=52.66 ps=52.66
xua6 drain_a gha6 vouta 0 sky130_fd_pr__nfet_01v8_lvt w=28.14 l=0.15 ad=8.161 as=8.161 pd=56.86 ps=56.86
xua7 drain_a gha7 vouta 0 sky130_fd_pr__nfet_01v8_lvt w=30.24 l=0.15 ad=8.77 as=8.77 pd=61.06 ps=61.06
xua8 drain_a gha8 vouta 0 sky130_fd_pr__nfet_01v8_lvt w=32.76 l=0.15 ad=9.5 as=9.5 pd=66.1 ps=66.1
xua9 drain_a gha9 vouta 0 sky130_fd_pr__nfet_01v8_lvt w=35.28 l=0.15 ad=10.231 as=10.231 pd=71.14 ps=71.14
xua10 drain_a gha10 vouta 0 sky130_fd_pr__nfet_01v8_lvt w=37.8 l=0.15 ad=10.962 as=10.962 pd=76.18 ps=76.18
xua11 drain_a gha11 vouta 0 sky130_fd_pr__nfet_01v8_lvt w=40.74 l=0.15 ad=11.815 as=11.815 pd=82.06 ps=82.06
xua12 drain_a gha12 vouta 0 sky130_fd_pr__nfet_01v8_lvt w=43.68 l=0.15 ad=12.667 as=12.667 pd=87.94 ps=87.94
xua13 drain_a gha13 vouta 0 sky130_fd_pr__nfet_01v8_lvt w=47.04 l=0.15 ad=13.642 as=13.642 pd=94.66 ps=94.66
xua14 drain_a gha14 vouta 0 sky130_fd_pr__nfet_01v8_lvt w=50.82 l=0.15 ad=14.738 as=14.738 pd=102.22 ps=102.22
xua15 drain_a gha15 vouta 0 sky130_fd_pr__nfet_01v8_lvt w=54.6 l=0.15 ad=15.834 as=15.834 pd=109.78 ps=109.78
* 24 LSB of low-register units hold 0.2 mA
xholda vin vg vouta 0 sky130_fd_pr__nfet_01v8_lvt w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74
xcla vouta 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
iloada vouta 0 pwl(0 0.2m 10u 0.2m 10.003u 5.2m)

* the same with C_C left out: the NAP sees a quiet node
vquiet vq_src 0 {vref}
rquiet vq_src vq 1k
xnapb vq vg vcp 0 arm choff choff choff choff choff choff choff choff choff choff choff choff choff choff choff choff
+ firenb0 firenb1 firenb2 firenb3 ghb0 ghb1 ghb2 ghb3 ghb4 ghb5 ghb6 ghb7 ghb8 ghb9 ghb10 ghb11 ghb12 ghb13 ghb14 ghb15 nap
vmb vin drain_b 0
xub0 drain_b ghb0 voutb 0 sky130_fd_pr__nfet_01v8_lvt w=18.06 l=0.15 ad=5.237 as=5.237 pd=36.7 ps=36.7
xub1 drain_b ghb1 voutb 0 sky130_fd_pr__nfet_01v8_lvt w=19.32 l=0.15 ad=5.603 as=5.603 pd=39.22 ps=39.22
xub2 drain_b ghb2 voutb 0 sky130_fd_pr__nfet_01v8_lvt w=21.0 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
xub3 drain_b ghb3 voutb 0 sky130_fd_pr__nfet_01v8_lvt w=22.68 l=0.15 ad=6.577 as=6.577 pd=45.94 ps=45.94
xub4 drain_b ghb4 voutb 0 sky130_fd_pr__nfet_01v8_lvt w=24.36 l=0.15 ad=7.064 as=7.064 pd=49.3 ps=49.3
xub5 drain_b ghb5 voutb 0 sky130_fd_pr__nfet_01v8_lvt w=26.04 l=0.15 ad=7.552 as=7.552 pd=52.66 ps=52.66
xub6 drain_b ghb6 voutb 0 sky130_fd_pr__nfet_01v8_lvt w=28.14 l=0.15 ad=8.161 as=8.161 pd=56.86 ps=56.86
xub7 drain_b ghb7 voutb 0 sky130_fd_pr__nfet_01v8_lvt w=30.24 l=0.15 ad=8.77 as=8.77 pd=61.06 ps=61.06
xub8 drain_b ghb8 voutb 0 sky130_fd_pr__nfet_01v8_lvt w=32.76 l=0.15 ad=9.5 as=9.5 pd=66.1 ps=66.1
xub9 drain_b ghb9 voutb 0 sky130_fd_pr__nfet_01v8_lvt w=35.28 l=0.15 ad=10.231 as=10.231 pd=71.14 ps=71.14
xub10 drain_b ghb10 voutb 0 sky130_fd_pr__nfet_01v8_lvt w=37.8 l=0.15 ad=10.962 as=10.962 pd=76.18 ps=76.18
xub11 drain_b ghb11 voutb 0 sky130_fd_pr__nfet_01v8_lvt w=40.74 l=0.15 ad=11.815 as=11.815 pd=82.06 ps=82.06
xub12 drain_b ghb12 voutb 0 sky130_fd_pr__nfet_01v8_lvt w=43.68 l=0.15 ad=12.667 as=12.667 pd=87.94 ps=87.94
xub13 drain_b ghb13 voutb 0 sky130_fd_pr__nfet_01v8_lvt w=47.04 l=0.15 ad=13.642 as=13.642 pd=94.66 ps=94.66
xub14 drain_b ghb14 voutb 0 sky130_fd_pr__nfet_01v8_lvt w=50.82 l=0.15 ad=14.738 as=14.738 pd=102.22 ps=102.22
xub15 drain_b ghb15 voutb 0 sky130_fd_pr__nfet_01v8_lvt w=54.6 l=0.15 ad=15.834 as=15.834 pd=109.78 ps=109.78
xholdb vin vg voutb 0 sky130_fd_pr__nfet_01v8_lvt w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74
xclb voutb 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
iloadb voutb 0 pwl(0 0.2m 10u 0.2m 10.003u 5.2m)

* static trip of sense gate 0, VOUT ramped at 50 mV/us
vramp ramp_s 0 pwl(0 {vref} 10u {vref} 13u {vref-0.15})
rramp ramp_s voutc 1
xnapc voutc vg vcp 0 arm choff choff choff choff choff choff choff choff choff choff choff choff choff choff choff choff
+ firenc0 firenc1 firenc2 firenc3 ghc0 ghc1 ghc2 ghc3 ghc4 ghc5 ghc6 ghc7 ghc8 ghc9 ghc10 ghc11 ghc12 ghc13 ghc14 ghc15 nap
xuc0 vin ghc0 voutc 0 sky130_fd_pr__nfet_01v8_lvt w=18.06 l=0.15 ad=5.237 as=5.237 pd=36.7 ps=36.7
xuc1 vin ghc1 voutc 0 sky130_fd_pr__nfet_01v8_lvt w=19.32 l=0.15 ad=5.603 as=5.603 pd=39.22 ps=39.22
xuc2 vin ghc2 voutc 0 sky130_fd_pr__nfet_01v8_lvt w=21.0 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
xuc3 vin ghc3 voutc 0 sky130_fd_pr__nfet_01v8_lvt w=22.68 l=0.15 ad=6.577 as=6.577 pd=45.94 ps=45.94
xuc4 vin ghc4 voutc 0 sky130_fd_pr__nfet_01v8_lvt w=24.36 l=0.15 ad=7.064 as=7.064 pd=49.3 ps=49.3
xuc5 vin ghc5 voutc 0 sky130_fd_pr__nfet_01v8_lvt w=26.04 l=0.15 ad=7.552 as=7.552 pd=52.66 ps=52.66
xuc6 vin ghc6 voutc 0 sky130_fd_pr__nfet_01v8_lvt w=28.14 l=0.15 ad=8.161 as=8.161 pd=56.86 ps=56.86
xuc7 vin ghc7 voutc 0 sky130_fd_pr__nfet_01v8_lvt w=30.24 l=0.15 ad=8.77 as=8.77 pd=61.06 ps=61.06
xuc8 vin ghc8 voutc 0 sky130_fd_pr__nfet_01v8_lvt w=32.76 l=0.15 ad=9.5 as=9.5 pd=66.1 ps=66.1
xuc9 vin ghc9 voutc 0 sky130_fd_pr__nfet_01v8_lvt w=35.28 l=0.15 ad=10.231 as=10.231 pd=71.14 ps=71.14
xuc10 vin ghc10 voutc 0 sky130_fd_pr__nfet_01v8_lvt w=37.8 l=0.15 ad=10.962 as=10.962 pd=76.18 ps=76.18
xuc11 vin ghc11 voutc 0 sky130_fd_pr__nfet_01v8_lvt w=40.74 l=0.15 ad=11.815 as=11.815 pd=82.06 ps=82.06
xuc12 vin ghc12 voutc 0 sky130_fd_pr__nfet_01v8_lvt w=43.68 l=0.15 ad=12.667 as=12.667 pd=87.94 ps=87.94
xuc13 vin ghc13 voutc 0 sky130_fd_pr__nfet_01v8_lvt w=47.04 l=0.15 ad=13.642 as=13.642 pd=94.66 ps=94.66
xuc14 vin ghc14 voutc 0 sky130_fd_pr__nfet_01v8_lvt w=50.82 l=0.15 ad=14.738 as=14.738 pd=102.22 ps=102.22
xuc15 vin ghc15 voutc 0 sky130_fd_pr__nfet_01v8_lvt w=54.6 l=0.15 ad=15.834 as=15.834 pd=109.78 ps=109.78

.save v(vouta) v(voutb) v(voutc) v(vg) v(vcp) i(vma) i(vmb) i(vcpsrc) i(vgsrc) v(firena0) v(firenc0)
+ v(xnapa.nsense) v(xnapc.nsense) v(xnapa.nbias)

.control
set num_threads=1
tran 1n 13u 0 2n
* rest current of one NAP, armed, VOUT steady (three copies share VCP and VG)
meas tran icp avg i(vcpsrc) from=9.5u to=9.95u
meas tran ivg avg i(vgsrc) from=9.5u to=9.95u
let rest = -(icp + ivg)/3*1e6
echo "rest_ua = $&rest"

* static trip level of nap_sense, then trip to the first 1 mA of coarse-high current
meas tran vgset find v(vg) at=9.95u
let half = vgset/2
let strip = -1
meas tran strip find v(xnapc.nsense) when v(firenc0)=half fall=1
let ttrip = -1
meas tran ttrip when v(xnapa.nsense)=strip fall=1 from=10u
let t1ma = -1
meas tran t1ma when i(vma)=1m rise=1 from=10u
if (strip gt 0) & (ttrip gt 0) & (t1ma gt 0)
  let tdelay = (t1ma - ttrip)*1e9
  echo "trip_to_1ma_ns = $&tdelay"
end

* undershoot from the settled level, with and without C_C
meas tran va0 avg v(vouta) from=9.8u to=9.99u
meas tran vb0 avg v(voutb) from=9.8u to=9.99u
let vamin = 9
let vbmin = 9
meas tran vamin min v(vouta) from=10u to=13u
meas tran vbmin min v(voutb) from=10u to=13u
if (vamin lt 9) & (vbmin lt 9)
  let ua = (va0 - vamin)*1e3
  let ub = (vb0 - vbmin)*1e3
  echo "undershoot_mv = $&ua"
  echo "undershoot_open_mv = $&ub"
end
echo "vout_settled_v = $&va0"
.endc
.end
