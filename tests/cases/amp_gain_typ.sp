* cp_amp follower loop gain at typical
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../circuits/cp_amp.spice
.option num_threads=1 method=gear reltol=1e-4
.temp 27

* supply, bias and mid-rail input
vdd vdd 0 1.2
vss vss 0 0
ibias vdd bias 10u
vin inp 0 0.6
xamp inp inn out vdd vss bias cp_amp
cload out 0 1p

* The inductor closes the loop at DC and opens it for AC, so that the
* injected signal at inn gives the loop gain directly.
lbreak out inn 1g
cinject inn drive 1
vdrive drive 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
wrdata amp_op.txt @n.xamp.xn1.nsg13_lv_nmos[ids] @n.xamp.xn1.nsg13_lv_nmos[vds] @n.xamp.xp1.nsg13_lv_pmos[ids] @n.xamp.xp1.nsg13_lv_pmos[vds] @n.xamp.xps2.nsg13_lv_pmos[ids] @n.xamp.xps2.nsg13_lv_pmos[vds] @n.xamp.xns2.nsg13_lv_nmos[ids] @n.xamp.xns2.nsg13_lv_nmos[vds] @n.xamp.xpc2.nsg13_lv_pmos[ids] @n.xamp.xpc2.nsg13_lv_pmos[vds] @n.xamp.xnc2.nsg13_lv_nmos[ids] @n.xamp.xnc2.nsg13_lv_nmos[vds] @n.xamp.xnf2.nsg13_lv_nmos[ids] @n.xamp.xnf2.nsg13_lv_nmos[vds] @n.xamp.xpf2.nsg13_lv_pmos[ids] @n.xamp.xpf2.nsg13_lv_pmos[vds] @n.xamp.xno.nsg13_lv_nmos[ids] @n.xamp.xno.nsg13_lv_nmos[vds] @n.xamp.xpo.nsg13_lv_pmos[ids] @n.xamp.xpo.nsg13_lv_pmos[vds]
ac dec 20 10 1g
let loop = -v(out)/v(inn)
wrdata amp_gain_typ.txt real(loop) imag(loop)
.endc
.end
