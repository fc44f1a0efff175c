Output current noise of the cells alone, both cells on

* supply
vdd vdd 0 {vdd}

* static controls through 100 ohm, both cells forced on
vupen upen_s 0 0
rupen upen_s up_en 100
vdnen dnen_s 0 0
rdnen dnen_s dn_en 100
vupf upf_s 0 {vdd}
rupf upf_s up_frc 100
vdnf dnf_s 0 {vdd}
rdnf dnf_s dn_frc 100
vup up_s 0 0
rup up_s up 100
vdn dn_s 0 0
rdn dn_s dn 100

* quiet gates at the bias block's operating point
vvbp vbp 0 {gate_vbp}
vvcp vcp 0 {gate_vcp}
vvcn vcn 0 {gate_vcn}
vvbn0 vbn0 0 {gate_vbn0}
vvbn vbn 0 {vbn}
vvbnf vbnf 0 {vbn}

* drivers and cells
xdrive up dn up_en dn_en up_frc dn_frc sw_up sw_upb sw_dn sw_dnb vdd 0 cp_drive
xcore vbp vcp vcn vbn0 vbnf vbn sw_up sw_upb sw_dn sw_dnb cpout dump rep vdd 0 cp_core

* output, dump and replica nodes held
vhold cpout 0 {vout}
vdump dump 0 {vout}
vrep rep 0 {vout}

* output current as a voltage, 1 V per ampere
hprobe sense 0 vhold 1

* reference input for the noise analysis, not connected to the cells
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* output noise density
noise v(sense) vnoise dec 10 100k 10meg
setplot noise1
wrdata noise_cells.txt onoise_spectrum
.endc
.end
