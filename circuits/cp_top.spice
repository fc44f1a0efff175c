* Charge pump top level

.include cp_bias.spice
.include cp_drive.spice
.include cp_core.spice
.include cp_amp.spice
.include cp_mux.spice

.subckt cp_top vdd vss iref up dn up_en dn_en up_frc dn_frc test_sel pre cpout atest
xloops vdd vss iref up dn up_en dn_en up_frc dn_frc test_sel pre cpout atest
+ dump dump vbn vbn cp_top_loops
.ends cp_top

* The same macro with both amplifier loops brought out, so that the stability
* testbench can open them. cp_top closes them by tying each pair together.
.subckt cp_top_loops vdd vss iref up dn up_en dn_en up_frc dn_frc test_sel pre cpout atest
+ dump_drive dump vbn_drive vbn

* bias, drivers and cells
xbias iref pre vbp vcp vcn vbn0 ibias_dump ibias_rep vdd vss cp_bias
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
* Rz 14 kohm and Cz 10 pF put the zero near 1.1 MHz, a sixth of the loop crossover.
* Cz is kept small because the replica's 5 uA trim range slews it at start-up.
xrz rep zmid vss rppd w=1u l=53u
xcz zmid vss cap_cmim w=82u l=82u

* vbn filter to the main DN trim gates, 40 kohm and 10 pF near 400 kHz
xrvbn vbn vbnf vss rppd w=0.5u l=75u
xcvbn vbnf vss cap_cmim w=82u l=82u

* test and precharge paths
xmux cpout dump atest test_sel pre vdd vss cp_mux

* estimated wiring
cw_cpout cpout vss 40f
cw_dump dump vss 40f
cw_rep rep vss 20f
cw_vbn vbn vss 30f
.ends cp_top_loops
