Core cell current drift across the output range

.include ../circuits/cp_core.spice
.csparam low={0.42}
.csparam high={vdd - 0.42}
.csparam step={(vdd - 0.84)/12}

* supply
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* PMOS gates from one UP unit as a low-voltage cascode diode
ipref pref 0 25u
xpref pref_s pref vdd vdd sg13_lv_pmos w=30u l=1u ng=10 ad=5.7p as=6.6p pd=33.8u ps=40.4u
xpref_cas pref vcp pref_s vdd sg13_lv_pmos w=30u l=0.3u ng=10 ad=5.7p as=6.6p pd=33.8u ps=40.4u
ivcp vcp 0 2.5u
xvcp vcp vcp vdd vdd sg13_lv_pmos w=1u l=2.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* NMOS gates from one DN unit, fixed and trim parts together
inref vdd nref 25u
xnref nref_s nref 0 0 sg13_lv_nmos w=20u l=2u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.36u
xnref_cas nref vcn nref_s 0 sg13_lv_nmos w=10u l=0.5u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
ivcn vdd vcn 2.5u
xvcn vcn vcn 0 0 sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* UP cell into cpout of the first core, DN cell into cpout of the second
* The other cell steers to dump at the same voltage, so its cascode drains stay put.
xup pref vcp vcn nref nref nref hi lo lo hi up_out out out vdd 0 cp_core
xdn pref vcp vcn nref nref nref lo hi hi lo dn_out out out vdd 0 cp_core
vup out up_out 0
vdn out dn_out 0
vout out 0 {vdd/2}

.control
option numdgt=9

* sweep the output across its range
dc vout $&low $&high $&step
let iup = abs(i(vup))
let idn = abs(i(vdn))
let up_drift = vecmax(abs(iup / iup[6] - 1)) * 100
let dn_drift = vecmax(abs(idn / idn[6] - 1)) * 100
let iup_ua = iup[6] / 1u
let idn_ua = idn[6] / 1u
print iup_ua idn_ua up_drift dn_drift
if up_drift > dn_drift
  let drift_pct = up_drift
else
  let drift_pct = dn_drift
end
print drift_pct
.endc
.end
