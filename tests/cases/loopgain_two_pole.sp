* two-pole loop with a double-injection probe
* A0 = gm1 R1 x gm2 R2 = 1000, poles at 1 kHz (R1 C1) and 1 MHz (R2 C2), closed by E1 = -1
.param twopi=6.283185307179586
G1 0 n1 b 0 1m
R1 n1 0 1meg
C1 n1 0 {1/(twopi*1k*1meg)}
G2 0 n2 n1 0 1m
R2 n2 0 1k
C2 n2 0 {1/(twopi*1meg*1k)}
E1 a 0 n2 0 -1
Vprobe a b dc 0 ac 1
Iprobe 0 b dc 0 ac 0
.control
set filetype=binary
ac dec 100 10 100meg
write voltage.raw v(a) v(b) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 10 100meg
write current.raw v(a) v(b) i(vprobe)
.endc
.end
