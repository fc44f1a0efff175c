Design review
=============

The plan of the macro was reviewed before design work by working concrete
cases through it at the worst corner. Each finding below was fixed in the plan
or in the circuits, and each is covered by a row of the sign-off configuration
or a testbench. A row listed in ``signoff/pending`` is run and printed, but is
not met yet.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In the UP-only and DN-only states the dump buffer carries the idle
       cell's 100 uA. A class-A output keeps only 30 uA in its driven device,
       the second pole falls to about 70 MHz and the margin to 35 to 48
       degrees.
     - high
     - Class-AB output stage idling near 40 uA, nulling resistor sized for the
       lowest output gm.
     - Row ``pm_dump_buffer`` at steer -1, 0 and 1
   * - 2
     - With the tester clock stopped, registered enables never follow
       ``pump_en`` and the pump never pumps.
     - high
     - With ``test_en`` low the sequencer's outputs follow ``pump_en``
       combinationally. Only the test states are registered.
     - ``seq_bench`` case with the clock stopped in normal mode
   * - 3
     - A 100 kHz bias filter takes about 10 us to settle to 1%, against 5 us.
     - high
     - Filter corners near 400 kHz, and the filter resistors shorted while
       ``pre`` is high.
     - Row ``startup`` at every corner, stretch row ``noise``
   * - 4
     - At power-up the loop filter is at 0 V, the replica amplifier pins
       ``vbn`` at the supply, and the DN cells sink several times Icp when
       pumping starts.
     - high
     - A guarded precharge path in ``cp_mux`` ties ``cpout`` to a mid-rail
       divider while ``pre`` is high.
     - Row ``startup``, with the loop filter starting at 0 V
   * - 5
     - At the gm/Id that the headroom leaves (16 to 20), the planned unit
       areas give a 3-sigma mismatch of 5.4 to 6.8%.
     - high
     - 0.2 V for the source, 0.1 V each for cascode and switch, unit areas from
       the gm/Id actually reached.
     - Row ``mismatch_random``, 50 samples
   * - 6
     - At fast and the top of the range the replica loop's zero factor
       x = wu gm Rz^2 Cz falls to 1.5 to 2 and the margin to 48 to 55 degrees.
     - medium
     - Rz and Cz chosen for x above 5 at the worst corner, with the rep-node
       pole four times above crossover.
     - Row ``pm_replica`` at both range ends and every corner
   * - 7
     - The buffer offset moves both steering nodes each cycle, so the net
       charge budget summed to 2.11 fC.
     - medium
     - Systematic buffer offset held to 2 mV, leaving 1.72 fC in the budget.
     - Row ``net_charge`` at both range ends
   * - 8
     - Switches sized for 50 mV switch about 275 fF a cycle, and power
       reaches 0.9 mW with class-A amplifiers.
     - medium
     - Switches sized for 100 mV, class-AB amplifiers, power budget of
       0.57 mW.
     - Row ``power``

Findings of the second review
-----------------------------

Both cases were run on copies of the macro without their fix. With every DN
gate on ``vbn``, ``cpout`` had not come back into range 2 us after DN was
held (``recover`` testbench, typical). With the enables left on during reset,
``cpout`` ended precharge 352 mV above and 129 mV below the output range with
UP and DN held (``precharge`` testbench, slow).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - With the feedback clock stopped, the PFD holds UP and ``cpout``
       reaches the supply. The replica amplifier then drives ``vbn`` to 0 V
       and, with every DN gate on ``vbn``, only leakage could pull ``cpout``
       back when DN is asked for.
     - high
     - Every DN unit is a fixed part of about 20 uA on the mirror gate
       ``vbn0`` and a trim part of about 5 uA on ``vbn``, so DN keeps 80 uA
       with ``vbn`` at 0 V.
     - Own row ``recovery`` (``recover`` testbench: UP held 3 us, then DN)
   * - 10
     - During precharge the pump stays enabled. A PFD that holds DN pulls
       ``cpout`` through the 2.5 kohm divider to about 0.29 V, below the
       range, and drives ``vbn`` high.
     - high
     - ``cp_seq`` forces ``up_en``, ``dn_en``, ``up_frc`` and ``dn_frc`` low
       while ``rst_n`` is low.
     - ``seq_bench`` reset cases, and own row ``precharge_margin``
       (``precharge`` testbench with the PFD quiet, UP held or DN held)

Findings of the review of the first landing
-------------------------------------------

