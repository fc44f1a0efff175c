Charge and supply power in lock

.include ../circuits/cp_top.spice
.param vout_frac=0.5
.param frac={vout_frac}
.param vout={0.42 + frac*(vdd - 0.84)}

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* static controls through 100 ohm
vupen upen_s 0 {vdd}
rupen upen_s up_en 100
vdnen dnen_s 0 {vdd}
rdnen dnen_s dn_en 100
vupf upf_s 0 0
rupf upf_s up_frc 100
vdnf dnf_s 0 0
rdnf dnf_s dn_frc 100
vsel sel_s 0 0
rsel sel_s test_sel 100
vpre pre_s 0 0
rpre pre_s pre 100

* PFD pulses at 625 MHz, UP and DN overlapping 200 ps
vup up_s 0 pulse(0 {vdd} 0.2n 30p 30p 170p 1.6n)
rup up_s up 100
vdn dn_s 0 pulse(0 {vdd} 0.2n 30p 30p 170p 1.6n)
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

* loop filter held at vout
xrlf cpout lf1 0 rppd w=2u l=15u
xclf1 lf1 lfb cap_cmim w=115u l=115u
xclf2 cpout lfb cap_cmim w=36u l=36u
vlf lfb 0 {vout}

* DC path for the net charge, 1 kohm
* A locked loop keeps the mean of cpout still. Without this path the net charge
* ramps cpout by about 10 mV in 300 ns, the dump buffer and the vbn filter lag
* behind the ramp, and the charge per cycle drifts for hundreds of ns. With it,
* cpout settles 1 mV or less from vout and the bias nodes do not move.
xrdc cpout lfb 0 rppd w=2u l=7.5u

* test pad and its leakage
xcpad atest 0 cap_cmim w=36u l=36u
rpad atest 0 10meg

.control
* A fine circuit sourced below runs this block again, so it does nothing there.
if $?charge_settling_done
else
set charge_settling_done
set wr_singlescale
set wr_vecnames
option numdgt=9

* settle in lock coarsely
* The run settles for 20 cycles at a 20 ps largest step with the
* trapezoidal rule, and its last node voltages (wrnodev) start a run of 16
* cycles at 3 ps with gear, whose two windows of eight cycles are read. The
* settling run uses trtol=1 because with the default of 7 it settled to
* another charge than the fine run. The reading settles with the dump
* buffer's loop and, more slowly, with the ramp of cpout that the net charge
* drives into the loop filter, which the buffer follows.
* At fast and the top of the range, where the reading drifts most (signoff
* sim, circuits of commit 610b093 with the core extracted, read at 2 ps; drift
* is the change between the windows over its tolerance):
*   settling cycles    net charge    drift
*   8                  1.128 fC      1.84
*   12                 1.144 fC      1.33
*   16                 1.152 fC      0.79
*   20                 1.157 fC      0.40
*   28                 1.160 fC      0.12
* After 20 cycles, the bottom of the range at fast drifted by 0.20 of its
* tolerance and the top at slow by 0.15, and at typical and mid-rail 12
* cycles left 0.10.
* The trapezoidal rule takes about 28% fewer Newton iterations a settling
* cycle than gear. Gear at 10 ps against the trapezoidal rule at 20 ps, 20
* cycles (signoff sim, extracted core, commit 3e67d3d for the first two
* points and be8b8d9 for the others); CPU seconds of the settling run, with
* two to eight simulations on 8 cores:
*   point               settling      net charge    drift    CPU
*   fast, top           gear, 10 ps    1.1645 fC    0.404    41
*                       trap, 20 ps    1.1644 fC    0.403    30
*   typical, mid-rail   gear, 10 ps    0.1637 fC    0.006    45
*                       trap, 20 ps    0.1639 fC    0.0005   35
*   fast, bottom        gear, 10 ps    1.1541 fC    0.188    49
*                       trap, 20 ps    1.1538 fC    0.195    30
*   slow, top           gear, 10 ps   -0.3693 fC    0.144    45
*                       trap, 20 ps   -0.3693 fC    0.143    33
save v(up_s)
option trtol=1 method=trap
tran 20p 32n 0 20p
wrnodev lock.ic

* read in lock finely from the settled state
* After 20 settling cycles, the net charge read at each largest step
* (signoff sim, circuits of commit 610b093, extracted core):
*   step    fast, mid-rail   fast, top of range   typical, mid-rail
*   1 ps    1.298 fC         1.152 fC             0.170 fC
*   2 ps    1.304 fC         1.157 fC
*   3 ps    1.314 fC         1.165 fC             0.164 fC
*   4 ps    1.322 fC
* The 3 ps step reads within 0.017 fC of the 1 ps step, less than the
* 0.02 fC plus 1% that a reading may move between its windows and under 1%
* of the 2 fC limit. The pump testbench, whose phase-error charges are
* differences of a few fC, keeps 2 ps.
* signoff writes the deck as run.sp in the run folder, and a missing file
* stops ngspice with an error.
echo * charge in lock from its settled state > lock.sp
echo .include lock.ic >> lock.sp
echo .include run.sp >> lock.sp
source lock.sp
save i(vlf) i(vdd)
option trtol=7 method=gear
tran 3p 25.8n 0 3p
wrdata lock.txt i(vlf) i(vdd)
remcirc
end
.endc
.end
