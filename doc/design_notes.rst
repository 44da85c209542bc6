Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from the
schematic at the named corner.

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

Simulation time
   The whole circuit costs about 25 ms of CPU a time point, mostly in the BSIM4 model evaluation of
   about 400 transistors, or 25 to 35 s of CPU a simulated microsecond. The whole-circuit schedules
   were cut to 25 to 75 us, with 2 ns output steps.

Controller
----------

Icarus and array parameters
   Icarus 13 rejects unpacked and packed array parameters, so the coarse-high weights are a flat
   vector of bytes, indexed with ``+:``. A unit test checks them against ``sizing/weights.txt``.

Fine loop too slow to close an error inside the window
   The window is about 44 mV either side of VREF, and inside it only the fine loop moves, one LSB
   of about 4 uA a decision. With the controller built that way, VOUT ended the 1 mA plateau of
   regulate 36.2 mV from VREF at tt and never came within 20 mV, so no wake-up time was printed
   (``signoff sim signoff/veldo.toml regulate --corner tt``, on a copy of the controller without the
   fix below). The fine loop now gears up: after 8 decisions the same way it steps by a coarse-low
   unit, after 16 by a coarse-high unit, and it is back to single LSBs at the first reversal. With
   it the same plateau ends 2.1 mV from VREF. This departs from the plan, whose coarse steps come
   only while VOUT is outside the window.

Array and gate rail
-------------------

Units below threshold at W = 0.42 um
   With the source at VOUT and the bulk on VSS, a minimum-width nfet_01v8_lvt needs about 0.85 V of
   Vgs at tt, so 0.25 V of overdrive would put VG above VCP. Fingers of W = 1 um are stronger per
   micrometre (narrow-width effect) and every weight is built from that finger. The price is a
   current-to-transconductance ratio of 46 to 62 mV in place of the 125 mV the plan assumed.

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
   current density and on only while arm is low, precharges it.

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

Benches
-------

NAP wired by its old ports
   The NAP's port list changed when C_C moved to the top level, but kept its length, so two block
   benches (array_iv and gate_rail) still instantiated it in the old order without any error. The
   NAP then drew its supply from VG and VOUT, which made the unit current come out negative at
   ff_hot. Both benches now use the current order, and array_iv gives the NAP's gate outputs an
   array of their own so that a fired unit is never counted as unit current.

Wake-up longer than the first plateau
   At ss_cold VOUT reaches VREF about 14 us after EN, while regulate judged the 1 mA plateau from 11
   to 15 us and printed a 699 mV error. The first plateau now lasts 20 us.
