* Complementary-input two-stage amplifier with class-AB output
* Sizes are from the sizing run amp_typ on its first fits (one drain voltage
* of 0.4 V), rounded. Mirror, cascode-bias and class-AB bias devices are set
* by hand. The mended fits and equations now ask for shorter cascodes and
* output devices (l_cas 0.47 um, l_out 0.34 um), and the circuit keeps the
* earlier sizes, which meet every stability row.
* The NMOS input pair, the fold sources and the folded-stage sinks are set by
* hand for offset, above the run's 4 um2 floor on the input devices and its
* fixed mirror sizes. The dump buffer's offset sits across both steering
* nodes, about 0.17 fC a cycle for each mV. In 40 followers at typical and
* mid-rail, the run's sizes gave an offset sigma of 3.7 mV, mostly from the
* sinks (3.0 mV), the fold sources (2.3 mV) and the NMOS pair (1.9 mV). The
* present sizes, at the same currents, give 2.0 mV. The sinks keep the run's
* width-to-length ratio, because a longer sink alone left the buffer 3.9 mV
* off at fast and 105 C. The PMOS mirror legs share the fold sources' 2 um
* length so that the mirror ratios hold.

.subckt cp_amp inp inn out vdd vss bias bias_width_n=0.8u bias_width_p=1.6u nulling_length=38u

* bias input and NMOS mirror legs
xmb bias bias vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 10 uA reference diode
xmtn tn bias vss vss sg13_lv_nmos w=1.2u l=1u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ NMOS tail 6 uA
xmlp pb bias vss vss sg13_lv_nmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ PMOS reference 3 uA
xmlab vabp bias vss vss sg13_lv_nmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ class-AB PMOS bias 3 uA
xmlcp vcp bias vss vss sg13_lv_nmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ cascode bias 3 uA

* PMOS mirror legs
xpb pb pb vdd vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ PMOS reference diode
xptp tp pb vdd vdd sg13_lv_pmos w=12u l=2u ad=4.08p as=4.08p pd=24.68u ps=24.68u $ PMOS tail 6 uA
xps1 fl pb vdd vdd sg13_lv_pmos w=18u l=2u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ fold source 9 uA
xps2 fr pb vdd vdd sg13_lv_pmos w=18u l=2u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ fold source 9 uA
xplab vabn pb vdd vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ class-AB NMOS bias 3 uA
xplcn vcn pb vdd vdd sg13_lv_pmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ cascode bias 3 uA

* cascode gate diodes
xdcp vcp vcp vdd vdd sg13_lv_pmos w=1u l=2.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ long for wide swing
xdcn vcn vcn vss vss sg13_lv_nmos w=0.5u l=3u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ long for wide swing

* class-AB gate stacks
* The dump buffer narrows both bottom devices to half, which doubles its idle current.
xdan1 an an vss vss sg13_lv_nmos w={bias_width_n} l=0.6u ad={0.34u*bias_width_n} as={0.34u*bias_width_n}
+ pd={2*bias_width_n + 0.68u} ps={2*bias_width_n + 0.68u} $ output NMOS over 14
xdan2 vabn vabn an vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches floating NMOS
xdap1 ap ap vdd vdd sg13_lv_pmos w={bias_width_p} l=0.6u ad={0.34u*bias_width_p} as={0.34u*bias_width_p}
+ pd={2*bias_width_p + 0.68u} ps={2*bias_width_p + 0.68u} $ output PMOS over 15
xdap2 vabp vabp ap vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches floating PMOS

* input pairs
xn1 fr inp tn vss sg13_lv_nmos w=3u l=3u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ long for offset
xn2 fl inn tn vss sg13_lv_nmos w=3u l=3u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ long for offset
xp1 gr inp tp vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long for offset
xp2 gl inn tp vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long for offset

* folded cascodes and bottom mirror
xpc1 l1 vcp fl vdd sg13_lv_pmos w=10u l=0.6u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ gm/Id above 16
xpc2 p vcp fr vdd sg13_lv_pmos w=10u l=0.6u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ gm/Id above 16
xnc1 l2 vcn gl vss sg13_lv_nmos w=4u l=0.6u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ gm/Id above 16
xnc2 n vcn gr vss sg13_lv_nmos w=4u l=0.6u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ gm/Id above 16
xns1 gl l2 vss vss sg13_lv_nmos w=12u l=4u ad=4.08p as=4.08p pd=24.68u ps=24.68u $ low gm/Id for offset
xns2 gr l2 vss vss sg13_lv_nmos w=12u l=4u ad=4.08p as=4.08p pd=24.68u ps=24.68u $ low gm/Id for offset

* floating class-AB control and its left-side copy
xnf1 l1 vabn l2 vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ balances left branch
xpf1 l2 vabp l1 vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ balances left branch
xnf2 p vabn n vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ class-AB loop
xpf2 n vabp p vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ class-AB loop

* output stage
xpo out p vdd vdd sg13_lv_pmos w=24u l=0.6u ad=8.16p as=8.16p pd=48.68u ps=48.68u $ sources 130 uA
xno out n vss vss sg13_lv_nmos w=11u l=0.6u ad=3.74p as=3.74p pd=22.68u ps=22.68u $ sinks 130 uA

* Miller compensation, split between both output gates
* Each half is 0.34 pF with 20 kohm, so the pair acts as 0.68 pF with 10 kohm.
* The dump buffer doubles both nulling resistors, which puts their zero near its
* output pole with 10 pF on dump. With the larger folded-stage devices of the
* offset sizing, 20 kohm per half left it 53.8 degrees at fast and mid-rail,
* and 40 kohm leaves 61 degrees or more.
xccp out mzp cap_cmim w=15u l=15u $ 0.34 pF
xrzp mzp p vss rppd w=0.5u l={nulling_length} $ 20 kohm, 40 in the dump buffer
xccn out mzn cap_cmim w=15u l=15u $ 0.34 pF
xrzn mzn n vss rppd w=0.5u l={nulling_length} $ 20 kohm, 40 in the dump buffer

* estimated wiring
cw_fl fl vss 5f
cw_fr fr vss 5f
cw_p p vss 5f
cw_n n vss 5f
cw_out out vss 10f

.ends cp_amp
