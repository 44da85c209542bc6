Design review
=============

The plan was read against the specification by reviewers with no part in it, who worked each case by
hand from the kit's model files. Nothing was simulated for the review. The table keeps each fault they
showed, what the design does about it and the run that covers it. "Not yet run" means the run is
planned but has not been made.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Gates driven to VCP put the units in deep triode, so the unit current moves 5 to 8 times between
       ff and ss_cold and no LSB gives both resolution and capacity.
     - fatal
     - Gate rail VG = VREF + Vgs of a replica unit, VCP in dropout. Coarse-high weights graded by the
       gap rule.
     - array_iv at every corner (R_c, capacity, carry cost); regulate at every corner
   * - DR-2
     - A coarse step at ff and 0.2 mA is larger than the window, so a loop that moves the fine register
       only inside the window hunts between the window edges.
     - fatal
     - The fine register moves on every decision and carries into coarse-low. A saturated fine
       register takes a coarse step. Coarse steps stop at the first reversal.
     - regulate at every corner. Controller bench (``ctrl``): a plant model at tt, ff_cold and
       ss_cold regulates from reset at 0.2 mA in both modes. With a coarse-low step of 200 and 300 mV
       (eight times the half-window) it settles inside the window in slow mode, and in fast mode the
       cases of 75 to 300 mV hunt and stand in the bench as listed misses.
   * - DR-3
     - Sixteen NAND2s parked 60 mV above trip draw 22 to 30 uA at VIN.
     - fatal
     - A few staggered sense gates drive rail-level buffers, and the sixteen NAND2s sit at rails.
     - nap_drive (rest current); iq
   * - DR-4
     - A gate fed 25 uA conducts 2.7 ns after the trip, far too late for a 5 mA step.
     - fatal
     - Budget from the trip: 1 mA within 1 ns at tt and 1.5 ns at ss_cold.
     - nap_drive (trip to 1 mA); step_fast at every corner
   * - DR-5
     - A linear shunt that sinks 5 mA at +150 mV rests at 80 to 140 uA.
     - fatal
     - No shunt. The gate rail bounds the overshoot.
     - step_fast (overshoot) at ff_cold and ff_hot; iq
   * - DR-6
     - EN low with VCP at 0 V resets nothing, and an armed NAP with its sense node at 0 V fires every
       unit for 40 to 60 us.
     - fatal
     - Reset while EN or vcp_good is low, asserted at once and released on the loop clock. The
       precharge switch is closed and every gate off while their controls are at 0 V. The cosimulated
       registers start at seeded random values.
     - enable_toggle at ss_cold and ff_hot; every whole-circuit bench starts from random register values.
       Controller reset test (``ctrl``, reset_unknown) with every register and latch unknown at the
       start: EN held low, EN high from time zero with vcp_good late, vcp_good dropping mid-run. The
       controller bench checks that a reset clears every output and register at once.
   * - DR-7
     - With 5 pF flying capacitors the pump droops below the start-up target at ss_cold.
     - serious
     - C_F = 10 pF each, C_B = 20 pF, VCP load at most 3 uA.
     - pump with its real load and a 0.6 pC burst at every corner
   * - DR-8
     - The NAND trip follows VCP at once while the sense node follows through 50 us, so a burst,
       pump ripple or a SPEED change can fire every armed unit.
     - serious
     - The sense gates and their replica share one supply, fed a set current from VCP, so a rail step
       moves trip point and bias together and only logarithmically. SPEED is resampled on a
       loop-clock edge.
     - speed_toggle at tt and ss_cold (no NAP fire at either)
   * - DR-9
     - At one coarse-low step per decision the climb after a step takes 38 us in fast mode.
     - serious
     - NAP-fired units are adopted into the coarse-high register at the next decision.
     - step_fast and step_slow at ss_cold (settle_us)
   * - DR-10
     - Registers clocked by valid race their own data.
     - serious
     - Comparator outputs are latched, and registers run on the loop clock with valid as an enable,
       sampled half a period after the comparators fire.
     - every whole-circuit bench. The flow (``flow``) gives the comparator outputs 15.25 ns of input
       delay after the comparator clock (the slowest decision, 15.0 ns at ff_cold, plus the output
       latch) and checks the valid flags' return to zero for hold at the clock gates. The controller
       bench takes decisions 15 ns after the comparator clock, and 1.7 to 121.7 ns with 2 % undecided
       in its random cases, and compares every output with a reference model.
   * - DR-11
     - The strongest units are at ff and 0 C, which an ff corner at 70 C misses.
     - serious
     - Corner ff_cold added.
     - every row at ff_cold
   * - DR-12
     - The static-error budget summed to exactly 25 mV.
     - minor
     - Comparator input devices of at least 5 um2.
     - offset (30 samples)
   * - DR-13
     - The bench list implied 29 whole-circuit runs.
     - minor
     - Static error folded into regulate.
     - CI wall time in the README

