Recovery from an output held at either rail

.include ../circuits/cp_top.spice
.param vout={0.42 + 0.5*(vdd - 0.84)}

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

* output held at one rail for 3 us, then a command back to mid-rail
* The command lasts as long as 100 uA takes to move the loop filter by half the
* supply, and the PFD is quiet after it. The main DN trim gates keep their
* level through the hold, so the DN cells sink their whole 100 uA as well.
.param stuck_high=1
.param c_filter=21.8p
.param command_current=100u
.param command={c_filter*vdd/2/command_current}
.param up_hold={stuck_high*vdd}
.param dn_hold={vdd - up_hold}
vup up_s 0 pwl(0 {up_hold} 3u {up_hold} 3.03u {dn_hold} {3u + command} {dn_hold} {3.03u + command} 0)
rup up_s up 100
vdn dn_s 0 pwl(0 {dn_hold} 3u {dn_hold} 3.03u {up_hold} {3u + command} {up_hold} {3.03u + command} 0)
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

* The filter has no DC path, so the operating point starts it at vout.
.ic v(cpout)={vout} v(lf1)={vout}

* test pad and its leakage
xcpad atest 0 cap_cmim w=36u l=36u
rpad atest 0 10meg

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* held at the supply, then at 0 V, every cell gate saved
* The runs end 6 us after the command, so that vbnf, which follows vbn through
* its filter, has settled as well.
tran 1n 9u
let vbp = v(xdut.xloops.vbp)
let vbn0 = v(xdut.xloops.vbn0)
let vbn = v(xdut.vbn)
let vbnf = v(xdut.xloops.vbnf)
let vcp = v(xdut.xloops.vcp)
let vcn = v(xdut.xloops.vcn)
wrdata recover_high.txt v(cpout) vbp vbn0 vbn vbnf vcp vcn
alterparam stuck_high=0
reset
tran 1n 9u
let vbp = v(xdut.xloops.vbp)
let vbn0 = v(xdut.xloops.vbn0)
let vbn = v(xdut.vbn)
let vbnf = v(xdut.xloops.vbnf)
let vcp = v(xdut.xloops.vcp)
let vcn = v(xdut.xloops.vcn)
wrdata recover_low.txt v(cpout) vbp vbn0 vbn vbnf vcp vcn
.endc
.end
