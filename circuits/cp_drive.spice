* Charge-pump switch drivers

.subckt cp_drive up dn up_en dn_en up_frc dn_frc sw_up sw_upb sw_dn sw_dnb vdd vss

* UP gated rails
* The enable and force inputs switch the rails of the first stages instead of
* sitting in series with the pulse, so no gate of the pulse path is a stack.
* Each rail carries MOS capacitance, because without it the rails moved with
* every edge and stretched short pulses at slow. The two first stages have
* separate ground rails, because a shared one let the latch below hold both
* low while disabled, with 0.2 mA flowing.
xup_head up_vh up_frc vdd vdd sg13_lv_pmos w=30u l=0.13u ng=6 ad=5.7p as=7.2p pd=32.3u ps=42.9u
xup_foot_t up_vlt up_en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xup_foot_c up_vlc up_en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u

* UP rail keepers
* Pull the upper rail to ground and the lower rails to ground while forced,
* and the lower rails to the supply while disabled and not forced. A floating
* rail let the PFD pulses reach the forced node and moved the held current.
xup_keep_h up_vh up_frc vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xup_keep_ft up_vlt up_frc vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xup_keep_fc up_vlc up_frc vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xup_keep_st up_kst up_frc vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xup_keep_lt up_vlt up_en up_kst vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xup_keep_sc up_ksc up_frc vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xup_keep_lc up_vlc up_en up_ksc vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xup_cap_h vss up_vh vss vss sg13_lv_nmos w=10u l=10u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xup_cap_lt vdd up_vlt vdd vdd sg13_lv_pmos w=5u l=10u ad=1.7p as=1.7p pd=10.7u ps=10.7u
xup_cap_lc vdd up_vlc vdd vdd sg13_lv_pmos w=5u l=10u ad=1.7p as=1.7p pd=10.7u ps=10.7u

* UP first stages
xup_t1_n up_t1 up up_vlt vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xup_t1_p up_t1 up up_vh vdd sg13_lv_pmos w=4.75u l=0.13u ad=1.62p as=1.62p pd=10.2u ps=10.2u
xup_c1_n up_c1 up up_vlc vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xup_c1_p up_c1 up up_vh vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u

* UP idle and force
xup_t1_idle up_t1 up_en up_vh vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xup_t1_force up_t1 up_frc vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xup_c1_idle up_c1 up_en up_vh vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xup_c1_force up_c1 up_frc vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* UP output-switch path, three inversions
xup_c2_n up_c2 up_c1 vss vss sg13_lv_nmos w=4.75u l=0.13u ad=1.62p as=1.62p pd=10.2u ps=10.2u
xup_c2_p up_c2 up_c1 vdd vdd sg13_lv_pmos w=9.5u l=0.13u ng=2 ad=1.81p as=3.23p pd=10.3u ps=20.4u
xup_c3_n sw_upb up_c2 vss vss sg13_lv_nmos w=7.25u l=0.13u ng=2 ad=1.38p as=2.47p pd=8.01u ps=15.9u
xup_c3_p sw_upb up_c2 vdd vdd sg13_lv_pmos w=8.5u l=0.13u ng=2 ad=1.62p as=2.89p pd=9.26u ps=18.4u

* UP dump-switch path, two inversions
* The first stage is made slow on purpose, by a fanout near 5, to wait for the
* three-inversion path.
xup_t2_n sw_up up_t1 vss vss sg13_lv_nmos w=7.25u l=0.13u ng=2 ad=1.38p as=2.47p pd=8.01u ps=15.9u
xup_t2_p sw_up up_t1 vdd vdd sg13_lv_pmos w=8.5u l=0.13u ng=2 ad=1.62p as=2.89p pd=9.26u ps=18.4u

* UP alignment latch
* The weak cross-coupled pair holds up_t1 until up_c2 has moved, so the two
* switch gates cross between 0.35 and 0.46 of the supply at every corner.
xup_latch_tn up_t1 up_c2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xup_latch_tp up_t1 up_c2 vdd vdd sg13_lv_pmos w=1.75u l=0.13u ad=0.595p as=0.595p pd=4.18u ps=4.18u
xup_latch_cn up_c2 up_t1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xup_latch_cp up_c2 up_t1 vdd vdd sg13_lv_pmos w=1.75u l=0.13u ad=0.595p as=0.595p pd=4.18u ps=4.18u

