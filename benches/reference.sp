* qcirc_2g4 reference start-up from VDD ramps of 1 us and 100 us

* TRIM at the nominal code 8
Xdut TX ANT RX VDD 0 0 0 0 VDD qcirc_2g4

* supply ramp from 0 V, and the port terminations
.param ramp = 1u
VDD VDD 0 pwl(0 0 {ramp} {vdd})
RTX TX 0 50
RANT ANT 0 50
RRX RX 0 50

* The simulated beta multiplier leaves its zero-current state by itself, because its loop gain there is
* K in weak inversion. In silicon, leakage and coupling can hold it off, so the bench holds the mirror's
* gate at VDD and M1's gate at VSS through 1 kohm until VDD reaches 90 % of its final value, and the
* start-up device must then start it.
.param release = {0.9 * ramp}
BOFFP xdut.xbias.VP VDD i = (time < release) ? (v(xdut.xbias.VP) - v(VDD)) / 1k : 0
BOFFN xdut.xbias.RG 0 i = (time < release) ? v(xdut.xbias.RG) / 1k : 0

.control
set filetype = binary

* R_B's voltage is I_REF times R_B, so it stands for I_REF in the start-up time
tran 5n 21u uic
let iref = v(xdut.xbias.RS)
write startup_fast.raw v(vdd) iref

alterparam ramp = 100u
reset
tran 20n 120u uic
let iref = v(xdut.xbias.RS)
write startup_slow.raw v(vdd) iref
.endc
.end
