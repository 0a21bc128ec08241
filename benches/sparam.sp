* qcirc_2g4 S-parameters from three .ac runs

Xdut TX ANT RX VDD 0 qcirc_2g4
VDD VDD 0 {vdd}

* 50 ohm ports, one driven at a time with an EMF of 1 V
V1 P1 0 dc 0 ac 0
R1 P1 TX 50
V2 P2 0 dc 0 ac 0
R2 P2 ANT 50
V3 P3 0 dc 0 ac 0
R3 P3 RX 50

.csparam fstart = {fstart}
.csparam fstop = {fstop}

.control
set filetype = binary

op
let vx_v = v(xdut.X)
let vrxi_v = v(xdut.RXI)
let vb_cd_v = v(xdut.VB_CD)
let vb_cs_v = v(xdut.VB_CS)
print vx_v vrxi_v
print vb_cd_v vb_cs_v

* step the band in 10 MHz points so that its centre is one of them
let points = floor((fstop - fstart) / 10e6 + 0.5) + 1
set points = $&points

alter @V1[acmag] = 1
ac lin $points $&fstart $&fstop
write port1.raw v(TX) v(ANT) v(RX)
alter @V1[acmag] = 0

alter @V2[acmag] = 1
ac lin $points $&fstart $&fstop
write port2.raw v(TX) v(ANT) v(RX)
alter @V2[acmag] = 0

alter @V3[acmag] = 1
ac lin $points $&fstart $&fstop
write port3.raw v(TX) v(ANT) v(RX)
.endc
.end
