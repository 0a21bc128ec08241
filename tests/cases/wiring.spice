* extracted-style netlist with wiring caps, written for the parasitics tests
.subckt qcirc_2g4 TX ANT RX VDD VSS VB_CD VB_CS
X1 x__a_1t0 gcd__a_2t1 vdd__a_3 VSS sg13_lv_nmos w=10u l=0.13u
Cw0 x__a_1t0 VSS 10e-15
Cw1 x__a_1t4 VSS 5e-15
Cw2 VDD x__a_1t0 2.5e-15
Cw3 rxi__a_7t1 x__a_1t0 4e-15
Cw4 x__a_1t2 rxi__a_7t3 1e-15
Cw5 ANT__label1xt0 VSS 3e-15
Cw6 VB_CS VSS 7e-15
Cw7 x__a_1t0 x__a_1t4 9e-15
Cw8 VB_CD VDD 6e-15
Rw0 x__a_1t0 x__a_1t4 0.5
.ends qcirc_2g4
