# huimatch: matched 100 uA charge pump for IHP SG13G2

huimatch is a charge-pump hard macro for the CDR PLL of an optical-link
transceiver. It is built from sg13_lv devices of IHP SG13G2 and runs from
1.08 to 1.32 V at junction temperatures of 0 to 105 C. Its main figure is the
untrimmed mismatch between the UP and DN currents across the output range,
because that mismatch sets the static phase offset and the reference spurs.

```
 iref 10 uA -->[cp_bias]-- vbp, vbn0, vcp, vcn (RC filtered, bypassed while pre),
 trim[3:0] --->    |        10 uA to each amplifier
 up, dn ------>[cp_drive]-- sw_up, sw_upb, sw_dn, sw_dnb -->[cp_core]-- cpout --> loop filter
 up_en, dn_en ->   |                                          |    |  \
 up_frc, dn_frc ->                                          dump  rep  vbn, vbnf (RC, held)
                                  dump buffer [cp_amp] <------+     |    ^
                                  cpout -> dump                     |    |
                                  replica amplifier [cp_amp] <------+----+
                                  rep against cpout, drives vbn
 test_sel, pre -------------------------------------------->[cp_mux]<-- cpout, dump --> atest
 [cp_seq] drives up_en, dn_en, up_frc, dn_frc, test_sel and pre
```

Four 25 uA UP units and four 25 uA DN units are cascoded and steered by
differential switches, 10 um wide, either to `cpout` or to the dump node.
`cp_drive` makes the four switch gates from each PFD pulse in four stages: an
AOI gate whose enable and force devices sit at its rails, a split into true
and complement, a predriver and the switch driver, skewed so that each switch
turns on before its partner turns off. The dump buffer
holds the dump node at `cpout`, so the cascode drains do not move when the
pump steers. The dump node also carries 10 pF of MIM capacitance over the
cells, because while one cell has reached `cpout` and the other has not, the
dump node carries a whole cell current, and its step would reach `cpout`
through the other cell's common node. A quarter-scale replica of one UP and one DN unit meets at the
node `rep`, and the replica amplifier sets the DN gate voltage until `rep`
equals `cpout`. The main cells, on the same gates and drain voltages, then
match to within device mismatch. Every DN unit is split into a fixed part on
the mirror gate (20 uA) and a trim part (5 uA) on `vbnf`, which follows `vbn`
through a 400 kHz filter. While the replica loop has lost control, for example
with `cpout` held at a rail, `vbn` leaves a window around its working level
and a pass device in the filter holds `vbnf`, so the main DN cells keep their
current and the pump recovers within 2 us once a hold of a few microseconds
ends.

`cp_bias` scales the pin current by (25 + code)/33 with the static inputs
`trim3` to `trim0` before its reference diode, so every current of the macro
follows the code in steps of about 3%, and a reference that is up to 15% off
can be trimmed back within half a step. The mirror of unit fingers is
switched at its gates, which carry no current, so no switch drop enters a
ratio, and low-voltage cascodes on both sides hold the ratio over the supply
range. A production tester reads the UP-only current on `atest` and searches
the code from the MSB (the datasheet gives the procedure).

Both amplifiers are one two-stage Miller design with complementary input pairs
and a class-AB output. The dump buffer's instance runs its class-AB output at
twice the idle current and doubles the nulling resistors, through two
parameters of the subcircuit, so that it stays stable with the 10 pF on the
dump node. The design is sized by the Python package `sizing`, which fits
log-domain quadratic monomials of width, length, current and drain-source
voltage to ngspice sweeps of the sg13_lv devices and evaluates gain, poles and
phase margin from the fits, after the method of
"PolyGP: Improving GP-Based Analog Optimization through Accurate High-Order
Monomials and Semidefinite Relaxation" (Wang, Caramanis and Orshansky),
Sections 3.1 and 4.

