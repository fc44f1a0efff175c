* Charge-pump current cells

.subckt cp_core vbp vcp vcn vbn0 vbnf vbn sw_up sw_upb sw_dn sw_dnb cpout dump rep vdd vss

* UP sources, 25 uA each
* 30 um2 at gm/Id 12, equal 3 um fingers throughout the PMOS mirror
xup_src1a up_s1 vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=5 ad=2.85p as=3.3p pd=16.9u ps=20.2u
xup_src1b up_s1 vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=5 ad=2.85p as=3.3p pd=16.9u ps=20.2u
xup_src2a up_s2 vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=5 ad=2.85p as=3.3p pd=16.9u ps=20.2u
xup_src2b up_s2 vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=5 ad=2.85p as=3.3p pd=16.9u ps=20.2u
xup_src3a up_s3 vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=5 ad=2.85p as=3.3p pd=16.9u ps=20.2u
xup_src3b up_s3 vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=5 ad=2.85p as=3.3p pd=16.9u ps=20.2u
xup_src4a up_s4 vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=5 ad=2.85p as=3.3p pd=16.9u ps=20.2u
xup_src4b up_s4 vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=5 ad=2.85p as=3.3p pd=16.9u ps=20.2u

* UP cascodes
* wide for 0.1 V of drain-source voltage
xup_cas1a up_com vcp up_s1 vdd sg13_lv_pmos w=15u l=0.3u ng=5 ad=2.85p as=3.3p pd=16.9u ps=20.2u
xup_cas1b up_com vcp up_s1 vdd sg13_lv_pmos w=15u l=0.3u ng=5 ad=2.85p as=3.3p pd=16.9u ps=20.2u
xup_cas2a up_com vcp up_s2 vdd sg13_lv_pmos w=15u l=0.3u ng=5 ad=2.85p as=3.3p pd=16.9u ps=20.2u
xup_cas2b up_com vcp up_s2 vdd sg13_lv_pmos w=15u l=0.3u ng=5 ad=2.85p as=3.3p pd=16.9u ps=20.2u
xup_cas3a up_com vcp up_s3 vdd sg13_lv_pmos w=15u l=0.3u ng=5 ad=2.85p as=3.3p pd=16.9u ps=20.2u
xup_cas3b up_com vcp up_s3 vdd sg13_lv_pmos w=15u l=0.3u ng=5 ad=2.85p as=3.3p pd=16.9u ps=20.2u
xup_cas4a up_com vcp up_s4 vdd sg13_lv_pmos w=15u l=0.3u ng=5 ad=2.85p as=3.3p pd=16.9u ps=20.2u
xup_cas4b up_com vcp up_s4 vdd sg13_lv_pmos w=15u l=0.3u ng=5 ad=2.85p as=3.3p pd=16.9u ps=20.2u

* UP steering
* 10 um keeps the drivers' load small. At slow the UP current still falls by
* only 0.13 uA from the bottom to the top of the output range.
xup_out cpout sw_upb up_com vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xup_dump dump sw_up up_com vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u

* DN sources, fixed 20 uA and trim 5 uA each
* 40 um2 a unit at gm/Id 12, equal 2 um fingers throughout the NMOS mirror
xdn_fix1a dn_s1 vbn0 vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=1.82p pd=9.5u ps=11.8u
xdn_fix1b dn_s1 vbn0 vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=1.82p pd=9.5u ps=11.8u
xdn_trim1a dn_s1 vbnf vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u
xdn_trim1b dn_s1 vbnf vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u
xdn_fix2a dn_s2 vbn0 vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=1.82p pd=9.5u ps=11.8u
xdn_fix2b dn_s2 vbn0 vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=1.82p pd=9.5u ps=11.8u
xdn_trim2a dn_s2 vbnf vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u
xdn_trim2b dn_s2 vbnf vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u
xdn_fix3a dn_s3 vbn0 vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=1.82p pd=9.5u ps=11.8u
xdn_fix3b dn_s3 vbn0 vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=1.82p pd=9.5u ps=11.8u
xdn_trim3a dn_s3 vbnf vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u
xdn_trim3b dn_s3 vbnf vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u
xdn_fix4a dn_s4 vbn0 vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=1.82p pd=9.5u ps=11.8u
xdn_fix4b dn_s4 vbn0 vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=1.82p pd=9.5u ps=11.8u
xdn_trim4a dn_s4 vbnf vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u
xdn_trim4b dn_s4 vbnf vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u

* DN cascodes
xdn_cas1a dn_com vcn dn_s1 vss sg13_lv_nmos w=5u l=0.5u ng=2 ad=1.1p as=1.1p pd=7.1u ps=7.1u
xdn_cas1b dn_com vcn dn_s1 vss sg13_lv_nmos w=5u l=0.5u ng=2 ad=1.1p as=1.1p pd=7.1u ps=7.1u
xdn_cas2a dn_com vcn dn_s2 vss sg13_lv_nmos w=5u l=0.5u ng=2 ad=1.1p as=1.1p pd=7.1u ps=7.1u
xdn_cas2b dn_com vcn dn_s2 vss sg13_lv_nmos w=5u l=0.5u ng=2 ad=1.1p as=1.1p pd=7.1u ps=7.1u
xdn_cas3a dn_com vcn dn_s3 vss sg13_lv_nmos w=5u l=0.5u ng=2 ad=1.1p as=1.1p pd=7.1u ps=7.1u
xdn_cas3b dn_com vcn dn_s3 vss sg13_lv_nmos w=5u l=0.5u ng=2 ad=1.1p as=1.1p pd=7.1u ps=7.1u
xdn_cas4a dn_com vcn dn_s4 vss sg13_lv_nmos w=5u l=0.5u ng=2 ad=1.1p as=1.1p pd=7.1u ps=7.1u
xdn_cas4b dn_com vcn dn_s4 vss sg13_lv_nmos w=5u l=0.5u ng=2 ad=1.1p as=1.1p pd=7.1u ps=7.1u

* DN steering
* same gate area as the UP switches, so both drivers see one load
xdn_out cpout sw_dn dn_com vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xdn_dump dump sw_dnb dn_com vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u

* replica UP unit
xrup_srca rup_s vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=5 ad=2.85p as=3.3p pd=16.9u ps=20.2u
xrup_srcb rup_s vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=5 ad=2.85p as=3.3p pd=16.9u ps=20.2u
xrup_casa rup_com vcp rup_s vdd sg13_lv_pmos w=15u l=0.3u ng=5 ad=2.85p as=3.3p pd=16.9u ps=20.2u
xrup_casb rup_com vcp rup_s vdd sg13_lv_pmos w=15u l=0.3u ng=5 ad=2.85p as=3.3p pd=16.9u ps=20.2u
xrup_sw rep vss rup_com vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u

* replica DN unit
* The trim gate takes vbn directly, while the main trim gates see it through the filter outside.
xrdn_fixa rdn_s vbn0 vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=1.82p pd=9.5u ps=11.8u
xrdn_fixb rdn_s vbn0 vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=1.82p pd=9.5u ps=11.8u
xrdn_trima rdn_s vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u
xrdn_trimb rdn_s vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u
xrdn_casa rdn_com vcn rdn_s vss sg13_lv_nmos w=5u l=0.5u ng=2 ad=1.1p as=1.1p pd=7.1u ps=7.1u
xrdn_casb rdn_com vcn rdn_s vss sg13_lv_nmos w=5u l=0.5u ng=2 ad=1.1p as=1.1p pd=7.1u ps=7.1u
xrdn_sw rep vdd rdn_com vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u
.ends
