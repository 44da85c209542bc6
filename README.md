# VELDO

VELDO is a capless digital LDO hard macro for the duty-cycled core rail of a SKY130 microcontroller. From
a VIN of 0.8 to 0.9 V it makes a VOUT of 0.6 to 0.75 V that follows a bench reference VREF, for loads of
0.2 to 5.2 mA from 0 to 70 C, wherever VIN is at least VOUT + 100 mV. Twenty-eight nfet_01v8_lvt source
followers connect VIN to VOUT. Their gates swing to a rail VG that a gate-rail regulator derives from a
doubler charge pump, so an on unit carries a set current whatever the headroom. Three double-tail
comparators on a res_high_po window ladder feed a SystemVerilog coarse-fine shift-register controller,
cosimulated in ngspice. Between clock edges a NAND-based high-pass analog path (NAP) turns on coarse
units as soon as VOUT dips, and the controller adopts them at its next decision.

```
 CLK, EN, SPEED ─► level shifters ─► controller (SystemVerilog, on VCP) ─► drivers ─► fine[7:0], coarse_low[3:0] gates
 (VIN level)          (VIN→VCP)        ▲ decisions, valid, fire_n  │ ch_off[15:0], arm                (on VG)
                                       │                           ▼
 VREF ─► window ladder ─► 3 comparators ◄── VOUT          nap: sense stages ─► 16 NAND2 (fire_n, ch_off) ─► coarse_high gates
                                                            ▲ nap_sense (C_C from VOUT, R_B from replica)      (on VG)
 VIN ─► pump ─► VCP, vcp_good ─► gate_rail ─► VG (drivers, NAND2s)
 VIN ─► array drains          array sources ─► VOUT ─► load (0.2 to 5.2 mA, 100 pF)
```

## Results

RESULTS_TABLE

## Set-up and use

The tools are those of this machine: `signoff` (the project's sign-off command), ngspice 45, Icarus
Verilog and Python 3. Two commands set up a fresh clone, one runs the main job and one the tests:

```
make setup          # Python packages, pinned in requirements.txt
make                # builds the controller's d_cosim model from rtl/
make signoff        # the main job: signoff run signoff/veldo.toml
make check          # unit tests, then signoff run on every configuration in signoff/
```

`signoff` is a tool the project needs and does not contain. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason. While designing, one bench at one corner is run with
`signoff sim signoff/veldo.toml BENCH --corner tt`.

`make sizing` sweeps the unit tables through ngspice and rewrites `sizing/` (the unit sizes, the
coarse-high weights and the array netlist).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: pump, level_shifter, gate_rail, array, drivers, nap, comparator, window; core and veldo are the levels above |
| rtl/ | the controller (veldo_ctrl.sv) and its d_cosim shell |
| benches/ | ngspice decks, one a bench, and measure.py, which takes the whole-circuit figures from their waveforms |
| sizing/ | the sizing scripts and the tables they generate |
| signoff/ | the locked specification rows (veldo.limits.toml), the configuration (veldo.toml) and the open items (pending) |
| doc/ | design review and design notes |
| tests/ | unit tests of the project's own measurements and of the controller's weights |
