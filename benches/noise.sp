Output current noise with both cells on

.include ../circuits/cp_top.spice
.param vout={vdd/2}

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
vhold cpout 0 {vout}
xcpad atest 0 cap_cmim w=36u l=36u
rpad atest 0 10meg

* output current as a voltage, 1 V per ampere
hprobe sense 0 vhold 1

* reference input for the noise analysis, not connected to the macro
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k

* kit poly resistors alone
* A silent resistor model would hide the filters' noise, so each kind is
* checked against 4kT/R. The noise copies carry no current, which leaves only
* thermal noise, and the DC copies carry 1 uA to give the resistance.
xrppd rppd_n 0 0 rppd w=0.5u l=96u
xrhigh rhigh_n 0 0 rhigh w=0.5u l=676u
xrppd_dc rppd_dc 0 0 rppd w=0.5u l=96u
xrhigh_dc rhigh_dc 0 0 rhigh w=0.5u l=676u
irppd 0 rppd_dc 1u
irhigh 0 rhigh_dc 1u

* plain resistor that reports the simulation temperature
rtemp temp_n 0 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* kit resistor values and temperature
op
let r_rppd = v(rppd_dc)/1u
let r_rhigh = v(rhigh_dc)/1u
let temp_c = @rtemp[temp]
wrdata resistors.txt r_rppd r_rhigh temp_c

* output noise density
noise v(sense) vnoise dec 10 100k 10meg
setplot noise1
wrdata noise.txt onoise_spectrum

* noise of each kit resistor alone
noise v(rppd_n) vnoise dec 10 100k 10meg
setplot noise3
wrdata noise_rppd.txt onoise_spectrum
noise v(rhigh_n) vnoise dec 10 100k 10meg
setplot noise5
wrdata noise_rhigh.txt onoise_spectrum
.endc
.end
