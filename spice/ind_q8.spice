* ----------------------------------------------------------------------------
* ind_q8.spice    lumped off-core inductor, Q = 8 at 2.44 GHz
* ----------------------------------------------------------------------------
* series loss x/8 at 2.44 GHz: R1 the DC share (dcfrac), R2 the rest
* R2 across L1 by the series-to-parallel transform: Z = rdc + x/8 + j x
.subckt ind_q8 a b l=1n dcfrac=ind_dcfrac
.param x   = {2*3.14159265*2.44e9*l}
.param rx  = {max(x/8*(1-dcfrac), 1e-6*x)}
L1 a m {(rx*rx + x*x)/(x/l)/x}
R2 a m {(rx*rx + x*x)/rx}
R1 m b {x/8*dcfrac}
.ends ind_q8
