VELDO speed toggle at no load: the NAP must not fire and VOUT stays within 25 mV
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/veldo_ctrl" "+seed=61"]
.include cells/veldo.spice
.include benches/pins.inc
xdut vin 0 vout vref clk en speed veldo

* Charged rails: VCP and VOUT are held for the operating point, which settles the gate rail and the
* NAP bias from them. EN is low for the first 0.2 us, so the controller leaves reset as after a wake.
.ic v(xdut.xblocks.vcp)={2*vdd-0.1} v(vout)={vref}

ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd})

* The operating point is solved before the cosimulated controller first drives its outputs, so for
* the first time steps every coarse-high gate is at VG. At no load nothing but leakage then brings
* VOUT down: it started about 40 mV over VREF at tt and took about 8 us to return. VOUT is held at
* VREF through a switch until EN rises, so the run starts as after a wake.
vhold hold 0 pwl(0 1 0.2u 1 0.201u 0)
shold vout vref_src hold 0 vout_hold
.model vout_hold sw(vt=0.5 vh=0.2 ron=1 roff=1e12)
vspeed speed_src 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 8u 0 8.001u {vdd} 12u {vdd} 12.001u 0)
vset set 0 0

.save v(vout) v(vref) v(speed) v(xdut.xblocks.firen0) v(xdut.xblocks.firen1) v(xdut.xblocks.firen2) v(xdut.xblocks.firen3) v(xdut.xblocks.vg)
.options interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 16u
wrdata waves.txt v(vout) v(vref) v(speed) v(xdut.xblocks.firen0) v(xdut.xblocks.firen1) v(xdut.xblocks.firen2) v(xdut.xblocks.firen3) v(xdut.xblocks.vg)
.endc
.end
