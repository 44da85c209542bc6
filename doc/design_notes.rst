Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from the
schematic at the named corner unless the extracted core is named.

Whole circuit
-------------

Load drove a discharged rail negative
   The first whole-circuit runs loaded VOUT with an ideal 1 mA sink from time zero, which pulled the
   rail to -0.45 V while the pump was still starting. A real load gives up its current as its
   supply collapses, so the bench load now scales down linearly below 0.2 V.

Coarse loop stopped above the window
   During wake-up at 1 mA the gate rail was still rising while the coarse loop added units, so VOUT
   overshot the window. The coarse loop then stopped at its first reversal and left the fine
   register to walk back one LSB a decision, which would take tens of microseconds. The coarse step
   now drops from coarse-high units to coarse-low steps at the first reversal and stops at the
   second.

Settled checks that passed an oscillation
   core_step compared two 0.1 us averages of VOUT taken 1 us apart, so a 1 MHz swing passed: the
   schematic core at ff_hot printed 233.6 mV while VOUT swung 159 mV peak-to-peak. array_iv,
   nap_drive and the whole-circuit checks had the same blind spot. The block benches now bound VG,
   VOUT and the sense node at 5 mV peak-to-peak over the last microsecond before the event, and
   VCP, whose pump ripple is 10 to 57 mV, by the movement of its 250 ns average. The whole-circuit
   benches bound VOUT and VG at 15 mV over any microsecond before an event, after a 50 ns average
   that leaves a 1 MHz ring but takes out the 10 ns dip of a decision at ff_hot (8 mV).

Fast step taken during the settling from the climb
   At ss and 70 C the fine loop walked down from the climb's overshoot 1 to 2 mV a decision and was
   still 14 mV over VREF, swinging 15.4 mV in the last microsecond, when step_fast stepped at 6 us,
   so it printed no undershoot there. The steps now come at 8 and 16 us.

NAP drive stepped before VG settled
   Arming took the NAP's start-up copy off VG, which rose about 30 mV at tt and still drifted
   7.3 mV between 13 and 14 us, so nap_drive at tt printed nothing once its settled check was
   strict. Its step now comes at 16 us.

Simulation time
   The whole circuit costs about 25 ms of CPU a time point, mostly in the BSIM4 model evaluation of
   about 400 transistors, or 25 to 35 s of CPU a simulated microsecond. The whole-circuit schedules
   were cut to 25 to 75 us, with 2 ns output steps.

Unknown clock at the controller's input bridge
   The adc_bridge into the controller had a band from 0.6 to 0.7 V, and on slow edges the clock
   sat inside it. A traced ss_cold run double-clocked 3 of 115 decisions. The bridge now has one
   threshold at 0.65 V. Every whole-circuit figure from before this fix carries that fault.

Controller power slowed the wake-up
   With the fast-mode share of the controller's supply stand-in drawn from time zero, VOUT at
   ss_cold only began to rise 14 us after EN. The loop registers are held in reset with their
   clock gate shut until vcp_good rises, so that share is now switched in by SPEED and vcp_good.

Mode change moves VCP
   Going to slow mode takes about 2 uA off VCP. At ss_cold VOUT rose 30 mV and then undershot
   29 mV inside step_slow's static window (28.8 mV). The load step now comes 7 us after the mode
   change, and the figure is 6.5 mV.

Power-up outputs in a charged start
   The benches that start from charged rails solve their operating point with the controller's
   random power-up outputs, so VOUT jumps by up to 38 mV in the first 25 ns, before reset acts.
   The no-load benches leave 4 us before their first event.

Controller
----------

Icarus and array parameters
   Icarus 13 rejects unpacked and packed array parameters, so the coarse-high weights are a flat
   vector of bytes, indexed with ``+:``. A unit test checks them against ``sizing/weights.txt``.

Fine loop too slow to close an error inside the window
   The window is about 44 mV either side of VREF, and inside it only the fine loop moved, one LSB
   of about 4 uA a decision. VOUT ended the 1 mA plateau of regulate 36.2 mV from VREF at tt. A
   first fix geared up to coarse steps after 8 and 16 decisions the same way, but plateaus were
   still settling when judged (static error up to 31 mV). The controller now treats fine,
   coarse-low and coarse-high units as one count. The step doubles on a run of decisions the same
   way (outside the window at once, inside from the third decision) and halves at every decision
   after a reversal, down to one LSB. regulate at tt now ends its plateaus within 7 mV.

Coarse step that moved nothing
   In iq at tt a borrow left 7 fine units on and VOUT at 0.83 V. The high comparator was asserted
   at every decision, but a coarse step down with no coarse unit on changed nothing, and the
   coarse level only dropped at a reversal that never came. Stepping the whole count as one number
   fixes it, because a step that a coarse register cannot take carries into the next finer one.
   A behavioural loop model in Icarus, kept outside the project, emptied the count in 7 us.

Step kept growing after a reversal
   In that loop model the step kept its size after a reversal and hunted between 290 and 830 LSB
   after a slow-mode 2 mA step. It now halves at every decision after a reversal.

Step to an empty count fired the NAP
   In the same model a 256 LSB step at 0.2 mA emptied the count and the NAP fired. The decision
   that adopted the fired units also switched coarse-high units off whose fire lines were still
   latched, and the count cycled between 72 and 328 LSB. A step now never more than doubles or
   halves the count, and no coarse-high unit is switched at a decision that adopts fired units.

One LSB at no load in slow mode
   At no load one LSB held for a whole 1 us slow-mode cycle lifts VOUT by about 40 mV, and
   speed_toggle at tt gave 39.7 mV. The first two up decisions from an empty count now pulse the
   LSB for one 250 ns cycle only, and the figure is 19.1 mV.

