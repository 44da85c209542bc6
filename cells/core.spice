* VELDO core: switch array, gate drivers and NAP with its coupling capacitor
.subckt core vin vout vcc vg vcp arm
+ inf0 inf1 inf2 inf3 inf4 inf5 inf6 inf7 inl0 inl1 inl2 inl3
+ choff0 choff1 choff2 choff3 choff4 choff5 choff6 choff7
+ choff8 choff9 choff10 choff11 choff12 choff13 choff14 choff15
+ firen0 firen1 firen2 firen3 vss

* C_C, 10 pF, bottom plate on vcc
* vcc is strapped to VOUT at the top level, and to VSS where the NAP is to be left open.
xcc sense vcc sky130_fd_pr__cap_mim_m3_1 w=50 l=100 m=1

xdrivers vg vss inf0 inf1 inf2 inf3 inf4 inf5 inf6 inf7 inl0 inl1 inl2 inl3
+ gf0 gf1 gf2 gf3 gf4 gf5 gf6 gf7 gl0 gl1 gl2 gl3 drivers

xnap vg vcp sense vss arm
+ choff0 choff1 choff2 choff3 choff4 choff5 choff6 choff7
+ choff8 choff9 choff10 choff11 choff12 choff13 choff14 choff15
+ firen0 firen1 firen2 firen3
+ gh0 gh1 gh2 gh3 gh4 gh5 gh6 gh7 gh8 gh9 gh10 gh11 gh12 gh13 gh14 gh15 nap

xarray vin vout vss gf0 gf1 gf2 gf3 gf4 gf5 gf6 gf7 gl0 gl1 gl2 gl3
+ gh0 gh1 gh2 gh3 gh4 gh5 gh6 gh7 gh8 gh9 gh10 gh11 gh12 gh13 gh14 gh15 array
.ends core
