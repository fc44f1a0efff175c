* Charge-pump switch drivers

.subckt cp_drive up dn up_en dn_en up_frc dn_frc sw_up sw_upb sw_dn sw_dnb vdd vss

* UP gate, (up and up_en) or up_frc, inverted
* The enable and force devices sit at the rails and only switch in test. They are
* wide so that the pulse sees the stack nearly as one device, and every output
* is driven in each state (enabled, disabled, forced). The signal devices are
* large because this stage and the split set how far a short pulse is stretched
* at slow.
xup_aoi_n1 up_n up up_x vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xup_aoi_n2 up_x up_en vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u
xup_aoi_n3 up_n up_frc vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xup_aoi_p1 up_n up up_y vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
xup_aoi_p2 up_n up_en up_y vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xup_aoi_p3 up_y up_frc vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u

* UP split into true and complement
* The pass gate stands in for one inverter delay.
xup_pass_n up_t vdd up_n vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xup_pass_p up_t vss up_n vdd sg13_lv_pmos w=7u l=0.13u ng=2 ad=1.33p as=2.38p pd=7.76u ps=15.4u
xup_inv_n up_c up_n vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xup_inv_p up_c up_n vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=2 ad=1.37p as=2.45p pd=7.96u ps=15.8u

* UP predrivers
* Strong pull-ups here and strong pull-downs in the switch drivers make every
* falling edge come first, so each PMOS switch turns on before its partner
* turns off and the cell current is never interrupted.
xup_pret_n up_tt up_t vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xup_pret_p up_tt up_t vdd vdd sg13_lv_pmos w=3.5u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
xup_prec_n up_cc up_c vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xup_prec_p up_cc up_c vdd vdd sg13_lv_pmos w=3.5u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u

* UP switch drivers
* half the earlier sizes, for steering switches of half the width
* Each branch has an even number of inversions, so the pass-gate branch drives the
* complement switch.
xup_comp_n sw_upb up_tt vss vss sg13_lv_nmos w=3.5u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
xup_comp_p sw_upb up_tt vdd vdd sg13_lv_pmos w=2.1u l=0.13u ad=0.714p as=0.714p pd=4.88u ps=4.88u
xup_true_n sw_up up_cc vss vss sg13_lv_nmos w=3.5u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
xup_true_p sw_up up_cc vdd vdd sg13_lv_pmos w=2.1u l=0.13u ad=0.714p as=0.714p pd=4.88u ps=4.88u

* DN gate, (dn and dn_en) or dn_frc, inverted
xdn_aoi_n1 dn_n dn dn_x vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xdn_aoi_n2 dn_x dn_en vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u
xdn_aoi_n3 dn_n dn_frc vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdn_aoi_p1 dn_n dn dn_y vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
xdn_aoi_p2 dn_n dn_en dn_y vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdn_aoi_p3 dn_y dn_frc vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u

* DN split into true and complement
xdn_pass_n dn_t vdd dn_n vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdn_pass_p dn_t vss dn_n vdd sg13_lv_pmos w=7u l=0.13u ng=2 ad=1.33p as=2.38p pd=7.76u ps=15.4u
xdn_inv_n dn_c dn_n vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdn_inv_p dn_c dn_n vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=2 ad=1.37p as=2.45p pd=7.96u ps=15.8u

* DN predrivers
* The DN chain mirrors the UP chain, so every rising edge comes first.
xdn_pret_n dn_tt dn_t vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xdn_pret_p dn_tt dn_t vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdn_prec_n dn_cc dn_c vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xdn_prec_p dn_cc dn_c vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* DN switch drivers
xdn_comp_n sw_dnb dn_tt vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdn_comp_p sw_dnb dn_tt vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2 ad=1.43p as=2.55p pd=8.26u ps=16.4u
xdn_true_n sw_dn dn_cc vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdn_true_p sw_dn dn_cc vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2 ad=1.43p as=2.55p pd=8.26u ps=16.4u

* estimated wiring
cw_sw_up sw_up vss 5f
cw_sw_upb sw_upb vss 5f
cw_sw_dn sw_dn vss 5f
cw_sw_dnb sw_dnb vss 5f
.ends
