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

All figures come from the schematic (no layout is drawn yet), from the whole sign-off run
`signoff run signoff/veldo.toml` on the named bench; regulate was rerun at every corner by
`signoff sim` after its first plateau was lengthened. The whole-circuit benches run every block as
transistors with the controller cosimulated from the RTL. "Worst" is the worst of the four corners
(tt, ss_cold, ff_cold, ff_hot).

| row | limit | tt | worst corner | bench | status |
|---|---|---|---|---|---|
| fast-mode undershoot, 0.2 to 5.2 mA | 180 mV | 180.4 mV | see pending | step_fast | open |
| slow-mode undershoot, 0.2 to 2.2 mA | 150 mV | 131.7 mV | 131.7 mV (tt) | step_slow | met |
| overshoot, 5.2 to 0.2 mA | 250 mV | 116.7 mV | 147.3 mV (ff_hot) | step_fast | met |
| static error, 0.2 to 5 mA, both modes | 25 mV | 23.3 mV | 31.0 mV (ss_cold) | regulate | open |
| fine comparator offset, 3-sigma of 30 samples | 25 mV | 9.1 mV | | offset | met |
| main function, 1 mA, fast mode | 25 mV | 2.1 mV | 9.5 mV (ff_hot) | regulate | met at every corner |
| wake-up from EN, pump discharged | 20 us | 9.6 us | 14.1 us (ss_cold) | regulate | met |
| quiescent current, slow mode, no load | 10 uA | 7.25 uA | | iq | met |
| settling after the fast steps | 20 us | 5.0 us | 6.0 us (ff_cold) | step_fast | met |
| settling after the slow step | 80 us | 9.7 us | 21.9 us (ff_hot) | step_slow | met |
| pump start-up | 10 us | 1.9 us | 3.9 us (ss_cold) | pump | met |
| gate rail start-up | 10 us | 9.6 us | 12.8 us (ss_cold) | gate_rail | open |
| gate rail phase margin | 45 deg | 73.8 deg | 58.2 deg (ff_hot) | gate_rail | met |
| NAP bias start-up | 10 us | 4.8 us | no value at ff_hot | nap_bias | open |
| NAP replica loop phase margin | 45 deg | 96.4 deg | 96.2 deg (ss_cold) | nap_bias | met |
| same 5 mA step, NAP capacitor open (printed) | 180 mV | 331.0 mV | | step_open | printed |

The NAP takes 150 mV off the fast-mode undershoot at tt (180.4 mV against 331.0 mV with C_C
open), but it is still 0.4 mV over the limit there, because it needs 2.3 ns from its trip to 1 mA
against a budget of 1 ns. Every open row, with its reason and best figure, is listed in
`signoff/pending`, which `make check` prints.

Other figures from the same runs:

| figure | value | bench |
|---|---|---|
| R_c = I_LSB(ff_cold) / I_LSB(ss_cold), gate at VG | 0.88 (2.74 uA / 3.12 uA) | array_iv |
| unit current at VOUT = VREF, tt | 4.0 uA | array_iv |
| NAP trip to 1 mA of coarse-high current, tt | 2.32 ns | nap_drive |
| NAP rest current, tt | 1.01 uA | nap_drive |
| comparator decision at 5 mV, tt | 7.4 ns | comparator_delay (run by `signoff sim`) |

R_c is below 3, so the gate rail does its job of keeping the unit current nearly constant over
corners. The unit current itself is low at ff (VG = 1.26 V), which leaves the array short of
5.2 mA there, as pending records.

## Run time

One 10 us whole-circuit transient at tt (regulate cut to 10 us) took 2 min 15 s of CPU on this
machine, about 13 s a simulated microsecond. The whole `.ci/run`, on a clean clone with an empty
HOME, took 20 min 57 s of wall time (154 min of CPU) on 8 cores, most of it in the four 93 us
regulate runs.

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
