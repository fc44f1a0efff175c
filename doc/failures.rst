Design failures
===============

Each failure met while the macro was designed is kept here with its cause
and its fix, so that the same mistake is not made twice.

Loop filter left floating at the operating point
------------------------------------------------

The first lock transients gave a pump current of 29 uA and a net charge that
did not change across the output range. The loop filter has no DC path, so
the operating point left ``cpout`` at the 40 mV that leakage sets, and every
cell ran in triode. The testbenches now start the filter at ``vout`` with an
initial condition on ``cpout`` and the filter's inner node.

Replica loop margin at fast
---------------------------

With Rz of 5 kohm and Cz of 20 pF, the replica loop kept 52 degrees of phase
margin at fast with ``cpout`` at the top of the range, against 55. The loop
crossed over near 2.8 MHz, while the zero had moved up to about 2.3 MHz with
the low resistor and capacitor values of that corner, so the zero gave too
little phase. Rz was doubled to 10 kohm, which raises the crossover and halves
the zero frequency. The margin is now 72 degrees or more at every corner
(``signoff sim`` of the stability testbench at typical, slow and fast).

Pump gain above its band after a phase error
--------------------------------------------

The first pump-gain transients read the charge over cycles 4 to 11 and gave
87 uA at typical. The dump buffer takes about 30 ns to settle to the mean
current that a 200 ps phase error leaves on the dump node, so the charge per
cycle was still climbing. The pump testbench now holds ``cpout`` at mid-rail
and reads the charge from 40 ns, which gave 104.8 uA at typical and 109.8 uA
at slow, against bands of 95 to 105 and 90 to 110. The remaining excess comes
from the dump node, which steps while one cell is away from it for a pulse,
and from the drivers, which stretch a 400 ps pulse by several ps more than a
200 ps pulse. The dump decoupling was raised from 0.5 to 2 pF (102.7 uA at
typical, 108.6 uA at slow, dump-buffer margin still 72 degrees at fast).

Start-up slewed by the replica zero capacitor
---------------------------------------------

With Cz of 20 pF the start-up took 4.6 us at slow against 5 us. ``vbn`` sat at
0 V until 3 us, because the replica cells can charge ``rep`` and Cz with no
more than the 5 uA of the trim part. Rz of 14 kohm with Cz of 10 pF keeps the
replica margin at 69 degrees or more and brings the start-up at slow to
3.3 us.

The co-simulated sequencer runs once
------------------------------------

The test-pin and start-up testbenches first ran several transients after
``reset`` in one ngspice process. Icarus refuses to run a ``d_cosim``
instance a second time ("This VVP simulation has already run and can not be
reused"), so every later run had no sequencer outputs. Each testbench that
uses the sequencer now runs exactly one transient. The test-pin testbench
releases ``cpout`` with a tester relay between normal and test mode, and the
precharge cases with the PFD held active have a testbench of their own.

Test-pin current read before the replica loop settled
-----------------------------------------------------

The first test-pin runs gave a DN error of 1.9% at slow against 1%. In test
mode ``cpout`` is not held, so it moves by twice the T-switch drop (about
30 mV at slow) when the sequencer steps from UP to DN. The replica loop then
slews ``rep`` and Cz with its trim current, and the main DN gates follow
through their RC filter for about 2 us. The current had been read 0.6 us after
the step. Each state now dwells 3 us, as a tester reading a settled current
would, and the error is 0.03% or less at every corner.

Operating point found only by the transient fallback
----------------------------------------------------

At slow, several testbenches reached their operating point only through
ngspice's transient fallback, after gmin and source stepping had failed. The
test pad was a capacitor alone, which leaves ``atest`` without a DC path while
the T-switch is off. The pad now has a 10 Mohm leakage path as well, and every
operating point converges by gmin stepping.

Driver rework for the pump-gain margin at slow
----------------------------------------------

At slow the pump gain is 108.6 uA against a band of 90 to 110 uA, because the
drivers' inner nodes are still 0.1 to 0.2 V from the rail when a 200 ps pulse
ends, so a 400 ps pulse is stretched by about 17 ps more than a 200 ps pulse.
Three-stage drivers without the cross-coupled pair and the predrivers settled
in time and brought the gain at slow to about 103.5 uA. They were not adopted,
because a pass gate strong enough to settle on the true side and an inverter
on the complement side move the net charge by 4.5 fC from slow to fast, and
fast reached 3.4 fC against 2 fC. Resizing the final stages only shifts that
balance by the same amount at every corner. The four-stage drivers were kept.
A predriver behind a smaller pass gate, or a self-timed final pair, are the
next candidates.

Pump testbench read the same phase error twice
----------------------------------------------

The first near-lock pump runs gave phase errors of +25, 0 and +25 ps instead
of +25, 0 and -25 ps. The DN width was written as ``shift < 0 ? -shift : 0``,
and ngspice's parameter parser loses the unary minus after ``?``, so the DN
pulse became 25 ps shorter instead of longer. Each run now sets a flag of 0 or
1 for the earlier pulse with ``alterparam``, and the post-processing measures
both pulse widths at half the supply and refuses phase errors that are not in
falling order.

Recovery command that missed the range at slow
----------------------------------------------

The first two-direction recovery runs held DN for the time that 100 uA takes
to move the loop filter by half the supply. After the hold at the supply,
``vbn`` starts from 0 V, so the DN cells sink only the 80 uA of their fixed
parts, and at slow ``cpout`` stopped at 0.685 V, above the 0.42 to 0.66 V
range. The command after that hold is now timed for 80 uA, and ``cpout`` lands
inside the range at every corner.

Drivers that stretched short pulses at slow
-------------------------------------------

Near lock, with both pulses 200 ps wide and one 25 ps longer, the pump gain
was 133.7 uA at slow, because the drivers' first stage and the pass gate into
the weak cross-coupled pair had not reached the rail when a 200 ps pulse ended.
Four attempts led to the present drivers.

#. The four-stage drivers were resized with a stronger AOI gate and a pass
   gate sized like its inverter, with the weak pair kept or removed. At slow
   the AOI's PMOS stack and the pass-gate output still took 40 to 100 ps an
   edge, and the width still grew by about 1 ps for every 25 ps of input. The
   enable and force devices, which switch only in test, were then made wide,
   and the split stage was made small and followed by two predriver stages.
#. Inverters alone, with one more inversion on the true side, left 60 ps of
   skew between the pair at slow, and both UP switches were off for a moment
   at turn-off. They were dropped.
#. Balanced five-stage drivers without skew brought slow to 111.7 uA, but the
   UP and DN gains differed by 8% at typical. The UP dump switch turned off
   before the output switch turned on, which kicked the UP cell's common node.
   Every stage is now skewed so that each switch of a pair turns on before its
   partner turns off, and the UP and DN switch events are lined up within 1 to
   4 ps at typical.
#. A weaker pull-up on the UP dump gate brought the asymmetry at fast to 0.7%,
   but raised the gain at slow to 110.7 uA, and less overlap on both channels
   raised fast to 111.4 uA. Neither was adopted.

The skew that makes the switches overlap shortens the dump-switch gate pulse
by about 50 ps at slow, so a 100 ps overlap still does not pass at slow.

Pump testbench step too coarse for a 25 ps phase error
------------------------------------------------------

With a 5 ps largest time step, the present drivers read an asymmetry of 10.3%
at fast on the schematic core, 2.8% with a 2 ps step and 2.5% with a 1 ps step
(``signoff sim`` of the pump testbench at fast), because the charge that a
25 ps phase error adds is only about 2.5 fC a cycle. The pump testbench now runs with
a 2 ps largest step. A 1 ps step took about 15 minutes for the three
transients of one corner, which CI cannot afford for every row that uses them.

DRC errors in the first core layout
-----------------------------------

The first drawn core failed the kit's DRC deck in two rules. The UP output and
dump switches were 0.66 um apart, which left a 0.30 um gap in pSD against
0.31 um (pSD.b), so the dump switch was moved by 0.1 um. Two Via1 pads stacked
on a 0.16 um device strip left 108 Metal1 notches (M1.b), because the kit's
device strips are narrower than a Via1 with its enclosure. Every column of
vias on a strip is now covered by one Metal1 pad.

Amplifier gain predicted 2.9 dB low by the sizing
-------------------------------------------------

The sizing predicted 80.0 dB of gain and 14.0 MHz of unity-gain bandwidth at
typical, where ngspice gives 82.9 dB and 10.9 MHz for ``cp_amp`` in a follower
loop. Three causes were found in the operating point of the drawn amplifier
(ngspice ``op`` of the follower in ``tests/cases/amp_gain_typ.sp``). The fits
took every device at a drain-source voltage of 0.4 V, while the devices sit
between 0.13 V (NMOS cascodes) and 0.93 V (PMOS pair). The equations treated
the folded stage as one output node, while the floating class-AB pair lets the
two output gates swing by 648 and 105 per volt of input, and they left out the
cascodes' body effect. At mid-rail the PMOS tail is near triode, so the PMOS
pair carries 1.7 uA of its planned 3 uA. The fits now take the drain-source
voltage as a fourth input and fit gmb as well, and the equations solve both
gate nodes. Fed with the simulated operating point, they give 83.6 dB and 12.2
MHz (``make test``, ``tests/test_sizing_gain.py``). The gain test's tolerance
is now 1.5 dB instead of 6 dB. The held-out gds error of the quadratic fits is
5.4% (NMOS) and 10.5% (PMOS) RMS. The held-out samples are the held-out
geometries at every drain voltage and every geometry at the held-out drain
voltages (0.15, 0.3, 0.55 and 0.85 V), so they span more than the single drain
voltage of the first fits (2.4% and 7.1% there). Leaving out the samples
within 50 mV of saturation gave 3.4% and 7.9% but moved the predicted gain 2
dB away from ngspice, because the NMOS cascodes work there. The PMOS figure
stays above the 3.5% average device-model error that "PolyGP: Improving
GP-Based Analog Optimization through Accurate High-Order Monomials and
Semidefinite Relaxation" reports in Section 1, where each input spans 4X about
its centre (Section 4). The sweeps here span three decades of current density.

Model stopped by a large amplifier offset
-----------------------------------------

With one device of the amplifier's NMOS input pair at half its width (the
planted fault on ``cp_amp``), the ``model`` testbench stopped instead of
giving figures, because its search for the replica amplifier's input error
spanned only 10 mV either way, while the fault moves it by 54 mV. Its fine
DC sweeps also stopped one point short there, because the sweep end lay only
a thousandth of a step past the last point. The coarse search now spans
100 mV either way in 1 mV steps, and every sweep ends half a step past its
last point. With the fault the model gives a dump buffer offset of 60 mV and
a net charge of 8.1 fC at typical, and still agrees with the extracted core's
mismatch within 0.009 percentage points (``signoff sim`` of the ``model``
testbench at typical on a patched copy).