Second review
-------------

A second reading of the plan against the specification found five more cases. Each was checked
against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Fire signals that are not latched let fired units turn off as soon as VOUT recovers and fire
       again, about every 10 ns, which drains VCP below the vcp_good level and resets the controller
       under load.
     - fatal
     - Each fire line is latched low at its trip and released only when arm falls. The controller
       adopts the fired units at its next decision and drops arm one decision later, so the hand-over
       has no glitch.
     - step_fast and step_slow at every corner; nap_drive
   * - R2-2
     - A 50 us filter that also carries the sense gates' supply current drops volts, and starts far
       too slowly for a step soon after wake-up.
     - serious
     - No filter carries supply current. The sense stages and their replica are fed a set current
       from VCP through a 1.2 MOhm res_high_po, which starts at once, and a start-up copy of the
       replica precharges the sense node while arm is low.
     - nap_bias (start-up); step_fast
   * - R2-3
     - A fine register reloaded to mid-scale on every carry makes an endless 11 LSB cycle around the
       first coarse-high carry, 29 mV with offset against 25 mV.
     - serious
     - Carries and borrows load the lower registers with the nearest count in the requested
       direction, which leaves a 3 LSB cycle at the gap. regulate has a plateau at 0.25 mA, next to
       the first coarse-high carry.
     - regulate at every corner. Controller bench: every carry and borrow is compared with the
       reference model, and at 0.27 mA the count cycles between 40 and 43 LSB at the first
       coarse-high carry.
   * - R2-4
     - No mismatch run covers the NAP trip points, which set the undershoot and the order in which
       units fire.
     - serious
     - nap_trip runs 30 fixed-seed mismatch samples at tt. A goal of our own adds the first trip's
       3-sigma spread to the worst undershoot and holds the sum within 180 mV.
     - nap_trip (30 samples: 3-sigma 26.5 mV, no sample out of order); the goal
       undershoot_fast_with_trip_spread
   * - R2-5
     - A single configuration of kind models cannot check the drawn core, so a swapped gate or a
       long sense wire in the layout would pass.
     - serious
     - The drawn core gets its own configuration of kind analog with DRC and LVS, and core_step runs
       on its extracted netlist.
     - signoff/core.toml (DRC and LVS pass); core_step on the extracted core, still unmet and
       pending

Review of the first cut
-----------------------