Growth from the second decision hunted at light load
   Letting the step grow from the second decision the same way made the 0.2 mA plateau of
   regulate hunt by 19 mV at tt while the gate rail recovered. Growth starts at the third.

LSB pulse repeated after an undecided cycle
   The controller bench found that in slow mode, after a pulse decision from an empty count, a
   comparator cycle whose valid never came pulsed fine unit 0 a second time four cycles later. The
   pulse register ran on the gated loop clock and kept its value through the undecided cycle. It
   now takes every falling clock edge and loads the pulse only at a decision, so one flip-flop more
   runs on the free clock in slow mode.

Controller supply current from the flow
   The stock flow's power report, with the activity of each mode from a gate-level simulation of
   the routed netlist at tt 1.8 V, gave 7.6 uA from VCP in slow mode and 25 uA in fast mode,
   against the 1.3 and 3.4 uA that the whole-circuit benches had stood in from a Liberty estimate.
   About 9 pJ a decision went into the count logic, which was written in 32-bit integers with the
   coarse-high search as sixteen chained compare-and-subtract stages. Every decision rippled
   through the whole chain, even in the one-LSB dither at rest, and the fire lines sat at its head.
   With that stand-in VOUT sat about 90 mV low on the 5.2 mA plateau at tt and iq was 21.1 uA. The
   count now works at 11 bits (12 bits signed for intermediates). A unit switches on when the
   residual reaches ceil((w + 40)/2), a threshold that grows with the weight, so the search up
   takes free units in index order and decides each one at once. The search down keeps its chain,
   but each stage is one compare and one add of constants. The step and residual for each
   direction and next step size are ready before the comparators fire, the searches see a
   constant unless they can switch a unit, and the fire lines are masked while disarmed. The flow
   then gives 4.2 uA in slow mode and 11.8 uA in fast mode (3.5 pJ of logic a decision), with
   50.7 ns of setup slack at the 1.60 V library and 9.0 ns at 1.44 V, where it had missed by
   49 ns. Clock and registers are now about half of the slow-mode current, and the whole is
   still three times the budget.

Hunting with a slow plant in fast mode
   The controller bench's cases with a coarse-low step of 75 to 300 mV (DR-2) settle inside the
   window in slow mode but hunt over a factor of four in count in fast mode. A plant whose LSB
   moves VOUT that far has a time constant of 80 to 320 ns, longer than the 125 ns from a decision
   to the next sample, and a decision outside the window grows the step at once even while the
   count is bracketed. The bench's plant began to hunt at about 4 mV an LSB (34 ns), while the array
   at 0.2 mA has about 1.5 mV an LSB at tt and 2.8 mV at ff_cold (24 ns), so the margin is under
   1.5 times. These cases stay in the bench as listed misses. Halving the step after a reversal
   outside the window too shrank the hunting in a trial run but did not stop it.

Array and gate rail
-------------------

Units below threshold at W = 0.42 um
   With the source at VOUT and the bulk on VSS, a minimum-width nfet_01v8_lvt needs about 0.85 V of
   Vgs at tt, so 0.25 V of overdrive would put VG above VCP. Fingers of W = 1 um are stronger per
   micrometre (narrow-width effect), and the first cut built every weight from that finger. The
   price is a current-to-transconductance ratio of 46 to 62 mV in place of the 125 mV the plan
   assumed.

Multi-finger devices took the wide model bin
   ngspice picks the model bin by a device's total width, so a unit written as ``w=43 nf=43`` ran
   the W >= 7 um bin at a 1 um finger. Per finger it carried 2.3 times the current of a single
   finger at ss_cold and 1.6 times at tt, so the first cut's capacity and weights were wrong.
   ``w=4 nf=4`` stops ngspice ("Pclm not positive") and ``w=6 nf=6`` gives picoamperes. Units and
   ratioed mirrors are now m copies of one device. A W = 2 mirror of a W = 1 diode gave 0.46 of
   its ratio at ss_cold, a 20 mV offset that put VG in dropout.

Array short of current at ss_cold
   VG sits in dropout near VCP at ss_cold. W = 1.5 um fingers carry 1.3 times the current per
   micrometre of W = 1 there, so the finger is now 1.5 um with the weights and the 1355 LSB total
   unchanged. With every unit on at VREF - 10 mV the array gives 8.3 mA at ss_cold (array_iv).

Array short of current at ss_cold, second time
   Once the bias came from VCP, the rail regulated VG at ss_cold to about 1.49 V, under VCP, and
   the whole array gave 5.37 mA at VREF - 10 mV (array_iv), so VOUT sat 32 mV under VREF through
   the 5.2 mA plateau of step_fast. A larger fast-mode pump stage moved VG by less than 1 mV, which
   showed the replica and not VCP set it. The replica stack is now 40 fingers instead of 32, which
   puts a finger at about 50 times the replica current: 6.76 mA at ss_cold and 18.1 mA at ff_hot,
   with the gate rail's phase margin at ff_cold 55.5 degrees against 56.4.

Gate rail relaxation oscillation
   On the schematic core at ff_hot, core_step held VG between 1.15 and 1.35 V at 0.88 MHz, and
   VOUT between 0.52 and 0.69 V. The overshoot pull-down's gate swung rail to rail on about 100 nA,
   so it let go 210 to 270 ns after the replica error reversed while it pulled VG down at
   0.4 V/us, and came back on 400 ns late while the amplifier slewed the pass gate over 0.6 V.
   With that pull-down removed the same run settled within 3.5 us. The pull-down is now class-AB,
   fed 2 I_b - I_a through a diode with a source resistor, so it idles at 15 to 250 nA inside the
   loop and lets go within about 0.1 us. core_step now holds VOUT and VG within 0.3 mV
   peak-to-peak before its step at every corner.

