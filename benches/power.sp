* qcirc_2g4 supply power

Xdut TX ANT RX VDDSTACK 0 VB_CD VB_CS qcirc_2g4
.include benches/qcirc_2g4_bias.inc

* supply and port terminations
VDD VDD 0 {vdd}
RTX TX 0 50
RANT ANT 0 50
RRX RX 0 50

.control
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
let power_mw = -1000 * v(VDD) * i(VDD)
print power_mw
.endc
.end
