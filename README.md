# VELDO

VELDO is a capless digital LDO hard macro for the duty-cycled core rail of a SKY130 microcontroller. From
a VIN of 0.8 to 0.9 V it makes a VOUT of 0.6 to 0.75 V that follows a bench reference VREF, for loads of
0.2 to 5.2 mA from 0 to 70 C, wherever VIN is at least VOUT + 100 mV. Twenty-eight nfet_01v8_lvt source
followers, each a number of 1.5 um fingers, connect VIN to VOUT. Their gates swing to a rail VG that a
gate-rail regulator derives from a doubler charge pump, so an on unit carries a set current whatever
the headroom. A second pump stage, three times the first, runs only in fast mode. Three double-tail
comparators on a res_high_po window ladder feed a SystemVerilog coarse-fine shift-register controller,
cosimulated in ngspice. Between clock edges a NAND-based high-pass analog path (NAP) turns on coarse
units as soon as VOUT dips, and the controller adopts them at its next decision.

```
 CLK, EN, SPEED ─► level shifters ─► controller (SystemVerilog, on VCP) ─► drivers ─► fine[7:0], coarse_low[3:0] gates
 (VIN level)          (VIN→VCP)        ▲ decisions, valid, fire_n  │ ch_off[15:0], arm                (on VG)
                                       │                           ▼
 VREF ─► window ladder ─► 3 comparators ◄── VOUT          nap: sense stages ─► 16 NAND2 (fire_n, ch_off) ─► coarse_high gates
                                                            ▲ nap_sense (C_C from VOUT, R_B from replica)      (on VG)
 VIN ─► pump (fast stage on SPEED) ─► VCP, vcp_good ─► gate_rail ─► VG (drivers, NAND2s)
 VIN ─► array drains          array sources ─► VOUT ─► load (0.2 to 5.2 mA, 100 pF)
```

## Results

Every figure below comes from one whole sign-off run of both configurations (`make check`) on the
committed design. Figures marked S are from the schematic, with every analog block as transistors and
the controller cosimulated from the RTL in the whole-circuit benches; figures marked X are from the
core's extracted layout (signoff/core.toml), and M from the Python model. A dash means that the bench
printed no figure there. Every whole-circuit figure is taken only while the circuit regulates: VOUT
within 25 mV of VREF, and VOUT and VG each within 15 mV peak-to-peak over any microsecond before the
event. Every open row stands in `signoff/pending` with its reason and best figure, and `make check`
prints that list. The datasheet (doc/datasheet.rst) gives the same figures to an integrator.

The whole-circuit benches stand in the controller's supply current from the flow's power report,
4.24 uA from VCP in slow mode and 11.83 uA in fast mode. A second pump stage, three times the first,
carries the fast-mode share and is parked in slow mode. Every specification row on the schematic
holds at every corner except the quiescent current, which the controller's slow-mode share sets.
The NAP's drive and trip-spread rows of our own, the speed-toggle row of our own at tt, core_step on
the extracted core, and three goals are still open.

