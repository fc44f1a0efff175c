huimatch charge pump
====================

huimatch is a 100 uA charge-pump hard macro for the clock-and-data-recovery
PLL of an optical-link transceiver, in IHP SG13G2 with sg13_lv devices only.
It takes UP and DN pulses from a phase-frequency detector at up to 625 MHz and
delivers a matched current into your loop filter. Its main figure is the
untrimmed mismatch between the UP and DN currents across the output range,
because that mismatch sets the static phase offset and the reference spurs.

Four 25 uA UP units and four 25 uA DN units are cascoded and steered by
differential switches, either to ``cpout`` or to a dump node that a buffer
holds at ``cpout``. A quarter-scale replica branch with its own amplifier sets
the DN gate voltage until the replica's UP and DN currents are equal at the
voltage of ``cpout``, so the main cells match to within device mismatch with no
trim. A transmission-gate mux brings ``cpout`` to an analog test pin, and the
self-test sequencer ``cp_seq`` steps the pump through its test states for a
production tester.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V
   * - ``iref``
     - in
     - 10 uA reference current into the pin, sunk by an NMOS diode
   * - ``up``, ``dn``
     - in
     - PFD pulses, active high, up to 625 MHz
   * - ``up_en``, ``dn_en``
     - in
     - pass the PFD pulses (normal mode), from ``cp_seq``
   * - ``up_frc``, ``dn_frc``
     - in
     - hold a cell on (self-test), from ``cp_seq``
   * - ``test_sel``
     - in
     - connects ``cpout`` to ``atest``, from ``cp_seq``
   * - ``pre``
     - in
     - precharges ``cpout`` to mid-rail and bypasses the bias filters, from ``cp_seq``
   * - ``trim[3:0]``
     - in
     - static trim code of the reference current, from your configuration register (8 is nominal)
   * - ``cpout``
     - out
     - pump output to the loop filter
   * - ``atest``
     - inout
     - analog test pin

The sequencer has the inputs ``clk`` (tester clock), ``rst_n``, ``pump_en``,
``test_en`` and ``step``, and drives the six control pins above and
``state[1:0]``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Junction temperature
     - 0 to 105 C
   * - Reference current
     - 10 uA, trimmed for errors of up to 15%
   * - Output range
     - 0.42 V to vdd - 0.42 V
   * - PFD update rate
     - up to 625 MHz, with 30 ps edges
   * - UP and DN overlap in lock
     - 200 ps
   * - Reset (``rst_n`` low) after the supply is up
     - at least 2 us
   * - Loop filter that the precharge charges within that reset
     - up to 150 pF in all (nominal value)
   * - Tester clock of ``cp_seq``
     - 10 MHz

Normal operation
----------------

Hold ``rst_n`` low for at least 2 us after the supply has settled. While reset
is asserted, ``cp_seq`` drives ``pre`` high and every enable low. ``cp_mux``
then ties ``cpout`` to a mid-rail divider that charges the loop filter, and
the bias filters are bypassed so that the bias settles quickly. A loop filter
of up to 150 pF in all ends a 2 us reset with ``cpout`` inside the output
range at slow. For a larger filter, hold reset longer in proportion to its
capacitance. Without the precharge, a filter that starts at 0 V holds
``cpout`` below the range and the replica loop drives the DN cells far above
their current when pumping starts.

After reset, hold ``test_en`` low and ``pump_en`` high. ``up_en`` and
``dn_en`` then follow ``pump_en`` without a clock, so the tester clock can be
stopped in the transceiver. The pump turns each PFD pulse into a current pulse
into or out of ``cpout``. With ``pump_en`` low, both cells keep running into
the dump node and ``cpout`` is in tri-state.

If ``cpout`` is held at a rail, for example while the loop is out of lock, the
replica amplifier loses control and drives its DN gate to a rail. The main DN
trim gates then keep their last level instead of following it, so the cells
are back at their current within 2 us of the end of a hold of a few
microseconds (the row ``recovery``). During a longer hold the held gates drift
(about 1 mV a microsecond at 105 C) and settle again through their 400 kHz
filter once the hold ends, so after an endless hold at 27 C the cells take
longer than 2 us to return.

