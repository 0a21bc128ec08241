* underdamped second-order step: 1 / (LC) = (1 / ns)^2, Q = 2
V1 IN 0 pwl(0 1 10n 1 10.001n 0)
R1 IN A 0.5
L1 A LOWI 1n
C1 LOWI 0 1n
VQ LOWQ 0 0
.control
tran 5p 80n
write step.raw v(LOWI) v(LOWQ)
.endc
.end