Bias filter bypass that could not settle the filters
----------------------------------------------------

The first quieter bias filters had 1 Mohm of rhigh against 12 pF of cmim at
``vbp`` and ``vbn0``, and a third such filter at ``vcn``, bypassed by the
existing 2 and 4 um transmission gates while ``pre`` is high. The noise fell
to 11.2 pA/rtHz at typical, 10.3 at slow and 13.1 at fast, but start-up at
slow took 11.5 us against 5 us. Near mid-rail at 1.08 V both halves of the
gate at ``vbp`` are held off by their body effect, so the 50 kohm resistor
had been doing the settling, and the 10 uA diode needs about 0.7 us to slew
12 pF down from the supply. ``vbp`` was left 33 mV above ``pref`` when
``pre`` fell and then followed with a time constant near 20 us. With the
capacitors back at 6.5 pF (2 pF at ``vcn``), 2 Mohm resistors and 8 um
bypass halves at ``vbp`` and ``vcn``, start-up at slow took 3.1 us. Later,
20 pF capacitors at ``vbp`` and ``vbn0`` with 16.6 kohm, which keep the
400 kHz corner, still left ``vbp`` 300 mV above its final value when ``pre``
fell at slow.

Gate leakage that moved vbp after the reset
-------------------------------------------

With 2 Mohm at ``vbp``, start-up at fast read 4.5 us. The PMOS cells draw
about 0.45 nA of gate current at 105 C, which leaves ``vbp`` 0.67 mV away
from ``pref`` (``op`` of the noise testbench at fast) once the bypass opens.
That step settles with the filter's 10 us, and the replica loop follows it
on ``vbn`` with about seven times the amplitude, so ``vbn`` was still moving
through its band when the run ended. A 750 kohm resistor brought start-up at
fast to 2.6 us.

Slow bias filters against the recovery row
------------------------------------------

With 750 kohm at ``vbp`` (about 6 us), recovery at typical took 3.4 us
against 2 us. While ``cpout`` is held at the supply, the UP sources fall into
triode, and their gate charge moves ``vbp`` by about 7 mV. The same step
comes back when the hold ends, and the replica loop follows it on ``vbn``,
so ``vbn`` drifted through its band for several microseconds. With ``vbp``
back at 50 kohm and 6.5 pF but 2 Mohm filters kept at ``vbn0`` and ``vcn``,
recovery at fast took 3.5 us, because the DN hold at 0 V moves ``vbn0`` by
9 mV and ``vcn`` by 35 mV in the same way. Every cell gate filter must let
such a step die within the recovery, which means a time constant near 0.4 us
whatever the hold time, so the filters went back to their 400 kHz corners.
Only the ``vbn0`` capacitor grew, to 13 pF with 25 kohm, which halves its step.

Output noise above 10 pA/rtHz
-----------------------------

The stretch row on output noise at 1 MHz is still missed after three
attempts (``signoff sim`` of the ``noise`` testbench, extracted core).

#. Bias filters of 1 Mohm and 12 pF with a new filter on ``vcn`` gave 11.2,
   10.3 and 13.1 pA/rtHz at typical, slow and fast. Start-up failed, as
   described above.
#. Filters of 2 Mohm and 6.5 pF at ``vbn0``, 2 Mohm and 2 pF at ``vcn``, and
   750 kohm or 50 kohm at ``vbp`` gave 11.6, 10.6 and 13.7 pA/rtHz, or 17.7,
   16.2 and 19.9. Recovery failed in both, as described above.
#. With 2 Mohm filters at ``vbp``, ``vbn0`` and ``vcn``, moving the ``vbn``
   filter from 400 to 100 kHz (160 kohm) gave 8.4, 8.0 and 9.1 pA/rtHz. After
   ``cpout`` was held at 0 V, however, the main DN trim gates at slow were
   still 10 mV from their final value 6 us after the command, while they
   settle in 3.6 us with the 400 kHz filter, so the DN current stays up to 20%
   wrong for most of 10 us. The filter went back to 400 kHz.

The macro keeps every filter near 400 kHz and gives 19.5, 18.2 and
21.3 pA/rtHz, against 20.9, 19.5 and 22.5 before. Holding one gate at a time
with an ideal 1 nF in a diagnostic copy at typical puts 13.7 pA/rtHz on
``vbp``, 7.6 on ``vbn0``, 6.0 on ``vbnf`` (the replica loop through the ``vbn``
filter), 4.4 on ``vcn`` and 1.7 on ``vcp``, and leaves 7.4 with every gate
held. Each filter must let the step from a rail hold die within the recovery,
and the ``vbp`` diode must slew its capacitor within the reset, so the row
cannot be met without changes to the cells or to the replica loop.

Pump gain read before the dump buffer settled
---------------------------------------------

The pump testbench read the charge over cycles 25 to 32 and gave 104.9 uA at
typical. Run to 134 ns, the charge per cycle kept rising with a time constant
of about 15 ns and settled at 105.8 uA. After four cycles the mean of ``dump``
differed by 3.1 mV between the runs with UP first and with DN first, because
the dump buffer takes up the mean current that a phase error leaves on the
dump node only as fast as its loop crosses over (near 9 MHz), and both common
nodes carry that difference into ``cpout`` on every pulse. The testbench now
reads the last two windows of eight cycles of each run and refuses a
phase-error charge that still moves by more than 0.2% between them.

Dump node that steps while one cell leads
-----------------------------------------

With 2 pF on the dump node the settled UP/DN gain asymmetry was 3.4% at
typical (scratch runs of the pump testbench to 134 ns, extracted core), against
2%. While one cell has reached ``cpout`` and the other has not, the dump node
carries a whole cell current and steps by about 1 mV a cycle, which the buffer
cannot follow at 625 MHz. The later cell's common node carries that step into
``cpout``. Three attempts led to the present dump node.

#. 20 pF alone on the dump node brought the asymmetry to 1.45% and the gain
   down by about 2 uA at typical, but the buffer's output pole fell below its
   crossover. The charge per cycle rang with a period near 100 ns and had not
   settled by 134 ns.
#. 10 pF alone left a phase margin of 50.4 degrees at slow and 50.7 degrees at
   fast (steer 0), against 55 (scratch runs of the stability testbench).
#. 10 pF with the dump buffer's class-AB idle current doubled to about 80 uA
   raised the worst margin to 57.2 degrees. Doubling the nulling resistors to
   20 kohm a half in both amplifiers then gave 64.9 degrees or more for the
   dump buffer and 73.8 degrees or more for the replica loop over every corner,
   steering state and output voltage. This is the present design. Settled, it
   gives 103.3 uA and 1.73% asymmetry at typical, 108.3 uA and 0.60% at slow,
   and 105.3 uA and 1.60% at fast.

Pump gain above the held cell current at slow
---------------------------------------------

With the dump node fixed, the settled pump gain near lock is 108.3 uA at slow
against a held cell current of 100.3 uA, 8.0% apart against 3%
(``signoff sim`` of the pump testbench at slow, extracted core). The charge
of a single UP pulse at slow rises with its width at 150, 119, 108 and 104 uA
in the steps from 150 to 250 ps, and that of a DN pulse at 132, 111, 108 and
104 uA, so a longer pulse is still stretched by more at the switches. At slow
the predrivers take 80 to 100 ps an edge, and no driver node reaches its rail
within a 200 ps pulse. The first rework of the drivers is described in
"Drivers with the skew in the last stage only" below.

Net charge read while the output ramped
---------------------------------------