The first cut, with every block on transistors, was read as netlists and as the waveforms of a
clean-clone sign-off run, and the plan for closing the corners, drawing the core and building the
model was then read again by a reviewer with no part in it. The table keeps what they showed. P-1
of the plan review is R3-9 here.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - Above the window with empty coarse registers a coarse step down moved nothing, and the coarse
       level only dropped at a reversal that never came. In iq at tt the count stuck at 7 fine
       units with VOUT at 0.83 V, and the iq and speed_toggle figures were taken in that state.
     - fatal
     - Each decision moves the whole count by one step. A step that its own register cannot take
       carries into the next finer one, down to an empty count.
     - iq at tt and speed_toggle at tt and ss_cold, each printing only while regulating. Controller
       bench: at no load the count empties from 100 random register states and from each coarse-high
       unit alone. The planted fault ``tests/faults/ctrl_deadlock.patch`` brings the deadlock back and
       fails logic_bench.
   * - R3-2
     - The array was short of capacity at ss_cold, ff_cold and ff_hot (4.22, 3.71 and 1.07 mA
       against 5.2), the replica bias followed VREF and the resistor corner, and capacity was
       extrapolated from one finger at VOUT = VREF.
     - fatal
     - The array is built from W = 1.5 um fingers as m copies (written with nf the units took the
       wide model bin), sized for the ss_cold dropout. The replica bias is (VCP - Vgs)/R, and
       capacity is measured with every unit on at VREF - 10 mV against a row of our own of at least
       6 mA. A 40-finger replica stack puts a finger at about 50 times the replica current, and a
       second pump stage that runs only in fast mode holds VCP under the controller's current.
     - array_iv at every corner (capacity with every unit on at VREF - 10 mV, at least 6 mA);
       regulate's 5 mA plateau at every corner
   * - R3-3
     - The fast undershoot had no margin (180.4 mV at tt, 189 mV with another seed, 206 mV at
       ss_cold), the NAP tripped 87 mV into the dip and took 2.3 ns to 1 mA, and the first trip
       spread 37 mV (3-sigma) under mismatch.
     - serious
     - Two larger sense gates at pull-down ratios 1:2 and 1:5 with L = 1 pull-ups, the first trip
       at about 53 mV of dip, latches on VG and fire lines buffered on VCP. The trip to 1 mA is still
       about 2.5 ns against 1 ns, and stands in the pending list.
     - nap_drive and step_fast at every corner; nap_trip with 30 mismatch samples; core_step on
       the extracted core
   * - R3-4
     - Inside the window the loop moved one LSB a decision until a gear-up after 8, so plateaus
       were judged while still settling and the static error reached 31 mV.
     - serious
     - The step doubles on a run of decisions the same way (outside the window at once, inside
       from the third decision) and halves at every decision after a reversal, down to one LSB.
     - regulate and the plateaus of step_fast and step_slow at every corner
   * - R3-5
     - step_fast at ss_cold stepped while VOUT was still waking and printed -42.7 mV, and iq
       averaged while the controller was stuck.
     - serious
     - measure.py prints a figure only when VOUT was within 25 mV of VREF for the microsecond before
       each event (throughout the window for iq), and says why on stderr otherwise.
     - every whole-circuit bench; tests/test_measure.py
   * - R3-6
     - The NAP drew 14.8 uA at rest at ff_hot, 14.3 uA of it from VG through the off NAND
       pull-ups, and pulled VCP to 1.54 V.
     - serious
     - The fire lines rest at VCP, which holds the lvt NAND2 pull-ups off by VCP - VG, and every
       other PMOS that rests at Vgs = 0 is standard-Vt. The fire-line pull-downs, which rest with VCP
       across them, are standard-Vt too, and the sense supply resistor is 580 um long.
     - nap_drive (rest current) at every corner; iq
   * - R3-7
     - The gate rail took 12.8 us to start at ss_cold, the NAP bias 13.6 us at ff_cold and printed
       nothing at ff_hot.
     - serious
     - Gate rail: bias from VCP, a pull-down that clamps the overshoot, and a precharge from VIN
       while VCP ramps. NAP: the start-up copy shares the replica's supply. The pump's fast-mode
       stage brought both start-ups at ss_cold under 10 us.
     - gate_rail and nap_bias at every corner; regulate (wake-up)
   * - R3-8
     - CI took 36 min on 8 cores, with 840 us of whole-circuit transients.
     - serious
     - Every bench but regulate starts from charged rails, the step benches judge their own
       plateaus, and the whole-circuit runs add up to about 490 us with none over 40 us. The two
       configurations run side by side.
     - the clean-clone CI time in the README (33 min 12 s and 28 min 38 s in two runs on 8 cores with both configurations)
   * - R3-9
     - Every register was clocked at 4 MHz in both modes, about 3.5 uA from VCP against a 0.3 uA
       stand-in.
     - fatal
     - Latch clock gates let the loop registers clock only on a decision and the coarse-high and
       NAP registers only when they change. The flow's power report, from gate-level activity of
       each mode on the routed netlist, gave 7.6 uA in slow mode and 25 uA in fast mode at the
       1.8 V library, mostly the count logic. After the count logic's rework it gives 4.2 and
       11.8 uA, and the whole-circuit benches' stand-in is set from that. It is still three
       times the budget, so iq stays open. A second pump stage, parked in slow mode, carries the
       fast-mode share.
     - iq at tt; the flow's power report (``flow``)
   * - P-2
     - 0.42/0.42 sense units give the first trip about 50 mV of 3-sigma spread, and adjacent trips
       invert in about half the samples.
     - serious
     - Two sense gates built from identical units, the stagger set by their pull-down ratios,
       with L = 1 pull-ups. The trip order is printed and not required, because each latch drives
       interleaved fire lines of about the same weight.
     - nap_trip, 30 samples at tt, and the goal that adds its 3-sigma to the extracted undershoot
   * - P-3
     - Splitting regulate would keep 840 us of whole-circuit runs and add lead-ins.
     - serious
     - As R3-8.
     - the clean-clone CI time in the README
   * - P-4
     - With C_C inside the drawn core, step_open could no longer leave it out.
     - serious
     - C_C's VOUT plate is a port of its own (vcc), strapped to VOUT at the top level and to VSS in
       step_open.
     - step_open
   * - P-5
     - C_C at half size or a sense gate with one pull-down fewer moves no figure past its limit, so
       neither makes a planted fault.
     - serious
     - The first circuit fault is the pump's cross-coupled NMOS back at W = 2 um, caught by our own
       row pump_level. The NAP drive fault comes with the model.
     - the faults check of signoff/veldo.toml

