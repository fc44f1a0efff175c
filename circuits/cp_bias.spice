* Charge-pump bias mirror

.subckt cp_bias iref pre trim3 trim2 trim1 trim0 vbp vcp vcn vbn0 ibias_dump ibias_rep vdd vss

* trim of the reference current
* The pin current is scaled by (25 + code) / 33 before it reaches the
* reference diode, so that every current of the macro, the amplifiers' bias
* included, follows the code. Once trimmed, every bias sits at its nominal
* value whatever the reference error. A step is 1/33 of the nominal current.
* Every finger is 0.5u/10u at 0.3 uA. Both sides have low-voltage cascodes,
* and code 8 moves by 0.6% from 1.2 to 1.08 V. The input cascode has little
* room, because the diode sits at only 0.33 to 0.44 V, and leaves the outputs
* 0.1 to 2% high. The input fingers are 2% wider to centre code 8.
xin in_s iref vss vss sg13_lv_nmos w=16.83u l=10u ng=33 ad=3.274p as=3.274p pd=30.18u ps=30.18u
xin_cas iref vcn in_s vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xdac_fix dac_s iref vss vss sg13_lv_nmos w=12.5u l=10u ng=25 ad=2.45p as=2.45p pd=22.8u ps=22.8u
xdac0 dac_s dac_g0 vss vss sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdac1 dac_s dac_g1 vss vss sg13_lv_nmos w=1u l=10u ng=2 ad=0.19p as=0.34p pd=1.76u ps=3.36u
xdac2 dac_s dac_g2 vss vss sg13_lv_nmos w=2u l=10u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.12u
xdac3 dac_s dac_g3 vss vss sg13_lv_nmos w=4u l=10u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
xdac_cas tsum vcn dac_s vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* bit gates
* A bit is switched at its gate, which carries no current, so no switch drop
* enters a ratio. An off bit has its gate held at vss.
xsel_inv0_n trim_b0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsel_inv0_p trim_b0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsel_on0 iref trim0 dac_g0 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsel_off0 dac_g0 trim_b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsel_inv1_n trim_b1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsel_inv1_p trim_b1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsel_on1 iref trim1 dac_g1 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsel_off1 dac_g1 trim_b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsel_inv2_n trim_b2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsel_inv2_p trim_b2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsel_on2 iref trim2 dac_g2 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsel_off2 dac_g2 trim_b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsel_inv3_n trim_b3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsel_inv3_p trim_b3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsel_on3 iref trim3 dac_g3 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xsel_off3 dac_g3 trim_b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u

* trimmed current into the reference diode, low-voltage cascodes on vcp
xtsum tsum_s tsum vdd vdd sg13_lv_pmos w=12u l=1u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xtsum_cas tsum vcp tsum_s vdd sg13_lv_pmos w=12u l=0.3u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xtref tref_s tsum vdd vdd sg13_lv_pmos w=12u l=1u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xtref_cas ref vcp tref_s vdd sg13_lv_pmos w=12u l=0.3u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u

* reference diode, low-voltage cascode
* Same fingers, density and drain voltage as the DN sources, so ref is also the raw vbn0.
xref ref_s ref vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
xref_cas ref vcn ref_s vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* cascode gate legs, 2.4 uA each
* Both legs mirror the pin current before the trim, so the cascodes of the
* trim's own mirrors are biased before any trimmed current flows, and the
* block has no zero-current state.
xnleg_n pleg iref vss vss sg13_lv_nmos w=4u l=10u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
xnleg_p pleg pleg vdd vdd sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xvcn_src vcn pleg vdd vdd sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xvcn vcn vcn vss vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xvcp_src vcp iref vss vss sg13_lv_nmos w=4u l=10u ng=8 ad=0.76p as=0.91p pd=7.04u ps=8.64u
xvcp vcp vcp vdd vdd sg13_lv_pmos w=1u l=2.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PMOS reference, 10 uA, low-voltage cascode
xpref_sink pref_n ref vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
xpref_sink_cas pref vcn pref_n vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xpref pref_s pref vdd vdd sg13_lv_pmos w=12u l=1u ng=4 ad=2.28p as=3.18p pd=13.5u ps=20.1u
xpref_cas pref vcp pref_s vdd sg13_lv_pmos w=12u l=0.3u ng=4 ad=2.28p as=3.18p pd=13.5u ps=20.1u

* amplifier bias outputs, 10 uA each
xdump_src dump_s pref vdd vdd sg13_lv_pmos w=12u l=1u ng=4 ad=2.28p as=3.18p pd=13.5u ps=20.1u
xdump_cas ibias_dump vcp dump_s vdd sg13_lv_pmos w=12u l=0.3u ng=4 ad=2.28p as=3.18p pd=13.5u ps=20.1u
xrep_src rep_s pref vdd vdd sg13_lv_pmos w=12u l=1u ng=4 ad=2.28p as=3.18p pd=13.5u ps=20.1u
xrep_cas ibias_rep vcp rep_s vdd sg13_lv_pmos w=12u l=0.3u ng=4 ad=2.28p as=3.18p pd=13.5u ps=20.1u

* gate filters, 400 kHz with the cell gates
* The corners must stay this high because the cells' gate charge moves both
* nodes by several mV when cpout is held at a rail, and that step must die
* within the 2 us recovery.
* vbp, 50 kohm against 6.5 pF of cmim and about 1.5 pF of gates
* The capacitor is no larger because the diode must slew it down from the
* supply within the reset.
xrf_bp pref vbp vss rppd w=0.5u l=96u
xcf_bp vbp vdd cap_cmim w=66u l=66u
* vbn0, 25 kohm against 13 pF of cmim and about 1.5 pF of gates
* For a given corner the resistor's noise at 1 MHz falls as the capacitor
* grows, and the reference current still charges 13 pF within the reset.
xrf_bn ref vbn0 vss rppd w=1u l=96u
xcf_bn vbn0 vss cap_cmim w=93u l=93u

* filter bypass while pre is high
xpre_inv_n preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xpre_inv_p preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xbyp_bp_n pref pre vbp vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xbyp_bp_p pref preb vbp vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xbyp_bn_n ref pre vbn0 vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xbyp_bn_p ref preb vbn0 vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* estimated wiring to the cells and amplifiers
cw_vbp vbp vss 60f
cw_vbn0 vbn0 vss 60f
cw_vcp vcp vss 60f
cw_vcn vcn vss 60f
cw_ibias_dump ibias_dump vss 20f
cw_ibias_rep ibias_rep vss 20f
cw_iref iref vss 20f
.ends
