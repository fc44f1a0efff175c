Charge pump in a locked 625 MHz loop

.include ../circuits/cp_top.spice

* loop settings
* The VCO gives 625 MHz with its control at mid-rail, and the run starts there
* with the VCO lagging the reference by lag0_ps, so that only the last few ps
* of phase and the macro's own biases have to settle.
.param fref=625meg
.param period={1/fref}
.param kvco=1g
.param vctrl0={vdd/2}
.param lag0_ps=0
.param overlap_ps=200
.param edge_ps=30
.csparam vctrl0={vctrl0}
.csparam lag0_ps={lag0_ps}
.param settle_cycles=200
.param read_cycles=32
.param fine_step_ps=1.5
.csparam settle_cycles={settle_cycles}
.csparam read_cycles={read_cycles}
.csparam period={period}
.csparam coarse_step=10p
.csparam fine_step={fine_step_ps*1p}

* supply and reference current
vdd vdd 0 {vdd}
iref vdd iref 10u

* static controls through 100 ohm, normal mode
vupen upen_s 0 {vdd}
rupen upen_s up_en 100
vdnen dnen_s 0 {vdd}
rdnen dnen_s dn_en 100
vupf upf_s 0 0
rupf upf_s up_frc 100
vdnf dnf_s 0 0
rdnf dnf_s dn_frc 100
vsel sel_s 0 0
rsel sel_s test_sel 100
vpre pre_s 0 0
rpre pre_s pre 100

* trim code through 100 ohm
.param trim_code=8
vtrim3 trim3_s 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
rtrim3 trim3_s trim3 100
vtrim2 trim2_s 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
rtrim2 trim2_s trim2 100
vtrim1 trim1_s 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
rtrim1 trim1_s trim1 100
vtrim0 trim0_s 0 {vdd*(trim_code - 2*floor(trim_code/2))}
rtrim0 trim0_s trim0 100

* VCO phase, as its lag behind the reference in ps
* d(lag)/dt = -kvco (v(cpout) - vctrl0) / fref, integrated on 1 pF. The 1 Tohm
* only gives the node a DC path, and its time constant is 1 s.
blag lag 0 i={kvco/fref}*(v(cpout) - {vctrl0})
clag lag 0 1p
rlag lag 0 1t

* time since the reference edge of the cycle, and since the VCO edge, in ps
* The count of cycles changes in mid-cycle, where both pulses are low.
bref ref_ps 0 v=1e12*(time - {period}/8 - {period}*floor((time - {period}/8)/{period} + 0.5))
bvco vco_ps 0 v=v(ref_ps) - v(lag)

* phase-frequency detector, 30 ps edges into 100 ohm
* Each pulse rises at its own edge, and both fall overlap_ps after the later
* edge, as the reset of a flip-flop detector releases them. Each edge is a
* straight ramp between 0 and vdd.
.func ramp(x) {min(max(x, 0), 1)}
bup up_s 0 v={vdd}*ramp(v(ref_ps)/{edge_ps})*(1 - ramp((min(v(ref_ps), v(vco_ps)) - {overlap_ps})/{edge_ps}))
rup up_s up 100
bdn dn_s 0 v={vdd}*ramp(v(vco_ps)/{edge_ps})*(1 - ramp((min(v(ref_ps), v(vco_ps)) - {overlap_ps})/{edge_ps}))
rdn dn_s dn 100

* macro, its output current measured
xdut vdd 0 iref up dn up_en dn_en up_frc dn_frc test_sel pre trim3 trim2 trim1 trim0 pump atest cp_top
vpump pump cpout 0

* loop filter, 2 pF at cpout and 2 kohm in series with 20 pF
xrlf cpout lf1 0 rppd w=2u l=15u
xclf1 lf1 0 cap_cmim w=115u l=115u
xclf2 cpout 0 cap_cmim w=36u l=36u

* test pad and its leakage
xcpad atest 0 cap_cmim w=36u l=36u
rpad atest 0 10meg

.control
* Each circuit sourced below runs this block again, so it does nothing there.
if $?loop_started
else
set loop_started
set wr_singlescale
set wr_vecnames
option numdgt=9

* start near lock
* The filter and the VCO phase are set only for the operating point, from a
* file, because the fine run below must start from the settled state instead.
let start_v = vctrl0
let start_lag = lag0_ps
echo * loop near lock > start.sp
echo .ic v(cpout)=$&start_v v(lf1)=$&start_v v(lag)=$&start_lag >> start.sp
echo .include run.sp >> start.sp
source start.sp

* settle coarsely, recording the phase
* trtol=1 as in the charge testbench, whose settling runs drifted to another
* charge with the default of 7.
let settle_stop = settle_cycles*period
save v(lag) v(cpout)
option trtol=1
tran $&coarse_step $&settle_stop 0 $&coarse_step
wrdata settle.txt v(lag) v(cpout)
wrnodev lock.ic
remcirc

* read finely from the settled state
* The fine run is read at 1.5 ps. With the same settled state (200 cycles at
* 10 ps, commit beade5f on the circuits of commit 3e67d3d, core extracted),
* the last window of eight cycles read:
*   step    fast offset    fast spur     slow offset    slow spur
*   3 ps    -13.010 ps     -89.69 dBc    2.469 ps       -77.74 dBc
*   2 ps    -12.970 ps     -89.82 dBc    2.348 ps       -77.76 dBc
*   1.5 ps  -12.934 ps     -89.86 dBc    2.328 ps       -77.77 dBc
*   1 ps    -12.904 ps     -89.89 dBc    2.320 ps       -77.77 dBc
* so 1.5 ps reads within 0.03 ps and 0.03 dB of 1 ps. In the settling runs
* the VCO's lag moved by less than 0.01 ps a window over the last 100 cycles
* at typical and fast and wandered by 0.007 ps at slow, and in every fine run
* the last two windows differ by less than 0.01 ps.
echo * loop in lock from its settled state > lock.sp
echo .include lock.ic >> lock.sp
echo .include run.sp >> lock.sp
source lock.sp
let read_stop = read_cycles*period
save v(lag) v(cpout) i(vpump) v(up_s) v(dn_s)
option trtol=7
tran $&fine_step $&read_stop 0 $&fine_step
wrdata lock.txt v(lag) v(cpout) i(vpump) v(up_s) v(dn_s)
remcirc
end
.endc
.end