The charge testbench read eight cycles from 6 ns of a 20 ns run. Run on to
300 ns at typical and mid-rail (extracted core, 5 ps step), the same deck read
-0.94, -1.03, -1.12, -1.16 and -1.19 fC from 6, 20, 100, 200 and 280 ns. The
bias filters were not the cause: ``vbp``, ``vbn0``, ``vcp`` and ``vcn`` moved
by less than 10 uV over the run. The loop filter had no DC path, so the net
charge ramped ``cpout`` down by 11 mV in 300 ns. The dump buffer lagged that
ramp by 0.6 mV, which the steering nodes turn into charge, and the replica
loop moved ``vbn`` by 5 mV while the main trim gates followed through their
400 kHz filter. A locked loop holds the mean of ``cpout`` still, so the
testbench now returns the net charge to the held node through 1 kohm. ``cpout``
then settles within 1 mV of ``vout``, ``vbn`` moves by 0.5 mV, and the charge
per cycle settles with the dump buffer's own time constant of about 20 ns
(-1.124 fC at 100 ns, with 0.002 fC between the last two 8-cycle windows).
The testbench runs 44 cycles with a 2 ps largest step and refuses a reading
whose last two 8-cycle windows differ by more than 0.02 fC. The model's driver
testbench, which holds its output, now runs as long and reads its charge the
same way.

Net charge spread under mismatch
--------------------------------

Thirty mismatch samples of the charge testbench at typical and mid-rail gave
a mean of -0.74 fC and a sigma of 0.99 fC (20 ns run, 5 ps step, extracted
core), so the band of 3 sigma left plus and minus 2 fC. The terms were
separated by runs with mismatch in one group of devices only (eight samples
each, the others with ``mm_ok=0``, same testbench):

============================== ===========
Devices with mismatch          Sigma (fC)
============================== ===========
Switch drivers (``cp_drive``)  0.79
Both amplifiers (``cp_amp``)   0.47
Cells of ``cp_core``           0.24
Steering switches              0.10
============================== ===========

The root sum of squares, 0.96 fC, accounts for the whole spread. The drivers
are the largest term, through the on-times of the two switch pairs. The
amplifier term comes from the dump buffer's offset, which the steering nodes
turn into about 0.17 fC a cycle for each mV (a 5 mV source in series with the
buffer's input moved the charge by 0.70 fC, and the same source at the
replica amplifier by 0.002 fC). In a follower at typical and mid-rail, the
amplifier's offset sigma was 4.4 mV, of which the folded-stage sinks gave
3.0 mV, the fold sources 2.3 mV and the NMOS input pair 1.9 mV.

Three amplifier sizings were tried at the same currents:

#. The sizes of the sizing run, described above.
#. The sinks lengthened from 2 to 4 um, the fold sources and the PMOS mirror
   legs doubled in width and length, and the NMOS input pair made 3 by 3 um.
   The offset sigma fell to 2.1 mV, but the longer sinks left the buffer
   3.9 mV below ``cpout`` at fast and 105 C, and the settled net charge at
   fast and mid-rail grew from -2.02 to -2.85 fC.
#. The same with the sinks at 12 by 4 um, the ratio of the sizing run. The
   offset sigma is 2.0 mV, the systematic offset at fast and mid-rail is
   +1.8 mV, and every phase margin stays above 61 degrees. Thirty samples of
   the settled reading (2 ps step) give a sigma of 1.06 fC and a band of 3
   sigma from -4.13 to +2.20 fC. The settled reading was not run over
   mismatch with the first sizing, so the two sigmas are not from the same
   testbench.

The row on the net charge under mismatch stays pending. The drivers' term
must come down before the band fits inside plus and minus 2 fC.

Pump reading refused at fast after the offset sizing
----------------------------------------------------

With the amplifier sized for offset, the pump testbench refused its reading at
fast at every point. The phase-error charge overshoots near cycle 36 and then
settles slowly, and after 56 cycles it still moved by 0.32% between the last
two windows (150 ps overlap), against 0.2%. A scratch run of the same deck to
80 cycles gave 0.15% after 64 cycles and 0.02% after 72. Every pump run is now
72 cycles long.

Drivers with the skew in the last stage only
--------------------------------------------

The drivers were first studied alone at slow, with single pulses of 150, 175,
200 and 225 ps through 100 ohm with 30 ps edges, loaded by the four switches
of ``cp_core`` and an ideal 100 uA into each common node. With the previous
drivers, the charge of a pulse grew by 175 uA (UP) and 131 uA (DN) times the
added width between 150 and 175 ps, and by 111 and 108 uA between 200 and
225 ps. The AOI gate's PMOS stack, the pass gates and the predrivers took 80
to 170 ps an edge, and the skew of the last two stages made each switch of a
pair overlap its partner by about 50 ps at each edge. The dump-switch gate
pulse was therefore 50 to 100 ps shorter than the input and never reached the
rail at 150 ps.

The reworked drivers have larger AOI signal devices, pass gates, split
inverters and predrivers, and smaller second predrivers and switch drivers
(widths in um, NMOS over PMOS, the previous drivers in parentheses):

.. list-table::
   :header-rows: 1

   * - Stage
     - UP
     - DN
   * - AOI signal devices
     - 4 / 10 (3 / 6)
     - 4 / 10 (3 / 6)
   * - Pass gate
     - 1.5 / 3.5 (1 / 2.5)
     - 1.5 / 3.5 (1 / 2.5)
   * - Split inverter
     - 1.5 / 3.6 (1.2 / 3)
     - 1.5 / 3.6 (1.2 / 3)
   * - Predrivers
     - 1.5 / 3 (1 / 1.9)
     - 2 / 5.5 (1.2 / 3.6)
   * - Second predrivers
     - 3 / 4 (2.5 / 6)
     - 2.5 / 4.5 (3.5 / 5)
   * - Switch drivers
     - 5 / 3.5 true, 5 / 4 complement (7 / 4.2)
     - 3.5 / 9.5 (6 / 15)

Only the switch drivers are skewed, so each
switch of a pair turns on 8 to 37 ps before its partner turns off, measured
at half the supply on the drivers alone over the three corners. Alone at
slow, they give 113 and 112 uA between 150 and 175 ps, and 102 and 104 uA
between 200 and 225 ps, at 12 uW less driver power at typical.

Other trials on the drivers alone were dropped. Larger predrivers alone gave
147 and 131 uA between 150 and 175 ps. Drivers without skew in any stage
turned the UP dump switch off 6 ps before the output switch turned on at slow,
and cost 39 uW. Drivers without the predrivers, with the true and complement
branches crossed to keep the polarity, gave 139 and 216 uA. Faster first
stages ahead of the previous skewed last stages gave 134 and 125 uA and cost
46 uW. The difference between the UP and DN charges of a driver-alone run
follows the switch overlaps through the ideal common nodes. For one trial it
moved by 2.2 fC at fast while the charge testbench moved by 0.2 fC, so only
the charge testbench judges the net charge.

In the pump testbench (``signoff sim``, extracted core) the reworked drivers bring
the gain near lock at slow from 108.3 to 104.7 uA, which is still 4.4% above
the held cell current of 100.3 uA against 3%. With a 150 ps overlap the gain
at slow falls from 141.5 to 114.6 uA against 110, and with 10 ps phase errors
from 111.6 to 106.8 uA. The UP/DN asymmetry at slow rises from 0.6% to 1.94%
against 2%, and with a 100 ps overlap the gain at slow rises from 312.8 to
462.0 uA. At typical the gain is 103.2 uA (2.3% above the cell current,
1.98% asymmetry) and at fast 105.4 uA (1.7%, 1.12%), and with 10 ps phase
errors 104.1 and 106.1 uA. The supply power at typical falls from 0.866 to
0.853 mW. The drivers were not adopted, because the net charge at fast is
2.66 fC against 2 fC, where the previous drivers give 1.38 fC (charge testbench
with ``vout_frac`` 0.5). At slow and typical it is 1.17 and 1.82 fC.

The excess that is left is spread over the whole chain. At slow, the pulse
at every node from the AOI gate on still grows 1 to 3% faster than the input
between 200 and 225 ps, and enlarging one stage mostly slows the stage ahead
of it. The core adds its own share as well (at typical, 2.4% in the pump
testbench against 0.9% for the previous drivers alone).

Main DN trim gates left out of the start-up and recovery figures
----------------------------------------------------------------

The start-up figure counted ``vbp``, ``vbn0`` and ``vbn``, and the recovery
figure counted ``vbn`` alone, so both rows were read as met while the main DN
trim gates ``vbnf`` were still moving. Both figures now count every gate that
sets a cell current (``vbp``, ``vbn0``, ``vbn``, ``vbnf``, ``vcp`` and
``vcn``). With the circuit of commit f3645a8, start-up then takes 5.54 us at
slow against 5 us (4.52 us at typical, 3.78 us at fast), and recovery takes
3.49, 3.18 and 2.81 us against 2 us (``signoff sim`` of the ``startup`` and
``recover`` testbenches, extracted core). In every case ``vbnf`` is the last
gate to settle.

The cause is the replica loop as much as the filter. At start-up the replica
UP unit carries no current until ``vbp`` has come down, at about 1.5 us at
slow, so ``rep`` and the zero capacitor sit near 0 V. The replica cells then
charge them with the 5 uA of the trim part, ``vbn`` stays at 0 V until 3.1 us,
and ``vbnf`` follows it there through its filter. While ``cpout`` is held at a
rail, ``vbn`` sits at the other rail and ``vbnf`` follows it, and after a hold
at 0 V the replica slews the zero capacitor for another 1.2 us. A rail step
takes the 400 kHz filter more than 2 us to undo.

Six attempts were run on scratch copies of both testbenches at slow
(commit f3645a8, extracted core), the last three also at typical and fast.