Self-test
---------

With ``test_en`` high, ``test_sel`` connects ``cpout`` to ``atest``, and each
rising edge of ``step`` moves the sequencer to its next state. ``step`` is
synchronised to ``clk`` by two registers, so hold it high and low for at least
two clock periods each. Hold ``atest`` at mid-rail with the tester's source
and read its current in each state. ``test_en`` low returns the sequencer to
state 0.

.. list-table::
   :header-rows: 1

   * - ``state``
     - ``up_frc``
     - ``dn_frc``
     - Current at ``atest``
   * - 0
     - 1
     - 0
     - UP current, about 100 uA out of the pin
   * - 1
     - 0
     - 1
     - DN current, about 100 uA into the pin
   * - 2
     - 1
     - 1
     - difference of both, near 0
   * - 3
     - 0
     - 0
     - tri-state leakage and the test switch's gate leakage, near 0

At 105 C the state-3 reading is mostly the gate leakage of the closed test
switch, so it is not the output's tri-state leakage, which the row ``leakage``
gives with ``pump_en`` low.

Trim
----

Every current of the macro follows the reference on ``iref`` one for one, so
an error of the reference moves the pump current by the same share. The
static inputs ``trim3`` (MSB) to ``trim0`` scale the reference by
(25 + code) / 33 in ``cp_bias`` before it reaches the reference diode, and
every bias, the amplifiers' included, follows the code. Once trimmed, every
current of the macro is back at its nominal value whatever the reference
error, so the amplifiers keep the bias at which their phase margins and
offsets were signed off. With 10 uA on
``iref`` the pump current is nominally

    Icp = 100 uA x (Iref / 10 uA) x (25 + code) / 33

so code 8 gives 100 uA and each step adds about 3% of it. Drive the trim
inputs from static logic levels, for example fuses or a register.

The table gives the nominal current of each code and the UP cell current
that the testbench ``trim_step`` read with 10 uA on ``iref``, the UP cells
forced on and ``cpout`` held at mid-rail (clean-clone CI run of commit
0e6670c, extracted core). Code 8 gives 100.5 uA at typical,
99.1 uA at slow and 103.2 uA at fast, and each step is
2.68 to 2.97% of the code-8 current. The DN cells follow the UP
cells through the replica loop at every code, within 0.07% at codes 0 and 15
(row ``trim_mismatch_range``).

====  ======================  =====================  =============  ==========  ==========
Code  ``trim3`` to ``trim0``  Nominal at 10 uA (uA)  Typical (uA)   Slow (uA)   Fast (uA)
====  ======================  =====================  =============  ==========  ==========
0     0000                    75.8                   76.79          76.40       79.71
1     0001                    78.8                   79.77          79.29       82.65
2     0010                    81.8                   82.74          82.16       85.59
3     0011                    84.8                   85.71          85.02       88.53
4     0100                    87.9                   88.68          87.86       91.47
5     0101                    90.9                   91.63          90.68       94.41
6     0110                    93.9                   94.58          93.49       97.35
7     0111                    97.0                   97.52          96.28       100.29
8     1000                    100.0                  100.46         99.06       103.23
9     1001                    103.0                  103.39         101.82      106.17
10    1010                    106.1                  106.31         104.56      109.11
11    1011                    109.1                  109.22         107.28      112.05
12    1100                    112.1                  112.13         109.99      114.99
13    1101                    115.2                  115.02         112.68      117.93
14    1110                    118.2                  117.92         115.35      120.87
15    1111                    121.2                  120.80         118.01      123.81
====  ======================  =====================  =============  ==========  ==========

Production trim
~~~~~~~~~~~~~~~

The tester trims each part on the UP-only current at ``atest``:

1. Hold ``rst_n`` low for at least 2 us, then raise it with ``test_en`` high.
   ``cp_seq`` is then in state 0, with ``test_sel`` and ``up_frc`` high and
   ``dn_frc``, ``up_en``, ``dn_en`` and ``pre`` low, so only the UP cells
   drive the pin.
2. Force ``atest`` to vdd / 2 with a force-voltage, measure-current unit and
   read the current out of the pin.