| row | limit | tt | ss_cold | ff_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|---|
| fast-mode undershoot, 0.2 to 5.2 mA (S) | 180 mV | 142.3 | 150.9 | 141.2 | 166.1 | step_fast | met on the schematic, fails on the extracted core |
| fast-mode undershoot, core alone (X) | 180 mV | 210.8 | - | 220.2 | 245.4 | core_step | fails |
| slow-mode undershoot, 0.2 to 2.2 mA (S) | 150 mV | 90.3 | 98.5 | 85.0 | 98.3 | step_slow | met |
| overshoot, 5.2 to 0.2 mA (S) | 250 mV | 112.0 | 87.7 | 124.8 | 148.9 | step_fast | met |
| static error, 0.2 to 5 mA, fast mode (S) | 25 mV | 10.8 | 9.4 | 10.7 | 16.7 | regulate | met |
| static error on the step plateaus, fast (S) | 25 mV | 7.7 | 4.8 | 3.8 | 4.2 | step_fast | met |
| static error on the step plateaus, slow (S) | 25 mV | 3.3 | 16.1 | 4.2 | 3.6 | step_slow | met |
| main function at 1 mA (S) | 25 mV | 2.8 | 1.9 | 10.7 | 13.1 | regulate | met |
| wake-up from EN, pump discharged (S) | 20 us | 5.4 | 4.4 | 5.9 | 5.6 | regulate | met |
| quiescent current, slow mode, no load (S) | 10 uA | 14.33 | | | | iq | open |
| settling after the fast steps (S) | 20 us | 4.7 | 2.1 | 4.1 | 3.4 | step_fast | met |
| settling after the slow step (S) | 80 us | 2.2 | 0.3 | 7.9 | 7.9 | step_slow | met |
| pump start-up (S) | 10 us | 0.8 | 1.5 | 0.6 | 0.5 | pump | met |
| gate rail start-up, VCP unloaded and fully loaded (S) | 10 us | 3.5, 3.7 | 6.2, 6.7 | 3.5, 3.7 | 3.6, 3.2 | gate_rail | met |
| gate rail phase margin, NAP armed and disarmed (S) | 45 deg | 59.8, 59.7 | 78.3, 78.1 | 52.0, 52.0 | 50.0, 50.0 | gate_rail | met |
| NAP bias start-up (S) | 10 us | 3.5 | 4.6 | 2.6 | 2.5 | nap_bias | met |
| NAP replica loop phase margin (S) | 45 deg | 95.7 | 95.9 | 95.9 | 97.6 | nap_bias | met |
| fine comparator offset, 3-sigma of 30 samples (S) | 25 mV | 9.1 | | | | offset | met |
| model against the transistors, fast-mode undershoot (M, S) | 20 mV | 4.3 | | | | model | met |
| controller bench failures | 0 | 0 | | | | ctrl | met |
| controller reset test, unknown outputs | 0 | 0 | | | | ctrl | met |
| controller setup slack, 1.60 and 1.95 V Liberty | 0 ns | 53.4 | | | | flow | met |
| controller hold slack | 0 ns | 0.128 | | | | flow | met |
| controller routing and antenna violations | 0 | 0 | | | | flow | met |
| same step, NAP capacitor open (S, printed) | | 307.1 | | | | step_open | printed |

core_step on the extracted core (a flat extraction, one device a finger) gave 210.8, 220.2 and
245.4 mV at tt, ff_cold and ff_hot in this run, each run finishing in 28 to 29.5 min against its
30 min time-out. At ss_cold it printed nothing, because VOUT or VG was not settled before the step;
that is not yet traced. In the run before, all four runs timed out, and in the next clean-clone run
of the same design (15ba88a) only tt finished (210.8 mV). On the schematic core it gives
167.1, 148.9, 141.6 and 189.5 mV at tt, ss_cold, ff_cold and ff_hot (`signoff sim signoff/core.toml
core_step --schematic`).

Goals: the static error plus the comparator's 3-sigma offset is 25.8 mV against 25 (ff_hot), the
slow-mode static error plus that offset 25.2 mV (ss_cold), and the worst fast-mode undershoot plus the
first trip's 3-sigma spread 215.2 mV (ff_hot). All three stand in `signoff/pending`.

While the NAP is disarmed, a small OTA on VCP holds its sense node at the replica's bias, so the
NAP loads VG alike armed and disarmed and the gate rail keeps its margin in both states. gate_rail
takes the loop gain with the NAP armed and with it disarmed, and the locked row reads the worse.

The controller's setup slack of 53.4 ns is 21 % of the 250 ns loop period (43 % of the half period
that the decision path has). VCP at ss_cold is about 1.45 to 1.55 V, below the kit's 1.60 V slow
library, and the kit's 1.44 V library gave 9.0 ns of setup slack on the routed controller in a
separate timing run.

Rows of our own, for the design review's findings:

