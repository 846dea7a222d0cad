# ----------------------------------------------------------------------------
# measure/__init__.py    ngspice raw files to LNA figures of merit
# ----------------------------------------------------------------------------
from .errors import MeasureError
from .raw import Plot, read_raw, last_plot
from .spectrum import Spectrum, coherent
from .twotone import (IIP3, Intermod, Slope, iip3, intermod_dbc, floor_dbc, im3_above_floor, im3_slope, worst_slope, available_power_emf,
                      im3_phasors, odd_orders)
from .sparams import MuMin, mu, mu_min, s11_max_db, s_matrix
from .noise import nf_db, nf_db_at

__all__ = ["MeasureError", "Plot", "read_raw", "last_plot", "Spectrum", "coherent",
           "IIP3", "Intermod", "Slope", "iip3", "intermod_dbc", "floor_dbc", "im3_above_floor", "im3_slope", "worst_slope", "available_power_emf",
           "im3_phasors", "odd_orders",
           "MuMin", "mu", "mu_min", "s11_max_db", "s_matrix", "nf_db", "nf_db_at"]
