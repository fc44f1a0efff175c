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
set wr_singlescale
set wr_vecnames
option numdgt=9

* run in lock
* The dump buffer settles with a time constant near 20 ns, so the run is 44
* cycles long and post.py refuses a reading whose last two 8-cycle windows
* differ by more than 0.02 fC plus 1% of the reading. At fast and mid-rail,
* before the amplifier's offset sizing, the last window read
* -2.310 fC with a 5 ps largest step, -2.024 with 2 ps and -1.988 with 1 ps,
* so the 2 ps step used here reads about 0.04 fC high.
tran 2p 70.6n 0 2p
wrdata lock.txt i(vlf) i(vdd)
.endc
.end
