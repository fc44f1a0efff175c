Start-up from a supply ramp

.include ../circuits/cp_top.spice

* supply and reference ramp over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 10u)

* tester pins, reset for the first 2 us, no clock
vclk clk 0 0
vrst rst_n 0 pwl(0 0 2u 0 2.03u {vdd})
vpump pump_en 0 pwl(0 0 1u {vdd})
vtest test_en 0 0
vstep step 0 0

* sequencer
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aadc [clk rst_n pump_en test_en step] [clk_d rst_n_d pump_en_d test_en_d step_d] to_digital
aseq [clk_d rst_n_d pump_en_d test_en_d step_d]
+ [up_en_d dn_en_d up_frc_d dn_frc_d test_sel_d pre_d state1_d state0_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/cp_seq.vvp"] delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p
adac [up_en_d dn_en_d up_frc_d dn_frc_d test_sel_d pre_d]
+ [up_en_l dn_en_l up_frc_l dn_frc_l test_sel_l pre_l] to_analog

* output cells of the sequencer, on the ramping supply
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

* PFD quiet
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

* macro
xdut vdd 0 iref up dn up_en dn_en up_frc dn_frc test_sel pre trim3 trim2 trim1 trim0 cpout atest cp_top

* loop filter from 0 V, about 20 pF and 2 pF
.param filter_side=115
xrlf cpout lf1 0 rppd w=2u l=15u
xclf1 lf1 0 cap_cmim w={filter_side*1u} l={filter_side*1u}
xclf2 cpout 0 cap_cmim w=36u l=36u

* test pad and its leakage
xcpad atest 0 cap_cmim w=36u l=36u
rpad atest 0 10meg

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* settle with the PFD quiet, every cell gate saved
tran 2n 12u 0 10n
let vbp = v(xdut.xloops.vbp)
let vbn0 = v(xdut.xloops.vbn0)
let vbn = v(xdut.vbn)
let vbnf = v(xdut.xloops.vbnf)
let vcp = v(xdut.xloops.vcp)
let vcn = v(xdut.xloops.vcn)
wrdata startup.txt vbp vbn0 vbn vbnf vcp vcn v(cpout)

.endc
.end
