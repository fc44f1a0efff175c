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
set wr_singlescale
set wr_vecnames
option numdgt=9

* hold each cell on, PFD disabled, for its DC current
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

* run with UP first, with both together and with DN first
* Each run stops on a cycle boundary, and the charge is read from its last two
* windows of eight cycles. The dump buffer takes up the mean current that a
* phase error leaves on dump, and the common nodes carry its error into cpout.
* At fast the phase-error charge overshoots near cycle 36 and then settles
* slowly. With a 150 ps overlap at fast it moved between the last two windows
* by 0.32% after 56 cycles, 0.15% after 64 and 0.02% after 72, against the
* 0.2% allowed, so every run is 72 cycles long.
* The largest step is 2 ps, because a 25 ps phase error adds only about 2.5 fC
* a cycle. On the schematic core at fast, a 5 ps step read 10.3% asymmetry,
* 2 ps read 2.8% and 1 ps read 2.5%.
reset
tran 2p 115.2n 0 2p
wrdata pump_up.txt i(vhold) v(up_s) v(dn_s)
alterparam up_first=0
if both_run > 0.5
  reset
  tran 2p 115.2n 0 2p
  wrdata pump_zero.txt i(vhold) v(up_s) v(dn_s)
end
alterparam dn_first=1
reset
tran 2p 115.2n 0 2p
wrdata pump_down.txt i(vhold) v(up_s) v(dn_s)
.endc
.end
