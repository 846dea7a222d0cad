* ==============================================================================
* ind_q8.spice: lumped off-core inductor, Q = 8 at 2.44 GHz
* ==============================================================================
* ("Later" in the specification: drawn on-chip inductors.)
* The kit has no inductor model for ngspice.
* Series loss at 2.44 GHz x/8 (Q = 8), split:
*   rdc   DC resistance, dcfrac of that loss
*   rp    the rest, as a resistor across l' (the series-to-parallel transform at 2.44 GHz, so
*         the impedance there is exactly rdc + x/8 + j x)
* dcfrac comes from spice/ind_dc.spice (0.5, nominal); a crossing sets 0.1 and 1 (DR-15).
.subckt ind_q8 a b l=1n dcfrac=ind_dcfrac
.param x   = {2*3.14159265*2.44e9*l}
.param rx  = {max(x/8*(1-dcfrac), 1e-6*x)}
L1 a m {(rx*rx + x*x)/(x/l)/x}
R2 a m {(rx*rx + x*x)/rx}
R1 m b {x/8*dcfrac}
.ends ind_q8
