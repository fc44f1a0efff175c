Dump buffer offset across the output range

.include ../circuits/cp_top.spice
.csparam low={0.42}
.csparam high={vdd - 0.42}
.csparam step={(vdd - 0.84)/12}

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* static controls through 100 ohm, PFD quiet, so both cells run into the dump node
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
vup up_s 0 0
rup up_s up 100
vdn dn_s 0 0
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

* macro with its output held
xdut vdd 0 iref up dn up_en dn_en up_frc dn_frc test_sel pre trim3 trim2 trim1 trim0 cpout atest cp_top
vhold cpout 0 0.6
xcpad atest 0 cap_cmim w=36u l=36u
rpad atest 0 10meg

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* sweep the held output
dc vhold $&low $&high $&step
let offset = v(xdut.dump) - v(cpout)
wrdata offset.txt offset
.endc
.end