Gate rail phase margin at an unsettled point
   The loop-gain copy's operating point came from a 5 us transient fallback. At ss_cold it sat
   14 mV in VG and 61 mV at the pass gate away from where the copy rests, so the 99 degrees
   printed there belonged to another point. The operating point must now land within 2 mV of the
   copy's settled transient with the NAP latches at rest. At rest the replica source sits 25 mV
   under VREF at ss_cold (15 dB of loop gain), so the bench's bound on that error is 40 mV.

Gate rail lift too small to start the oscillation
   With the earlier pull-down, a 30 or 65 mV lift of VG died away at ff_hot and a 93 mV lift
   started the relaxation (21.7 mV peak-to-peak 3 us later). gate_rail therefore lifts VG by
   100 mV, which the earlier rail fails at ff_hot (21.3 mV) and ff_cold (139.7 mV, sustained).

VG sags while the NAP is disarmed
   On the 5.2 mA plateau of step_fast at ss_cold VG sat at 1.471 V against 1.496 V at 0.2 mA,
   and VOUT 23 mV under VREF. Every unit was on and VOUT never rose above VREF, so the controller
   saw no reversal and left the NAP disarmed after the step. The disarmed NAP's start-up copy then
   drew about 2.4 uA more from VG, and the rail's output resistance (about 9 kOhm) turned that into
   22 mV less VG. array_iv with the NAP disarmed gives 3.9 mA at ss_cold, against 6.3 mA armed.
   The controller now also arms at a decision up inside the window with every unit on, so the
   plateau ends 3.7 mV under VREF at ss_cold and 7.8 mV at ss and 70 C.

Gate rail margin lost while the NAP is disarmed
   gate_rail took its loop gain only with the NAP armed. Disarmed, from EN until the first arming
   and after every fire until the controller re-arms it, the NAP's start-up copy drew 3.1 to
   4.0 uA from VG. The pass device then carried several times its armed current, and the rail's
   crossover moved up onto the pole of the pass gate with R_X: 33.2 degrees at ff_cold and 28.3 at
   ff_hot, and at tt and ss_cold the disarmed rail sat 42 and 53 mV under VREF at the replica
   source. The start-up copy is replaced by a precharge OTA on VCP (NAP below), so the NAP loads
   VG alike in both states, and gate_rail now takes the loop gain with the NAP armed and disarmed
   and gives the worse: 59.7, 78.1, 52.0 and 50.0 degrees at tt, ss_cold, ff_cold and ff_hot.

Array capacity under the fast-mode VCP load
   array_iv loaded VCP with 1.5 uA against about 16 uA in the whole circuit. With the controller's
   fast-mode stand-in and 2.5 uA for the window and level shifters, VCP fell from 1.581 to 1.551 V
   and the capacity from 6.63 to 6.13 mA at ss_cold (6.61 to 6.24 mA at ss and 70 C). Measured
   levers, armed, at ss_cold: the array's bulk on VOUT with the replica's on its bottom source
   6.74 mA, coarse-high units 1.5 times wider 8.97 mA, a fast pump stage of size 5 6.37 mA. None
   was taken, because the row holds under the real load and none reached 6 mA with the NAP
   disarmed, which was the case the whole circuit met. Wider units would need every weight,
   the NAND2 sizes and the layout regraded, and the body bias a deep n-well under the array.

Replica bias followed VREF
   The replica current was (VREF - Vgs)/R, which gave 2.7 uA units at ff with its 0.6 V VREF and
   low resistors. It is now (VCP - Vgs)/R through 7 MOhm of res_high_po, with no dead state.

Gate rail overshoot after start-up
   At tt VG rose about 50 mV high after the pump ramp, and only the 0.2 uA pull-down discharged the
   40 pF hold capacitor, which took 8 us. A pull-down that switches on only above about 15 mV of
   replica error now clamps it, and the rail starts in 6.3 us at tt.

Gate rail start-up set by the pump
   At ss_cold the pump delivers about 10 uA while VCP ramps, and C_G with C_B needs about 65 pC.
   Precharging VG from VIN with the pass device held off brought the start-up from 12.8 to 10.1 us.

Loop-gain copy on a fired latch
   In ngspice's HSPICE-compatible mode (``ngbehavior=hsa``, which the sign-off runs set) the
   operating point of gate_rail's loop-gain copy put an armed NAP latch half-way, drawing 12.7 uA
   from VG. The operating point is now found by transient fallbacks at several step sizes, and
   the first one is kept whose armed latches rest and whose copies, one armed and one disarmed,
   sit within 2 mV of their settled transients. A phase margin is printed only while a copy
   regulates. Scratch decks run without that setting gave other operating points, so decks are
   tried through ``signoff sim``.

A long replica did not track the unit
   A single W = 0.42, L = 4 replica moved 4.6 to 20.7 times against the unit over corners, mostly
   with temperature. A series stack of 32 unit fingers tracks within 1/39 to 1/49 of a finger's
   current.

Gate-charge bursts are larger than budgeted
   The array is 1355 um of gate, so coarse-high gates are 80 to 300 fF, not 50 fF, and a NAP burst
   draws 0.6 to 4 pC from VG. A rail whose amplifier output is VG itself can source only a few
   microamperes and took about 3 us to recover from a 0.6 pC burst.

Pump, comparator and window
---------------------------

Cross-coupled NMOS starved at ss_cold
   With W = 2 the pump's cross-coupled NMOS had its source at VIN and about 0.1 V of overdrive left
   after body effect, so VCP stuck at 1.34 V at ss_cold. They are W = 8 now.

