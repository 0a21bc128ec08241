* qcirc_2g4 railed bias
* The revised plan's bias at its rail, applied to the first-cut sizes.
.param istack=2.2m ics=0.9m csunits=8

* sense the stack current
VSTACK VDD VDDSTACK 0

* tie the common gate to ground
VCG VB_CG 0 0

* hold the gate feed of M_CD 50 mV under the supply
VCD VB_CD 0 {vdd - 0.05}

* feed one M_CS unit as a diode from VDD
ICSREF VDD VB_CS {ics / csunits}
XMREF VB_CS VB_CS 0 0 sg13_lv_nmos w=5u l=0.13u ng=1