* DN gated rails
xdn_head dn_vh dn_frc vdd vdd sg13_lv_pmos w=30u l=0.13u ng=6 ad=5.7p as=7.2p pd=32.3u ps=42.9u
xdn_foot_t dn_vlt dn_en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xdn_foot_c dn_vlc dn_en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u

* DN rail keepers
xdn_keep_h dn_vh dn_frc vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdn_keep_ft dn_vlt dn_frc vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdn_keep_fc dn_vlc dn_frc vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdn_keep_st dn_kst dn_frc vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdn_keep_lt dn_vlt dn_en dn_kst vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdn_keep_sc dn_ksc dn_frc vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdn_keep_lc dn_vlc dn_en dn_ksc vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdn_cap_h vss dn_vh vss vss sg13_lv_nmos w=10u l=10u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xdn_cap_lt vdd dn_vlt vdd vdd sg13_lv_pmos w=5u l=10u ad=1.7p as=1.7p pd=10.7u ps=10.7u
xdn_cap_lc vdd dn_vlc vdd vdd sg13_lv_pmos w=5u l=10u ad=1.7p as=1.7p pd=10.7u ps=10.7u

* DN first stages
xdn_t1_n dn_t1 dn dn_vlt vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xdn_t1_p dn_t1 dn dn_vh vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdn_c1_n dn_c1 dn dn_vlc vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xdn_c1_p dn_c1 dn dn_vh vdd sg13_lv_pmos w=4.75u l=0.13u ad=1.62p as=1.62p pd=10.2u ps=10.2u

* DN idle and force
xdn_t1_idle dn_t1 dn_en dn_vh vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdn_t1_force dn_t1 dn_frc vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdn_c1_idle dn_c1 dn_en dn_vh vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdn_c1_force dn_c1 dn_frc vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* DN dump-switch path, three inversions
* A strong pull-up makes the dump switch take the current back before the
* output switch has turned off.
xdn_c2_n dn_c2 dn_c1 vss vss sg13_lv_nmos w=4.75u l=0.13u ad=1.62p as=1.62p pd=10.2u ps=10.2u
xdn_c2_p dn_c2 dn_c1 vdd vdd sg13_lv_pmos w=9.5u l=0.13u ng=2 ad=1.81p as=3.23p pd=10.3u ps=20.4u
xdn_c3_n sw_dnb dn_c2 vss vss sg13_lv_nmos w=4.75u l=0.13u ad=1.62p as=1.62p pd=10.2u ps=10.2u
xdn_c3_p sw_dnb dn_c2 vdd vdd sg13_lv_pmos w=14.5u l=0.13u ng=4 ad=2.76p as=3.84p pd=16.0u ps=23.9u

* DN output-switch path, two inversions
* The pull-down centres the net charge. At 7.25 um the DN pulse was longer,
* and the net charge moved by -0.7 fC at fast and -0.5 fC at slow.
xdn_t2_n sw_dn dn_t1 vss vss sg13_lv_nmos w=8.5u l=0.13u ng=2 ad=1.62p as=2.89p pd=9.26u ps=18.4u
xdn_t2_p sw_dn dn_t1 vdd vdd sg13_lv_pmos w=10.5u l=0.13u ng=4 ad=2.0p as=2.78p pd=12.0u ps=17.9u

* DN alignment latch
xdn_latch_tn dn_t1 dn_c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdn_latch_tp dn_t1 dn_c2 vdd vdd sg13_lv_pmos w=1.25u l=0.13u ad=0.425p as=0.425p pd=3.18u ps=3.18u
xdn_latch_cn dn_c2 dn_t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdn_latch_cp dn_c2 dn_t1 vdd vdd sg13_lv_pmos w=1.25u l=0.13u ad=0.425p as=0.425p pd=3.18u ps=3.18u

* estimated wiring
cw_sw_up sw_up vss 5f
cw_sw_upb sw_upb vss 5f
cw_sw_dn sw_dn vss 5f
cw_sw_dnb sw_dnb vss 5f
.ends