#. A hold of ``vbnf``: two current-starved detectors on ``vbn``, loaded from
   ``vbp`` and ``vbn0``, turn off an NMOS in series with the 40 kohm resistor
   while ``vbn`` is outside its working window. A path across the resistor
   while ``pre`` is high was added, and a transmission gate tied ``rep`` to
   ``cpout`` while ``vbn`` was outside the window or ``pre`` was high.
   Start-up took 4.39 us, but after the hold at 0 V the replica DN cells sank
   their whole trim current from ``cpout`` through the gate and held it at
   0.05 V after the command.
#. The hold alone, with the replica zero made of 28 kohm and 5 pF. Start-up
   took 4.60 us and recovery 2.46 us after the hold at the supply and 2.16 us
   after the hold at 0 V. After the hold at the supply ``vbn`` overshoots to
   0.53 V inside the window and pulls ``vbnf`` up by 35 mV.
#. As the second, with a 10 kohm path across the filter resistor while ``pre``
   is high and the upper detector loaded from ``vbp``. Start-up took 4.98 us
   and recovery 2.40 and 1.61 us. Before ``vbp`` has come down the upper
   detector reads ``vbn`` as high, so the window closed early and ``vbnf``
   reached only 0.2 V before the hold.
#. As the third, with the upper detector ignored while ``pre`` is high, the
   zero capacitor tied to ``cpout`` while ``pre`` is high, and the pass device
   turned on again about 0.4 us after ``vbn`` has come back into its window.
   Both rows were met at every corner (start-up 4.26, 2.04 and 2.07 us,
   recovery 1.78, 1.71 and 1.58 us), but the replica margin at fast fell from
   71.0 to 61.9 degrees, because 28 kohm halves the pole at ``rep``.
#. As the fourth with the zero back at 14 kohm and 10 pF. Recovery took 2.12 us
   at typical and 2.21 us at fast, because ``vbn`` itself needs 1.8 us after
   the hold at 0 V.
#. As the fourth with the zero at 20 kohm and 7 pF. Both rows were met at
   every corner (start-up 4.26, 2.05 and 2.23 us), but the zero capacitor
   loads ``cpout`` during the reset. With the start-up testbench's large
   filter capacitor at a 315 um side (149 pF in all), ``cpout`` ended the reset
   at 0.405 V, below the output range.

The macro keeps the last circuit without the link from the zero capacitor to
``cpout``. Instead the pass device turns on at once while ``pre`` is high, so
that ``vbnf`` reaches ``vbn`` before the replica amplifier wakes up. The
zero of 20 kohm and 7 pF costs about 3 degrees of replica margin and
shortens the slew after the hold at 0 V by a third. The figures below come
from ``signoff sim`` of each testbench on commit dacb13c (extracted core).

=========================== ========= ========= ========= ===========
Row                         Slow      Typical   Fast      Limit
=========================== ========= ========= ========= ===========
Start-up, every gate        4.54 us   3.67 us   3.35 us   5 us
Recovery, every gate        1.69 us   1.68 us   1.76 us   2 us
Replica margin, worst point 77.3 deg  73.6 deg  68.1 deg  55 deg
Test-pin error              0.014%    0.003%    0.013%    1%
Noise at 1 MHz              17.7      19.0      20.5      10 pA/rtHz
=========================== ========= ========= ========= ===========

Against commit f3645a8 the replica margin falls from 80.3, 76.9 and
70.7 degrees, and the noise from 18.1, 19.4 and 21.2 pA/rtHz. The precharge
margin at slow stays at 118 mV, and the largest loop filter that ends the
reset inside the output range is unchanged (0.420 V after the reset with a
315 um side at slow). The model testbench at typical, whose block decks copy
the pass device and the zero, agrees with the transistors within 0.0006
percentage points.

``vbnf`` is the last gate to settle in every case. At start-up it follows
``vbn`` through the 10 kohm path to within 10 mV by 1.5 us at slow, loses
20 mV while the replica amplifier wakes up and drives ``vbn`` to 0 V, is held
at 0.37 V until ``vbn`` returns at 2.9 us, and then settles through the
filter. After a rail hold it comes back within 3 to 11 mV of its final level,
an error taken while ``vbn`` falls through the lower edge of the window as the
hold begins and while ``vbn`` still approaches its level when the pass device
turns on again.

At the crossings of the design review (a scratch copy of the crossings
configuration with the recovery testbench added, commit dacb13c), start-up
takes 4.59 us at ss, 1.32 V, 105 C and at most 4.43 us elsewhere. Recovery
takes 2.17 us at ss, 1.32 V, 105 C and 2.19 us at ff, 1.32 V, 105 C with slow
passives, and at most 1.84 us at the ff, fs and sf crossings (the crossing of
slow devices with fast passives was not run). In both cases ``vbn`` still
moves by 10 to 30 mV when the pass device turns on, and ``vbnf`` follows that
tail. A delay capacitor of 14 um instead of 10 um brings these two to 1.93
and 2.06 us and slow to 1.47 us, but start-up at slow then takes 4.77 us, so
the 10 um delay was kept. At ff and 105 C about 10 nA leaks from ``vbnf`` while
the pass device is off, so ``vbnf`` droops by about 1 mV per microsecond of a
rail hold, and after a hold of several tens of microseconds it has to settle
through the filter again.

Input-width fault not caught because an unsettled reading stopped the testbench
-------------------------------------------------------------------------------

With the planted fault ``tests/faults/amp_input_width_halved.patch``, the
charge testbench read 2.7 to 9.1 fC at typical and slow, far beyond the row
net_charge. At fast and ``vout_frac`` 1 its last two 8-cycle windows differed
by 0.28 fC, and ``benches/post.py`` stopped with an error instead of giving a
value. signoff counts a run without a value as no catch, so the fault stood
as missed (clean-clone run of commit d1ec081, extracted core).

The pump and charge testbenches now print every reading together with its
drift between the last two windows, and the drift over its tolerance as
``drift_ratio`` (the pump testbench also prints ``held_drift_ratio`` for the
held cell currents). Own rows judge the ratio at most 1 at every point where
the reading is taken, at the same tolerances as before: 0.2% of the
phase-error charge, 0.1% of a held current, and 0.02 fC plus 1% of the net
charge. An unsettled run therefore fails its drift row with a value, and the
reading itself is still judged by its own row. A patched copy of commit
f1147ab read 16.25 fC at fast and ``vout_frac`` 1, with 0.28 fC of drift
(ratio 1.55), so net_charge catches the fault there too (``signoff sim`` of
the charge testbench, extracted core). Every point of the row fails under the
fault:

=========== ============ ============== ============
Corner      vout_frac 0  vout_frac 0.5  vout_frac 1
=========== ============ ============== ============
typical     3.80 fC      6.87 fC        9.12 fC
slow        3.26 fC      2.71 fC        6.17 fC
fast        7.88 fC      10.03 fC       16.25 fC
=========== ============ ============== ============

Pump and charge testbenches near their time-out
-----------------------------------------------

The pump testbench ran its three lock transients of 72 cycles at a 2 ps
largest step one after the other in one ngspice process, with the two held
runs. On a clean clone of commit f3645a8 each lock transient took 11 to 12
minutes with three simulations sharing the 8 cores, the default point passed
signoff's 30-minute time-out, five rows gave no value, and CI took 57 minutes.
The charge testbench took about 2.6 minutes a point for 44 cycles at 2 ps.

Each lock run now settles at a coarse step and writes its last node voltages
with ``wrnodev``. A fine run of 16 cycles at 2 ps starts from them, and its
two 8-cycle windows are read. The testbenches save only the vectors that they
write. The pump testbench settles for 56 cycles at 20 ps and the charge
testbench for 28 cycles at 10 ps, both with ``trtol=1``. With ngspice's
default of 7, the settling run ended away from the fine run's own state. In
the charge testbench at fast and mid-rail, the fine run then started 0.02 fC
away from its settled charge and still drifted by 0.011 fC between its
windows after 24 cycles, against 0.002 fC with ``trtol=1``. In the pump
testbench (48 cycles at 10 ps, then 24 at 2 ps) the phase-error charge with
10 ps phase errors at typical moved by 0.0037 fC between the windows, against
0.0042 fC allowed. The present settling run leaves 0.0002 fC there.

With six to eight simulations on the 8 cores (``signoff sim``, extracted
core), the pump testbench's default point now takes 8.4 minutes at typical
and 8.1 at slow, against 12.8 minutes at typical for the single fine runs,
and a point with two lock runs 5.3 to 6.7 minutes. A charge run takes 1.9
minutes at fast against 2.5. The readings agree with those of the single fine
runs within their settling tolerances (the studies are in the testbenches'
comments). The pump's default point stays above the aim of 6 minutes,
because its three lock runs share one ngspice process and each needs about
70 cycles in all.

Two other ways to shorten the runs were tried and dropped. A coarser
settling step (40 ps for the pump at slow and fast, 20 ps for the charge at
fast) read the same figures but did not shorten the runs measurably, because
``trtol=1`` sets the step at the edges. A fine run at 5 ps with ``trtol=1``
read an asymmetry of 5.5% at typical against 1.8%, with a drift of 1.3 times
its tolerance, and a net charge of -1.224 fC at fast against -1.195, so the
fine step stays at 2 ps.

