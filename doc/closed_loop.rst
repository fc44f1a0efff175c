Closed-loop record
==================

This file is written by ``make closed-loop``. Do not edit it by hand.

The macro is locked in a 625 MHz loop by ``benches/closed_loop.sp``, with
``cp_core`` from its extracted layout (capacitance only) and the other blocks
from their schematics. The reference, a VCO of 1 GHz/V modelled by its phase
and a phase-frequency detector with 200 ps of reset overlap drive ``up`` and
``dn`` with 30 ps edges through 100 ohm. The loop filter is 2 pF at ``cpout``
and 2 kohm in series with 20 pF, from the kit's ``rppd`` and ``cap_cmim``. The
run starts with the filter at mid-rail, where the VCO gives 625 MHz, settles
for 200 cycles at a 10 ps largest step and is then read over 32 cycles at
1.5 ps from its settled state. The testbench's comment holds the study of
that step.

Generated on commit d44fe93.

Results
-------

The static phase offset is the VCO's mean lag behind the reference over the
last window of eight cycles (UP leading positive), and the drift is its
change from the window before. The spur is the sideband that the 625 MHz
tone of ``cpout`` in the last window puts on the VCO.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase offset (ps)
     - Drift (ps)
     - Spur (dBc)
     - Tone on cpout (uV)
     - Filter charge a cycle (fC)
     - CPU (min)
     - Wall (min)
   * - typical
     - -1.63
     - 0.010
     - -82.5
     - 93
     - -0.0008
     - 10.7
     - 10.7
   * - slow
     - 2.53
     - 0.004
     - -77.8
     - 162
     - -0.0002
     - 10.7
     - 10.7
   * - fast
     - -12.54
     - 0.003
     - -90.0
     - 39
     - -0.0003
     - 9.9
     - 10.7

Settling
--------

The VCO's mean lag in windows of eight cycles through the settling run, and
in the four windows of the fine run, in ps:

.. list-table::
   :header-rows: 1

   * - Window end
     - typical
     - slow
     - fast
   * - 12.8 ns (settling)
     - -0.968
     - 1.220
     - -6.740
   * - 51.2 ns (settling)
     - -1.605
     - 2.732
     - -13.553
   * - 89.6 ns (settling)
     - -1.556
     - 2.702
     - -12.671
   * - 128.0 ns (settling)
     - -1.534
     - 2.666
     - -12.548
   * - 166.4 ns (settling)
     - -1.531
     - 2.659
     - -12.537
   * - 204.8 ns (settling)
     - -1.523
     - 2.651
     - -12.525
   * - 243.2 ns (settling)
     - -1.522
     - 2.649
     - -12.528
   * - 281.6 ns (settling)
     - -1.522
     - 2.650
     - -12.522
   * - 320.0 ns (settling)
     - -1.522
     - 2.646
     - -12.525
   * - fine, window 1 of 4
     - -1.575
     - 2.583
     - -12.537
   * - fine, window 2 of 4
     - -1.642
     - 2.513
     - -12.545
   * - fine, window 3 of 4
     - -1.636
     - 2.530
     - -12.545
   * - fine, window 4 of 4
     - -1.626
     - 2.534
     - -12.542
