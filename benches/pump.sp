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

* macro
xdut vdd 0 iref up dn up_en dn_en up_frc dn_frc test_sel pre cpout atest cp_top

* output held at mid-rail
vhold cpout 0 {vout}

* test pad and its leakage
xcpad atest 0 cap_cmim w=36u l=36u
rpad atest 0 10meg

* The run with both pulses equal only serves the UP/DN asymmetry, which is
* judged at the default point alone.
.param both_run={phase_ps == 25 && width_ps == 200 ? 1 : 0}
.csparam both_run={both_run}

.control
* A fine circuit sourced below runs this block again, so it does nothing there.
if $?pump_settling_done
else
set pump_settling_done
set wr_singlescale
set wr_vecnames
option numdgt=9

* hold each cell on, PFD disabled, for its DC current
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

* settle each lock run coarsely
* Each lock run settles for 56 cycles at a 20 ps largest step, and its last
* node voltages (wrnodev) start a run of 16 cycles at 2 ps, whose two windows
* of eight cycles are read. The phase-error charge settles with the dump
* buffer (about 5 cycles) and then with the cascode gates (about 10 cycles).
* A single fine run needed 72 cycles at fast with a 150 ps overlap (0.32%
* between its last windows after 56 cycles, 0.15% after 64, 0.02% after 72).
* The settling runs use trtol=1. With the default of 7 they ended away from
* the fine runs' own state, and the change of step moved each fine run by up
* to 0.007 fC before it settled again, against 0.0015 fC with trtol=1. With
* 10 ps phase errors at typical that left 0.0037 fC between the windows after
* 48 + 24 cycles, against 0.0042 fC allowed, and 0.0002 fC with trtol=1.
* Readings of the default point (signoff sim, circuits of commit f3645a8 with
* the core extracted, six to eight runs on 8 cores):
*                                    gain     gain error  asymmetry  time
*   typical, 72 cycles at 2 ps       103.26   2.29%       1.73%      12.8 min
*   typical, 56 + 16 cycles          103.24   2.27%       1.83%      8.4 min
*   typical, 48 at 10 ps, trtol=7,   103.24   2.27%       1.78%      7.8 min
*     + 24 cycles
*   typical, 56 at 10 ps, trtol=7,   103.20   2.23%       1.88%      7.1 min
*     + 16 cycles
*   slow, 72 cycles at 2 ps, CI      108.2    7.85%       0.59%
*     of d1ec081
*   slow, 56 + 16 cycles             108.15   7.83%       0.58%      8.1 min
*   fast, 72 cycles at 2 ps, CI      105.2    1.45%       1.69%
*     of d1ec081
*   fast, 56 + 16 cycles             105.21   1.44%       1.78%      8.2 min
* The asymmetry reads up to 0.1 pp higher, which is 0.0026 fC between the two
* pair charges that it compares, against 0.005 fC that each may move between
* its windows.
* With 10 ps phase errors, 56 + 16 cycles read 103.86, 111.49 and 105.01 uA
* at typical, slow and fast, against 103.9, 111.5 and 105.1 uA in the CI of
* d1ec081, in 5.5 to 5.8 minutes. At fast with a 150 ps overlap they read
* 107.50 uA (107.5 uA in that CI) with 0.0007 fC between the windows, in 5.3
* minutes, and with 200 ps phase errors at typical 101.66 uA (101.7 uA).
save v(up_s)
reset
option trtol=1
tran 20p 89.6n 0 20p
wrnodev pump_up.ic
alterparam up_first=0
if both_run > 0.5
  reset
  option trtol=1
  tran 20p 89.6n 0 20p
  wrnodev pump_zero.ic
end
alterparam dn_first=1
reset
option trtol=1
tran 20p 89.6n 0 20p
wrnodev pump_down.ic

* read each lock run finely from its settled state
* A 25 ps phase error adds only about 2.5 fC a cycle, so the read runs at
* 2 ps. After 48 cycles at 10 ps (trtol=7), a read of 24 cycles at typical
* gave 103.24 uA, 2.27% and 1.78% at 2 ps, and 103.22 uA, 2.25% and 1.79% at
* 1 ps.
* Only the vectors written are saved. An earlier deck that kept every vector
* held about 0.9 GB six minutes into its run.
* signoff writes the deck as run.sp in the run folder, and a missing file
* stops ngspice with an error.
echo * pump gain, UP first, from its settled state > pump_up.sp
echo .include pump_up.ic >> pump_up.sp
echo .include run.sp >> pump_up.sp
source pump_up.sp
save i(vhold) v(up_s) v(dn_s)
tran 2p 25.6n 0 2p
wrdata pump_up.txt i(vhold) v(up_s) v(dn_s)
remcirc
if both_run > 0.5
  echo * pump gain, both pulses equal, from its settled state > pump_zero.sp
  echo .include pump_zero.ic >> pump_zero.sp
  echo .include run.sp >> pump_zero.sp
  source pump_zero.sp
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