VCP sag under the controller's fast-mode current
   Once the controller's stand-in came from the flow (4.24 uA from VCP in slow mode, 11.83 uA in fast
   mode at 1.8 V), the one 12 pF doubler gave VCP about 1.47 V at ss_cold with 5.2 mA of load. VG
   followed it into dropout, VOUT sat 30 to 46 mV off VREF in fast mode at ss_cold and tt, and most
   fast-mode rows printed no figure. A second stage of three times the size (36 pF flying
   capacitors, drivers and switches three times as wide) runs only while SPEED and EN are high. The
   pump bench at ss_cold with the whole fast-mode load settles at 1.540 V, against 1.472 V with a
   second stage equal to the first and 1.520 V with one twice its size, and the slow-mode quiescent
   current does not carry the second stage's bottom-plate losses.

Parked fast stage drew on VCP
   The fast stage first parked like the slow one, with both bottom plates at VSS. The plate that had
   been delivering then fell by VIN, its output switch recharged its 36 pF from VCP, and VCP dropped
   from 1.54 to 1.33 V at ss_cold at every change to slow mode. VG followed, the NAP fired, and the
   1 MHz loop took longer than the bench's plateau to take the fired units back (step_slow at ss_cold,
   67 mV over VREF before the step). The fast stage's phases are now NOR gates, so a parked stage rests
   with both bottom plates at VIN and one top plate is left on VCP with the charge it already holds.

vcp_good started tripped
   The detector's sense node floated up with VCP during start-up. A small capacitor now holds it low
   and the pull-down is released by feedback only after the trip.

No ss model for a long narrow device
   The ss model of nfet_01v8 at W = 0.42, L = 20 stops ngspice with "Pclm not positive". Four
   L = 10 devices in series stand in.

Kickback offset
   The input pair's channel charge kicked the 1 kOhm VREF side but not the stiff VOUT side, about
   -20 mV of systematic offset. Both comparator inputs now go through 9 kOhm and 2 pF inside the
   cell, so both sides see the same impedance.

Decisions that followed the time step
   A first stage that discharged in under 1 ns made decisions flip with the simulator's time step.
   A long first-stage tail lets it integrate for several nanoseconds, and a weak second-stage tail
   limits the crowbar current this causes.

NAP
---

Replica rested at the trip point
   A W = 0.42 replica pull-down suffers the narrow-width effect, so its intended five-times ratio to
   the sense gate gave far less than 60 mV and sense gate 0 rested at or below its trip. The replica
   and the sense gates are now built from one W = 1, L = 1 unit, with the skew set by the number of
   parallel pull-down units.

Sense node precharged to the wrong bias
   At about 30 nA the replica alone could not charge C_C in time at ss_cold, which left the sense
   node 140 mV below the bias when arm rose. A start-up copy of the replica, at the same follower
   current density and on only while arm is low, precharged it, until the precharge OTA below
   took its place.

Slow sense stages
   The first sense stage runs in weak inversion at 35 to 290 nA a unit, and the VOUT dip grows at
   only 50 mV/ns, so each subthreshold stage gains one e-fold of current about every nanosecond.
   The trip-to-1-mA time was 4.7 ns at tt against 1 ns.

Comparator offset set by the second stage
   Quadrupling the input pair shrank the offset samples by only 20 %. Shifting one device at a time
   showed why: a minimum nfet_01v8 has about 55 mV of threshold sigma in this kit, so the
   0.42/0.15 release devices added 4.3 mV input-referred, and the NOR latch that loaded the
   regeneration nodes added 2.7 mV with a state-dependent load. The release devices are 1/0.5 now,
   inverters buffer a NAND set-reset latch, and the input pair is an 8 um2 standard-Vt pair in weak
   inversion, which also halves the precharge current.

Slow decision at ff_cold
   A W = 2, L = 4 standard-Vt input pair took 29.5 ns to decide at ff_cold, where a 0.6 V VREF at
   0 C leaves it deep in weak inversion. The same area at W = 4, L = 2 decides in 15 ns. The
   slowest decision is at ff_cold, not ss_cold, which matters for the flow's input delays.

Gate rail, second cut
   The first cut's amplifier drove VG itself and could source only a few microamperes. The
   amplifier now drives a pfet_01v8 pass device from VCP, C_G is 40 pF, and a 4 pC burst dips VG by
   about 90 mV. Recovery still takes 2 to 3 us, because the pass device rests in weak inversion and
   the amplifier moves its gate slowly. The bias now comes from VREF through res_high_po, so the
   rail has no dead operating point and needs no start-up kick, whose leak had loaded VCP to
   1.37 V at ss_cold.

No pfet_01v8_lvt at L = 0.15
   The kit has no pfet_01v8_lvt model at L = 0.15 ("could not find a valid modelname"). Those
   devices use pfet_01v8 or L = 0.35.

NAP, third cut
   Long triode pull-downs (L = 1) in the sense gates coupled the sense dip into the gate output
   through their gate-drain charge and pushed it the wrong way, so 0.42/0.42 units replaced them.
   The sense supply is now fed a set current through a 1.2 MOhm res_high_po from VCP rather than a
   follower, which holds the rest current to 0.5 to 1 uA at tt and ss_cold (but not at ff: 1.65 uA
   at ff_cold and 14.8 uA at ff_hot in the whole sign-off run, still open), and each sense gate drives
   its latch directly. The trip to 1 mA fell from 6 ns to 2.3 ns at tt, still above the 1 ns
   budget, and the first trip moved up to 87 mV of dip.

