* Window comparators with their res_high_po ladders
.subckt window vout vref clk fine low high vfine vlow vhigh vcp vss

* ladders
* Sixteen equal units a side put the tap at 15/16 (k = 6.25 %), with the contact resistance
* in every unit so it drops out of the ratio. About 100 kOhm a unit at tt, 0.43 uA a side at 0.7 V.
xr00 vref vref_tap vss sky130_fd_pr__res_high_po_0p35 l=91.5
xr01 vref_tap r2 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xr02 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xr03 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xr04 r4 r5 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xr05 r5 r6 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xr06 r6 r7 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xr07 r7 r8 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xr08 r8 r9 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xr09 r9 r10 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xr10 r10 r11 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xr11 r11 r12 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xr12 r12 r13 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xr13 r13 r14 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xr14 r14 r15 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xr15 r15 vss vss sky130_fd_pr__res_high_po_0p35 l=91.5

xo00 vout vout_tap vss sky130_fd_pr__res_high_po_0p35 l=91.5
xo01 vout_tap o2 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xo02 o2 o3 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xo03 o3 o4 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xo04 o4 o5 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xo05 o5 o6 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xo06 o6 o7 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xo07 o7 o8 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xo08 o8 o9 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xo09 o9 o10 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xo10 o10 o11 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xo11 o11 o12 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xo12 o12 o13 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xo13 o13 o14 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xo14 o14 o15 vss sky130_fd_pr__res_high_po_0p35 l=91.5
xo15 o15 vss vss sky130_fd_pr__res_high_po_0p35 l=91.5

* comparators
xfine vout vref clk fine vfine vcp vss comparator
xlow vref_tap vout clk low vlow vcp vss comparator
xhigh vout_tap vref clk high vhigh vcp vss comparator
.ends window
