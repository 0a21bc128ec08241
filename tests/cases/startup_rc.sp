* startup of an RC-filtered reference
* VDD ramps to 1.2 V in 1 us, tau = R1 C1 = 10 us, iref = 1 mS x v(c) read across 1 kohm
VDD vdd 0 pwl(0 0 1u 1.2)
R1 vdd c 10k
C1 c 0 1n
G1 0 rs c 0 1m
RS rs 0 1k
.control
set filetype=binary
tran 20n 200u 0 20n
let iref = v(rs)/1k
write startup.raw time v(vdd) iref
.endc
.end
