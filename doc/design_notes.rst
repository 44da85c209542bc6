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
