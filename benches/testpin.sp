Test-pin current against normal mode

.include ../circuits/cp_top.spice
.param vout={vdd/2}

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* tester pins, 10 MHz clock, reset for 0.3 us, test mode from 6.6 us, one step at 9.6 us
vclk clk 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 0.3u 0 0.301u {vdd})
vpump pump_en 0 {vdd}
vtest test_en 0 pwl(0 0 6.6u 0 6.601u {vdd})
vstep step 0 pwl(0 0 9.6u 0 9.601u {vdd})

* sequencer
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aadc [clk rst_n pump_en test_en step] [clk_d rst_n_d pump_en_d test_en_d step_d] to_digital
aseq [clk_d rst_n_d pump_en_d test_en_d step_d]
+ [up_en_d dn_en_d up_frc_d dn_frc_d test_sel_d pre_d state1_d state0_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/cp_seq.vvp"] delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p
adac [up_en_d dn_en_d up_frc_d dn_frc_d test_sel_d pre_d]
+ [up_en_l dn_en_l up_frc_l dn_frc_l test_sel_l pre_l] to_analog

* output cells of the sequencer
xbup_en up_en_b up_en_l vdd 0 sg13g2_buf_2
xbdn_en dn_en_b dn_en_l vdd 0 sg13g2_buf_2
xbup_frc up_frc_b up_frc_l vdd 0 sg13g2_buf_2
xbdn_frc dn_frc_b dn_frc_l vdd 0 sg13g2_buf_2
xbtest_sel test_sel_b test_sel_l vdd 0 sg13g2_buf_2
xbpre pre_b pre_l vdd 0 sg13g2_buf_2
rup_en up_en_b up_en 100
rdn_en dn_en_b dn_en 100
rup_frc up_frc_b up_frc 100
rdn_frc dn_frc_b dn_frc 100
rtest_sel test_sel_b test_sel 100
rpre pre_b pre 100

* PFD in normal mode, UP held from 0.5 us, DN from 3.5 us to 6.5 us
vup up_s 0 pwl(0 0 0.5u 0 0.53u {vdd} 3.5u {vdd} 3.53u 0)
rup up_s up 100
vdn dn_s 0 pwl(0 0 3.5u 0 3.53u {vdd} 6.5u {vdd} 6.53u 0)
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

* loop filter at mid-rail
xrlf cpout lf1 0 rppd w=2u l=15u
xclf1 lf1 lfb cap_cmim w=115u l=115u
xclf2 cpout lfb cap_cmim w=36u l=36u
vlf lfb 0 {vout}

* The filter has no DC path, so the operating point starts it at vout.
.ic v(cpout)={vout} v(lf1)={vout}
* tester relay holds cpout at mid-rail in normal mode, opens at 6.55 us
shold cpout hold relay 0 relay_model
.model relay_model sw vt=0.5 vh=0.1 ron=1 roff=1e12
vrelay relay 0 pwl(0 1 6.55u 1 6.56u 0)
vhold hold 0 {vout}

* tester holds the test pin at mid-rail
xcpad atest 0 cap_cmim w=36u l=36u
ratest atest pin 10
vatest pin 0 {vout}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* normal mode, then test mode
* Each state dwells 3 us, because a step of cpout across the T-switch drop
* moves the replica loop, which takes about 2 us to settle within 0.1%.
tran 1n 12.8u 0 5n
wrdata testpin.txt i(vhold) i(vatest)
.endc
.end