The current cells, steering switches and replica units of `cp_core` are drawn
by the KLayout script `layout/cp_core.py` from the kit's `nmos` and `pmos`
device cells (118.6 um by 45.4 um). Every unit is split into two halves, and
each array is placed as `D 1 2 R 3 4 D` over `D 4 3 R 2 1 D`, so that the four
main units and the replica unit share one centroid, with dummies at both ends.
The switches sit in a column beside the output, UP above DN. Every row of the
specification simulates the extracted core (capacitance only) together with
the schematics of the other blocks.

![Layout of cp_core](doc/cp_core_layout.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | in | 10 uA reference current, sunk by an NMOS diode |
| up, dn | in | PFD pulses, active high, up to 625 MHz |
| up_en, dn_en | in | pass the PFD pulses (normal mode) |
| up_frc, dn_frc | in | hold a cell on (self-test) |
| test_sel | in | connects `cpout` to `atest` |
| pre | in | precharges `cpout` to mid-rail and bypasses the bias filters |
| trim3 to trim0 | in | static trim code of the reference current, 8 is nominal |
| cpout | out | pump output, 0.42 V to vdd - 0.42 V |
| atest | inout | analog test pin |

The self-test sequencer `cp_seq` (SystemVerilog) drives the six control
inputs. While `test_en` is low its outputs follow `pump_en` without a clock,
and while `rst_n` is low it asserts `pre` and holds every enable low. With
`test_en` high, each synchronised `step` moves it through UP only, DN only,
both and tri-state, so that a tester can read each current on `atest`.

## Conditions of use

While `rst_n` is low, the sequencer asserts `pre`, and `cp_mux` ties `cpout`
to a mid-rail divider that charges the loop filter. At slow, a loop filter of
up to 150 pF in all (nominal value, about 165 pF at the slow capacitor corner)
ends a 2 us reset with `cpout` inside the output range. With a larger filter,
hold reset longer in proportion to its capacitance. These figures come from
`signoff sim signoff/chargepump.toml startup --corner slow --at
filter_side=115,300,315,330` on commit dacb13c (extracted core). The
parameter sizes the large capacitor of the start-up testbench's filter, which
has 2 pF at `cpout` and about 2 kohm in series with the large capacitor. A 315 um side (149 pF) leaves
`cpout` at 0.420 V after reset, and a 330 um side (163 pF) leaves it at
0.404 V, below the range.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the
operating conditions, the self-test procedure, the results of every row at
every corner, the main curves and the model's records.

## Results

All figures below come from one run of `.ci/run` on a clean clone of commit
0e6670c with an empty HOME on 8 cores. Its `signoff run
signoff/chargepump.toml` took 30 minutes 6 seconds, of which 1 minute 19
seconds went to the planted faults. It simulated every row at typical
(tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C) and fast (ff, 1.32 V, 105 C), with
`cp_core` from its extracted layout (capacitance only) and the other blocks
from their schematics, with trim code 8 unless a row names another. It ended
`SIGNOFF PASS`, and `signoff run signoff/cp_core.toml` ended `SIGNOFF PASS` in
11 seconds. The only rows missed are the stretch rows for noise and for a
100 ps overlap, which gate nothing and are listed in `signoff/pending`.

| Row | Limit | Typical | Worst corner | Netlist | Status |
|---|---|---|---|---|---|
| Pump gain near lock, typical (`pump_typical`) | 95 to 105 uA | 101.8 uA | | extracted core | met |
| Pump gain near lock, every corner (`pump_corners`) | 90 to 110 uA | 101.8 uA | 104.8 uA (fast) | extracted core | met |
| Pump gain near lock centred at typical (own row) | 97 to 103 uA | 101.8 uA | | extracted core | met |
| Pump gain against the DC cell current (own row) | 3% | 1.36% | 1.49% (fast) | extracted core | met |
| UP/DN pump-gain asymmetry near lock (own row) | 2% | 1.30% | 1.30% (typical) | extracted core | met |
| Pump gain with 10 ps phase errors (own row) | 90 to 110 uA | 102.1 uA | 104.9 uA (fast) | extracted core | met |
| Pump gain near lock with a 150 ps overlap (own row) | 90 to 110 uA | 103.2 uA | 106.0 uA (slow) | extracted core | met |
| Pump gain at 200 ps phase errors (own row) | 90 to 110 uA | 100.9 uA | 103.6 uA (fast) | extracted core | met |
| Pump gain near lock with a 100 ps overlap (stretch row) | 90 to 110 uA | 112.3 uA | 139.4 uA (slow) | extracted core | missed |
| Settling of every pump reading, drift over its tolerance (own rows) | 1 | 0.14 | 0.22 (fast) | extracted core | met |
| Worst UP/DN mismatch, 0.42 V to vdd - 0.42 V | 2% | 0.067% | 0.067% (typical) | extracted core | met |
| Random UP/DN mismatch at mid-rail, mean and 3 sigma of 50 samples | -5 to 5% | -3.28 to 2.98% | | extracted core | met |
| Its sigma over the model's prediction (own row) | 0.83 to 1.25 | 0.96 | | model and extracted core | met |
| Phase margin, dump buffer, steer -1, 0, 1, three output voltages | 55 deg | 65.0 deg | 61.4 deg (fast) | extracted core | met |
| Phase margin, replica loop, same points | 55 deg | 73.6 deg | 68.1 deg (fast) | extracted core | met |
| Net charge per cycle at 625 MHz, three output voltages | 2 fC | 0.47 fC | 1.31 fC (fast) | extracted core | met |
| Net charge at a quarter and three quarters of the range (own row) | 2 fC | 0.35 fC | 1.23 fC (fast) | extracted core | met |
| Net charge at mid-rail, mean and 3 sigma of 30 samples (own row) | -2 to 2 fC | -1.29 to 1.33 fC | | extracted core | met |
| Its sigma over the model's prediction (own row) | 0.83 to 1.25 | 1.04 | | model and extracted core | met |
| Settling of every net-charge reading, drift over its tolerance (own rows) | 1 | 0.11 | 0.37 (fast) | extracted core | met |
| Dump buffer offset over the output range, PFD quiet (own row) | 7.7 mV | 0.81 mV | 5.39 mV (fast) | extracted core | met |
| Tri-state leakage, fast only | 20 nA | | 0.69 nA (fast) | extracted core | met |
| Test-pin error, UP only and DN only | 1% | 0.006% | 0.016% (slow) | extracted core | met |
| Power in lock, typical only | 0.9 mW | 0.794 mW | | extracted core | met |
| Start-up, every cell gate settled and `cpout` in range, after a 1 us supply ramp | 5 us | 3.79 us | 4.72 us (slow) | extracted core | met |
| Output current noise at 1 MHz (stretch row, .noise estimate) | 10 pA/rtHz | 18.9 pA/rtHz | 20.4 pA/rtHz (fast) | extracted core | missed |
| Model against transistors, worst mismatch difference over the range | 0.5 pp | 0.0005 pp | 0.0020 pp (fast) | model and extracted core | met |
| Sequencer testbench failures | 0 | 0 | | logic | met |
| Sequencer outputs unknown after reset (Icarus) | 0 | 0 | | logic | met |
| Sequencer routing violations (stock OpenROAD flow) | 0 | 0 | | sg13g2_stdcell | met |
| Sequencer setup slack, slow and fast with a 5% derate | 0 ns | | 58.6 ns (slow) | sg13g2_stdcell | met |
| Sequencer hold slack, slow and fast with a 5% derate | 0 ns | | 0.14 ns (fast) | sg13g2_stdcell | met |
| Recovery after `cpout` was held at either rail, every cell gate (own row) | 2 us | 1.66 us | 1.76 us (fast) | extracted core | met |
| Precharge margin with the PFD quiet, UP or DN held (own row) | 0 mV | 180 mV | 118 mV (slow) | extracted core | met |
| Trim step between adjacent codes, UP cells, over the code-8 current (own row) | 2 to 4% | 2.87 to 2.97% | 2.68% (slow) | extracted core | met |
| Mismatch over the output range at trim codes 0 and 15 (own row) | 2% | 0.071% | 0.071% (typical) | extracted core | met |
| Net charge at mid-rail at trim codes 0 and 15 (own row) | 2 fC | 0.23 fC | 1.39 fC (fast) | extracted core | met |
| Pump gain near lock against its DC current at codes 0 and 15, typical (own row) | 5% | 1.78% | | extracted core | met |
| Start-up and precharge margin at code 15, slow (own rows) | 5 us, 0 mV | | 4.63 us, 118 mV (slow) | extracted core | met |
| Trimmed current after the tester's search, references of 8.5, 10 and 11.5 uA (own row) | 98 to 102 uA | +1.57% | -1.00% (slow), +1.57% (typical) | extracted core | met |
| References out of the trim's reach among those three (own row) | 0 | 0 | 0 | extracted core | met |
| LU.b violations, project's own script (own row) | 0 | 0 | | drawn core | met |
| Wide-metal spacing violations, project's own script (own row) | 0 | 0 | | drawn core | met |
| Cell current drift across the output range, `cp_core` alone (own row) | 1% | 0.42% | 0.57% (fast) | extracted core | met |

The pump gain is the charge per cycle with UP first minus that with DN first,
over twice the phase error, with both pulses 200 ps wide and a phase error of
25 ps, as a locked loop sees it. Each run first settles for 48 cycles at a
40 ps largest step with the trapezoidal rule (and ngspice's `trtol=1`), and
its last node voltages start a run of 16 cycles at 2 ps with gear, whose two
windows of eight cycles are read.
The gain comes from the later window. The change of the phase-error charge
between the two windows, over 0.2% of the charge, is printed as
`pump.drift_ratio` and must stay at 1 or below (own rows `pump_settled`,
`pump_settled_phase`, `pump_settled_overlap` and the stretch row
`pump_settled_narrow`). The held cell currents give `pump.held_drift_ratio`
against 0.1% (own row `pump_held_settled`). An unsettled run thus fails a row
with a value. The asymmetry compares the gains on the two sides of zero phase
error. With a 100 ps overlap the drivers still shorten the dump-switch gate
pulse at slow, so that stretch row is missed.

The net charge is read with the mean of the loop filter held through 1 kohm
as a locked loop holds it. The run settles for 20 cycles at 20 ps with the
trapezoidal rule (and `trtol=1`) and is then read over 16 cycles at 3 ps with
gear. The later of the
two 8-cycle windows gives the net charge, and their difference over 0.02 fC
plus 1% of the reading gives `charge.drift_ratio`, judged at 1 or below by the
own rows `net_charge_settled`, `net_charge_random_settled` and
`power_settled`. The comments of `benches/pump.sp` and `benches/charge.sp`
hold the studies of the settling lengths and the read steps. The net charge rises from slow to fast at every output
voltage, and at fast it stays above the aim of 0.5 fC. The noise estimate is
the transistors' and resistors' noise from `.noise` at the operating point
with both cells on, so it holds no switching noise. The bias filters keep
their corners near 400 kHz, because a slower filter holds the step that a
rail hold puts on the cell gates well past the 2 us recovery, and they leave
the noise at about 19 pA/rtHz.

The run of 0e6670c took 31 minutes 25 seconds in all, above the aim of 30
minutes. The row check of the macro spent about 90 CPU-minutes on the 17 pump
points and 71 on the 51 charge runs, and its last four minutes ran only the
two pump points of the trim's end codes, whose rows stood last in the
configuration. Those rows now come first among the own rows, so that their
runs start early. CI on a clean clone of commit 909390b, which differs from
0e6670c only in that order, took 28 minutes 28 seconds on 8 cores and gave
the same figures. Its row check of the macro took 26 minutes, with 70
seconds of fault reruns. Every ngspice run takes at most 8.6 minutes (the
pump's default point, with the machine loaded). The lock runs settle with the
trapezoidal rule and are read with gear, which saves about a quarter of the
settling time. What sets the length of the pump runs is the ringing of the
dump buffer's loop after the phase error's mean current reaches the dump
node, as the design failures note records.

The planted faults are `tests/faults/replica_inputs_swapped.patch`, caught by
the row `mismatch_range`, `tests/faults/amp_input_width_halved.patch` by
`buffer_offset`, `tests/faults/trim_bits_crossed.patch` by `trim_step`,
`tests/faults/state_without_reset.patch` by `sequencer_reset`, and
`tests/faults/local_via_misplaced.patch` by LVS. All five were caught in the
run of 0e6670c. The input-width fault read 63.0 to 73.2 mV of buffer offset
against 7.7 mV, and the crossed trim bits read steps of -23.2% and +16.6%.

## Getting started

Set up the machine and run the sign-off of the macro:

```
tools/setup.sh && make signoff
```

Set up the machine and run the tests:

```
tools/setup.sh && make test
```

`tools/setup.sh` installs the Debian packages that the build uses, installs
the Python packages into a virtual environment under `build/venv` (a system
Python may refuse installs of its own), and checks that ngspice, Icarus Verilog, KLayout, Magic, Netgen and `signoff`
are on the path. `make` builds the sequencer for ngspice's `d_cosim`, runs the
amplifier sizing (`make sizing`, about 6 s) and draws the core into
`build/gds/cp_core.gds` (`make layout`), all under `build/`. The Makefile
puts `build/venv/bin` first on the path, also for the sign-off's bench scripts.

## Sign-off

The project needs the `signoff` tool, which judges the benches against the
rows of the specification at the typical, slow and fast corners. Only a run
whose last line is `SIGNOFF PASS` is signed off. A row or part that is not met
yet is listed with its reason in `signoff/pending`, and the run then ends with
`SIGNOFF OPEN`. CI runs every configuration in `signoff/`:
`signoff/chargepump.toml` holds every row of the macro, and
`signoff/cp_core.toml` holds the drawn core to the kit's DRC deck, LVS and
extraction, with one row of its own. While you design, `signoff sim
signoff/chargepump.toml BENCH --corner typical` runs one testbench at one
corner. Put `build/venv/bin` first on your path before you call `signoff`
directly, because its bench scripts run `python3`.

`make crossings` runs the shortest testbench of each block at the crossings of
the process, supply, temperature and passive ranges
(`signoff/crossings/chargepump_crossings.toml`). It takes too long for CI, and
its results are kept in `doc/crossings.rst`.

Other targets run outside CI:

| Target | Does |
|---|---|
| `make model-records` | the model over the whole output range in 5 mV steps at every corner, with the static phase offset and reference spur (about 4 minutes, results in the datasheet) |
| `make closed-loop` | the whole macro locked in a 625 MHz loop at every corner, with the static phase offset and the spur (about 11 CPU-minutes a corner, record in `doc/closed_loop.rst`) |
| `make crossings` | the shortest testbench of each block at crossings of process, supply, temperature and passives (record in `doc/crossings.rst`) |
| `make seq-reset`, `make seq-flow` | the sequencer's reset test in Icarus, and its run through the stock OpenROAD flow (under a minute) |
| `make datasheet-plots RUN=...`, `make datasheet-table RUN=... CORE_RUN=... RUN_LABEL=...` | the datasheet's plots and results table from the run folders of a sign-off run |

## Folders

| Folder | Contents |
|---|---|
| `circuits/` | one block a file (`cp_bias`, `cp_drive`, `cp_core`, `cp_amp`, `cp_mux`) and `cp_top` |
| `benches/` | one ngspice testbench a row, and the Python measurements of their results |
| `layout/` | the KLayout script of `cp_core`, and the project's own check of the kit's rules LU.b and wide-metal spacing |
| `rtl/`, `tb/`, `flow/` | the sequencer, its self-checking and reset testbenches, and its OpenROAD flow script |
| `sizing/`, `model/` | the amplifier sizing package, and the model of errors and noise with its block testbenches |
| `signoff/` | the sign-off configurations, the copy of the locked limits and `pending` |
| `tests/` | pytest tests, with `cases/` for inputs written here and `faults/` for the planted faults |
| `doc/` | datasheet with its plots and results table, design review table, design failures, crossings and the layout plot (`make layout-plot`) |