3. Search the code from the MSB. Start from code 0, and for each bit from
   ``trim3`` to ``trim0`` set the bit, wait 5 us and read. Keep the bit if the
   reading is at most 100 uA. Of the code found and the next code up, keep the
   one whose reading is nearer 100 uA (the lower one on a tie). One of the two
   has always been read already, so the search takes at most five reads.
4. Reject the part if a reading is lower than that of a lower code, if code 0
   still reads above 102 uA or if code 15 still reads below 98 uA.
5. Write the code to the fuses or register that drive ``trim3`` to
   ``trim0``, and take ``test_en`` low for normal mode.

The wait of 5 us covers the bias filters. A transient copy of the trim
testbench's deck, which stepped through codes 8, 4, 6 and 7 for 6 us each
with 10 uA on ``iref`` (commit bca5583, extracted core, run outside
``signoff``), settled within 0.1% of its final reading 3.0 us after the step
from code 8 to 4 at slow (2.6 us at typical, 2.3 us at fast) and within 0.01%
after 4.3 us. Every final reading matched the operating point of the same
code within 0.001%.

The testbench ``trim`` runs this search on the whole macro. Each read is a DC
operating point of the UP test state, with ``atest`` on the resistor side of
the kit's analog pad (``sg13g2_IOPadAnalog``, whose secondary protection drops
about 60 mV at 100 uA) and the tester's source at vdd / 2 behind 2 ohm of
contact, board, relay and cable. The reading therefore includes the pad's
leakage, 6.3 nA at fast (commit 5f69437). Its rows hold the trimmed current within 2% of
100 uA at every corner for references of 8.5, 10 and 11.5 uA
(``trim_error``), and count the references that the trim cannot reach
(``trim_reach``). The figures below come from the clean-clone CI run of
commit 0e6670c, extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``iref``
     - Codes read
     - Code written
     - Trimmed current
     - Error
   * - typical
     - 8.5 uA
     - 8, 12, 13, 14
     - 14
     - 100.69 uA
     - +0.69%
   * - typical
     - 10 uA
     - 4, 6, 7, 8
     - 8
     - 100.44 uA
     - +0.44%
   * - typical
     - 11.5 uA
     - 2, 3, 4, 8
     - 4
     - 101.57 uA
     - +1.57%
   * - slow
     - 8.5 uA
     - 8, 12, 14, 15
     - 15
     - 100.73 uA
     - +0.73%
   * - slow
     - 10 uA
     - 8, 9, 10, 12
     - 8
     - 99.00 uA
     - -1.00%
   * - slow
     - 11.5 uA
     - 2, 3, 4, 8
     - 4
     - 100.51 uA
     - +0.51%
   * - fast
     - 8.5 uA
     - 8, 12, 13, 14
     - 13
     - 100.66 uA
     - +0.66%
   * - fast
     - 10 uA
     - 4, 6, 7, 8
     - 7
     - 100.29 uA
     - +0.29%
   * - fast
     - 11.5 uA
     - 2, 3, 4, 8
     - 3
     - 101.53 uA
     - +1.53%

The error can reach half a step, and a step is largest at the largest
reference. At slow, 8.5 uA needs code 15, so the trim reaches a reference
about 15% low there with little to spare. Scaled from the code table, the trim reaches references from about 8.3 to
13.0 uA at typical, 8.5 to 13.1 uA at slow and 8.1 to 12.5 uA at fast. Outside that range the testbench prints the error as it
is and the row ``trim_reach`` fails. At typical, 7.5 uA left code 15 at
92.69 uA (-7.31%) and 13.5 uA left code 0 at 104.30 uA (+4.30%), and both
counted as out of reach (``signoff sim`` with ``--at iref_ua=7.5,13.5`` on
commit bca5583, extracted core).

Results
-------

