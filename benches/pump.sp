Pump gain near lock

.include ../circuits/cp_top.spice
.param phase_ps=25
.param width_ps=200
.param phase={phase_ps*1p}
.param width={width_ps*1p}
.param vout={0.42 + 0.5*(vdd - 0.84)}

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* static controls through 100 ohm
.param pump_en=1 hold_up=0 hold_down=0
vupen upen_s 0 {pump_en*vdd}
rupen upen_s up_en 100
vdnen dnen_s 0 {pump_en*vdd}
rdnen dnen_s dn_en 100
vupf upf_s 0 {hold_up*vdd}
rupf upf_s up_frc 100
vdnf dnf_s 0 {hold_down*vdd}
rdnf dnf_s dn_frc 100
vsel sel_s 0 0
rsel sel_s test_sel 100
vpre pre_s 0 0
rpre pre_s pre 100

* PFD pulses at 625 MHz
* Both pulses end together at 0.6 ns, as a PFD resets them. The overlap is
* width, and the earlier pulse starts by the phase error before the other.
.param up_first=1
.param dn_first=0
.param up_width={width + up_first*phase}
.param dn_width={width + dn_first*phase}
vup up_s 0 pulse(0 {vdd} {0.6n - up_width + 15p} 30p 30p {up_width - 30p} 1.6n)
rup up_s up 100
vdn dn_s 0 pulse(0 {vdd} {0.6n - dn_width + 15p} 30p 30p {dn_width - 30p} 1.6n)
rdn dn_s dn 100

* trim code through 100 ohm
.param trim_code=8
vtrim3 trim3_s 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
rtrim3 trim3_s trim3 100
vtrim2 trim2_s 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
rtrim2 trim2_s trim2 100
vtrim1 trim1_s 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
rtrim1 trim1_s trim1 100
vtrim0 trim0_s 0 {vdd*(trim_code - 2*floor(trim_code/2))}
rtrim0 trim0_s trim0 100

* macro
xdut vdd 0 iref up dn up_en dn_en up_frc dn_frc test_sel pre trim3 trim2 trim1 trim0 cpout atest cp_top

* output held at mid-rail
vhold cpout 0 {vout}

* test pad and its leakage
xcpad atest 0 cap_cmim w=36u l=36u
rpad atest 0 10meg

* The run with both pulses equal only serves the UP/DN asymmetry, which is
* judged at the default point alone.
.param both_run={phase_ps == 25 && width_ps == 200 && trim_code == 8 ? 1 : 0}
.csparam both_run={both_run}

* The held runs only serve the gain error against the DC cell current and
* the settling of the held currents, which are judged with 25 ps phase
* errors on 200 ps pulses alone.
.param held_run={phase_ps == 25 && width_ps == 200 ? 1 : 0}
.csparam held_run={held_run}

.control
* A fine circuit sourced below runs this block again, so it does nothing there.
if $?pump_settling_done
else
set pump_settling_done
set wr_singlescale
set wr_vecnames
option numdgt=9

* hold each cell on, PFD disabled, for its DC current
if held_run > 0.5
  save i(vhold)
  alterparam pump_en=0
  alterparam hold_up=1
  reset
  tran 10p 2n 0 10p
  wrdata pump_held_up.txt i(vhold)
  alterparam hold_up=0
  alterparam hold_down=1
  reset
  tran 10p 2n 0 10p
  wrdata pump_held_down.txt i(vhold)
  alterparam hold_down=0
  alterparam pump_en=1
end

