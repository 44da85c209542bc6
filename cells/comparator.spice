* Double-tail clocked comparator with output latch and valid flag
.subckt comparator inp inn clk out valid vdd vss

* clock inverter
xck_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xck_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* input filters
* The input pair draws about 10 fC of channel charge at each evaluation. A local capacitor
* behind a series resistor on both inputs makes the two dips equal, whatever the source
* impedance (VREF has up to 1 kOhm, a ladder tap about 80 kOhm, VOUT 100 pF).
xrf_p inp fp vss sky130_fd_pr__res_high_po_0p35 l=7.5
xrf_n inn fn vss sky130_fd_pr__res_high_po_0p35 l=7.5
xcf_p fp vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcf_n fn vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* first stage
* long tail: a few uA, so the first stage integrates for several ns before the latch fires
xtail1 tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4
* input pair: 20 um2 each, since 5 um2 gave about 35 mV of 3-sigma offset (kit mismatch);
* lvt for drive at 0.6 V common mode.
* Narrow and long, to keep the charge of the precharged nodes small.
xin_p dn fp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xin_n dp fn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xpre_p dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpre_n dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* second stage
* dn and dp hold both outputs low in reset and release the side whose input is higher first
* weak tail: limits the crowbar current while dn and dp fall through the release devices
xtail2 tail2 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xrel_p op dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xrel_n on dp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xlat_pn on op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xlat_nn op on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xlat_pp on op tail2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xlat_np op on tail2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* set-reset latch, NOR2 pair: op sets, on resets, both low in reset holds
xs_n1 q on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs_n2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs_p1 q on qs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xs_p2 qs qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xr_n1 qb op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xr_n2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xr_p1 qb op qbs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xr_p2 qbs q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* out buffer
xo_n out qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xo_p out qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* valid = op or on
xv_n1 vn op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xv_n2 vn on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xv_p1 vn op vns vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xv_p2 vns on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xvo_n valid vn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xvo_p valid vn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
.ends comparator