Every figure below comes from one run of ``.ci/run`` on a clean clone of
commit 0e6670c with an empty HOME on 8 cores, whose row check on the macro
took 28 minutes 46 seconds. It ran
``signoff run`` on ``signoff/chargepump.toml`` and on ``signoff/cp_core.toml``.
The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, worst-case
resistors and capacitors) and fast (ff, 1.32 V, 105 C, best-case resistors and
capacitors). ``cp_core`` is simulated from its extracted layout (capacitance
only) and the other blocks from their schematics, with estimated wire loads. A
cell holds the worst value of the row at that corner over its sweep (output
voltage, steering state, phase error), and is empty where the row is stated at
fewer corners. The model agreement compares the model with the extracted core,
the sequencer rows come from Icarus and from the stock OpenROAD flow, and the
rule counts come from the drawn core. The row check ended ``SIGNOFF PASS`` on
the macro, where only the stretch rows for noise and for a 100 ps overlap
are missed, and ``SIGNOFF PASS`` on the core.

.. include:: results_table.rst

The pump gain is the charge a cycle with UP first minus that with DN first,
over twice the phase error, with both pulses 200 ps wide and a phase error of
25 ps, as a locked loop sees it. Each run first settles at a coarse time
step for 48 cycles, and its last state starts a run of 16 cycles at a 2 ps
step, whose two windows of eight cycles are read. The gain comes from the later window, and
the change of the phase-error charge between the windows must stay within
0.2% of it (the drift rows). The gain error compares
the gain with the mean DC current of the UP and DN cells held on at the same
corner. With a 100 ps overlap the drivers still shorten the dump-switch
gate pulse at slow, so that stretch row is missed. The net charge is read the
same way, with the loop filter's mean held through 1 kohm as a locked loop
holds it, after 20 settling cycles and at a 3 ps step, and its windows must
agree within 0.02 fC plus 1% of the reading.
The noise figure is a ``.noise`` estimate with both cells
held on, so it holds no switching noise.

Curves
------

The plots are made by ``doc/plot_datasheet.py`` from the same run
(``make datasheet-plots RUN=...``). Each model curve comes from the ``model``
testbench of that run, at the sweep points of the mismatch testbench.

.. figure:: plots/mismatch.png

   UP/DN mismatch against output voltage at the three corners, extracted core
   and model. The systematic mismatch stays below 0.07% across the range,
   because the replica loop cancels the cells' output conductance.

.. figure:: plots/net_charge.png

   Net charge a cycle in lock at 625 MHz against output voltage, extracted core
   at the three output voltages of the row net_charge and the model in between.

.. figure:: plots/mismatch_mc.png

   Random UP/DN mismatch at mid-rail, 50 fixed-seed mismatch samples of the
   extracted core at typical.

.. figure:: plots/loop_gain.png

   Loop gains of the dump-node buffer and the replica loop, each at the
   steering state and output voltage with the least phase margin at each
   corner.

.. figure:: cp_core_layout.png

   Layout of ``cp_core`` (118.6 um by 45.4 um), drawn by ``layout/cp_core.py``.

Model of errors and noise
-------------------------

The Python package ``model`` computes the mismatch against output voltage,
the net charge a cycle, the static phase offset and reference spur, the
tri-state leakage and the output noise at 1 MHz from block simulations at the
same corner, made by the ``model`` testbench. The mismatch is the
main-to-replica ratio error of each polarity plus the replica amplifier's
input error across the cells' output conductance. The net charge is the
static mismatch over the on-time, the UP against DN on-time difference, the
dump buffer's offset across both steering nodes, and the switching charge that
the loop filter takes a cycle from the drivers and switches. The noise is the
sum in power of the cells, the bias mirror through its filters and the replica
amplifier through the vbn filter. Its worst difference from the extracted
core's mismatch is 0.0021 percentage points at fast, against 0.5 (the runs of
commit be5b887 below).

The driver testbench of the model pulses the cells into the datasheet's loop
filter, whose mean is held through 1 kohm, and it is read as a locked loop
runs it. Its coarse settling run gives the net charge, and the fine run starts
one PFD pulse early by that charge over 100 uA, as the loop does in lock. The
static phase offset is that lead less the charge still left over the cell
current. The spur is taken from the 625 MHz part of the output current over
one cycle of that run, with the charge left as a lump at the leading switch
edge, through the impedance of the kit's loop filter at the corner, for a VCO
of 1 GHz/V.

