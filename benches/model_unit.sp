Model block run: array unit I-V and the array's output capacitance

* one fine unit on, its gate and VOUT swept; the other units off
vin_pin vin 0 {vdd}
vgate gate 0 1.4
vout_pin vout 0 {vref}
xunit vin vout 0 gate 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 array

* the whole array at 0.2 mA at typical: 8 fine and 3 coarse-low units at VG, coarse high off
vinc vinc 0 {vdd}
vgc gc 0 1.44
voutc voutc 0 dc {vref} ac 1
xarr vinc voutc 0 gc gc gc gc gc gc gc gc gc gc gc 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 array

* the 100 pF load as the benches draw it
vcl cl 0 dc 0 ac 1
xcl cl 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vout_pin 0.3 0.95 0.01 vgate 0.9 1.9 0.02
wrdata unit_iv.txt i(vout_pin) v(gate)

* The source current of a follower whose gate is fixed is g + j w C at VOUT.
ac lin 1 10meg 10meg
let c_out = imag(-i(voutc))/(2*pi*10e6)
let c_out_pf = c_out*1e12
echo "c_out_pf = $&c_out_pf"
let c_load_pf = imag(-i(vcl))/(2*pi*10e6)*1e12
echo "c_load_pf = $&c_load_pf"
.endc
.end
