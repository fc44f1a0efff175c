Corner crossings
================

The sign-off corners move process, supply and temperature together (slow is
ss at 1.08 V and 0 C, fast is ff at 1.32 V and 105 C). A block can still fail
where they cross, so the shortest testbench of each block was run once at the
crossings that the operating ranges allow. ``make crossings`` runs them from
``signoff/crossings/chargepump_crossings.toml``, with the limits of the
specification, on the extracted core and the schematics of the other blocks.
It takes about 16 to 25 minutes, so CI does not run it.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss_high_hot
     - ss
     - 1.32 V
     - 105 C
     - worst case
   * - ff_low_cold
     - ff
     - 1.08 V
     - 0 C
     - best case
   * - sf_low_cold
     - sf
     - 1.08 V
     - 0 C
     - typical
   * - fs_low_cold
     - fs
     - 1.08 V
     - 0 C
     - typical
   * - fs_high_hot
     - fs
     - 1.32 V
     - 105 C
     - typical
   * - slow_fast_passives
     - ss
     - 1.08 V
     - 0 C
     - best case
   * - fast_slow_passives
     - ff
     - 1.32 V
     - 105 C
     - worst case

Results
-------

The figures come from one run of ``make crossings`` on the circuits and
testbenches of commit 4f24ac7, with the narrower steering switches, the
four-stage drivers and the shorter settling of the pump and charge
testbenches (48 and 20 cycles, the charge read at 3 ps). The run ended with
``SIGNOFF OPEN``, because the own row ``recovery`` misses its 2 us at two
hot crossings, and that miss is listed in ``signoff/pending``. Every other
row was met at every crossing. The table
gives the worst value of each row over its sweep points (output voltage and
steering state) and the crossing where it occurred.

.. list-table::
   :header-rows: 1

   * - Row (block)
     - Limit
     - Range over the crossings
     - Worst crossing
   * - Pump gain near lock (``cp_drive``, ``cp_core``)
     - 90 to 110 uA
     - 101.5 to 105.0 uA
     - fast_slow_passives
   * - Settling of the pump reading, drift over its tolerance
     - 1
     - 0.64 or less
     - ss_high_hot
   * - Net charge per cycle (``cp_drive``)
     - 2 fC
     - 1.32 fC or less
     - fast_slow_passives
   * - Settling of the net charge, drift over its tolerance
     - 1
     - 0.49 or less
     - fs_high_hot
   * - Mismatch across the output range (``cp_core``, ``cp_bias``)
     - 2%
     - 0.067% or less
     - sf_low_cold
   * - Start-up, every cell gate settled and ``cpout`` in range (``cp_bias``)
     - 5 us
     - 2.64 to 4.59 us
     - ss_high_hot
   * - Recovery after a rail hold, every cell gate (``cp_top``)
     - 2 us
     - 1.36 to 2.19 us
     - fast_slow_passives (2.19 us) and ss_high_hot (2.17 us), missed
   * - Phase margin, dump buffer (``cp_amp``)
     - 55 deg
     - 57.5 deg or more
     - slow_fast_passives
   * - Phase margin, replica loop (``cp_amp``)
     - 55 deg
     - 68.8 deg or more
     - slow_fast_passives
   * - Tri-state leakage (``cp_mux``, switches)
     - 20 nA
     - 0.69 nA or less
     - fast_slow_passives

At the two hot crossings where recovery is missed, ``vbn`` is still 10 to
30 mV from its level when the pass device of the ``vbnf`` hold turns on
again, and ``vbnf`` follows that tail through its filter. A longer delay
before the pass device turns on mends both crossings but pushes the start-up
at slow toward its 5 us, as the design failures note records. The dump
buffer's phase margin of 57.5 degrees at ss, 1.08 V, 0 C with fast passives
is the thinnest margin of a met row. The hot crossings settle the pump
reading more slowly than the sign-off corners: after 48 cycles it drifted by
0.64, 0.59 and 0.46 of its tolerance at ss_high_hot, fast_slow_passives and
fs_high_hot, where 56 cycles on commit 610b093 left 0.35 or less. The run
took 16 minutes with the machine to itself.
