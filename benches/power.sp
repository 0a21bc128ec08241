* qcirc_2g4 supply power

.param istack = 2.4m
.param ics = 1.0m
.param csunits = 8

Xdut TX ANT RX VDD 0 VB_CD VB_CG VB_CS qcirc_2g4

* supply and port terminations
VDD VDD 0 {vdd}
RTX TX 0 50
RANT ANT 0 50
RRX RX 0 50

* gate biases from the bench
VCD VB_CD 0 {vdd}
.include benches/bias_standin.inc

.control
op
let power_mw = -1000 * v(VDD) * i(VDD)
print power_mw
.endc
.end