NAP rest current from off lvt PMOS
   At ff_hot an lvt PMOS at Vgs = 0 leaks about 0.17 uA/um, and the NAND2 pull-ups and latch
   inverters drew 14.3 uA from VG. The fire lines now rest at VCP, which holds the lvt NAND2
   pull-ups off by VCP - VG, and every other PMOS that rests at Vgs = 0 is standard-Vt. The rest
   current is 0.6 to 1.1 uA over the corners (nap_drive).

Start-up copy off the bias
   On a supply node of its own, the start-up copy precharged the sense node 8.5 mV off the armed
   bias, and the gap decayed only with R_B x C_C. The copy then shared the replica's supply with a
   resistor scaled to its pull-ups, so every unit carried the same current before and after arm.
   The bias starts in 5.5 us at ff_cold and 3.3 us at ff_hot.

Latch set device starved at ff_hot
   With 0.42/0.42 pull-ups the sense supply sat at 0.59 V at ff_hot, the set device saw at most
   0.58 V, and the first fire came 10 ns after the trip. Pull-ups of L = 1 raise the supply and cut
   the threshold sigma by 1.55.

Keeper channel on the latch node
   An L = 8 to 16 keeper put up to 29 fF of triode channel on the latch node, and its gate loaded
   the fire path. It is now 0.42/2 with its gate tied off.

Two sense gates instead of four
   About 1 uA shared among the replica and four sense gates left each gate 0.13 to 0.16 uA. Two
   gates at ratios 1:2 and 1:5 cut the NAP-only undershoot at tt from 185 to 170 mV, and each
   latch drives two interleaved fire lines. A 30-sample mismatch run of nap_trip at tt gave a
   first-trip 3-sigma of 26.5 mV with no sample out of order.

Sense supply from VCP
   Fed from VCP through res_high_po, the sense supply spanned 0.4 to 1.15 uA over the corners, and
   step_fast at tt rose from 158.8 to 184.8 mV. The supply stays on VG. Fed from VG it follows
   VREF, which at ff_hot with VIN at 0.8 V and VREF at 0.7 V gives 1.65 uA of rest current.

Truncation tolerance in nap_drive
   With a 2 ns maximum step the default truncation tolerance understated the trip-to-1 mA time and
   the NAP-only undershoot (2.04 ns and 141 mV at tt against 2.78 ns and 166.6 mV with 10 ps
   steps). nap_drive now sets trtol = 1, which gives 2.79 ns and 165.1 mV.

NAND2s sized for the old array
   The NAND2 pull-ups and the fire-line buffers were sized from the first cut's unit widths, which
   the W = 1.5 um finger made 1.5 times larger. The generator now reads the widths from the array
   netlist.

NAP armed on the climb out of reset
   The model showed that the NAP armed at the first decision inside the window, while VOUT was
   still climbing about 40 mV under VREF. C_C holds the level at arming for R_B C_C, about 58 us,
   so the trip points of the next step lay about 40 mV deeper, and the model put the fast-mode
   undershoot at 185 mV at tt. The controller now arms at a reversal inside the window, where
   VOUT is about at VREF. step_fast at tt went from 175 to 147 mV (schematic, with the earlier
   controller stand-in), and the model now predicts 158 mV against 152 mV on the transistors.

NAP rest current at ff_hot
   nap_drive gave 1.208 uA at ff_hot against 1.2. The sense supply resistor carried 1.15 uA of
   it, and the lvt fire-line pull-downs, which rest with VCP across them, leaked about 40 nA. The
   lvt NAND2 pull-ups leak only about 1 nA there. The pull-downs are standard-Vt now and the
   supply resistor is 580 um, which gives 1.12 uA at ff_hot and 0.66 to 0.93 uA at the other
   corners. At the crossed corner with VIN at 0.8 V and VREF at 0.7 V it is still 1.42 uA
   (1.56 uA before).

Sense gate output too slow to reach the set threshold
   The trip to 1 mA still takes 2.3 to 2.9 ns against 1 ns. The latch's 0.42/0.15 lvt set device
   needs about 0.6 V at tt (0.7 V at ss_cold) to sink a microampere, and the sense gate raises
   its output only about 0.4 V/ns from the few hundred nanoamperes that the supply gives it, so
   about 1.9 ns of the 2.8 ns went there. The latch, inverter, fire line and NAND2 take the rest.
   We measured the levers on a block deck of our own at tt (trip-to-1 mA with the bench's time
   step control):

   ========================================================  ========  ==============
   change                                                    delay     note
   ========================================================  ========  ==============
   none                                                      2.75 ns   0.95 uA
   sense supply 1.6 times                                    2.32 ns   1.49 uA
   sense supply 2.3 times                                    2.01 ns   2.17 uA
   set device W = 1                                          3.24 ns   output loaded
   keeper 0.42/8                                             2.84 ns   trip 1 mV
                                                                       shallower
   lvt leakage keeper                                        2.76 ns   trip 3 mV
                                                                       shallower
   latch on VCP, lvt inverter pull-up                        2.86 ns   2.80 ns with the
                                                                       same buffers
   pull-up unit 0.42/0.5, supply back to 1.0 uA              2.43 ns   trip 3-sigma
                                                                       88.2 mV
   pull-up unit 0.84/0.5 (same area), 1.0 uA                 2.36 ns   trip 58.5 mV,
                                                                       3-sigma 86.8 mV
   ========================================================  ========  ==============

   Bias current buys time only logarithmically, so the 1 ns budget is out of reach within the
   1.2 uA share. A short, wide pull-up lowers the gate's output resistance, so its output starts
   rising earlier on a fast dip. With the 0.84/0.5 unit, the lvt leakage keeper, a 2 um inverter
   pull-up and the 580 um supply, nap_drive gives the figures below, and the first trip is
   51.5 mV at tt with a mismatch mean plus 3-sigma of 78.9 mV.

   ==========  ===============  ===============  =========================
   corner      trip to 1 mA     rest current     NAP-only undershoot
   ==========  ===============  ===============  =========================
   tt          2.46 ns (2.68)   0.91 uA (0.94)   164.0 mV (172.2)
   ss_cold     2.85 ns (3.27)   0.66 uA (0.62)   168.2 mV (179.3)
   ff_cold     2.31 ns (2.53)   0.93 uA (0.95)   156.7 mV
   ff_hot      2.64 ns (2.47)   1.12 uA (1.21)   183.0 mV (178.3)
   ==========  ===============  ===============  =========================

   The figures in parentheses are the earlier cut's. ff_hot lost speed, because the rest-current
   fix takes current away there and the standard-Vt fire-line pull-downs are slower. step_fast
   gave 153.4 mV at tt (152.4 before) and 167.4 mV at ff_hot (156.7 before). core_step on the
   schematic core gave 162.6 mV at tt against 175.8 mV.

