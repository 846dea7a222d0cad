* ==============================================================================
* ind_dc.spice: the inductors' DC resistance, nominal
* ==============================================================================
* Share of the 2.44 GHz loss that is DC resistance (skin effect makes the rest).
.param ind_dcfrac = 0.5