Model against a locked loop
---------------------------

``make closed-loop`` locks the macro in a 625 MHz loop at each corner and
writes its record to ``doc/closed_loop.rst``, failures included. The testbench
``benches/closed_loop.sp`` holds the extracted core and the other blocks as
schematics, a VCO of 1 GHz/V modelled by its phase, and a phase-frequency
detector with 200 ps of reset overlap whose UP and DN pulses reach the macro
with 30 ps edges through 100 ohm. Its loop filter is 2 pF at ``cpout`` and
2 kohm in series with 20 pF, from the kit's ``rppd`` and ``cap_cmim``, and the
trim code is 8. The loop locks with
``cpout`` at mid-rail, where the VCO gives 625 MHz, so the model is read at
mid-rail too. Each corner took about 10 CPU-minutes, and the phase moved by
at most 0.01 ps between the last two windows of eight cycles.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase offset, model
     - Phase offset, closed loop
     - Spur, model
     - Spur, closed loop
   * - typical
     - -1.75 ps
     - -1.69 ps
     - -81.3 dBc
     - -82.6 dBc
   * - slow
     - 2.56 ps
     - 2.49 ps
     - -76.8 dBc
     - -77.8 dBc
   * - fast
     - -13.34 ps
     - -12.94 ps
     - -89.3 dBc
     - -89.8 dBc

A positive offset means that UP leads. The model figures come from the
``model`` testbench of the clean-clone CI run of commit 0e6670c, and the
closed-loop figures from ``make closed-loop`` on commit ef05ae1 (same
circuits, core extracted). Every corner lies within 0.4 ps and 1.3 dB of the
loop, against the aim of 1 ps and 2 dB. The model of commit
3e67d3d placed the pump's charge as two lumps at the pulse edges and missed the
spur by up to 14 dB, and the design failures note records how the model was
brought to the loop.

The offset at fast, -12.9 ps in the loop, comes from a net charge of about
1.3 fC a cycle, which the dump buffer's systematic offset sets there for the
most part (see Open items). The
model's worst offset and spur over the whole output range at the same runs
are 4.9 ps and -76.1 dBc at typical, 3.7 ps and -74.7 dBc at slow, and
13.3 ps and -78.9 dBc at fast.

Random mismatch and net charge
------------------------------

The model also predicts the spread of the two Monte Carlo rows at typical and
mid-rail from the kit's one-sigma mismatch parameters
(``sg13g2_moslv_mismatch.lib``: 3.9 mV um and 0.5% um for the NMOS threshold
and mobility, 2.2 mV um and 0.33% um for the PMOS, and 4 nm and 2 nm for width
and length), the devices' sizes and their gm/Id at their currents. The replica
loop makes the replica UP and DN units equal, so the UP/DN mismatch is the
error of each main cell against its replica unit. Every source device is drawn
on its own.

.. list-table::
   :header-rows: 1

   * - Term
     - Sigma
   * - UP sources, main and replica (gm/Id 11.7)
     - 0.55%
   * - DN fixed and trim sources, main and replica (gm/Id 13.5)
     - 0.94%
   * - UP/DN mismatch, both together
     - 1.09%
   * - Mismatch over a 200 ps on-time at 100 uA
     - 0.22 fC
   * - Dump buffer offset (2.25 mV) across both common nodes (65 fF and 77 fF)
     - 0.32 fC
   * - UP switch pair's threshold, 1.43 mV of common-node move on 65 fF
     - 0.09 fC
   * - DN switch pair's threshold, 1.63 mV of common-node move on 77 fF
     - 0.13 fC
   * - Net charge, all four together
     - 0.415 fC

The buffer's offset comes from its input pairs, fold sources and sinks,
referred to the input over the sum of both input pairs' gm. The drivers'
timing mismatch is left out. The clean-clone CI run of commit 0e6670c gave a
sigma of 1.04% over the 50 samples of ``mismatch_random`` and 0.43 fC over the
30 samples of ``net_charge_random``, 0.96 and 1.04 times the model's figures.
In every sample, the post script of the ``mc`` and ``charge`` testbenches
prints the reading over the model's sigma for that corner
(``mc.mismatch_sigmas`` and ``charge.signed_sigmas``), and the own rows
``mismatch_random_model`` and ``net_charge_random_model`` hold the sigma of
those figures over the same samples between 1/1.2 and 1/0.8. The prediction
reruns no sample, and it adds about 3 CPU-minutes to the row check (a small
ngspice run of single devices in every sample, and one of the cells'
common-node capacitance in every charge sample).

