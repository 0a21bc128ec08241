* two-pole loop of loopgain_two_pole.sp closed, with a 1 mV step added at a
.param twopi=6.283185307179586
G1 0 n1 b 0 1m
R1 n1 0 1meg
C1 n1 0 {1/(twopi*1k*1meg)}
G2 0 n2 n1 0 1m
R2 n2 0 1k
C2 n2 0 {1/(twopi*1meg*1k)}
E1 a x n2 0 -1
VIN x 0 pulse(0 1m 100n 1n 1n 1 2)
Vprobe a b dc 0
.control
set filetype=binary
tran 2n 10u 0 2n
write step.raw time v(n2)
.endc
.end