The macro that first met every binding row on the schematic was reviewed by
running cases that its testbenches did not. Each case below was run on that
commit.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - With both PFD pulses 200 ps wide and one of them 25 ps longer, the pump
       gain near lock was 133.7 uA at slow, 110.3 uA at typical and 113.6 uA
       at fast, and the UP and DN gains differed by 7.5% at slow. The drivers'
       first stage and the pass gate into the weak latch were still 60 to
       110 mV from the rail when a 200 ps pulse ended, so it reached the
       switch gates 15 to 19 ps shorter than a longer pulse. The testbench's
       200 ps phase error hid this (108.6 uA at slow).
     - high
     - The pump testbench measures the gain with phase errors of plus and minus
       25 ps. The drivers were redesigned with wide static devices in the AOI
       gate, a small split stage and two skewed predriver stages, so that
       each switch of a pair turns on before its partner turns off.
     - Rows ``pump_typical`` and ``pump_corners`` near lock, own rows
       ``pump_wide`` and ``pump_asymmetry``, stretch row ``pump_narrow``
   * - 12
     - A loop filter larger than the precharge can charge within the 2 us of
       reset ended start-up with ``cpout`` near 0.15 V, outside the range,
       while ``startup.settle_us`` passed, because it watched only the biases.
     - medium
     - Start-up counts as settled only once ``cpout`` is also inside 0.42 V to
       vdd - 0.42 V. The largest loop filter that the precharge serves is
       stated in the README as a condition of use.
     - Row ``startup``, and the start-up run that the README names
   * - 13
     - With DN held until ``cpout`` reached 0 V and then UP asked for,
       ``cpout`` was back in range in about 0.07 us, but ``vbn`` swung from the
       supply to 0 V and the DN trim stayed wrong for about 1.5 us. The
       recovery testbench tried only the hold at the supply.
     - medium
     - The recovery testbench holds ``cpout`` at each rail in turn and counts
       the time until ``cpout`` is in range and ``vbn`` is back within its
       settle band.
     - Own row ``recovery``
   * - 14
     - This table named a row ``precharge_excursion`` that the configuration
       calls ``precharge_margin``.
     - low
     - Name corrected.
     - Own row ``precharge_margin``

Findings of the review of the second and third landings
-------------------------------------------------------

