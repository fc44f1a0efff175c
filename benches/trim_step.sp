Cell currents at every trim code

.include ../circuits/cp_top.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* static controls through 100 ohm, the UP cell forced on
vupen upen_s 0 0
rupen upen_s up_en 100
vdnen dnen_s 0 0
rdnen dnen_s dn_en 100
vupf upf_s 0 {vdd}
rupf upf_s up_frc 100
vdnf dnf_s 0 0
rdnf dnf_s dn_frc 100
vsel sel_s 0 0
rsel sel_s test_sel 100
vpre pre_s 0 0
rpre pre_s pre 100
vup up_s 0 0
rup up_s up 100
vdn dn_s 0 0
rdn dn_s dn 100

* trim code through 100 ohm
* The code is swept as a voltage, and each pin takes its bit of it.
vcode code 0 0
btrim3 trim3_s 0 v={vdd}*(floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
rtrim3 trim3_s trim3 100
btrim2 trim2_s 0 v={vdd}*(floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
rtrim2 trim2_s trim2 100
btrim1 trim1_s 0 v={vdd}*(floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
rtrim1 trim1_s trim1 100
btrim0 trim0_s 0 v={vdd}*(floor(v(code) + 1e-3) - 2*floor(v(code)/2 + 1e-3))
rtrim0 trim0_s trim0 100

* macro with its output held at mid-rail
xdut vdd 0 iref up dn up_en dn_en up_frc dn_frc test_sel pre trim3 trim2 trim1 trim0 cpout atest cp_top
vhold cpout 0 {vdd/2}
xcpad atest 0 cap_cmim w=36u l=36u
rpad atest 0 10meg

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* every code with the UP cell on
* Each code's step moves the bias by 3% or more, and every point falls back
* to gmin stepping, about 2.5 s each at typical. The DN cells follow UP
* through the replica loop at every code (row trim_mismatch_range), so the
* steps are read on UP alone.
dc vcode 0 15 1
let code = v(code)
let current = i(vhold)
wrdata trim_up.txt code current
.endc
.end