Start-up copy of 12 replicas
   With 12 replicas in the start-up copy the bias started in 6.5 us at ss_cold instead of 8.7 us,
   but the sense node settled about 8 mV higher after arming, and the NAP-only undershoot at
   ff_hot rose by 2 mV in nap_drive (4 mV on our block deck). The copy stayed at 8 replicas.

Precharge without a load on VG
   Moving the start-up copy's supply from VG to VCP kept the gate rail's margin but not the bias.
   The copy's current then followed VCP - vsen instead of VG - vsen, which differ by 1.1 to 2.5
   times over the corners, and it precharged the sense node 16 mV under to 45 mV over the armed
   bias (NAP decks with VG and VCP from sources). Keeping the precharge switch closed for about
   1 us after arming took off only half of that, and with no copy at all the bias started in 2.5
   to 3.4 us but the sense node needed 3.5 to 5.5 us to come back from 100 mV, against 0.4 to
   0.7 us with the copy. A class-AB pair of followers had no headroom left for its PMOS level
   shift at ss_cold. The precharge is now a symmetric OTA on VCP in unity gain, with a PMOS pair
   and 1:10 mirrors. It leaves the sense node within 1.3 mV of the armed bias and brings it back
   from 100 mV in 0.5 to 0.7 us. Its mirrors are L = 4, because at L = 1 it had about 4 mV of
   offset at ff_hot. Its outputs are switched at the sense node, because cutting their supplies
   let the pull-down run on after the pull-up and left the node 4 mV low at ss_cold.

Precharge current on VCP
   Not yet mended. The precharge OTA takes 3.8 to 5.2 uA from VCP while the NAP is disarmed.
   With the disarmed NAP on the loop-gain copy's own VCP, through the 12.5 kOhm pump model, the
   disarmed rail went into dropout at ss_cold: VCP 1.489 V, the replica source 42 mV under VREF,
   -5.8 dB of loop gain (copies-only deck); the rail has only about 36 mV of headroom there with
   the NAP armed. In a scratch run of gate_rail's full station at ss_cold, with the real pump and
   the whole fast-mode VCP load, VG was at its level before the first arming at 6 us, with VCP at
   1.511 V against 1.534 V armed. Attempts: half the tail (2.1 to 2.8 uA) left 20 mV of
   headroom, too little. Half the tail and 1:5 mirrors (1.4 to 1.9 uA) regulated there with
   5.5 dB, but the sense node came back from 100 mV in 2.5 to 3.3 us: in signoff sim the
   fast-mode undershoot at tt rose from 142.3 to 173.9 mV, the wake-up at ss_cold from 4.4 to
   8.1 us, and gate_rail's stations fired their NAPs at arming at ss_cold. The output pull-up on VIN, through an lvt mirror at W = 4 (a standard-Vt
   one, |Vt| about 1.0 V at L = 4, carried 4 nA), left 0.8 to 1.1 uA on VCP, kept the disarmed
   rail at 84.7 degrees at ss_cold and the undershoot at tt at 137.4 mV, but with 0.24 V of
   headroom at VIN = 0.8 V its mirrors lost about 10 %, and 1 us after arming the sense node sat
   8.0 mV under the armed bias at ss_cold (NAP deck): nap_bias then took 24.9 us to come within
   5 mV, against 10. Longer or wider pull-ups left 5.2 to 7.8 mV, and a wider input device that
   trims the offset left 4.8 mV under the bias at ss_cold and 4.4 mV over it at ff_hot. The OTA
   stays on VCP.

Sense gate outputs under wiring
   The sense gate output cannot drive wiring. With 100 fF added on each output, core_step on the
   schematic core gave 359 mV, and with 61 and 122 fF it gave 351 mV (361 and 359 mV before the
   change above). The set device needs the output to swing about 0.6 V, so every femtofarad
   there costs time at a few hundred nanoamperes. Only a placement that keeps those two nets
   short will help.

Layout
------

Generators draw at the origin
   The kit's Magic device generators draw about the origin whatever the box, so every generated
   resistor and capacitor is a subcell of its own, placed by its bounding box.

Cells of an earlier run
   Magic's load reads an existing file of the same name, so a second run drew each generated
   resistor over the one of the first run, and the resistors grew into the device rows. The script
   now removes every cell of an earlier run first.

Resistor length is compared
   Resistor lengths take part in the layout-versus-schematic match. The first draft shortened the
   segments of R_B to make up for their contact heads and was refused (5064 um against 5380 um).
   The segments now add up to the schematic's length, so each extra pair of heads adds about
   3 kOhm (about 5 % on R_B, 90 segments).