The long settling does not come from the cascode gates alone. In a 72-cycle
run at slow (UP first, 20 ps step), ``vcp`` and ``vcn`` start 0.44 and
0.39 mV away from their level in lock and settle with a time constant near
9 cycles, while the mean of the dump node falls by 0.9 mV over the first
8 cycles and then returns with a tail that is still 44 uV away after 40
cycles and 5 uV after 64. With the legs that bias ``vcp`` and ``vcn`` doubled
(twice the current at the same density), the cascode gates settled in about
half the time, but the dump node's tail and the charge per cycle were
unchanged, so the legs were kept. The dump buffer's slow tail is what a
shorter run must remove.

CI above its 30-minute aim after the coarse settling
---------------------------------------------------

The clean-clone CI of commit 610b093 took 42 minutes on 8 cores: 30.5
minutes of row checks, with the 8 cores busy from start to end (about 236
CPU-minutes), and 10.3 minutes of fault reruns. The pump testbench took
about 100 CPU-minutes over its 15 points, the charge testbench 97 over its 45
runs, and the model 17.

ngspice's own counts (``rusage``) show where a run's time goes. Loading the
device models takes 91% of it. A read cycle at 2 ps takes 819 time points
with 2.3 Newton iterations each, and a settling cycle at a 10 or 20 ps
largest step with ``trtol=1`` about 300 to 350 points, because the step is
cut at every edge. Only fewer cycles or fewer points shorten a run.

Settling lengths were shortened where studies show the readings settled
(the tables are in the testbenches' comments). The pump's drift between its
windows does not fall steadily with the settling length, because the dump
buffer's loop rings down over some 40 cycles after the phase error's mean
current reaches the dump node: at typical it was 0.64, 0.71, 0.54, 0.31 and
0.13 of its tolerance after 32, 36, 40, 44 and 48 cycles, against 0.12 at
slow already after 32. The pump now settles for 48 cycles instead of 56,
and the charge testbench and the model's driver testbench for 20 instead of
28. The charge is read at a 3 ps largest step, within 0.017 fC of a 1 ps
read. The pump stays at 2 ps: at 3 ps its asymmetry at fast read 0.51%
against 1.23% at 1 ps. The input-width fault is now aimed at the row
``net_charge_between``, which signoff reruns with six charge runs instead of
nine.

Four other ways were tried and dropped:

#. Settling at ``trtol=7`` for the first 24 cycles and at ``trtol=1`` for
   the next 24 read within 0.01 uA of 48 cycles at ``trtol=1``, but the
   ``trtol=7`` cycles took only 16% less time each.
#. Extrapolating three settled states, four cycles apart, along their common
   slowest mode (written by ``wrnodev`` and combined by a script) left the
   charge testbench at 0.12 and 0.17 of its tolerance at slow and typical
   after 16 cycles, but at fast and the top of the range it overshot to 6.7
   times the tolerance, because the charge there still follows the slow ramp
   of ``cpout`` in the loop filter.
#. Returning the charge testbench's DC path across the loop filter's series
   capacitor, to remove that ramp, left 0.30 of the tolerance after 28
   cycles against 0.12 (fast, top of the range). ``cpout`` then rose by
   1.1 mV while the charge settled instead of 0.3 mV, and the replica loop
   moved ``vbn`` by 1.2 mV instead of 0.4 mV, which the filtered DN gates
   follow slowly.
#. A faster dump buffer. A 1 mV step of ``cpout`` (scratch testbench, the
   cells on the dump node) settles to 1% in 65 ns at typical and fast and
   80 ns at slow. The zero of the 40 kohm nulling resistors with 0.34 pF
   lies near 12 MHz, below the output pole that 10 pF on the dump node sets,
   and leaves a slow doublet. With the Miller capacitors halved the phase
   margin fell to 30 degrees, and with 5 pF on the dump node the slow corner
   settled no faster. With 1.5 times the buffer's bias current and 26 kohm
   the step settled in 41, 48 and 74 ns at typical, fast and slow, with 57.5
   degrees of margin at slow and 0.814 mW of supply power, and the pump's
   drift after 32 settling cycles was 0.08, 0.18 and 0.43 of its tolerance
   at typical, slow and fast (1.57 at slow after 24). That would have saved
   about a minute of CI for 7 degrees of margin at slow, and it was not
   adopted.

With the shorter settling and the 3 ps charge read, ``.ci/run`` on a clean
clone of commit 4f24ac7 took 29 minutes 40 seconds on 8 cores: 24.1 minutes
of row checks (about 88 CPU-minutes of pump runs, 64 of charge runs and 12 of
the model) and 4.3 minutes of fault reruns. The longest ngspice run, the
pump's default point with its three lock runs, took 7.7 minutes with the
machine loaded. That is inside the aim with little to spare. A dump buffer
whose loop settles faster without the slow doublet, at the same margin, is
what would give more room.

Drivers with gated rails and an alignment latch
-----------------------------------------------

This is the first attempt with another driver topology on the pump-gain and
net-charge rows. The enable and force inputs switch the rails of the first
stages, which carry MOS capacitance, instead of sitting in series with the
pulse. From each input, two inversions drive the UP dump switch and the DN
output switch, and three inversions drive the UP output switch and the DN dump
switch. A weak cross-coupled pair between the inputs of the last stages holds
the shorter path back, so that the gates of each switch pair cross near a set
level (0.35 to 0.46 of the supply for UP, 0.4 to 0.75 for DN) instead of
overlapping by skew.

The sizes were chosen in a scratch testbench that runs the drivers, the bias
block, the replica loop and the extracted core at one corner, with ``cpout``
and the dump node held at mid-rail by sources, and single UP and DN pulses
1.6 ns apart (1 ps largest step, about 3 minutes a corner). It reads the gain
from the charges of pulse pairs, as the pump testbench does, and the
switching part of the net charge from a pair of equal pulses. For the
previous drivers at slow it reads 108.1 uA (+7.8%), 109.9 uA with 10 ps phase
errors, 141.2 uA with a 150 ps overlap and 313.2 uA with 100 ps, against
108.2, 111.5, 141.3 and 312.6 uA in the pump testbench. Its switching charges
of -0.71, -1.15 and -1.99 fC at slow, typical and fast match the -0.76,
-1.21 and -2.08 fC that the design review derived. The driver charge is the
charge drawn from the drivers' own supply in one cycle at typical.

.. list-table::
   :header-rows: 1

   * - Drivers
     - Gain error at slow
     - 150 ps overlap at slow
     - Switching charge, slow / typical / fast
     - Driver charge
   * - Previous five-stage chain
     - +7.8%
     - 141.2 uA
     - -0.71 / -1.15 / -1.99 fC
     - 578 fC
   * - Paths of equal delay, no latch, no rail capacitance
     - +45%
     - 333 uA
     -
     -
   * - Latch added
     - +9.7%
     - 200 uA
     -
     -
   * - Rail capacitance added
     - +5.1%
     - 153 uA
     -
     -
   * - Stronger first stages and skewed last stages
     - +2.5%
     - 111 uA
     - +0.77 / -1.48 / -3.57 fC
     - 791 fC
   * - The same at 0.6 of the widths
     - +2.9%
     - 117 uA
     - +1.61 / -0.87 / -3.30 fC
     - 552 fC
   * - DN output-switch pull-down 8.5 um (commit bd85848, here with one
       shared ground rail)
     - +3.2%
     - 121 uA
     - +2.09 / -0.31 / -2.57 fC
     - 556 fC
   * - DN output-switch pull-down 10 um
     - +4.0%
     - 131 uA
     - +2.60 / not run / -1.65 fC
     -

Three findings set the sizes. With both paths sized for the same delay and
no latch, the two-inversion path had 40 to 50 ps edges at slow, both switches
of a pair were half on for tens of ps, and the common node starved the
cascode. Without capacitance on the gated rails the rails moved with every
edge and stretched short pulses at slow. The driver power is set by the last
two stages, and drivers that met 2.5% at slow drew 37% more charge than the
previous chain, where the power row leaves about 40 fC a cycle.

The drivers of commit bd85848 (``signoff sim`` of the pump testbench,
extracted core) read 103.3 uA at typical, 2.36% above the held cell current
and 1.51% UP/DN asymmetry, where the previous drivers read 103.3 uA, 2.3% and
1.73%. The supply power at typical falls from 0.870 to 0.854 mW. They were
dropped for two faults:

#. The net charge misses its row (charge testbench, commit 0f405b1). At
   ``vout_frac`` 0, 0.5 and 1 it is -4.48, -1.83 and +0.93 fC at fast and
   -0.19, +2.18 and +2.70 fC at slow, and -3.36, -0.23 and +1.48 fC at
   typical, against 2 fC. The previous drivers meet the row at every point.
   In the scratch testbench the charge of a single 200 ps UP pulse falls from
   slow to fast (21.96, 21.34 and 20.64 fC) while that of a DN pulse rises
   (19.87, 21.65 and 23.21 fC), although the on-time of the DN output switch
   at 0.7 of the supply shrinks from 199 to 191 ps. The excess DN charge
   grows with the switch's overdrive, which points at its channel charge at
   turn-off. It was not separated further. The previous chain has the same
   trend, but its DN on-time shrinks from 259 to 221 ps over the corners and
   keeps the DN charge between 22.6 and 23.0 fC. The switching charge of
   every candidate of this arrangement spans 4.3 to 4.9 fC from slow to fast,
   against 1.3 fC for the previous drivers, and the DN pull-down only shifts
   the band.
