VELDO capless digital LDO
=========================

VELDO is a capless digital low-dropout regulator hard macro for the duty-cycled core rail of a
SKY130 microcontroller. It makes VOUT = VREF (0.6 to 0.75 V) from VIN (0.8 to 0.9 V) for loads of
0.2 to 5.2 mA, with 100 pF of on-chip load capacitance and no external capacitor. Twenty-eight
nfet_01v8_lvt source followers connect VIN to VOUT. A 4 MHz loop (1 MHz in slow mode) of three
comparators and a SystemVerilog controller sets how many of them are on, and a NAND-based
high-pass analog path (NAP) turns on coarse units within nanoseconds of a load step, between two
decisions of the loop.

::

    CLK, EN, SPEED -> level shifters -> controller (on VCP) -> drivers -> fine and coarse-low gates (on VG)
                                          ^ decisions, fire_n   | ch_off, arm
    VREF -> window ladder -> 3 comparators <- VOUT              v
                                          NAP: C_C from VOUT, sense gates -> 16 NAND2 -> coarse-high gates
    VIN -> charge pump -> VCP -> gate rail -> VG
    VIN -> source-follower array -> VOUT -> load

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Function
   * - vin
     - supply
     - Input supply, 0.8 to 0.9 V, and the drain of every array unit.
   * - vss
     - ground
     - Ground of every block and of the array's substrate.
   * - vout
     - output
     - Regulated output, VOUT = VREF. Carries the load and at least 100 pF of on-chip capacitance.
   * - vref
     - analog input
     - Reference, 0.6 to 0.75 V, from a source of up to 1 kOhm. It feeds the window ladder, the
       gate rail's replica and the NAP's replica.
   * - clk
     - digital input
     - Loop clock, 4 MHz, at VIN level.
   * - en
     - digital input
     - Enable, at VIN level. Low resets the controller and turns every unit off.
   * - speed
     - digital input
     - High selects fast mode (a decision every clock cycle), low slow mode (every fourth cycle).
       The controller resamples it on a loop-clock edge, and it starts or parks the pump's fast
       stage at once.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VIN
     - 0.80
     - 0.85
     - 0.90
     - V
   * - VREF (= VOUT)
     - 0.60
     - 0.70
     - 0.75
     - V
   * - VIN - VOUT
     - 0.10
     -
     -
     - V
   * - Load current
     - 0.2
     -
     - 5.2
     - mA
   * - Load capacitance, on chip
     -
     - 100
     -
     - pF
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - CLK frequency
     -
     - 4
     -
     - MHz

Operation
---------

With EN low the controller is held in reset, every array unit is off, the NAP is disarmed and the
pump is stopped. When EN rises, the doubler charge pump brings VCP to about 2 VIN, the gate rail
regulator derives VG = VREF plus the gate-source voltage of a replica unit from it, and the
controller leaves reset on the loop clock once vcp_good is high. The controller then counts units
on until VOUT reaches VREF.

In regulation the comparators fire on each rising clock edge and the controller takes their
decision on the falling edge. The fine comparator decides above or below VREF, and the two window
comparators (about 6 % either side of VREF) say when VOUT is far off. Each decision moves the
whole count of fine, coarse-low and coarse-high units by a step that doubles on a run of decisions
the same way and halves after a reversal, down to one fine unit, so VOUT dithers by one fine unit
about VREF at a steady load.

The NAP is armed at a reversal inside the window, where VOUT is about at VREF, or at a decision up
inside the window with every unit already on. C_C couples VOUT onto a sense node
that an R_B bias holds a little above the sense gates' trip points, so a fast dip of VOUT trips
them within nanoseconds. Each trip pulls a fire line low, and the NAND2s turn on every coarse-high
unit that is off on that line. The controller adopts the fired units into its register at the
next decision and re-arms the NAP inside the window. While the NAP is disarmed, an amplifier on
VCP holds the sense node at the bias, so it is ready when the NAP is armed again. Slow changes of
VOUT pass through R_B and do not fire the NAP, so the loop alone follows them.

In slow mode the loop decides once every four clock cycles, and the pump's second stage, which
holds VCP under the controller's fast-mode current, is parked. Both save current near sleep. The load steps that slow mode must hold are smaller (0.2 to 2.2 mA).

Electrical characteristics
--------------------------

