Output current noise of the cells, the bias block and the replica loop, both cells on

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* static controls through 100 ohm, both cells forced on
vupen upen_s 0 0
rupen upen_s up_en 100
vdnen dnen_s 0 0
rdnen dnen_s dn_en 100
vupf upf_s 0 {vdd}
rupf upf_s up_frc 100
vdnf dnf_s 0 {vdd}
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

* bias input of the dump buffer
xload_dump ibias_dump ibias_dump 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* replica loop with its zero, the vbn filter and its pass device
xreplica rep cpout vbn vdd 0 ibias_rep cp_amp
xrz rep zmid 0 rppd w=1u l=76u
xcz zmid 0 cap_cmim w=68u l=68u
xpass vbn vdd vbn_pass 0 sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrvbn vbn_pass vbnf 0 rppd w=0.5u l=75u
xcvbn vbnf 0 cap_cmim w=82u l=82u

* output and dump held
vhold cpout 0 {vout}
vdump dump 0 {vout}

* output current as a voltage, 1 V per ampere
hprobe sense 0 vhold 1

* reference input for the noise analysis, not connected to the macro
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* output noise density
noise v(sense) vnoise dec 10 100k 10meg
setplot noise1
wrdata noise_loop.txt onoise_spectrum
.endc
.end
