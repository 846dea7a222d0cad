* ind_q8: lumped inductor with a quality factor of 8 at 2.44 GHz, for the off-core inductors
* Lg, L1, L2 and Ld of rosds ("Later" in the specification: drawn on-chip inductors).
* The kit has no inductor model for ngspice, so each inductor is an ideal L in series with
* R = 2 pi 2.44 GHz L / 8; R is also the DC resistance (a pessimistic DC drop, kept on purpose
* so the bias replicas see the same source resistance that the RF path has).
.subckt ind_q8 a b l=1n
L1 a m {l}
R1 m b {2*3.14159265*2.44e9*l/8}
.ends ind_q8
