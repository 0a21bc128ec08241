* qcirc_2g4 servo loop gain by double injection between the OTA's output and the replica's gate

* TRIM at the nominal code 8
Xbias VDD 0 VB_CD VG VB_CS 0 0 0 VDD qcirc_2g4_bias
Xload VDD VB_CD VB_CS servo_load
.include benches/servo_load.inc
VDD VDD 0 {vdd}

* probe from the OTA's output (a) to the replica's gate (b), with the current injected into b
Vprobe VB_CD VG dc 0 ac 0
Iprobe 0 VG dc 0 ac 0

.control
set filetype = binary

* Where the servo rails, the probe's DC offset lifts the replica's gate until the OTA's output sits
* 50 mV under the supply, so that the loop is measured regulating at the corner's devices.
op
let head = v(VDD) - v(VB_CD)
if head < 0.05
  set low = 0
  set high = 0.4
  repeat 16
    let middle = ($low + $high) / 2
    set middle = $&middle
    alter @Vprobe[dc] = -$middle
    op
    let head = v(VDD) - v(VB_CD)
    if head < 0.05
      set low = $middle
    else
      set high = $middle
    end
  end
  alter @Vprobe[dc] = -$high
  op
end
let servo_offset_mv = 1000 * (v(VG) - v(VB_CD))
let servo_head_mv = 1000 * (v(VDD) - v(VB_CD))
print servo_offset_mv servo_head_mv

alter @Vprobe[acmag] = 1
ac dec 40 1k 10G
write loop_v.raw v(vb_cd) v(vg)
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 40 1k 10G
write loop_i.raw i(vprobe) v(vb_cd) v(vg)
.endc
.end