Review of the corner-closed design
----------------------------------

The design with every schematic row closed at the four corners was read as netlists and as the
waveforms of hand runs of its benches with more nodes written out. Each finding was reproduced by
simulation before it was fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The gate rail oscillated. core_step on the schematic core at ff_hot held VG between 1.15
       and 1.35 V and VOUT between 0.52 and 0.69 V at about 0.9 MHz, and rang three times after
       start-up at tt. The overshoot pull-down's gate swung rail to rail on about 100 nA, so it let
       go 210 to 270 ns late, and the phase margin was taken where that pull-down was off, at an
       operating point from ngspice's transient fallback.
     - fatal
     - Confirmed by simulation: without the pull-down the same run settles. It is now class-AB,
       driven from the amplifier with the pass device, idles at 15 to 250 nA and lets go within
       about 0.1 us. The loop gain is taken at the copy's settled point.
     - gate_rail at every corner: VG's peak-to-peak from 3 us after a 4 pC burst, a 100 mV lift
       and a 5.2 to 0.2 mA release, with VCP unloaded and under the whole fast-mode load (rows of
       our own, 5 mV), and the phase margin; core_step at every corner
   * - R4-2
     - core_step's settled check compared two averages of VOUT 1 us apart, so a 1 MHz swing passed
       (233.6 mV printed at ff_hot with 159 mV of swing before the step). array_iv, nap_drive and
       the whole-circuit checks had the same blind spot.
     - serious
     - Every settled or regulating precondition bounds the peak-to-peak of VOUT and VG over the
       last microsecond before its event (5 mV in the block benches, 15 mV after a 50 ns average
       in the whole circuit), and the block benches bound VCP's 250 ns average.
     - core_step, nap_drive, array_iv; tests/test_measure.py, whose 1 MHz, 20 mV ripple must be
       refused
   * - R4-3
     - array_iv and gate_rail loaded VCP with about 1.5 uA against about 19 uA in the whole circuit,
       and the whole circuit sat 22 to 25 mV under VREF on its 5 mA and 5.2 mA plateaus at ss_cold
       and at ss with 70 C (static_error_total 31.8 mV against 25).
     - serious
     - array_iv and gate_rail load VCP with the controller's fast-mode stand-in and the window and
       level shifters, and print VCP and VG beside the capacity (6.3 mA at ss_cold). The plateau's
       cause was a trap: with every unit on and no reversal the NAP stayed disarmed, its start-up
       copy took 22 mV off VG and the capacity fell to 3.9 mA. The controller now arms at a full
       count asked up inside the window. Body bias, wider units and a larger pump stage were
       measured and not taken (design notes).
     - array_iv at every corner and at ss with 70 C; step_fast's 5.2 mA plateau (full_load_error,
       15 mV) at every corner and at ss with 70 C; regulate; the goal on step_slow's static error
       with the offset
   * - R4-4
     - The NAP's fire path is too slow for the drawn core: nap_drive gives 2.47 ns from the first
       trip to 1 mA at tt and 2.85 ns at ss_cold against 1 and 1.5 ns, and core_step on the
       extracted core 234.9 mV at tt. The latch's 0.42/0.15 set device needs about 0.6 V at its gate
       (0.7 V at ss_cold), while the sense stage's output only rises to about 0.7 to 0.9 V, so the
       set device conducts only near the top of the swing, where the pull-up is weakest. Every
       femtofarad on the sense outputs then costs about 9 mV.
     - fatal
     - Open. The set device's gate is to rest just under its threshold, or the latch is to be set
       by current, with fewer stages between the sense gate and the fire line.
     - Not yet run: nap_drive at every corner and core_step on the extracted core
   * - R4-5
     - Magic's flat extraction writes one device a finger (1,791 devices and 2,415 capacitors), so
       one core_step run takes 15 to 17 minutes, and on a busy machine all four corners timed out
       and the drawn core was signed on nothing.
     - serious
     - Open. The core is to be extracted with identical parallel devices merged and every capacitor
       kept, built by ``make`` and signed through the cell's ``extracted`` key, and then given its
       layout key in signoff/veldo.toml.
     - Not yet run: core_step on the merged extraction, the whole-circuit benches on the extracted
       core, and the clean-clone CI time
   * - R4-6
     - The controller draws 4.24 uA from VCP in slow mode by the flow's power report, more than
       half of the 14.41 uA iq at tt once the doubler's factor of two is counted. The pin clock and
       the divider, pulse register and clock-tree root run at 4 MHz in slow mode too.
     - fatal (iq)
     - Open. The slow-mode power report is to be split into clock network, registers, logic and
       leakage, and the largest share cut.
     - Not yet run: iq at tt and the flow's power report
   * - R4-7
     - Bias currents fed from VG and VCP count twice at VIN: the NAP's 0.93 uA rest current is
       1.9 uA at VIN, though nap_rest_current reads it against a 1.2 uA share.
     - serious
     - Open. nap_rest_current is to be read at VIN, and the NAP's slow-mode rest current and the
       gate rail's tail, mirrors and detector cut where the undershoot rows still hold.
     - Not yet run: nap_drive and iq at tt
   * - R4-8
     - Disarmed, the NAP's start-up copy drew 3 to 4 uA from VG, and the gate rail kept 28 deg
       at ff_hot.
     - serious
     - A precharge OTA on VCP replaced the copy.
     - gate_rail, armed and disarmed, every corner