#. The held cell currents of the pump testbench did not settle. While a cell
   is forced, the PFD pulses keep running, and the header of the first
   stages is off, so the upper rail floats with its capacitance. At fast the
   pulse reached the forced node through a first stage, and the held UP
   current read 127 uA and then -36 uA for about 0.4 ns after it. At slow and
   typical the held current moved by up to 0.83 uA between the two halves of
   its run, against 0.1 uA. Read from its phase-error runs alone, the gain
   near lock is 103.9 uA at slow (3.6% above the held cell current of
   100.3 uA, 0.36% asymmetry), where the previous drivers read 108.2 uA, and
   105.6 uA at fast (+1.8%, 0.51% asymmetry).

Read the same way, the gain with 10 ps phase errors is 105.0 uA at slow and
103.9 uA at typical, and with a 150 ps overlap 105.5 uA at typical, within 90
to 110 uA. The held currents failed their check in each of these runs, so the
rows have no value there.

The next attempt must keep the rails defined while a cell is forced or
disabled, and must bring the switching charge's spread over the corners
below about 3 fC before the pump gain at slow is tuned.

Output-switch charge cancelled on cpout
---------------------------------------

This is the second attempt with another driver topology on the pump-gain and
net-charge rows. It keeps the gated-rail drivers of commit 0f405b1 and adds
two changes (commit cd235d9):

#. Rail keepers in the drivers. While a cell is forced, a 1 um NMOS pulls
   the upper rail of its first stages to ground and two more pull the lower
   rails to ground, so the first stages no longer pull the forced node while
   the PFD pulses run. While
   a cell is disabled and not forced, two 2 um PMOS in series pull each lower
   rail to the supply.
#. Charge-cancel devices in the schematic of ``cp_core``. A PMOS of half the
   UP output switch (10 um by 0.13 um, two fingers) has source and drain on
   ``cpout`` and its gate on ``sw_up``, and an NMOS of the same size on
   ``cpout`` has its gate on ``sw_dnb``. Each should take back the channel
   charge that its output switch releases into ``cpout`` at an edge.

The layout was not changed. Drawn, the two devices would sit in the switch
column beside ``xup_out`` and ``xdn_out``, with both diffusions on the
``cpout`` wire and the gates on ``sw_up`` and ``sw_dnb``, whose drivers would
then carry half an output switch more.

Every figure below is from ``signoff sim`` with ``--schematic``, so the core
is simulated from its schematic. The previous five-stage chain is that of
commit cac2d24, run the same way. "Keepers only" is the drivers of commit
cd235d9 with the core of commit cac2d24.

.. list-table:: Net charge (charge testbench), fC at vout_frac 0 / 0.5 / 1
   :header-rows: 1

   * - Circuit
     - Slow
     - Typical
     - Fast
   * - Previous five-stage chain
     - not run
     - -0.96 / -1.06 / -1.02
     - not run
   * - Keepers only
     - not run
     - -3.93 / -1.14 / +0.66
     - -5.13 / -3.15 / -0.02
   * - Keepers and charge-cancel devices
     - -0.84 / +1.33 / +1.68
     - -4.09 / -1.18 / +0.65
     - -5.51 / -3.08 / +0.72
   * - Keepers, DN output-switch pull-down 4 um instead of 8.5 um
     - not run
     - -6.34 / not run / -0.62
     - not run
   * - Keepers, DN dump-switch pull-up 22 um instead of 14.5 um
     - not run
     - -4.99 / not run / +0.67
     - not run

The charge-cancel devices move the net charge by 0.4 fC or less, except at
fast and ``vout_frac`` 1, where they add 0.74 fC. The spread over the output
range is 4.6 fC without them and 4.7 fC with them at typical, and 5.1 and
6.2 fC at fast, against 0.1 fC for the previous chain at typical. They
cannot do more, because a device whose source and drain are both on
``cpout`` gives back in every cycle all the charge that it takes, so it only
moves charge from one edge to another. A run of one cycle from the
settled state (typical, ``vout_frac`` 0, 1 ps step) shows this. The charge
into the loop filter between 470 and 560 ps, over the turn-off edges, fell
from -3.81 to -0.45 fC with the devices, but it rose from -1.13 to -2.50 fC
over the turn-on edges (250 to 330 ps) and from +1.79 to -0.01 fC over the
pulse. The cycle sums are -3.79 and -3.78 fC. The added gate load also delays
the rise of ``sw_up`` and the fall of ``sw_dnb`` by 5 ps.

The net charge of a cycle is set by the part of an output switch's channel
charge that goes to its common node, and from there to the dump node, at one
edge and not at the other. In the previous chain each switch turns on 32 to
35 ps before its partner turns off, at both edges of both pairs (crossings of
half the supply, typical), and its net charge at typical is flat over the
output range.
In the gated-rail drivers the UP pair overlaps by 3 ps at turn-on and 6 ps at
turn-off, and the DN pair by 17 ps at turn-on, while at turn-off the DN
output switch falls through half the supply 6 ps before the DN dump switch
rises through it. A weaker DN pull-down (4 um) turned that gap into a 3 ps
overlap, but it also lengthened the DN pulse by 16 ps, and the spread grew
to 5.7 fC. A stronger DN dump-switch pull-up (22 um) moved the rise of
``sw_dnb`` by only 1 ps, because the alignment latch sets where the pair
crosses, and delayed its fall by 9 ps. Its spread is 5.7 fC as well. With the
latch, the overlap of a pair cannot be sized at one edge alone. The next
attempt should set equal overlaps at both edges of each pair, as the previous
chain does, and find a way to keep them at slow, where the previous chain's
skew stretches short pulses.

The rail keepers bring the held cell currents back within their check at
typical and fast. With the charge-cancel devices, the pump testbench at its
default point reads:

.. list-table:: Pump testbench, default point, commit cd235d9, schematic core
   :header-rows: 1

   * - Corner
     - Gain
     - Held cell current
     - Gain error
     - Asymmetry
     - Held drift ratio
   * - Typical
     - 102.87 uA
     - 100.95 uA
     - +1.91%
     - 1.03%
     - 0.51
   * - Fast
     - 105.42 uA
     - 103.71 uA
     - +1.64%
     - 0.11%
     - 0.45
   * - Slow
     - stopped
     - 100.34 uA
     -
     -
     - 1.11

At slow every settling run of the pump testbench stopped with "timestep too
small" at ``vhold``, at 16.39 ns, where an UP edge of the eleventh cycle
starts (25.6 ns in the run with equal pulses). The drivers of commit 0f405b1
without the keepers stop there as well on the schematic core, and the keepers
alone stop there on the extracted core. Run alone in a scratch deck, without
the held-current runs ahead of it, the same settling transient finished for
both driver versions. The previous chain runs at slow and reads 108.54 uA
(+8.2% against 100.30 uA held, 0.70% asymmetry). The held-current runs at
slow did finish. With the keepers alone, the drift ratio of the held
currents is 0.76 on the schematic core and 0.83 on the extracted core,
against 1, and the previous chain reads 0.006. With the charge-cancel
devices as well, the held DN current fails its check with 1.11. At typical
the held currents still step by 10 to 20 uA for about 30 ps at each PFD
edge.

The supply power at typical is 0.880 mW against 0.9 mW. The 10 ps and
150 ps points were not run, because the net charge already misses its row.
The attempt was dropped, and the five-stage chain and the core schematic of
commit cac2d24 were restored. A pump point took about 4.5 minutes and a
charge point about 1.1 minutes on one thread.

Four-stage drivers for steering switches of half the width
-----------------------------------------------------------

This is the third attempt with another arrangement on the pump-gain and
net-charge rows. The steering switches (``xup_out``, ``xup_dump``,
``xdn_out``, ``xdn_dump``) are 10 um wide in two 5 um fingers at
l = 0.13 um instead of 20 um, which halves the gate load of every switch
driver and the channel charge that each switch carries into ``cpout`` at its
edges. Only the schematic of the core was changed, and every figure below
comes from the schematic core, so it is not comparable with the extracted
figures of the sections above to better than the core's wiring.

The drivers start from the previous five-stage chain, because the gated-rail
drivers spread the switching charge by 4.3 to 4.9 fC over the corners and left
their rails floating while a cell was forced. The small first predrivers of
the chain are removed, so each path has the AOI gate, the split into true and
complement, one predriver and the switch driver. Each path now has an even
number of inversions, so the pass-gate branch drives the complement switch.
The predrivers and switch drivers keep the previous skew (strong pull-ups
ahead of strong pull-downs for UP, the reverse for DN) at about half the
previous widths. The enable and force devices stay at the rails of the AOI
gate, where they only switch in test and leave every stage output driven
while a cell is enabled, disabled or forced. Taking them out of the stack
altogether means gating the rails, which is what let the rails float in the
previous attempt.

Headroom
~~~~~~~~

The match testbench (``signoff sim``, schematic core, previous drivers, with
the switches at 10 um) gives a mismatch of 0.030% at slow and 0.039% at fast,
against 2%. With 20 um switches it gives 0.0004% and 0.009%. At slow, the
held UP current falls from 100.24 uA at 0.42 V to 100.12 uA at the top of the
range (0.66 V), where the 20 um switches lose 0.07 uA. The held DN current is
highest at the bottom of the range (100.24 uA), so it does not fall at its own
end. At fast the UP current falls by 0.21 uA from 0.42 to 0.90 V, against
0.18 uA with 20 um switches. The cascodes stay in saturation at both ends, at
the cost of about 0.06% more droop at the top of the range.

