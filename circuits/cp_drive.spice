* Charge-pump switch drivers

.subckt cp_drive up dn up_en dn_en up_frc dn_frc sw_up sw_upb sw_dn sw_dnb vdd vss

* UP gate, (up and up_en) or up_frc, inverted
* The enable and force devices only switch in test. They are made wide so that the
* stacks are nearly as fast as their signal devices alone.
xup_aoi_n1 up_n up up_x vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xup_aoi_n2 up_x up_en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xup_aoi_n3 up_n up_frc vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xup_aoi_p1 up_n up up_y vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u
xup_aoi_p2 up_n up_en up_y vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xup_aoi_p3 up_y up_frc vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.5u ps=20.1u

* UP split into true and complement
* The pass gate stands in for one inverter delay. Its size keeps both branches within
* a few ps of each other at every corner.
xup_pass_n up_t vdd up_n vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xup_pass_p up_t vss up_n vdd sg13_lv_pmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xup_inv_n up_c up_n vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xup_inv_p up_c up_n vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* UP predrivers
* The first stage is kept small to delay UP until its switches move with the DN switches.
xup_pret_n up_tt up_t vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xup_pret_p up_tt up_t vdd vdd sg13_lv_pmos w=1.9u l=0.13u ad=0.646p as=0.646p pd=4.48u ps=4.48u
xup_prec_n up_cc up_c vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xup_prec_p up_cc up_c vdd vdd sg13_lv_pmos w=1.9u l=0.13u ad=0.646p as=0.646p pd=4.48u ps=4.48u

* UP second predrivers
* Strong pull-ups here and strong pull-downs in the switch drivers make every falling
* edge come first. Each PMOS switch turns on before its partner turns off, and the cell
* current is never interrupted.
xup_drvt_n up_true_in up_tt vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xup_drvt_p up_true_in up_tt vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u
xup_drvc_n up_comp_in up_cc vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xup_drvc_p up_comp_in up_cc vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u

* UP switch drivers
xup_true_n sw_up up_true_in vss vss sg13_lv_nmos w=7u l=0.13u ng=2 ad=1.33p as=2.38p pd=7.76u ps=15.4u
xup_true_p sw_up up_true_in vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=2 ad=0.798p as=1.43p pd=4.96u ps=9.76u
xup_comp_n sw_upb up_comp_in vss vss sg13_lv_nmos w=7u l=0.13u ng=2 ad=1.33p as=2.38p pd=7.76u ps=15.4u
xup_comp_p sw_upb up_comp_in vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=2 ad=0.798p as=1.43p pd=4.96u ps=9.76u

* DN gate, (dn and dn_en) or dn_frc, inverted
xdn_aoi_n1 dn_n dn dn_x vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdn_aoi_n2 dn_x dn_en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xdn_aoi_n3 dn_n dn_frc vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdn_aoi_p1 dn_n dn dn_y vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u
xdn_aoi_p2 dn_n dn_en dn_y vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdn_aoi_p3 dn_y dn_frc vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.5u ps=20.1u

* DN split into true and complement
xdn_pass_n dn_t vdd dn_n vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdn_pass_p dn_t vss dn_n vdd sg13_lv_pmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u
xdn_inv_n dn_c dn_n vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xdn_inv_p dn_c dn_n vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* DN predrivers
xdn_pret_n dn_tt dn_t vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xdn_pret_p dn_tt dn_t vdd vdd sg13_lv_pmos w=3.6u l=0.13u ad=1.22p as=1.22p pd=7.88u ps=7.88u
xdn_prec_n dn_cc dn_c vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xdn_prec_p dn_cc dn_c vdd vdd sg13_lv_pmos w=3.6u l=0.13u ad=1.22p as=1.22p pd=7.88u ps=7.88u

* DN second predrivers
* The DN chain mirrors the UP chain. Every rising edge comes first, and both NMOS switches
* conduct during each transfer.
xdn_drvt_n dn_true_in dn_tt vss vss sg13_lv_nmos w=3.5u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
xdn_drvt_p dn_true_in dn_tt vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.4u
xdn_drvc_n dn_comp_in dn_cc vss vss sg13_lv_nmos w=3.5u l=0.13u ad=1.19p as=1.19p pd=7.68u ps=7.68u
xdn_drvc_p dn_comp_in dn_cc vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.4u

* DN switch drivers
xdn_true_n sw_dn dn_true_in vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u
xdn_true_p sw_dn dn_true_in vdd vdd sg13_lv_pmos w=15u l=0.13u ng=4 ad=2.85p as=3.98p pd=16.5u ps=24.6u
xdn_comp_n sw_dnb dn_comp_in vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u
xdn_comp_p sw_dnb dn_comp_in vdd vdd sg13_lv_pmos w=15u l=0.13u ng=4 ad=2.85p as=3.98p pd=16.5u ps=24.6u

* estimated wiring
cw_sw_up sw_up vss 5f
cw_sw_upb sw_upb vss 5f
cw_sw_dn sw_dn vss 5f
cw_sw_dnb sw_dnb vss 5f
.ends
