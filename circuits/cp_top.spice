* Charge pump top level

.include cp_bias.spice
.include cp_drive.spice
.include cp_core.spice
.include cp_amp.spice
.include cp_mux.spice

.subckt cp_top vdd vss iref up dn up_en dn_en up_frc dn_frc test_sel pre trim3 trim2 trim1 trim0 cpout atest
xloops vdd vss iref up dn up_en dn_en up_frc dn_frc test_sel pre trim3 trim2 trim1 trim0 cpout atest
+ dump dump vbn vbn cp_top_loops
.ends cp_top

* The same macro with both amplifier loops brought out, so that the stability
* testbench can open them. cp_top closes them by tying each pair together.
.subckt cp_top_loops vdd vss iref up dn up_en dn_en up_frc dn_frc test_sel pre trim3 trim2 trim1 trim0 cpout atest
+ dump_drive dump vbn_drive vbn

* bias, drivers and cells
xbias iref pre trim3 trim2 trim1 trim0 vbp vcp vcn vbn0 ibias_dump ibias_rep vdd vss cp_bias
xdrive up dn up_en dn_en up_frc dn_frc sw_up sw_upb sw_dn sw_dnb vdd vss cp_drive
xcore vbp vcp vcn vbn0 vbnf vbn sw_up sw_upb sw_dn sw_dnb cpout dump rep vdd vss cp_core

* dump-node buffer
* Its class-AB output idles near 80 uA, twice the replica amplifier's, and its
* nulling resistors are doubled, so that it keeps its margin with 10 pF on dump.
xbuffer cpout dump dump_drive vdd vss ibias_dump cp_amp bias_width_n=0.4u bias_width_p=0.8u nulling_length=76u

* decoupling on dump, 10 pF
* While one cell has reached cpout and the other has not, dump carries a whole
* cell current, which the buffer cannot follow at 625 MHz. The step it leaves
* reaches cpout through the other cell's common node, so the pump gain and the
* UP/DN asymmetry err by about C_common/C_dump and (C_common,UP - C_common,DN)/C_dump.
* At 2 pF the UP and DN gains differed by 3.4% at typical; with 10 pF they
* differ by 1.7% at most, and the rest comes from the drivers. The capacitor lies between Metal5 and
* TopMetal1, so it is placed over the cells.
xcdump dump vss cap_cmim w=81u l=81u

* replica amplifier
xreplica rep cpout vbn_drive vdd vss ibias_rep cp_amp

* replica loop zero
* Rz 20 kohm and Cz 7 pF put the zero near 1.1 MHz, a sixth of the loop crossover.
* Cz is kept small because the replica cells slew it with the 5 uA of their
* trim part after cpout was held at 0 V. 10 pF left the recovery at typical
* at 2.1 us, and 5 pF cost 9 degrees of replica margin at fast.
xrz rep zmid vss rppd w=1u l=76u
xcz zmid vss cap_cmim w=68u l=68u

* vbn filter to the main DN trim gates, 40 kohm and 10 pF near 400 kHz
xrvbn vbn_pass vbnf vss rppd w=0.5u l=75u
xcvbn vbnf vss cap_cmim w=82u l=82u

* vbnf hold
* The pass device turns off while vbn is outside its window, which happens
* only when the replica loop has lost control (cpout held at a rail, start-up).
* vbnf then keeps its level instead of following vbn to a rail, because a
* rail step takes the filter over 2 us to undo.
xpass vbn pass_on vbn_pass vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* 10 kohm path while pre is high
xrvbn_pre vbn_pass vbn_pre vss rppd w=0.5u l=18.75u
xvbn_pre vbn_pre pre vbnf vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* vbn window detectors
* Each sets a device of the trim length on vbn against a PMOS load on vbp, so
* the window follows the process. It reaches 70 to 90 mV below the working
* level and 55 to 65 mV above it at slow, typical and fast, well clear of the
* few mV that the trim moves in lock.
xdet_lo_n det_lo vbn vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdet_lo_p det_lo vbp vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdet_hi_n det_hi vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdet_hi_p det_hi vbp vdd vdd sg13_lv_pmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdet_inv_n det_hib det_hi vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xdet_inv_p det_hib det_hi vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* window logic, inwin = not (det_lo or (det_hib and not pre))
* The upper detector is ignored while pre is high, because its load is not
* biased before vbp has come down.
xpre_inv_n preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xpre_inv_p preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xwin_na inwin det_lo vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xwin_nb inwin det_hib win_n vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xwin_nc win_n preb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xwin_pa win_p det_lo vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xwin_pb inwin det_hib win_p vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xwin_pc inwin preb win_p vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u

* pass gate drive, off at once and on after about 0.4 us at slow
* The replica loop still overshoots when it regains control after a rail hold,
* so the pass device turns on again only once vbn has come back near its level.
xdel_inv_n inwinb inwin vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
xdel_inv_p inwinb inwin vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xdel_n pass_on inwinb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xdel_p pass_on inwinb vdd vdd sg13_lv_pmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcdel pass_on vss cap_cmim w=10u l=10u

* fast turn-on while pre is high
* vbnf then follows vbn through the 10 kohm path as soon as vbn enters its
* window, and has reached it before the replica amplifier wakes up.
xdel_pre_a del_pre preb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xdel_pre_b pass_on inwinb del_pre vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* test and precharge paths
xmux cpout dump atest test_sel pre vdd vss cp_mux

* estimated wiring
cw_cpout cpout vss 40f
cw_dump dump vss 40f
cw_rep rep vss 20f
cw_vbn vbn vss 30f
.ends cp_top_loops