| row | limit | tt | ss_cold | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|
| array capacity at VREF - 10 mV, VCP unloaded and under the fast-mode load | at least 6 mA | 9.95, 9.54 | 6.76, 6.27 | 19.31, 18.66 | 17.92, 17.34 | array_iv |
| the same at ss, 70 C | at least 6 mA | | 6.71, 6.35 | | | array_iv |
| worst carry into the coarse-high register | 10 mV | 3.7 | 3.3 | 3.9 | 4.6 | array_iv |
| VOUT error at the end of the 5.2 mA plateau | 15 mV | 10.2 | 3.9 | 12.7 | 1.8 | step_fast |
| the same at ss, 70 C | 15 mV | | 3.0 | | | step_fast |
| fast-mode undershoot at ss, 70 C | 180 mV | | 163.6 | | | step_fast |
| VG peak-to-peak 3 us after a 4 pC burst, VCP unloaded and loaded | 5 mV | 1.35, 1.23 | 3.72, 2.46 | 0.46, 0.53 | 0.51, 0.82 | gate_rail |
| the same after a 100 mV lift of VG | 5 mV | 0.74, 0.63 | 1.27, 3.40 | 0.62, 0.60 | 0.49, 0.83 | gate_rail |
| the same after a 5.2 to 0.2 mA release of the array | 5 mV | 0.12, 0.22 | 0.08, 0.11 | 0.19, 0.38 | 0.22, 0.41 | gate_rail |
| NAP rest current, armed | 1.2 uA | 0.95 | 0.70 | 0.97 | 1.16 | nap_drive |
| NAP first trip to 1 mA of coarse-high current | 1 ns (tt), 1.5 ns | 2.65 | 3.09 | 2.45 | 2.79 | nap_drive |
| NAP first trip, referred to VOUT | 35 to 70 mV | 48.2 | 45.7 | 45.0 | 49.6 | nap_trip |
| first trip over 30 mismatch samples, mean plus 3-sigma | 85 mV | 99.3 | | | | nap_trip |
| VCP margin over 2 x VIN - 0.15 V, whole fast-mode load | at least 0 | 95.1 | 89.7 | 90.9 | 85.3 | pump |
| re-wake after EN low for 1 us | 20 us | | 2.9 | | 3.1 | enable_toggle |
| VOUT error while SPEED toggles at no load | 25 mV | - | 36.1 | | | speed_toggle |
| model's fast-mode undershoot (M) | 180 mV | 146.6 | | | | model |
| controller VCP current, slow and fast mode, tt 1.8 V Liberty | | 4.39, 12.44 uA | | | | flow (printed) |

The gate rail's pull-down is class-AB and part of its loop. The earlier one, switched on by a
comparator of mirror currents, let go 200 to 270 ns late and made the rail oscillate at about
0.9 MHz in core_step at the ff corners. With VCP loaded as the whole circuit loads it, the array
holds 6.3 mA at ss_cold. The whole circuit's plateaus at ss had sat 22 to 25 mV under VREF because
the NAP, disarmed after the step with every unit on and no reversal to come, loaded VG and took a
third of the capacity. The controller now also arms the NAP at a full count asked up. The first
trip's mismatch spread grew from 83.8 to 90.9 mV with the new pull-down, and to 99.3 mV with the
NAP's precharge OTA, and stands open.

The NAP takes about 165 mV off the fast-mode undershoot at tt (142.3 mV against 307.1 mV with C_C's
VOUT plate on VSS). It still needs about 2.7 ns from its first trip to 1 mA (2.5 to 3.1 ns over the
corners) against a budget of 1 ns, and the drawn core does worse than its schematic. The sense
gates, replica and latches sit in a block of their own with local wiring, which cut the wiring on
the sense gates' outputs to 2.3 and 3.2 fF, but about 9 mV of undershoot a femtofarad remains there.

![core layout](doc/core_layout.png)

The drawn core (array, gate drivers, NAP with R_B and C_C) is 75,700 um2, drawn by `layout/core.py`
through Magic. The NAP's sense gates, replica and trip latches sit in a block of their own beside the
rows, with a channel of their own for their inner nets. The array is eight rows of 1.5 um fingers, each coarse unit split into mirrored halves
about the centre with dummies at the row ends, and its gate tracks join on a metal4 crossbar. C_C
comes from the kit's MIM generator and R_B is a run of res_high_po generator segments.