Sizing
~~~~~~

The sizes were chosen in the scratch testbench described in "Drivers with
gated rails and an alignment latch", with the schematic core in place of the
extracted one. Every figure in the table is at slow. The gain error is
against the held cell current of 100.2 uA, and the switching charge is that
of a pair of equal 200 ps pulses with ``cpout`` and the dump node held at
mid-rail.

.. list-table::
   :header-rows: 1

   * - Drivers on 10 um switches
     - Gain error
     - 150 ps overlap
     - Switching charge
   * - Previous five-stage chain
     - +5.6%
     - 128.1 uA
     - -0.37 fC
   * - Three stages (AOI, split, switch driver)
     - +14.7%
     - 147.7 uA
     - +2.06 fC
   * - Four stages, AOI and split as before
     - +4.6%
     - 123.7 uA
     - +0.16 fC
   * - The same with predrivers and switch drivers 1.5 times wider
     - +6.7%
     - 130.1 uA
     - +0.74 fC
   * - AOI signal devices and split 1.5 times wider
     - +2.7%
     - 117.8 uA
     - -0.02 fC
   * - AOI and split twice as wide
     - +1.9%
     - 112.1 uA
     - -0.09 fC
   * - AOI 2.7 and split 2 times as wide (present candidate)
     - +1.7%
     - 109.7 uA
     - -0.06 fC

With three stages the split stage could not drive the switch drivers, the
switch edges took 35 to 70 ps at slow, and the DN pair crossed near half the
supply, so both DN switches were partly off at each transfer. Wider final
stages slowed the stage ahead of them and stretched short pulses more. The
AOI gate and the split set the stretch. With the present sizes the UP output
switch is on for 80 to 85 ps longer than its input pulse at 100, 150 and
200 ps alike, where the previous chain on the same switches adds 38, 63 and
68 ps.
The enable and force devices of the AOI gate were widened with its signal
devices (20 um NMOS, 32 um PMOS), so that the stack stays as fast as the
signal devices alone. The input gate load of each AOI gate grows from about 9
to 24 um of gate width.

Figures
~~~~~~~

The candidate is commit b809137. Every figure is from ``signoff sim`` of the
named testbench with the schematic core. The pump gain near lock (25 ps phase
errors, 200 ps pulses) is 101.9 uA at slow, 102.2 uA at typical and 104.8 uA
at fast, 1.71%, 1.24% and 1.06% above the held cell currents of 100.2, 100.9
and 103.7 uA, with an UP/DN asymmetry of 1.09%, 1.31% and 0.56%. Every drift
row is met (at most 0.09 of its limit). At typical the gain also lies inside
the centred band of 97 to 103 uA. With the schematic core and three
simulations at once, the default point took 4.3 minutes at each corner, each
other pump point about 3 minutes and five charge points 4.9 minutes.

.. list-table::
   :header-rows: 1

   * - Row
     - Slow
     - Typical
     - Fast
   * - Gain error near lock
     - +1.71%
     - +1.24%
     - +1.06%
   * - Gain, 10 ps phase errors
     - 102.9 uA
     - 102.4 uA
     - 104.9 uA
   * - Gain, 150 ps overlap
     - 109.5 uA
     - 104.0 uA
     - 105.8 uA
   * - Net charge at ``vout_frac`` 0, 0.5 and 1
     - +0.30, -0.05, -0.20 fC
     - +0.68, +0.53, +0.39 fC
     - +1.35, +1.69, +1.43 fC
   * - Net charge at ``vout_frac`` 0.25 and 0.75
     - +0.15, -0.18 fC
     - +0.65, +0.39 fC
     - +1.50, +1.58 fC
   * - Mismatch over the range (match)
     - 0.030%
     -
     - 0.039%

The supply power at typical is 0.778 mW (power testbench), because the
drivers switch half the gate load. The test-pin error is at most 0.016% and the
tri-state leakage at fast is 0.70 nA. In the charge testbench at fast and
mid-rail the charge per cycle stays between 1.693 and 1.696 fC over the 16
cycles of the fine run, with a spike of about +91 uA at the leading edge and
-80 uA at the trailing edge of each pulse pair.