Trim
----

The model testbench also runs the cells at mid-rail at each trim code and
prints the cell current (the mean of UP and DN) and the UP/DN mismatch
(``trimNN_current_ua`` and ``trimNN_mismatch_pct``). The clean-clone CI run
of commit 0e6670c gave:

.. list-table::
   :header-rows: 1

   * - Code
     - Current, typical
     - Current, slow
     - Current, fast
     - Mismatch, typical
     - Mismatch, slow
     - Mismatch, fast
   * - 0
     - 76.8 uA
     - 76.4 uA
     - 79.7 uA
     - 0.034%
     - 0.054%
     - 0.011%
   * - 1
     - 79.8 uA
     - 79.3 uA
     - 82.6 uA
     - 0.034%
     - 0.053%
     - 0.011%
   * - 2
     - 82.7 uA
     - 82.1 uA
     - 85.6 uA
     - 0.034%
     - 0.052%
     - 0.012%
   * - 3
     - 85.7 uA
     - 85.0 uA
     - 88.5 uA
     - 0.034%
     - 0.051%
     - 0.012%
   * - 4
     - 88.7 uA
     - 87.8 uA
     - 91.5 uA
     - 0.035%
     - 0.051%
     - 0.012%
   * - 5
     - 91.6 uA
     - 90.7 uA
     - 94.4 uA
     - 0.035%
     - 0.051%
     - 0.012%
   * - 6
     - 94.6 uA
     - 93.5 uA
     - 97.3 uA
     - 0.035%
     - 0.050%
     - 0.012%
   * - 7
     - 97.5 uA
     - 96.3 uA
     - 100.3 uA
     - 0.036%
     - 0.051%
     - 0.013%
   * - 8
     - 100.4 uA
     - 99.0 uA
     - 103.2 uA
     - 0.036%
     - 0.051%
     - 0.013%
   * - 9
     - 103.4 uA
     - 101.8 uA
     - 106.2 uA
     - 0.037%
     - 0.052%
     - 0.013%
   * - 10
     - 106.3 uA
     - 104.5 uA
     - 109.1 uA
     - 0.037%
     - 0.053%
     - 0.013%
   * - 11
     - 109.2 uA
     - 107.3 uA
     - 112.0 uA
     - 0.038%
     - 0.055%
     - 0.013%
   * - 12
     - 112.1 uA
     - 110.0 uA
     - 115.0 uA
     - 0.039%
     - 0.057%
     - 0.013%
   * - 13
     - 115.0 uA
     - 112.6 uA
     - 117.9 uA
     - 0.040%
     - 0.059%
     - 0.013%
   * - 14
     - 117.9 uA
     - 115.3 uA
     - 120.9 uA
     - 0.041%
     - 0.062%
     - 0.014%
   * - 15
     - 120.8 uA
     - 118.0 uA
     - 123.8 uA
     - 0.042%
     - 0.065%
     - 0.014%

Each code step moves the current by about 3.0 uA, and the mismatch stays
below 0.07% at every code, because the replica loop follows the DN cells to
the UP current.

Model records
-------------

``make model-records`` runs the model over the whole output range in 5 mV
steps at every corner. It was last run on commit aa1bfc3, before the dump node
got its 10 pF and the amplifier was sized for offset, and it has not been run
since. On that commit it gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Worst mismatch magnitude, model
     - 0.0010%
     - 0.0003%
     - 0.0090%
   * - Worst mismatch magnitude, extracted core
     - 0.0004%
     - 0.0003%
     - 0.0079%
   * - Worst net charge magnitude a cycle
     - 0.96 fC
     - 0.83 fC
     - 1.99 fC
   * - Worst static phase offset
     - 9.5 ps
     - 8.3 ps
     - 19.2 ps
   * - Worst reference spur
     - -78.6 dBc
     - -80.0 dBc
     - -72.9 dBc
   * - Tri-state leakage
     - 0.035 nA
     - 0.005 nA
     - 0.96 nA
   * - Output noise at 1 MHz
     - 20.9 pA/rtHz
     - 19.5 pA/rtHz
     - 22.5 pA/rtHz