## Run time

Most benches start from charged rails, and the whole-circuit transients add up to about 520 us, none
longer than 40 us. The model bench at tt adds its block runs and one more fast step, the controller's
flow takes about 8 min on 2 threads, and the two model faults each rerun the model bench at tt.
`make check` runs both configurations side by side. The last whole `make check`, run by `.ci/run` in a
clean clone with an empty HOME on 8 cores, took 59 min of wall time and 414 min of CPU. Its four core_step runs on the flat extraction
of the core took 28 to 29.5 min each against their 30 min time-out (in the next run, 77 min in all, three
of them ran into it), and the gate_rail, nap_drive and array_iv benches
now take 8 to 15 min each, so CI is well over its 30 min aim. Merging the extraction's parallel
devices is the planned cure for core_step.

## Set-up and use

The tools are those of this machine: `signoff` (the project's sign-off command), ngspice 45, Icarus
Verilog, Magic, Yosys and OpenROAD with the stock OpenROAD-flow-scripts in `$FLOW_HOME`, and Python 3,
with KLayout's Python module for the layout plot. Two commands set up a
fresh clone, one runs the main job and one the tests:

```
make setup          # Python packages, pinned in requirements.txt
make                # the controller's d_cosim model from rtl/, and the drawn core (build/layout)
make signoff        # the main job: signoff run signoff/veldo.toml
make check          # unit tests, then signoff run on every configuration in signoff/, side by side
```

`signoff` is a tool the project needs and does not contain. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason. While designing, one bench at one corner is run with
`signoff sim signoff/veldo.toml BENCH --corner tt`.

Records and plots that take too long for CI have targets of their own:

```
make ctrl-bench     # the controller's self-checking bench and reset test, outside signoff (1 min)
make flow           # the controller through the stock OpenROAD flow, slack and supply current (8 min)
make model-records  # model records at tt: static error and undershoot sweeps, in build/records and doc/plots
make mismatch       # whole circuit at 1 mA with five mismatch samples (corners/mismatch.toml)
make step-seeds     # the fast step at two more controller seeds and step times, tt and ss_cold
make plots          # datasheet curves from the run folders of the last make check
```

`make sizing` sweeps the unit tables through ngspice and rewrites `sizing/` (the unit sizes, the
coarse-high weights and the array netlist); `python3 sizing/nap_cells.py` regenerates the NAP
netlist. `make layout` draws the core through Magic from the netlists, and
`$PYTHON_EXE layout/render.py` makes doc/core_layout.png from it. The crossed corners of
doc/design_notes.rst are run with `signoff sim corners/crossed.toml BENCH --corner NAME`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: pump, level_shifter, gate_rail, array, drivers, nap, comparator, window; core and veldo are the levels above |
| rtl/ | the controller (veldo_ctrl.sv), its clock gate (veldo_clock_gate.sv) and its d_cosim shell |
| benches/ | ngspice decks, one a bench, measure.py, which takes the whole-circuit figures from their waveforms, and the controller's SystemVerilog bench (benches/ctrl) |
| sizing/ | the sizing scripts and the tables they generate |
| layout/ | the script that draws the core through Magic, and the one that plots it |
| signoff/ | the locked specification rows (veldo.limits.toml, core.limits.toml), the configurations (veldo.toml of kind models, core.toml of kind analog for the drawn core) and the open items (pending) |
| model/ | the Python model of static error, ripple, undershoot and comparator noise, its command bench and records |
| flow/ | the controller's stock OpenROAD flow: configuration, constraints, the clock gate's mapping and the flow bench |
| corners/ | configurations run outside CI: the crossed corners, and the whole circuit under mismatch |
| doc/ | datasheet, design review, design notes, the plots script and its PNGs |
| tests/ | unit tests of the project's own measurements, the model and the controller's weights; planted faults in tests/faults |