* settle each lock run coarsely
* Each lock run settles for 48 cycles at a 40 ps largest step with trtol=1
* and the trapezoidal rule, and its last node voltages (wrnodev) start a run
* of 16 cycles at 2 ps, whose two windows of eight cycles are read. The
* phase-error charge settles with the dump buffer's loop, whose response to
* the phase error's mean current into the dump node rings down over some 40
* cycles, so the change between the windows does not fall steadily with the
* settling length.
* With default trtol (7) the settling runs ended away from the fine runs' own
* state. 24 cycles at trtol=7 followed by 24 at trtol=1 read within 0.01 uA
* of 48 cycles at trtol=1 at typical and fast, but the trtol=7 cycles took
* only 16% less time each, so trtol=1 is kept throughout.
* Default point (signoff sim, circuits of commit 610b093 with the core
* extracted, six to ten runs on 8 cores); drift is the worst change of a
* phase-error charge between the windows over 0.2% of it:
*   settling cycles      slow              typical           fast
*                        gain    drift     gain    drift     gain    drift
*   24                   101.31  0.92
*   32                   101.33  0.12      102.13  0.64      105.09  0.15
*   36                                     102.19  0.71
*   40                   101.35  0.15      102.23  0.54
*   44                   101.37  0.19      102.25  0.31
*   48                                     102.26  0.13      105.24  0.22
*   56 (CI of 610b093)   101.41  0.12      102.27  0.05      105.24  0.04
* After 32 cycles at slow, the points with 10 and 200 ps phase errors and
* with 150 and 100 ps overlaps drifted by 0.07 to 0.12 of their tolerance.
* After 48 cycles they drifted by 0.11 to 0.14 at typical, and the points
* with 10 and 200 ps phase errors by 0.21 at fast.
* The settling runs use the trapezoidal rule, whose smaller truncation error
* saves about a quarter of the Newton iterations, and the reads keep gear.
* Default point, 48 settling cycles (signoff sim, extracted core, commit
* 3e67d3d at typical and be8b8d9 at slow and fast); CPU seconds of the
* settling runs, with two to eight simulations on 8 cores:
*   corner    settling       gain     gain error  asymmetry  drift   CPU
*   typical   gear, 20 ps    102.26   1.343%      1.254%     0.133   325
*             trap, 20 ps    102.26   1.341%      1.246%     0.134   229
*             trap, 40 ps    102.26   1.340%      1.251%     0.129   200
*   typical   gear, 20 ps    103.12   1.348%      1.280%     0.140
*   (be8b8d9) trap, 40 ps    103.12   1.345%      1.269%     0.123
*   slow      gear, 20 ps    102.01   1.229%      0.252%     0.179   295
*             trap, 40 ps    102.01   1.233%      0.234%     0.172   224
*   fast      gear, 20 ps    107.31   1.462%      1.081%     0.207   287
*             trap, 40 ps    107.31   1.455%      1.073%     0.190   215
* At fast, the points with 10 and 200 ps phase errors read 107.52 and
* 106.14 uA both ways, with drift ratios of 0.192 and 0.192 with gear and
* 0.187 and 0.192 with the trapezoidal rule, and the 150 ps overlap at slow
* read 107.79 uA with 0.141 (trapezoidal rule, commit be8b8d9).
* Starting each lock run from the last state of the run before it (UP
* first, both, DN first) settles no faster than from the operating point,
* as the design failures note records.
save v(up_s)
reset
option trtol=1 method=trap
tran 40p 76.8n 0 40p
wrnodev pump_up.ic
alterparam up_first=0
if both_run > 0.5
  reset
  option trtol=1 method=trap
  tran 40p 76.8n 0 40p
  wrnodev pump_zero.ic
end
alterparam dn_first=1
reset
option trtol=1 method=trap
tran 40p 76.8n 0 40p
wrnodev pump_down.ic

* read each lock run finely from its settled state
* A 25 ps phase error adds only about 2.5 fC a cycle, so the read runs at
* 2 ps. After 56 settling cycles (signoff sim, circuits of commit 610b093,
* extracted core), the gain and UP/DN asymmetry read:
*   step     typical           fast
*   1 ps     102.28  1.26%     105.25  1.23%
*   2 ps     102.27  1.26%     105.24  1.12%
*   3 ps     102.28  1.28%     105.14  0.51%
* so 3 ps loses the asymmetry at fast, and 2 ps stays.
* Only the vectors written are saved. An earlier deck that kept every vector
* held about 0.9 GB six minutes into its run.
* signoff writes the deck as run.sp in the run folder, and a missing file
* stops ngspice with an error.
echo * pump gain, UP first, from its settled state > pump_up.sp
echo .include pump_up.ic >> pump_up.sp
echo .include run.sp >> pump_up.sp
source pump_up.sp
option method=gear
save i(vhold) v(up_s) v(dn_s)
tran 2p 25.6n 0 2p
wrdata pump_up.txt i(vhold) v(up_s) v(dn_s)
remcirc
if both_run > 0.5
  echo * pump gain, both pulses equal, from its settled state > pump_zero.sp
  echo .include pump_zero.ic >> pump_zero.sp
  echo .include run.sp >> pump_zero.sp
  source pump_zero.sp
  option method=gear
  alterparam up_first=0
  reset
  save i(vhold) v(up_s) v(dn_s)
  tran 2p 25.6n 0 2p
  wrdata pump_zero.txt i(vhold) v(up_s) v(dn_s)
  remcirc
end
echo * pump gain, DN first, from its settled state > pump_down.sp
echo .include pump_down.ic >> pump_down.sp
echo .include run.sp >> pump_down.sp
source pump_down.sp
option method=gear
alterparam up_first=0
alterparam dn_first=1
reset
save i(vhold) v(up_s) v(dn_s)
tran 2p 25.6n 0 2p
wrdata pump_down.txt i(vhold) v(up_s) v(dn_s)
remcirc
end
.endc
.end