A short mismatch run of the charge testbench at typical and mid-rail (10
samples instead of the row's 30, same seed) gives a sigma of 0.49 fC and a
band of 3 sigma from -0.76 to +2.16 fC, where 30 samples of the previous
drivers with the extracted core gave 1.06 fC and -4.13 to +2.20 fC. The
sigma is halved, but the band is centred near +0.7 fC and still leaves
plus and minus 2 fC at its top. The row on the net charge under mismatch
stays pending until the full run is made and the mean is brought nearer
zero.

The candidate meets every row that the drivers must keep on the schematic
core, and also the pump-gain, fine-phase and short-overlap rows that the
previous drivers miss. The 150 ps overlap at slow (109.5 uA) lies 0.5 uA
inside its band, and the net charge at fast (up to 1.69 fC) keeps 0.3 fC of
margin and misses the aim of about 0.5 fC. The net charge rises from slow to
fast at every output voltage, by 1.1 to 1.8 fC, and spans -0.20 to +1.69 fC
over the corners and the range, where the gated-rail drivers spanned -4.48 to
+2.70 fC in the same testbench with the extracted core.

The layout now draws each steering switch as two 5 um fingers, with the
``cpout`` and dump drains on the inner diffusion, and passes DRC, LVS and
extraction (``signoff run`` of ``signoff/cp_core.toml`` on commit daccae8).
On the extracted core (``signoff run`` of ``signoff/chargepump.toml`` on the
same commit) the gain near lock is 101.4, 102.3 and 105.2 uA at slow,
typical and fast, 1.20%, 1.35% and 1.49% above the held cell currents, with
an asymmetry of at most 1.26%. With 10 ps phase errors it is 102.3 to
105.4 uA, and with a 150 ps overlap 103.6 to 107.2 uA. The net charge lies
between -0.35 and +1.31 fC over the corners and the output range, and the
30 mismatch samples at typical give a band of 3 sigma from -1.22 to
+1.60 fC. The supply power at typical is 0.773 mW. These drivers and switches
were adopted. With a 100 ps overlap the gain is still 140.7 uA at slow, so the
stretch row ``pump_narrow`` stays missed.

Trim front end off its ratio, or without current
------------------------------------------------

The trim scales the pin current by (25 + code)/33 in a mirror of unit
fingers before the reference diode. Three versions were run with the
trim step testbench (``signoff sim`` on the circuits of commit 3e67d3d with
the trim added, extracted core):

* Fingers of 1u/4u at 0.3 uA, no cascodes. The input diode sat at 0.28 V in
  weak inversion, while the outputs saw 0.65 V, and drain-induced barrier
  lowering put 116.8 uA at code 8 at typical instead of about 102.
* Fingers of 1u/10u with low-voltage cascodes on vcn and vcp. vcn and vcp
  came from the trimmed current, so the slow corner's operating point found
  the whole bias without current (0 uA at every code).
* Fingers of 1u/10u, no cascodes, long PMOS mirror. Code 8 gave 106.9 uA at
  typical and 114.4 uA at fast, above the pump's band, and 3% less at 1.08 V
  than at 1.2 V.

The front end now has low-voltage cascodes on both sides, and the two legs
that set vcn and vcp mirror the pin current before the trim, so the
cascodes are biased before any trimmed current flows. Code 8 gave
101.8 uA at typical, 100.8 at slow and 105.8 at fast, 0.5% less at 1.08 V than
at 1.2 V, and steps of 2.83 to 2.98%.

That first cascoded front end still read 0.5 to 2.4% above the currents
before the trim (100.9, 100.2 and 103.7 uA at typical, slow and fast), and
1.3% at typical would have left the pump gain near lock above the 103 uA of
its centred row. Ammeters in a scratch copy of the bias showed the cause:
the input diode sits at only 0.26 V at fast, so its cascode, whose gate is
the shared vcn, has about 50 mV across it and leaves the input's drain 74 mV
below the outputs'. A separate, lower cascode gate for the front end pushed
both drains toward triode and gave 2 to 11% errors, so it was dropped. The
fingers are now 0.5u/10u, which raises the diode to 0.33 V at fast, the two
legs of vcn and vcp use the same fingers, so that they still carry 2.4 uA,
and the input fingers are 2% wider to centre code 8. Code 8 gives 100.5 uA
at typical, 99.1 at slow and 103.2 at fast, with steps of 2.68 to 2.97%
(trim step testbench, circuit of commit d1b8a86). With
legs left at the shorter fingers, the higher diode voltage raised the legs'
current, moved vcn and vcp, and put 109.7 uA at code 8 at fast, because the
cells' sources sit close to triode under their cascodes. The start-up at slow,
which the front end had moved from 4.54 to 4.71 us, reads 4.72 us. Every bias
node settles 0.15 to 0.35 us later than before, and which part of the front
end sets that was not separated.

Model spur and offset against the closed loop
---------------------------------------------

The design review locked the macro in a 625 MHz loop and found the model's
static phase offset up to 1.9 ps and its reference spur up to 8.4 dB away from
the loop's. The testbench ``closed_loop`` now locks the macro at every corner
(core extracted), and the model must come within 1 ps and 2 dB of it at
mid-rail, where the loop locks. The model figures come from ``signoff sim
signoff/chargepump.toml model`` at each corner (core extracted), read at
mid-rail.

.. list-table::
   :header-rows: 1

   * - Run
     - Typical
     - Slow
     - Fast
   * - Closed loop, circuits of commit 3e67d3d, read at 3 ps
     - -1.71 ps, -82.5 dBc
     - 2.47 ps, -77.7 dBc
     - -13.01 ps, -89.7 dBc
   * - Model of commit 3e67d3d
     - -2.26 ps, -96.5 dBc
     - 2.22 ps, -91.8 dBc
     - -13.82 ps, -85.1 dBc
   * - Closed loop, commit d44fe93 (trim at code 8), read at 1.5 ps
     - -1.63 ps, -82.5 dBc
     - 2.53 ps, -77.8 dBc
     - -12.54 ps, -90.0 dBc
   * - First attempt, commit e28d48e
     - -2.15 ps, -81.9 dBc
     - 2.39 ps, -76.5 dBc
     - -13.39 ps, -99.7 dBc
   * - Second attempt, commit 4b52515
     - -2.18 ps, -81.4 dBc
     - 2.35 ps, -76.7 dBc
     - -13.87 ps, -89.8 dBc
   * - Third attempt, commit e644ceb
     - -1.68 ps, -81.4 dBc
     - 2.55 ps, -76.8 dBc
     - -12.94 ps, -89.3 dBc

The model of commit 3e67d3d places the pump's charge as two lumps, one at each
pulse edge, through the nominal filter. Its offsets lie within 0.8 ps of the
loop on the same circuits, because its net charge comes from a settled driver
run, but its spurs are 14 dB low at typical and slow and 4.6 dB high at fast.
The filter current swings by several fC around the switch edges, and two
lumps cannot place that.

The first attempt takes the output current over one cycle of the settled
driver run, adds the charge with which the loop cancels the net charge as a
lump at the leading switch edge, and passes the 625 MHz part of that current
through the kit's loop filter at the corner. The filter's impedance differs
from the nominal one by +0.2 dB at typical, -0.6 dB at slow and +1.1 dB at
fast, which matches within 0.05 dB the difference between the loop's
``cpout`` tone and its filter current through the nominal filter. Typical and slow then lie
within 1.3 dB, but at fast the block's own tone (0.91 uA) and the lump
(0.89 uA) nearly cancel and leave 0.03 uA, where the loop leaves 0.14 uA. In
the loop the leading pulse starts 13 ps early, and the charges of that
pulse's edges, several fC, move with it, which a lump does not do.

The second attempt reads the driver testbench as a locked loop runs it. The
coarse settling run's net charge over 100 uA gives a lead, the fine run starts
one pulse early by that lead, and the model takes the current over a cycle
from that run, with only the charge left over as a lump. The offset is the
lead less the charge left over the cell current. The spurs now lie within
1.1 dB, but the offset at fast is 1.33 ps beyond the loop's, about 0.14 fC a
cycle. The driver testbench held ``cpout`` with a source, and a copy of its
fast, mid-rail run with the loop filter in place of the source moved the
offset by 0.9 ps toward the loop.

The third attempt pulses the cells into the datasheet's loop filter, whose
mean is held through 1 kohm as in the charge testbench, and takes the output
current into the filter. Every corner now lies within 0.4 ps and 1.2 dB of the
loop, and the comparison stands in the datasheet.

CI time with the trim rows
--------------------------

The rows of the trim add about 30 CPU-minutes of simulation, and the
clean-clone CI of commit 4f24ac7 already took 29 minutes 40 seconds of its
30-minute aim, so the lock testbenches had to lose about 40 CPU-minutes
without a shorter read, a looser tolerance or fewer samples. ngspice's counts
(``rusage``, commit 3e67d3d, typical) show where a run's time goes. The
operating point that starts a read from its settled state (``.ic``) takes
0.04 seconds and the first operating point of a run 3 seconds, so solving
operating points again costs almost nothing. A settling cycle takes about
950 Newton iterations with gear at ``trtol=1``, a pump read cycle at 2 ps
about 1900 and a charge read cycle at 3 ps about 1330. Two attempts were
dropped:

#. Chaining the pump's lock runs. The run with both pulses equal started
   from the last state of the UP-first read and was read at 2 ps from
   there on (typical, default point, extracted core). Its charge per cycle
   rose from 0.231 to 0.316 fC over seven cycles and fell to 0.219 fC
   after 24, against 0.2135 fC after 48 cycles from the operating point.
   The run with DN first, chained in turn, moved the same way. The worst
   drift ratio was 0.52, 11.1 and 2.66 with 0, 8 and 16 cycles before the
   windows (0.52 only because the first windows fall before the charge
   turns), and with 16 the gain read 102.14 uA and the asymmetry 1.02%,
   against 102.26 uA and 1.25% from the operating point. A change of phase
   error starts the same slow response of the dump buffer's loop as the
   start from the operating point does. Started together from the operating
   point, the runs also share the rest of their settling, which cancels in
   the phase-error charge.
#. 32 or 40 settling cycles in place of 48, with the trapezoidal rule
   described below. After 32 cycles the gain read
   100.61 uA and the asymmetry 1.72%, while the worst drift ratio was only
   0.53, because the run with both pulses equal was still near 0.289 fC
   and had not yet turned down. After 40 cycles the ratio was 11.6. A small
   drift between the windows does not show that a reading has reached its
   end, so the pump keeps 48 cycles.

The power could not come from the charge testbench's run at mid-rail
either. The locked row ``power`` reads ``power.power_mw``, so its own
testbench must run, and signoff passes no results from one testbench to
another. That run costs about 1.4 CPU-minutes.

The settling runs now use the trapezoidal rule, the pump's at a 40 ps
largest step and the charge testbench's and the model's driver testbench's
at 20 ps, and every read keeps gear at its own step. The trapezoidal rule's
smaller truncation error lets a settling cycle take about a quarter fewer
Newton iterations (27% in the pump, 28% in the charge testbench), and the
readings agree with those settled by gear well inside their tolerances
(``signoff sim``, extracted core, commit be8b8d9 unless marked; gain,
asymmetry and worst drift ratio for the pump, net charge and drift ratio
for the charge testbench, largest net charge and static phase offset for
the model):

================================  ============================  ============================
Point                             Gear                          Trapezoidal rule
================================  ============================  ============================
Pump, typical (3e67d3d)           102.26 uA, 1.254%, 0.133      102.26 uA, 1.251%, 0.129
Pump, typical                     103.12 uA, 1.280%, 0.140      103.12 uA, 1.269%, 0.123
Pump, slow                        102.01 uA, 0.252%, 0.179      102.01 uA, 0.234%, 0.172
Pump, fast                        107.31 uA, 1.081%, 0.207      107.31 uA, 1.073%, 0.190
Pump, fast, 10 ps                 107.52 uA, 0.192              107.52 uA, 0.187
Pump, fast, 200 ps                106.14 uA, 0.192              106.14 uA, 0.192
Charge, fast, top (3e67d3d)       1.1645 fC, 0.404              1.1644 fC, 0.403
Charge, fast, bottom              1.1541 fC, 0.188              1.1538 fC, 0.195
Charge, slow, top                 -0.3693 fC, 0.144             -0.3693 fC, 0.143
Charge, typical, mid-rail         0.1529 fC, 0.002              0.1531 fC, 0.002
Two mismatch samples, mid-rail    -0.7535 and -0.5587 fC        -0.7532 and -0.5585 fC
Model, fast (617f78c)             1.3759 fC, 13.329 ps          1.3769 fC, 13.339 ps
================================  ============================  ============================

A 40 ps largest step in the charge testbench's settling, with the
trapezoidal rule, read 1.1368 fC against 1.1367 fC at 20 ps (fast, top of
the range, commit be8b8d9) and did not shorten the run measurably, so the
charge testbench keeps 20 ps.

At slow and fast the pump's default point took 8.5 and 8.0 minutes with gear
and 7.4 and 7.1 minutes with the trapezoidal rule, and the points with 10
and 200 ps phase errors at fast 5.3 and 6.2 against 4.7 and 5.4 minutes. A
charge run took 1.5 to 1.75 minutes against 1.3 to 1.5, and the model at
fast 4.7 minutes both ways (two to eight simulations on 8 cores). The pump
also runs its held cells only with 25 ps phase errors on 200 ps pulses,
where the gain error and the held currents' settling are judged, which saves
two runs of 2 ns and their operating points at the twelve other points. With
the trim rows, the pump testbench's 17 points and the charge and power
testbenches' 52 runs come to an estimated 90 and 73 CPU-minutes, against 105
and 83 with the gear settling. That is about 25 CPU-minutes less, short of
the 40 that the trim rows ask for. The rest must come from a dump buffer
whose loop settles in fewer cycles, because the pump's settling length is
set by that loop's response to the phase error.

The clean-clone CI of commit 0e6670c, with the trapezoidal settling and the
input-width fault aimed at the DC row ``buffer_offset`` (70 to 80 seconds of
fault reruns instead of over four minutes), took 31 minutes 25 seconds. Its
row check ran only the two pump points of the trim's end codes in its last
four minutes, because signoff started them last, after every other run of
the rows that came before them in the configuration. With those rows first
among the own rows, the clean-clone CI of commit 909390b took 28 minutes
28 seconds and gave the same figures. The margin to 30 minutes is small, and
a faster dump-buffer loop is still the lever for more.