Min and max are taken over the four corners of the specification (tt; ss at 0 C with VIN 0.8 V;
ff at 0 C and at 70 C with VIN 0.9 V), typ is tt (VIN 0.85 V, VREF 0.70 V, 27 C). Every figure comes
from the whole sign-off run (``make check``) of the design as committed, whose results the README
lists by corner. S marks the schematic with every analog block as transistors and the controller
cosimulated from its RTL, X the extracted layout of the core, M the Python model, and flow the
controller's stock OpenROAD flow. Limit is the specification's where it has one. Where a corner
gave no figure, its bench would have found VOUT outside 25 mV of VREF before the event and printed
nothing. A whole-circuit figure is taken only while VOUT is within 25 mV of VREF and VOUT and VG
swing no more than 15 mV peak-to-peak over any microsecond before the event. In this run every
whole-circuit bench printed at every corner.

.. list-table::
   :header-rows: 1
   :widths: 34 8 10 8 7 6 27

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
   * - Fast-mode undershoot, 0.2 to 5.2 mA in 3 ns, 100 pF
     - 141.2
     - 142.3
     - 166.1
     - 180
     - mV
     - S, step_fast
   * - The same step, NAP capacitor open
     -
     - 307.1
     -
     -
     - mV
     - S, step_open
   * - The same step, drawn core alone
     -
     -
     -
     - 180
     - mV
     - X, core_step: 210.8 (tt), 220.2 (ff_cold), 245.4 (ff_hot); no figure at ss_cold, where VOUT or VG was not settled before the step
   * - The same step, model
     -
     - 146.6
     -
     -
     - mV
     - M, model
   * - Slow-mode undershoot, 0.2 to 2.2 mA in 3 ns
     - 85.0
     - 90.3
     - 98.5
     - 150
     - mV
     - S, step_slow
   * - Overshoot, 5.2 to 0.2 mA in 3 ns, fast mode
     - 87.7
     - 112.0
     - 148.9
     - 250
     - mV
     - S, step_fast
   * - Static error, 0.2 to 5 mA, fast mode
     - 9.4
     - 10.8
     - 16.7
     - 25
     - mV
     - S, regulate
   * - Static error, 0.2 and 2.2 mA, slow mode
     - 3.3
     - 3.3
     - 16.1
     - 25
     - mV
     - S, step_slow
   * - Error at 1 mA, fast mode
     - 1.9
     - 2.8
     - 13.1
     - 25
     - mV
     - S, regulate
   * - Fine comparator offset, 3-sigma of 30 samples
     -
     - 9.1
     -
     - 25
     - mV
     - S, offset
   * - Comparator noise, rms at the input
     -
     - 0.18
     -
     -
     - mV
     - M, estimate from .noise
   * - Wake-up from EN, pump discharged, to within 20 mV
     - 4.4
     - 5.4
     - 5.9
     - 20
     - us
     - S, regulate
   * - Quiescent current, slow mode, no load
     -
     - 14.33
     -
     - 10
     - uA
     - S, iq
   * - Array capacity, every unit on
     - 6.27
     - 9.54
     - 18.66
     -
     - mA
     - S, array_iv, VCP under the fast-mode load
   * - NAP rest current, armed
     - 0.70
     - 0.95
     - 1.16
     -
     - uA
     - S, nap_drive
   * - Controller VCP current, slow / fast mode
     -
     - 4.39 / 12.44
     -
     -
     - uA
     - flow, tt 1.8 V Liberty
   * - Controller setup slack at 4 MHz, 1.60 and 1.95 V Liberty
     -
     - 53.4
     -
     -
     - ns
     - flow
   * - Core area (array, drivers, NAP, R_B, C_C)
     -
     - 75,700
     -
     -
     - um2
     - X, layout

The whole-circuit benches stand in the controller's supply current from the flow's power report.
The pump's fast-mode stage carries its fast-mode share, and the quiescent current misses because of
its slow-mode share.

Curves
------

The curves are drawn by ``doc/plots.py`` (``make plots``) from the run folders of the whole
sign-off run named under the table, on the schematic with the controller cosimulated, and by
``model/records.py`` (``make model-records``) from the model at tt.

.. figure:: plots/step_fast.png

   Fast mode: VOUT - VREF around the 0.2 to 5.2 mA step and the step back, at each corner
   (step_fast).

