* first-order step, tau = 2 ns, on both detector arms
V1 IN 0 pwl(0 1 10n 1 10.001n 0)
R1 IN LOWI 1k
C1 LOWI 0 2p
E2 LOWQ 0 LOWI 0 0.5
.control
tran 10p 60n
write step.raw v(LOWI) v(LOWQ)
.endc
.end
