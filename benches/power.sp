* qcirc_2g4 supply power

* TRIM at code 15, whose trim copies draw the most current
Xdut TX ANT RX VDD 0 VDD VDD VDD VDD qcirc_2g4

* supply and port terminations
VDD VDD 0 {vdd}
RTX TX 0 50
RANT ANT 0 50
RRX RX 0 50

.control

op
let power_mw = -1000 * v(VDD) * i(VDD)
print power_mw
.endc
.end
