* Double-tail clocked comparator with output latch and valid flag
.subckt comparator inp inn clk out valid vdd vss

* clock inverter
xck_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xck_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* input filters
* The input pair draws channel charge at each evaluation. A local capacitor behind a series
* resistor on both inputs makes the two dips equal, whatever the source impedance (VREF has
* up to 1 kOhm, a ladder tap about 95 kOhm, VOUT 100 pF).
xrf_p inp fp vss sky130_fd_pr__res_high_po_0p35 l=7.5
xrf_n inn fn vss sky130_fd_pr__res_high_po_0p35 l=7.5
xcf_p fp vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcf_n fn vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* first stage
* Tail of a few uA. A longer tail integrates longer and cuts the offset of the second stage,
* and l = 1 keeps the decision near 15 ns at ff and 0 C, where VREF is lowest.
xtail1 tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* Input pair of 8 um2 each, standard Vt. These match better than lvt of the same area and run
* in weak inversion at 0.6 to 0.75 V, for more first-stage gain and less channel charge into
* dn and dp each cycle. Wide rather than long, to decide in 15 ns at ff and 0 C with VREF 0.6 V.
xin_p dn fp tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
xin_n dp fn tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
* precharge: l = 0.5 for matching, the charge they inject is small beside dn and dp
xpre_p dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpre_n dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* second stage
* dn and dp hold both outputs low in reset and release the side whose input is higher first
* Weak tail, to limit the crowbar current while dn and dp fall through the release devices.
* At l = 4 the latch pfets set twice as much offset, so it stays at l = 2.
xtail2 tail2 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4
* Release devices of 0.5 um2. Minimum-size standard nfets have about 55 mV of threshold
* sigma in this kit and set most of the offset through the first-stage gain of about 20.
xrel_p op dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xrel_n on dp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
* latch nfets: minimum, since the release devices override them until the decision
xlat_pn on op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xlat_nn op on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* latch pfets: l = 0.5 for matching, they fight the release devices while dn and dp fall
xlat_pp on op tail2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3
xlat_np op on tail2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3

* output buffers
* Inverters keep the set-reset latch off op and on. Its input capacitance depends on the held
* state and gave a few mV of offset and hysteresis when it loaded the latch directly.
xb_pn opb op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xb_pp opb op vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xb_nn onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xb_np onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* set-reset latch, NAND2 pair: opb low sets, onb low resets, both high in reset holds
xs_p1 q opb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs_p2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs_n1 q opb qs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs_n2 qs qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xr_p1 qb onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xr_p2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xr_n1 qb onb qbs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xr_n2 qbs q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* out buffer
xo_n out qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xo_p out qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* valid = NAND2(opb, onb)
xv_p1 valid opb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xv_p2 valid onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xv_n1 valid opb vs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xv_n2 vs onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends comparator
