Common-node capacitance of each cell seen from the dump node

.param up_out=0 dn_out=0

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* static controls through 100 ohm, each cell on the dump node or forced to the output
vupen upen_s 0 0
rupen upen_s up_en 100
vdnen dnen_s 0 0
rdnen dnen_s dn_en 100
vupf upf_s 0 {up_out*vdd}
rupf upf_s up_frc 100
vdnf dnf_s 0 {dn_out*vdd}
rdnf dnf_s dn_frc 100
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

* bias, drivers and cells
xbias iref pre trim3 trim2 trim1 trim0 vbp vcp vcn vbn0 ibias_dump ibias_rep vdd 0 cp_bias
xdrive up dn up_en dn_en up_frc dn_frc sw_up sw_upb sw_dn sw_dnb vdd 0 cp_drive
xcore vbp vcp vcn vbn0 vbnf vbn sw_up sw_upb sw_dn sw_dnb cpout dump rep vdd 0 cp_core

* bias inputs of both amplifiers
xload_dump ibias_dump ibias_dump 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xload_rep ibias_rep ibias_rep 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* trim gates held at the mirror's level
vvbn vbn vbn0 0
vvbnf vbnf vbn0 0

* output and replica held at mid-rail, dump driven with 1 V of AC
vset hold 0 {vdd/2}
vout cpout hold 0
vrep rep hold 0
vdump dump hold 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* dump admittance with both cells on it, then with UP away, then with DN away
ac lin 1 10meg 10meg
wrdata common_both.txt i(vdump)
alterparam up_out=1
reset
ac lin 1 10meg 10meg
wrdata common_up.txt i(vdump)
alterparam up_out=0
alterparam dn_out=1
reset
ac lin 1 10meg 10meg
wrdata common_down.txt i(vdump)
.endc
.end
