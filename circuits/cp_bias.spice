* Charge-pump bias mirror

.subckt cp_bias iref pre vbp vcp vcn vbn0 ibias_dump ibias_rep vdd vss

* reference diode, low-voltage cascode
* Same fingers, density and drain voltage as the DN sources, so iref is also the raw vbn0.
xref iref_s iref vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
xref_cas iref vcn_raw iref_s vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* cascode gate legs, 2.5 uA each
* Plain mirrors keep vcn out of its own supply path, so the block has no zero-current state.
xnleg_n pleg iref vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnleg_p pleg pleg vdd vdd sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xvcn_src vcn_raw pleg vdd vdd sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xvcn vcn_raw vcn_raw vss vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xvcp_src vcp iref vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xvcp vcp vcp vdd vdd sg13_lv_pmos w=1u l=2.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PMOS reference, 10 uA, low-voltage cascode
xpref_sink pref_n iref vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
xpref_sink_cas pref vcn_raw pref_n vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xpref pref_s pref vdd vdd sg13_lv_pmos w=12u l=1u ng=4 ad=2.28p as=3.18p pd=13.5u ps=20.1u
xpref_cas pref vcp pref_s vdd sg13_lv_pmos w=12u l=0.3u ng=4 ad=2.28p as=3.18p pd=13.5u ps=20.1u

* amplifier bias outputs, 10 uA each
xdump_src dump_s pref vdd vdd sg13_lv_pmos w=12u l=1u ng=4 ad=2.28p as=3.18p pd=13.5u ps=20.1u
xdump_cas ibias_dump vcp dump_s vdd sg13_lv_pmos w=12u l=0.3u ng=4 ad=2.28p as=3.18p pd=13.5u ps=20.1u
xrep_src rep_s pref vdd vdd sg13_lv_pmos w=12u l=1u ng=4 ad=2.28p as=3.18p pd=13.5u ps=20.1u
xrep_cas ibias_rep vcp rep_s vdd sg13_lv_pmos w=12u l=0.3u ng=4 ad=2.28p as=3.18p pd=13.5u ps=20.1u

* gate filters, near 10 kHz with the cell gates
* 2 Mohm of rhigh against 6.5 pF of cmim and about 1.5 pF of gates. The
* capacitors stay small because the 10 uA diodes must slew and settle them
* within the reset, after which the filters settle with 16 us (typical).
xrf_bp pref vbp vss rhigh w=0.5u l=676u
xcf_bp vbp vdd cap_cmim w=66u l=66u
xrf_bn iref vbn0 vss rhigh w=0.5u l=676u
xcf_bn vbn0 vss cap_cmim w=66u l=66u

* DN cascode gate filter, near 40 kHz
* The DN cascodes sit close to triode, so noise on vcn reaches the output.
xrf_cn vcn_raw vcn vss rhigh w=0.5u l=676u
xcf_cn vcn vss cap_cmim w=36u l=36u

* filter bypass while pre is high
* Both switch halves are 8 um wide. Near mid-rail at 1.08 V they conduct only
* weakly, and equal widths cancel most of their feedthrough when pre falls.
xpre_inv_n preb pre vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xpre_inv_p preb pre vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xbyp_bp_n pref pre vbp vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.2p as=2.0p pd=9.2u ps=14.6u
xbyp_bp_p pref preb vbp vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.2p as=2.0p pd=9.2u ps=14.6u
xbyp_bn_n iref pre vbn0 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.2p as=2.0p pd=9.2u ps=14.6u
xbyp_bn_p iref preb vbn0 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.2p as=2.0p pd=9.2u ps=14.6u
xbyp_cn_n vcn_raw pre vcn vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.2p as=2.0p pd=9.2u ps=14.6u
xbyp_cn_p vcn_raw preb vcn vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.2p as=2.0p pd=9.2u ps=14.6u

* estimated wiring to the cells and amplifiers
cw_vbp vbp vss 60f
cw_vbn0 vbn0 vss 60f
cw_vcp vcp vss 60f
cw_vcn vcn vss 60f
cw_ibias_dump ibias_dump vss 20f
cw_ibias_rep ibias_rep vss 20f
.ends
