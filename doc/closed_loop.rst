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

Generated on commit ef05ae1.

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
     - -1.69
     - 0.009
     - -82.6
     - 93
     - -0.0007
     - 10.7
     - 10.7
   * - slow
     - 2.49
     - 0.005
     - -77.8
     - 161
     - -0.0002
     - 10.9
     - 10.8
   * - fast
     - -12.94
     - 0.004
     - -89.8
     - 40
     - -0.0002
     - 10.7
     - 10.8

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
     - -0.999
     - 1.173
     - -6.830
   * - 51.2 ns (settling)
     - -1.686
     - 2.701
     - -14.083
   * - 89.6 ns (settling)
     - -1.631
     - 2.659
     - -13.056
   * - 128.0 ns (settling)
     - -1.620
     - 2.623
     - -12.942
   * - 166.4 ns (settling)
     - -1.613
     - 2.620
     - -12.927
   * - 204.8 ns (settling)
     - -1.611
     - 2.603
     - -12.931
   * - 243.2 ns (settling)
     - -1.610
     - 2.598
     - -12.922
   * - 281.6 ns (settling)
     - -1.610
     - 2.598
     - -12.920
   * - 320.0 ns (settling)
     - -1.610
     - 2.598
     - -12.921
   * - fine, window 1 of 4
     - -1.653
     - 2.539
     - -12.933
   * - fine, window 2 of 4
     - -1.709
     - 2.471
     - -12.939
   * - fine, window 3 of 4
     - -1.704
     - 2.486
     - -12.939
   * - fine, window 4 of 4
     - -1.695
     - 2.491
     - -12.935