The macro with the drawn and extracted core, the model, the sequencer's flow
and four planted faults was run on cases that its testbenches did not run,
with the extracted core and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The pump testbench read its charge over cycles 25 to 32, while the
       charge per cycle still drifted with the dump buffer's loop (time
       constant near 15 ns). Read from 120 ns, the gain at typical was
       105.8 uA against 95 to 105, and fits put slow and fast near 109 uA.
     - high
     - Every pump and charge figure is read from the last two windows of
       eight cycles of its run, and a figure that still moves between them
       by more than its tolerance (0.2% of the phase-error charge for the
       pump gain) is refused. The dump buffer's loop is faster.
     - Rows ``pump_typical``, ``pump_corners``, own row ``pump_centred``
   * - 16
     - While one cell has reached ``cpout`` and the other has not, the dump
       node carries a whole cell current and steps by 1.25 mV on 2 pF at a
       25 ps phase error. The lagging cell's common node carries that step
       into ``cpout``, so the gain erred by about C_common/C_dump and the UP
       and DN gains differed by 3.4% at typical.
     - high
     - 10 pF of cmim on the dump node, placed over the cells, and a dump
       buffer with twice the class-AB idle current and a larger nulling
       resistor, so that its loop stays stable with that load.
     - Own rows ``pump_asymmetry`` and ``pump_gain_error``
   * - 17
     - The gain near lock left its band at other phase errors and overlaps:
       111.7 uA at slow with a 10 ps phase error, and 141.7 uA at slow with a
       150 ps overlap, because the drivers do not settle within a short pulse
       at slow.
     - medium
     - Drivers that settle within a 150 ps pulse at slow.
     - Own rows ``pump_fine_phase`` and ``pump_short_overlap``
   * - 18
     - Over 30 mismatch samples at typical and mid-rail the net charge had a
       sigma of 0.99 fC, and its 3-sigma band of -3.72 to +2.23 fC left the
       2 fC limit.
     - high
     - The spread was split by device group. The drivers give 0.79 fC, both
       amplifiers 0.47 fC and the cells 0.24 fC. The amplifier's sinks, fold
       sources and NMOS pair were enlarged for offset, which halves the dump
       buffer's offset sigma.
     - Own row ``net_charge_random``, 30 samples
   * - 19
     - The charge testbench read 1.79 fC at fast with a 5 ps largest step,
       1.56 with 2 ps and 1.53 with 1 ps, and its charge per cycle still
       drifted through the window. The model put 1.99 fC at fast between the
       row's three points.
     - medium
     - Step chosen from a study recorded in the testbench, settled window,
       and more points along the output range.
     - Row ``net_charge``, own row ``net_charge_between``
   * - 20
     - On a Python that refuses system-wide installs, ``tools/setup.sh``
       stopped at pip, so the README's first command failed on a fresh
       machine.
     - medium
     - The Python packages are installed into a virtual environment under
       ``build/``, which the Makefile and CI put first on the path.
     - The README's two commands, run by CI on a clean clone with an empty
       home folder
   * - 21
     - The net charge drifted for hundreds of ns after pumping started, from
       -0.90 fC at 6 ns to -1.14 fC at 280 ns at typical, and rose past
       2 fC at fast. The loop filter of the testbench had no DC path, so the
       net charge ramped ``cpout`` by about 11 mV, and the dump buffer and
       the ``vbn`` filter lagged behind that ramp. The bias filters moved by
       less than 10 uV.
     - high
     - The charge testbench holds the mean of ``cpout`` through 1 kohm to the
       filter's held node, as a locked loop does, and reads a settled window.
     - Row ``net_charge`` at every corner on the settled reading
   * - 22
     - A PLL closed around the macro (625 MHz, 1 GHz/V, the datasheet's loop
       filter, core extracted) locked with a static phase offset of 6.9,
       11.4 and 19.6 ps at slow, typical and fast, against the model's 8.3,
       9.5 and 19.0 ps. Its reference spur was -71.6, -77.6 and -78.9 dBc
       against the model's -80.0, -78.7 and -73.0 dBc. The model placed the
       pump's charge as two lumps at the pulse edges, while the filter
       current swings by several fC within 120 to 450 ps of the reference
       edge.
     - medium
     - The model takes the output current's shape over a cycle from its
       settled driver testbench, adds the charge with which the loop cancels
       the net charge at the leading switch edge, and takes the spur from
       the 625 MHz part of that current through the kit's loop filter at the
       corner. A closed-loop testbench locks the macro at each corner.
     - The closed-loop record (``make closed-loop``), compared with the
       model in the datasheet

Findings of the review of the settled-pump landing
--------------------------------------------------

