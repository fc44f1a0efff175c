Loop filter impedance at the update rate

* loop filter, 2 pF at cpout and 2 kohm in series with 20 pF
xrlf cpout lf1 0 rppd w=2u l=15u
xclf1 lf1 0 cap_cmim w=115u l=115u
xclf2 cpout 0 cap_cmim w=36u l=36u

* 1 A of AC into cpout, biased at mid-rail through 1 Gohm
iin 0 cpout dc 0 ac 1
vmid mid 0 {vdd/2}
rmid mid cpout 1g

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* impedance at 625 MHz
ac lin 1 625meg 625meg
wrdata filter.txt v(cpout)
.endc
.end
