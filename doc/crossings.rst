Corner crossings
================

The sign-off corners move process, supply and temperature together (slow is
ss at 1.08 V and 0 C, fast is ff at 1.32 V and 105 C). A block can still fail
where they cross, so the shortest testbench of each block was run once at the
crossings that the operating ranges allow. ``make crossings`` runs them from
``signoff/crossings/chargepump_crossings.toml``, with the limits of the
specification, on the extracted core and the schematics of the other blocks.
It takes about 10 minutes on 8 cores, so CI does not run it.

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
testbenches of commit 4b24d80. Every row was met at every crossing, and the
run ended with ``SIGNOFF PASS``.
The table gives the worst value of each row over its sweep points (output
voltage and steering state) and the crossing where it occurred.

.. list-table::
   :header-rows: 1

   * - Row (block)
     - Limit
     - Range over the crossings
     - Worst crossing
   * - Pump gain near lock (``cp_drive``, ``cp_core``)
     - 90 to 110 uA
     - 104.1 to 109.2 uA
     - slow_fast_passives
   * - Net charge per cycle (``cp_drive``)
     - 2 fC
     - 0.31 to 1.74 fC
     - fast_slow_passives
   * - Mismatch across the output range (``cp_core``, ``cp_bias``)
     - 2%
     - 0.008% or less
     - fast_slow_passives
   * - Start-up with ``cpout`` in range (``cp_bias``)
     - 5 us
     - 2.42 to 3.26 us
     - ss_high_hot
   * - Phase margin, dump buffer (``cp_amp``)
     - 55 deg
     - 71.4 deg or more
     - slow_fast_passives
   * - Phase margin, replica loop (``cp_amp``)
     - 55 deg
     - 72.1 deg or more
     - fs_high_hot
   * - Tri-state leakage (``cp_mux``, switches)
     - 20 nA
     - 0.96 nA or less
     - fast_slow_passives
