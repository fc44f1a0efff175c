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

* macro
xdut vdd 0 iref up dn up_en dn_en up_frc dn_frc test_sel pre cpout atest cp_top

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
* The run settles for 28 cycles at a 10 ps largest step, and its last node
* voltages (wrnodev) start a run of 16 cycles at 2 ps, whose two windows of
* eight cycles are read. The dump buffer settles with a time constant near
* 20 ns. The settling run uses trtol=1 because with the default of 7 it
* settled to another charge than the fine run. At fast and mid-rail
* (signoff sim, circuits of commit f3645a8 with the core extracted, six to
* eight runs on 8 cores):
*   44 cycles at 2 ps                       -1.192 fC, drift 0.004, 2.5 min
*   28 at 10 ps, trtol=1, then 16 at 2 ps   -1.195 fC, drift 0.003, 1.9 min
*   32 at 10 ps, trtol=7, then 24 at 2 ps   -1.206 fC, drift 0.011, 2.1 min
*   48 at 10 ps, trtol=1, read there        -1.236 fC
save v(up_s)
option trtol=1
tran 10p 44.8n 0 10p
wrnodev lock.ic

* read in lock finely from the settled state
* Read after 32 cycles at 10 ps (trtol=1), 16 cycles at 2 ps gave -1.197 fC
* and at 1 ps -1.166 fC at fast and mid-rail, so the 2 ps step reads about
* 0.03 fC high.
* signoff writes the deck as run.sp in the run folder, and a missing file
* stops ngspice with an error.
echo * charge in lock from its settled state > lock.sp
echo .include lock.ic >> lock.sp
echo .include run.sp >> lock.sp
source lock.sp
save i(vlf) i(vdd)
option trtol=7
tran 2p 25.8n 0 2p
wrdata lock.txt i(vlf) i(vdd)
remcirc
end
.endc
.end
