* Switch drivers pulsing the cells into the loop filter

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* static controls through 100 ohm, normal mode
vupen upen_s 0 {vdd}
rupen upen_s up_en 100
vdnen dnen_s 0 {vdd}
rdnen dnen_s dn_en 100
vupf upf_s 0 0
rupf upf_s up_frc 100
vdnf dnf_s 0 0
rdnf dnf_s dn_frc 100
vpre pre_s 0 0
rpre pre_s pre 100

* PFD pulses at 625 MHz, UP and DN overlapping 200 ps
vup up_s 0 pulse(0 {vdd} 0.2n 30p 30p 170p 1.6n)
rup up_s up 100
vdn dn_s 0 pulse(0 {vdd} 0.2n 30p 30p 170p 1.6n)
rdn dn_s dn 100
.csparam pulse_level={vdd}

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
xcore vbp vcp vcn vbn0 vbnf vbn sw_up sw_upb sw_dn sw_dnb pump dump rep vdd 0 cp_core
vpump pump cpout 0

* bias input of the replica amplifier
xload_rep ibias_rep ibias_rep 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* dump buffer with its decoupling
xbuffer hold dump dump vdd 0 ibias_dump cp_amp bias_width_n=0.4u bias_width_p=0.8u nulling_length=76u
xcdump dump 0 cap_cmim w=81u l=81u

* trim gate voltage held, main trim gates through the macro's filter and hold
vvbn vbn 0 {vbn}
xpass vbn vdd vbn_pass 0 sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrvbn vbn_pass vbnf 0 rppd w=0.5u l=75u
xcvbn vbnf 0 cap_cmim w=82u l=82u

* loop filter at cpout, its mean held through 1 kohm as a locked loop holds it
* With cpout held by a source instead, the phase offset at fast and mid-rail
* read 0.9 ps further from the closed loop's.
vset hold 0 {vout}
xrlf cpout lf1 0 rppd w=2u l=15u
xclf1 lf1 lfb cap_cmim w=115u l=115u
xclf2 cpout lfb cap_cmim w=36u l=36u
xrdc cpout lfb 0 rppd w=2u l=7.5u
vout lfb hold 0

* replica node held beside the output
vrep rep hold 0

.control
* A fine circuit sourced below runs this block again, so it does nothing there.
if $?drive_settling_done
else
set drive_settling_done
set wr_singlescale
set wr_vecnames
option numdgt=9

* settle coarsely, then read finely from the settled state
* The steps, lengths, trtol and integration methods are those of the charge
* testbench, whose comment holds their study. deck_file is set in .spiceinit
* by model/spice.py, and the title line is a comment, so that the deck can
* include itself.
save v(sw_up) i(vout)
option trtol=1 method=trap
tran 20p 32n 0 20p
wrnodev drive.ic

* advance one pulse as a locked loop does
* In lock the loop starts one pulse early by the net charge over the pump
* current, and the charges of that pulse's edges move with it, so the fine run
* is read with that advance. The coarse run's last eight cycles give it, with
* 100 uA for the current, and the model corrects what charge is left.
meas tran coarse_charge integ i(vout) from=19.2n to=32n
let advance = -coarse_charge/8/100u
let up_start = 0.2n
let dn_start = 0.2n
if advance > 0
let up_start = 0.2n - advance
else
let dn_start = 0.2n + advance
end
let up_top = 370p - up_start
let dn_top = 370p - dn_start
echo $&advance > drive_advance.txt

echo * drivers pulsing the cells from their settled state > drive_fine.sp
echo .include drive.ic >> drive_fine.sp
echo .include $deck_file >> drive_fine.sp
source drive_fine.sp
alter @vup[pulse] = [ 0 $&pulse_level $&up_start 30p 30p $&up_top 1.6n ]
alter @vdn[pulse] = [ 0 $&pulse_level $&dn_start 30p 30p $&dn_top 1.6n ]
save i(vout) i(vpump) v(dump) v(hold) v(sw_up) v(sw_upb) v(sw_dn) v(sw_dnb)
option trtol=7 method=gear
tran 3p 25.8n 0 3p
wrdata drive.txt i(vout) i(vpump) v(dump) v(hold) v(sw_up) v(sw_upb) v(sw_dn) v(sw_dnb)
remcirc
end
.endc
.end
