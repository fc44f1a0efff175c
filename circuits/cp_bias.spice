* Charge-pump bias mirror

.subckt cp_bias iref pre vbp vcp vcn vbn0 ibias_dump ibias_rep vdd vss

* reference diode, low-voltage cascode
* Same fingers, density and drain voltage as the DN sources, so iref is also the raw vbn0.
xref iref_s iref vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
xref_cas iref vcn iref_s vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* cascode gate legs, 2.5 uA each
* Plain mirrors keep vcn out of its own supply path, so the block has no zero-current state.
xnleg_n pleg iref vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnleg_p pleg pleg vdd vdd sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xvcn_src vcn pleg vdd vdd sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xvcn vcn vcn vss vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xvcp_src vcp iref vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xvcp vcp vcp vdd vdd sg13_lv_pmos w=1u l=2.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PMOS reference, 10 uA, low-voltage cascode
xpref_sink pref_n iref vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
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
xrf_bn iref vbn0 vss rppd w=1u l=96u
xcf_bn vbn0 vss cap_cmim w=93u l=93u

* filter bypass while pre is high
xpre_inv_n preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xpre_inv_p preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xbyp_bp_n pref pre vbp vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xbyp_bp_p pref preb vbp vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u
xbyp_bn_n iref pre vbn0 vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xbyp_bn_p iref preb vbn0 vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* estimated wiring to the cells and amplifiers
cw_vbp vbp vss 60f
cw_vbn0 vbn0 vss 60f
cw_vcp vcp vss 60f
cw_vcn vcn vss 60f
cw_ibias_dump ibias_dump vss 20f
cw_ibias_rep ibias_rep vss 20f
.ends