The phase offset and spur assume a loop filter of 2 pF at ``cpout`` and
2 kohm in series with 20 pF, a VCO gain of 1 GHz/V and updates at 625 MHz.
On that commit the model's net charge at fast peaked at 1.99 fC near 0.62 V,
between the three output voltages that the transistor testbench then
simulated, so the charge testbench now also runs at a quarter and three
quarters of the output range. The noise is dominated by the bias mirror
through its filters, while the cells alone give about 7.4 pA/rtHz. The filters
keep their corners near 400 kHz, because a slower filter holds the step that a
rail hold puts on the cell gates well past the 2 us recovery.

Self-test sequencer
-------------------

``cp_seq`` passes its self-checking testbench against a reference model and a
reset test in Icarus, which starts from every level of every input, X and Z
included, and finds no unknown output after reset. ``flow/run_flow.py`` takes
it through the stock OpenROAD flow on sg13g2_stdcell with a 100 ns tester
clock. It gives 40 cells (593 um2 of cells on a 120 um by 120 um die), no
violation after detailed routing, and a worst setup slack of 58.6 ns and hold
slack of 0.14 ns over the slow and fast corners with a 5% derate. The flow
times both corners with one parasitic extraction, and the kit's slow and fast
libraries are characterised at 125 C and -40 C.

``test_en`` is not synchronised before it restarts the state register. When
``test_en`` falls close to a clock edge, ``state`` can be wrong for one clock
period, while the forced outputs are already released. When it rises, keep
``step`` low for two clock periods before and after, so that no step is taken
at that edge.

Planted faults
--------------

Each sign-off run applies five deliberate faults to a copy of the project and
checks that a row catches each of them. All five were caught in the
clean-clone run of commit 0e6670c.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
   * - Replica amplifier inputs swapped (``cp_top``)
     - ``mismatch_range``
   * - One device of the amplifier's NMOS input pair at half its width
       (``cp_amp``)
     - ``buffer_offset``
   * - The gates of the trim's two largest bits crossed (``cp_bias``)
     - ``trim_step``
   * - The Via2 between each source half and its cascode half drawn at the
       wrong end (``layout/cp_core.py``)
     - LVS of ``cp_core``
   * - State register without its asynchronous reset (``cp_seq``)
     - ``sequencer_reset``

The fault on ``cp_amp`` puts 46 mV into a follower at typical and mid-rail,
and the dump buffer then holds the dump node away from ``cpout``, so the
steering nodes carry charge into ``cpout`` at every switch. It is caught by
the buffer's own offset over the output range, a DC sweep that signoff
repeats under the fault in seconds. In the run of 0e6670c the patched copy
read 63.0, 63.0 and 73.2 mV at typical, slow and fast against 7.7 mV. The
same fault read 2.09 to 9.82 fC of net charge at the points of
``net_charge_between`` in the CI run of commit 4f24ac7. With the trim's bits
crossed, the code steps by five fingers from 3 to 4 and back by seven from 7
to 8, and ``trim_step`` read steps of -23.2 to -22.1% and +16.0 to +16.6% at
the three corners in the run of 0e6670c.

Open items
----------

``signoff/pending`` lists every item that is missed or not built, with its
figure and reason. The stretch row for a 100 ps overlap is missed at slow,
because the drivers still shorten the dump-switch gate pulse there. The
stretch row for noise is missed, because the bias gate filters must keep
their corners near 400 kHz for the recovery. The net charge at fast stays
above the aim of 0.5 fC, mostly because of the dump buffer's systematic
offset of 5.4 mV there (row ``buffer_offset`` in the run of 0e6670c). A supply step moves the dump node away from
``cpout`` and raises the net charge for tens of ns, and no row holds that
case yet.