The macro with settled readings, the 10 pF dump node and the amplifier sized
for offset was run from a clean clone with an empty home folder, and on cases
that its testbenches did not run (extracted core, other blocks as
schematics). The review also corrected finding 21 above: its drift came from
the output ramping in a filter without a DC path, not from the bias filters.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The pump testbench ran five transients in one ngspice process, three
       of them 72 cycles long at a 2 ps step. With three simulations sharing
       the machine, a point ran past signoff's 30-minute time-out, five rows
       gave no value, and CI took 57 minutes on 8 cores.
     - high
     - Each lock run settles at a coarse step (trtol=1) and its last node
       voltages start a fine run of 16 cycles at 2 ps, which is read. A study
       in each testbench's comments shows that both ways read the same. The
       pump's default point takes about 8 minutes and a charge point about
       2 minutes with the machine loaded. On commit 4f24ac7 the pump runs
       settle for 48 cycles and the charge runs for 20 and are read at 3 ps,
       and CI on a clean clone took 29 minutes 40 seconds on 8 cores. With
       the trim's rows, the settling runs use the trapezoidal rule and the
       input-width fault reruns the DC row ``buffer_offset``. CI on a clean
       clone of commit 0e6670c took 31 minutes 25 seconds, and the trim's
       long pump runs now start first among the own rows.
       CI on a clean clone of commit 909390b then took 28 minutes
       28 seconds.
     - CI on a clean clone, with each configuration's time printed
   * - 24
     - The charge testbench stopped with an error when its last two windows
       differed by more than its tolerance, so the planted fault
       ``amp_input_width_halved`` gave no value at fast and the top of the
       range and was not counted as caught.
     - high
     - Every pump and charge reading is printed with its drift between the
       last two windows, and the drift is judged by own rows of its own at
       the same tolerances. The fault now fails the row ``net_charge`` with a
       value at every point. It fails ``net_charge_between`` at every point
       (2.09 to 9.82 fC in the run of commit 4f24ac7). Its entry now names
       the own row ``buffer_offset``, a DC sweep of the dump buffer's offset,
       which it fails at every corner (63.0 to 73.2 mV against 7.7 mV in the
       run of commit 0e6670c).
     - Own rows ``pump_settled``, ``net_charge_settled`` and the other drift
       rows, own row ``buffer_offset`` and the fault entry of
       ``amp_input_width_halved``
   * - 25
     - The start-up and recovery figures counted ``vbp``, ``vbn0`` and
       ``vbn`` only. The main DN trim gates ``vbnf`` settled 4.5 to 5.5 us
       after the supply ramp and 2.8 to 3.5 us after a rail hold, against
       5 and 2 us.
     - medium
     - Both figures count every cell gate (``vbp``, ``vbn0``, ``vbn``,
       ``vbnf``, ``vcp``, ``vcn``). A pass device in the ``vbn`` filter holds
       ``vbnf`` while ``vbn`` is outside its working window, a 10 kohm path
       speeds the filter while ``pre`` is high, and the replica zero is
       20 kohm with 7 pF.
     - Rows ``startup`` and ``recovery`` at every corner
   * - 26
     - At slow the five-stage skewed drivers take 80 to 100 ps an edge, so a
       longer pulse is stretched more. The settled gain near lock is 7.8%
       above the cell current at slow, 111.5 uA with 10 ps phase errors and
       141.3 uA with a 150 ps overlap, and the drivers' timing mismatch gives
       0.79 fC of the net charge's 1.06 fC sigma.
     - high
     - The steering switches are halved to 10 um, and four-stage drivers
       with a wide AOI gate and split stage drive them, with the enable and
       force devices at the rails of the AOI gate. Two other arrangements
       (gated rails with an alignment latch, and dummy devices on ``cpout``)
       were tried first and dropped, as the design failures note records.
     - Own rows ``pump_gain_error``, ``pump_fine_phase``,
       ``pump_short_overlap``, ``net_charge_random``, stretch row
       ``pump_narrow``
   * - 27
     - A PLL closed around the macro locks with about -1.1 fC a cycle at every
       corner, which uses more than half of the 2 fC limit before mismatch.
     - low
     - With the narrower switches and the new drivers the net charge lies
       between -0.35 and +0.47 fC at slow and typical over the output range.
       At fast it is +1.16 to +1.31 fC, above the aim of 0.5 fC. The model
       of the run of commit 4f24ac7 separates it at fast: the dump buffer's
       systematic offset (5.4 mV, against 0.8 mV at typical and 0.3 mV at
       slow) puts 0.72 to 1.26 fC through the steering nodes, the switching
       residual 0.56 to -0.02 fC, and the drivers' on-time difference and the
       static mismatch under 0.05 fC each, so the buffer's offset sets it.
       Which devices inside the buffer set that offset at fast was not
       separated.
     - Row ``net_charge``
   * - 28
     - The design failures note held a left-over merge marker and a repeated
       sentence fragment.
     - low
     - The two sections are merged.
     - Reading of the note
   * - 29
     - The dump node's mean sits 4.07 mV above ``cpout`` at fast, and at
       0.218 fC per mV that hides +0.89 fC of the net charge. The switching
       term alone is -2.08 fC at fast, so a change that removes the buffer's
       offset first fails the row ``net_charge``.
     - high
     - The dump buffer is unchanged, so by the slope of this finding its
       offset still adds about +0.9 fC at fast, and the switching term of
       the new drivers is near +0.3 to +0.4 fC there. A smaller buffer
       offset would now lower the net charge at fast, not raise it.
     - Row ``net_charge`` at fast
   * - 30
     - With its four switch gates driven by ideal complementary sources with
       10 ps edges, the core meets the pump rows (gain +0.9 to +2.2% above
       the cell current, 96.4 to 103.3 uA with 10 ps phase errors), so the
       drivers, not the core, set those rows.
     - high
     - Sets the target of the driver attempts in finding 26: switch-gate
       edges near 10 ps at slow, complementary outputs that cross at a set
       level.
     - Own rows ``pump_gain_error``, ``pump_fine_phase``,
       ``pump_short_overlap``
   * - 31
     - A supply step of 120 mV in 20 ns moves the dump node's mean by 22 mV
       while ``cpout`` moves by 2 mV, and the net charge per cycle goes from
       -1.14 to -5.3 fC at fast for more than 40 ns.
     - medium
     - Not fixed yet. The dump buffer's bias and compensation must be
       referred to the rail that the supply step moves, and the cascode
       gates must follow their rail.
     - No row yet. The supply-step case is listed in ``signoff/pending``.
