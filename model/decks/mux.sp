Test and precharge paths in tri-state

.csparam low={vout_low}
.csparam high={vout_high}
.csparam step={vout_step}

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* static controls through 100 ohm, test and precharge off
vsel sel_s 0 0
rsel sel_s test_sel 100
vpre pre_s 0 0
rpre pre_s pre 100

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

* bias for the dump buffer
xbias iref pre trim3 trim2 trim1 trim0 vbp vcp vcn vbn0 ibias_dump ibias_rep vdd 0 cp_bias
xload_rep ibias_rep ibias_rep 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* dump buffer holding the guard node
xbuffer amp_in dump dump vdd 0 ibias_dump cp_amp bias_width_n=0.4u bias_width_p=0.8u nulling_length=76u
xcdump dump 0 cap_cmim w=81u l=81u

* mux with the test pad
xmux cpout dump atest test_sel pre vdd 0 cp_mux
xcpad atest 0 cap_cmim w=36u l=36u
rpad atest 0 10meg

* output held, buffer input beside it
vset hold 0 {vout}
vout cpout hold 0
vamp_in amp_in hold 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* sweep the output
dc vset $&low $&high $&step
wrdata mux.txt v(dump) i(vout) i(vamp_in)
.endc
.end
