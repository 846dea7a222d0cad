* RC low-pass: a decay transient and an AC sweep, two plots in one raw file
* tau = R1 C1 = 1 us; v(out)(t) = exp(-t / tau) from the initial condition;
* H(f) = 1 / (1 + j 2 pi f tau).
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1n ic=1
.control
set appendwrite
tran 10n 5u uic
write rc.raw
ac dec 10 1k 10meg
write rc.raw
.endc
.end