Fine units shorted by one gate track
   The first draft put the eight fine units in one column, one a row, under one gate track, which
   shorted their gates. They now sit on a diagonal, each with a track of its own.

Dummies that were not dropped
   Dummy fingers with their source and drain on VOUT and their gate on VSS counted as devices in
   the match. Every terminal of a dummy is now on VSS.

One transistor a finger in the extraction
   The extraction keeps each finger as a device, about 1800 transistors against about 270 in the
   schematic. core_step on the extracted core takes about 6 minutes of CPU at tt from charged rails,
   against 30 s on the schematic.

Long local wiring on the sense gates' outputs
   The first draft places every transistor in rows over a channel of one track a net, so a net
   that joins two neighbours still runs down to the channel and back. The sense gates' outputs,
   which the first stage drives with about 0.25 uA, carry 61 and 122 fF of wiring in the extraction
   against a few fF of gate in the schematic, and the fire path slows so much that core_step at tt
   gave 509 mV on the extracted core (361 mV once the NAP's rows were merged) against 175 mV on
   the schematic. The sense gates and their latches now have a placement of their own, below.

Sense block
   The sense gates, the replica, the trip latches and the fire line buffers now sit in a block of
   their own to the right of the rows. The script finds them by their names in the NAP's netlist
   and reads their sizes from it. All nfets of the block share one row, with the odd latches on the
   left (mirrored), the sense gates in the middle and the even latches on the right, so that each
   latch's input device is placed next to its sense gate. Each sense gate's parallel pull-downs are
   drawn as one folded device that shares its drains. The replica's devices sit between and around
   the sense gates (its pull-down in the middle gap, its two pull-ups at the ends) rather than finger
   by finger. A first cut that interleaved them finger by finger, with one track a net, left 9 and
   11 fF on the sense outputs.

   The nets that stay inside the block run in a channel of their own between the nfet row and the
   pfet rows, and nets that do not overlap share a track there. Each group has its own pfet rows,
   drawn upside down so that drains and gates face the channel, with the row of fewest devices
   nearest to it. The latch node falls while the sense output and the inverter output rise, so its
   track is kept one spare track away from theirs. The pfets' other nets go up to a band of tracks
   over the block, which joins the main channel with one column a net at the block's left edge.
   Wider spacing between the columns of the weak nets, and a larger gap between gate strip and drain
   bar, were tried and raised the weak nodes' capacitance in sum, so neither was kept.

Weak nodes in the extraction
   The wiring capacitance below is the sum of every capacitor on the net in the extracted netlist of
   a core_step run, to ground and to other nets.

   .. list-table::
      :header-rows: 1

      * - Nets
        - Node
        - Rows over a channel (fF)
        - Sense block (fF)
      * - o0, o1
        - sense gate outputs
        - 61.1, 121.6
        - 2.3, 3.2
      * - x0, x1
        - latch nodes
        - 48.0, 85.1
        - 5.1, 5.6
      * - xs0, xs1
        - latch source nodes
        - 12.2, 22.8
        - 2.2, 2.1
      * - f0, f1
        - latch inverter outputs
        - 90.0, 98.2
        - 6.8, 7.8

   core_step on the extracted core (mV, at most 180), with the rows over a channel as in the last
   whole sign-off run:

   .. list-table::
      :header-rows: 1

      * - Layout
        - tt
        - ss_cold
        - ff_cold
        - ff_hot
      * - rows over a channel
        - 361.2
        - 363.3
        - 321.9
        - 363.7
      * - sense block
        - 241.3
        - 242.9
        - 231.4
        - 253.4

Where the rest of the undershoot goes
   The fire path still sets the figure, and the sense outputs set the fire path. We reran core_step
   at tt by hand on copies of the extracted netlist with some wiring capacitors taken out. Taking
   out the 5.4 fF left on the two sense outputs gives 192 mV instead of 241 mV, and taking out the
   30 fF on all of the block's inner nets gives 178 mV, against 175 mV on the schematic. On the first cut
   of the block, taking out the wiring of the array's gate nets (1.9 pF) or of the fire lines
   (0.55 pF) moved the figure by 2 to 3 mV. A sense output costs about 9 mV a fF at tt, and
   core_step comes under 180 mV only with the inner nets' wiring almost gone. The first stage has
   to drive its output faster, or the output has to carry less.

Benches
-------

Undershoot read on a 2 ns grid
   The step benches wrote VOUT interpolated onto a 2 ns grid, and the lowest sample missed the
   bottom of the dip by up to 6 mV at tt and 18 mV at ss_cold (169.1 mV printed, 175.1 mV on the
   simulator's own points). A 0.25 ns output grid with the same time step limit gave a garbled
   whole-circuit run at tt, so the step benches now write every time point of the simulator.

NAP wired by its old ports
   The NAP's port list changed when C_C moved to the top level, but kept its length, so two block
   benches (array_iv and gate_rail) still instantiated it in the old order without any error. The
   NAP then drew its supply from VG and VOUT, which made the unit current come out negative at
   ff_hot. Both benches now use the current order, and array_iv gives the NAP's gate outputs an
   array of their own so that a fired unit is never counted as unit current.

Speed toggle started over VREF
   speed_toggle rose from 10.0 to 31.2 mV at tt when the precharge OTA came in, though the NAP
   never fired. The operating point is solved before the cosimulated controller first drives its
   outputs, so for two time steps every coarse-high gate sat at VG and VOUT started about 40 mV
   over VREF. At no load only leakage brings it down, about 4.5 mV/us, so VOUT first reached VREF
   about 8.3 us after the start, just after SPEED rose again, and then rose to 31 mV over it.
   With the old NAP, whose disarmed copy held VG 21 mV lower, the start was 27.7 mV and the run
   down shorter. The bench now holds VOUT at VREF through a switch until EN rises. With that
   alone, the controller's climb after the wake lifted VOUT 31 mV over VREF at 2 us at tt, still
   27.4 mV over at the first toggle at 4 us, so the bench prints nothing; at ss_cold it gives
   36.1 mV after SPEED rises at 8 us, where VG rises about 10 mV with the pump's fast stage and
   the controller steps up at the same time. Not yet mended: at no load the figure follows the
   controller's state at each toggle, because VOUT falls only by leakage. With the toggles moved
   to 12 us the bench gave 11.5 and 18.8 mV, and with the toggles at 4 us two NAP variants tried
   while mending the precharge gave 10.6 and 10.9 mV at tt and 18.8 and 21.0 mV at ss_cold; the
   toggles stay at 4 us, where the bench found the miss.

Wake-up longer than the first plateau
   At ss_cold VOUT reaches VREF about 14 us after EN, while regulate judged the 1 mA plateau from 11
   to 15 us and printed a 699 mV error. The first plateau now lasts 20 us.

Crossed corners
---------------

Each block's shortest bench was run once outside CI at crossings of the specification's ranges that
the locked corners leave out, through ``corners/crossed.toml`` (corners of its own) or ``--at`` on a
locked corner. The pump, comparator and window rows were run on those blocks as they stood before
this round's pump change. array_iv, gate_rail, nap_drive and nap_bias were run on the merged array,
gate rail and NAP, before the last pump change (12 pF flying capacitors). Every figure is from the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Crossing
     - Result
   * - ss, 70 C (``ss_hot``, and ``ss_cold --at temp=70``)
     - Pump starts in 2.8 us with 102 mV of margin. Comparator decides in 9.7 ns. Array capacity
       7.0 mA, gate rail start-up 7.0 us, NAP rest current 0.94 uA, NAP bias start-up 7.8 us.
   * - ff, 70 C, VIN 0.8 V, VREF 0.70 V (``ff_hot_low``)
     - **NAP rest current 1.56 uA against 1.2**, because the sense supply hangs from VG, which
       follows VREF. Array capacity 6.07 mA, gate rail start-up 5.6 us but no phase margin printed,
       NAP bias 4.0 us. Pump, comparator and window work.
   * - ss with low resistors and capacitors (``ss_rc_low``)
     - Array capacity 1.78 mA against 6 on the first run, because VCP settled at 1.465 V and VG
       (1.44 V) was in dropout. With the fast-mode pump stage and the 40-finger replica it is
       8.66 mA (VG 1.513 V). Gate rail start-up 9.7 us with no phase margin printed, NAP bias
       8.2 us (first run). Pump starts in 3.5 us with 92 mV of margin on its own bench (first run).
   * - ff with high resistors and capacitors (``ff_rc_high``)
     - Array capacity 12.3 mA, gate rail 5.1 us, NAP bias 5.0 us. The comparator's decision is the
       slowest of all runs, 14.9 ns.
   * - tt, VREF 0.75 V (``tt_high_ref``, and ``tt --at vref=0.75``)
     - Array capacity 9.1 mA, gate rail 7.4 us, NAP 174 mV alone with 1.12 uA at rest, NAP bias
       4.8 us. Pump, comparator and window work.

The NAP's rest current at ``ff_hot_low`` stands in ``signoff/pending``. The trip-to-1 mA time of
the NAP misses its row at every crossing, as at every locked corner.


Undershoot at other seeds and step times
----------------------------------------

The fast-mode step was run at two more controller seeds and step times through ``make step-seeds``
(``corners/seeds.toml``, copies of the step_fast bench, schematic), with the fast-mode pump stage
and the 40-finger gate-rail replica, before the NAP's last sizing change. The first row is the
step_fast bench itself on the same design.

.. list-table::
   :header-rows: 1

   * - Seed, step time
     - tt (mV)
     - ss_cold (mV)
   * - 21, 6.0 us
     - 154.1
     - 159.8
   * - 57, 7.3 us
     - 152.5
     - 149.8
   * - 83, 8.1 us
     - 150.8
     - 152.0

The spread is about 10 mV at ss_cold and 3 mV at tt, set by the register state at the step.

Mismatch of the whole circuit
-----------------------------

The whole circuit was run at tt with five fixed-seed mismatch samples of every device, window
comparators and ladders included, through ``make mismatch`` (``corners/mismatch.toml``, the regulate
bench, schematic). The run was made with the fast-mode pump stage and the 40-finger gate-rail replica,
before the NAP's last sizing change. The error at the end of the 1 mA plateau and the static error
over the fast-mode plateaus (1, 5, 2.5 and 0.2 mA) were:

.. list-table::
   :header-rows: 1

   * - Run
     - Error at 1 mA (mV)
     - Static error (mV)
     - Wake-up (us)
   * - nominal
     - 8.0
     - 12.2
     - 5.1
   * - sample 1
     - 6.4
     - 12.6
     - 5.9
   * - sample 2
     - 7.3
     - 7.6
     - 7.9
   * - sample 3
     - 3.9
     - 7.0
     - 5.8
   * - sample 4
     - 2.5
     - 14.9
     - 6.4
   * - sample 5
     - 1.1
     - 9.0
     - 8.1

Over the five samples the 1 mA error has a sigma of 2.6 mV and the static error one of 3.4 mV, so
the loop holds the specification's 25 mV with the comparators' offset included in these samples.
Every sample woke within 8.2 us. The first run of this record, on the design with one 12 pF pump
stage, gave sigmas of 2.1 and 3.5 mV.