.. figure:: plots/step_slow.png

   Slow mode: the 0.2 to 2.2 mA step at each corner (step_slow).

.. figure:: plots/step_nap_open.png

   The same fast step at tt with the NAP (step_fast) and with C_C's VOUT plate on VSS (step_open).

.. figure:: plots/static_vs_load.png

   Static error against load: the model at tt, and |VOUT - VREF| over the last 2 us of each
   regulate plateau on the transistors at each corner. The dashed line is the specification's
   25 mV. This curve and the model's are from an earlier run; the other transistor curves are
   from the last.

.. figure:: plots/wake.png

   Wake-up from EN with the pump discharged, 1 mA, fast mode (regulate).

.. figure:: plots/quiescent.png

   Supply current from VIN and VREF in slow mode at no load, tt (iq), with the average over the
   last 10 us.

.. figure:: plots/model_step_tt.png

   The model's fast step beside the transistors' at tt.

.. figure:: plots/model_undershoot_vs_step.png

   Model: undershoot against the size of a load step from 0.2 mA, tt, 100 pF.

.. figure:: plots/model_undershoot_vs_cload.png

   Model: undershoot of the 5 mA step against the on-chip load capacitance, tt.

.. figure:: core_layout.png

   The drawn core (array, gate drivers, NAP with R_B and C_C), 75,700 um2.

Model
-----

The Python model in ``model/`` predicts the fast-mode undershoot, the recovery and settling after a
load step, the static error and limit-cycle ripple for loads of 0.2 to 5 mA, and the fine
comparator's noise. It takes every parameter from block simulations of the same corner that it
runs itself: the unit I-V, the rails' levels, output resistance and sag, the NAP's trip points and
drive, and the comparator's timing, offset and noise. It then solves VOUT's node equation,
C dV/dt = I_units - I_load, with the controller's own decision rule, so it covers the NAP's
reference as set at arming, the adoption of fired units and the climb back to VREF.

The model's noise figure is an estimate from a ``.noise`` run of the comparator's first stage,
weighted by its integration window, because ngspice has no periodic noise analysis. Slow mode,
overshoot, mismatch and the window comparators' offsets are not modelled.

At tt, from the model bench of the whole sign-off run, the model predicts 146.6 mV of fast-mode
undershoot against 142.3 mV on the transistors (4.3 mV apart), a static error of 1.6 mV, 1.4 mV of
limit-cycle ripple and 0.18 mV rms of comparator noise (estimate from ``.noise``). Its records at tt (static
error against load, VIN and VREF, undershoot against load step and load capacitance) are made by
``make model-records``.

Open items
----------

The sign-off is open. ``signoff/pending`` lists every row that is not met with its reason and
best figure. In short:

- The controller draws three times the supply current that the first pump and the quiescent budget
  were designed for (4.2 uA from VCP in slow mode and 11.8 uA in fast mode by the flow's power
  report). The quiescent current is 14.33 uA against 10.
- The NAP needs about 2.7 ns from its first trip to 1 mA against 1 ns (2.5 to 3.1 ns over the
  corners). With the first trip's 3-sigma spread added, the worst fast-mode undershoot comes to
  215.2 mV against 180. The first trip's mean plus 3-sigma is 99.3 mV against 85. The drawn core's
  undershoot is 210.8 to 245.4 mV against 180 at tt and the ff corners, because each femtofarad on
  the sense gates' outputs costs about 9 mV, and its runs on the flat extraction end near or past
  their 30-minute time-out. The layout fault waits for the drawn core to meet its row.
- The fast-mode undershoot fails on the extracted core. The whole circuit is still judged on the
  schematic core.
- The static error with the comparator's 3-sigma offset added is 25.8 mV against 25 in fast mode
  (ff_hot) and 25.2 mV in slow mode (ss_cold). It fails by more at ss, 70 C.
- While the NAP is disarmed its precharge amplifier draws 3.8 to 5.2 uA from VCP. Through the
  plan's 12.5 kOhm model of the pump, that leaves the gate rail no headroom at ss_cold; the rail's
  loop-gain copy does not yet carry that load.
- At no load, while SPEED toggles, VOUT strays 36.1 mV from VREF at ss_cold against a row of our
  own of 25 mV; at tt the controller's climb after the wake leaves VOUT 27 mV over VREF at the
  first toggle, so that bench prints no figure.
- Delay-ordered carry between the coarse registers is later work.
