* qcirc_2g4 S-parameters from three .ac runs

Xdut TX ANT RX VDDSTACK 0 VB_CD VB_CS qcirc_2g4
.include benches/qcirc_2g4_bias.inc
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
* servo search: the stack current rises with VB_CD, so where the stack carries more
* than N I_REF with VB_CD at its rail, 20 halvings of the interval from 0 V to the
* rail hold it to N I_REF within the rail over 2^20 (about 1 uV); otherwise VB_CD
* stays at the rail, as the servo would rail
op
if i(VSTACK) > nstack * i(VREF)
  set lo = 0
  set hi = $&vbrail
  repeat 20
    let mid = ($lo + $hi) / 2
    set mid = $&mid
    alter @VBCD[dc] = $mid
    op
    if i(VSTACK) > nstack * i(VREF)
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let mid = ($lo + $hi) / 2
  set mid = $&mid
  alter @VBCD[dc] = $mid
end
* end of the servo search

op
let vx_v = v(xdut.X)
let vrxi_v = v(xdut.RXI)
let istack_ma = 1000 * i(VSTACK)
let vb_cd_v = v(VB_CD)
print vx_v vrxi_v istack_ma
print vb_cd_v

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
