* loop gain probed between a finite source and a finite load
* A0 = gm1 R1 x RIN / (RO + RIN) = 2000 x 0.75 = 1500, poles at 1 kHz (R1 C1) and 2 MHz (CIN with RO || RIN)
.param twopi=6.283185307179586
G1 0 n1 b 0 2m
R1 n1 0 1meg
C1 n1 0 {1/(twopi*1k*1meg)}
E1 x 0 n1 0 -1
RO x a 1k
Vprobe a b dc 0 ac 1
Iprobe 0 b dc 0 ac 0
RIN b 0 3k
CIN b 0 {1/(twopi*2meg*750)}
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
