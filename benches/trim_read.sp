Tester read of the UP-only current at one trim code

* supplies and reference
* The IO supply follows the core supply, 3.3 V at 1.2 V, so it is highest at
* fast, where the pad's clamps also leak most.
vdd vdd 0 {vdd}
viovdd iovdd 0 {3.3*vdd/1.2}
iref vdd iref {iref_ua*1u}

* sequencer outputs in its UP step, through its sg13g2_buf_2 output cells
vhigh high 0 {vdd}
xbtest_sel test_sel high vdd 0 sg13g2_buf_2
xbup_frc up_frc high vdd 0 sg13g2_buf_2
xbdn_frc dn_frc 0 vdd 0 sg13g2_buf_2
xbup_en up_en 0 vdd 0 sg13g2_buf_2
xbdn_en dn_en 0 vdd 0 sg13g2_buf_2
xbpre pre 0 vdd 0 sg13g2_buf_2

* PFD quiet
xbup up 0 vdd 0 sg13g2_buf_2
xbdn dn 0 vdd 0 sg13g2_buf_2

* trim register outputs
vtrim3 trim3_s 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
xbtrim3 trim3 trim3_s vdd 0 sg13g2_buf_2
vtrim2 trim2_s 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
xbtrim2 trim2 trim2_s vdd 0 sg13g2_buf_2
vtrim1 trim1_s 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
xbtrim1 trim1 trim1_s vdd 0 sg13g2_buf_2
vtrim0 trim0_s 0 {vdd*(trim_code - 2*floor(trim_code/2))}
xbtrim0 trim0 trim0_s vdd 0 sg13g2_buf_2

* macro
xdut vdd 0 iref up dn up_en dn_en up_frc dn_frc test_sel pre trim3 trim2 trim1 trim0 cpout atest cp_top

* loop filter of the test-pin testbench, to ground
xrlf cpout lf1 0 rppd w=2u l=15u
xclf1 lf1 0 cap_cmim w=115u l=115u
xclf2 cpout 0 cap_cmim w=36u l=36u

* analog pad of the kit
* atest is on the pad's resistor side, because the mux's T-switch drains are
* thin-oxide devices that need the secondary protection. Its resistor drops
* about 60 mV at 100 uA, which cpout follows.
.global sub!
vsub sub! 0 0
xpad 0 vdd 0 iovdd pad atest sg13g2_IOPadAnalog

* tester path
* probe or socket contact and load-board trace, then relay and cable to the
* force unit, which holds its end at mid-rail and measures the current
rcontact pad board 1
cboard board 0 20p
rrelay board cable 0.5
ccable cable 0 100p
rcable cable force 0.5
vtester force 0 {vdd/2}

.csparam code={trim_code}

.control
option numdgt=9

* settled reading
* A DC operating point stands for the tester's reading once the code has
* settled, because the UP test state neither switches nor holds a state.
op

* reading, positive out of the pin
let current = i(vtester)
echo code current > read.txt
echo $&code $&current >> read.txt

* bias state behind the reading
let cpout = v(cpout)
let atest = v(atest)
let dump = v(xdut.dump)
let vbp = v(xdut.xloops.vbp)
let vbn = v(xdut.vbn)
let vbnf = v(xdut.xloops.vbnf)
let pass_on = v(xdut.xloops.pass_on)
let iovdd_current = -i(viovdd)
echo code cpout atest dump vbp vbn vbnf pass_on iovdd_current > nodes.txt
echo $&code $&cpout $&atest $&dump $&vbp $&vbn $&vbnf $&pass_on $&iovdd_current >> nodes.txt
.endc
.end
