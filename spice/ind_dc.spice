* ----------------------------------------------------------------------------
* ind_dc.spice    inductors' DC resistance share, nominal
* ----------------------------------------------------------------------------
* DC share of the 2.44 GHz loss (skin effect the rest)
.param ind_dcfrac = 0.5
