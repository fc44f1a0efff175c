Loop gain of both amplifiers in place

.include ../circuits/cp_top.spice
.param vout_frac=0.5 steer=0
.param frac={vout_frac}
.param steering={steer}
.param vout={0.42 + frac*(vdd - 0.84)}
.param dump_v=0 dump_i=0 replica_v=0 replica_i=0

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* static controls through 100 ohm, steering by force
vupen upen_s 0 0
rupen upen_s up_en 100
vdnen dnen_s 0 0
rdnen dnen_s dn_en 100
vupf upf_s 0 {steering > 0 ? vdd : 0}
rupf upf_s up_frc 100
vdnf dnf_s 0 {steering < 0 ? vdd : 0}
rdnf dnf_s dn_frc 100
vsel sel_s 0 0
rsel sel_s test_sel 100
vpre pre_s 0 0
rpre pre_s pre 100
vup up_s 0 0
rup up_s up 100
vdn dn_s 0 0
rdn dn_s dn 100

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

* macro with both loops opened for injection
xdut vdd 0 iref up dn up_en dn_en up_frc dn_frc test_sel pre trim3 trim2 trim1 trim0 cpout atest
+ dump_drive dump vbn_drive vbn cp_top_loops
vhold cpout 0 {vout}
xcpad atest 0 cap_cmim w=36u l=36u
rpad atest 0 10meg

* series voltage and shunt current injection at each break
vinjd dump dump_drive dc 0 ac {dump_v}
iinjd 0 dump dc 0 ac {dump_i}
vinjr vbn vbn_drive dc 0 ac {replica_v}
iinjr 0 vbn dc 0 ac {replica_i}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* dump buffer loop
alterparam dump_v=1
reset
ac dec 20 1k 1g
let drive = v(dump_drive)
let load = v(dump)
wrdata loop_dump_v.txt drive load
alterparam dump_v=0
alterparam dump_i=1
reset
ac dec 20 1k 1g
let vinj = i(vinjd)
wrdata loop_dump_i.txt vinj

* replica loop
alterparam dump_i=0
alterparam replica_v=1
reset
ac dec 20 1k 1g
let drive = v(vbn_drive)
let load = v(vbn)
wrdata loop_replica_v.txt drive load
alterparam replica_v=0
alterparam replica_i=1
reset
ac dec 20 1k 1g
let vinj = i(vinjr)
wrdata loop_replica_i.txt vinj
.endc
.end
