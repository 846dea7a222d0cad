"""Noise figure from an ngspice `.noise` run.

ngspice's inoise_spectrum is the output noise referred to the input source
(for `.noise v(out) Vsrc` the source EMF), in V/sqrt(Hz). With the source
resistor Rs at T0 = 290 K in the deck, its own noise 4 k T0 Rs is included:
    F = S_in / (4 k T0 Rs),   S_in = inoise_spectrum^2   [V^2/Hz]
If the deck makes the source resistor noiseless (noisy=0) instead:
    F = 1 + S_in / (4 k T0 Rs)
The load must be noiseless too (noisy=0), or its noise is counted.
"""
import numpy as np
from scipy.constants import k as BOLTZMANN

from .errors import MeasureError


def nf_db(inoise_v2_per_hz, rs=50.0, t0=290.0, noiseless_source=False):
    """NF = 10 log10 F (formulas above) from the input-referred PSD S_in."""
    s = np.asarray(inoise_v2_per_hz, float)
    if not np.all(np.isfinite(s)) or np.any(s <= 0):
        raise MeasureError("input-referred noise PSD must be finite and positive")
    f = s / (4.0 * BOLTZMANN * t0 * rs) + (1.0 if noiseless_source else 0.0)
    return 10.0 * np.log10(f)


def nf_db_at(plot, f, rs=50.0, t0=290.0, noiseless_source=False):
    """NF at frequency f from a 'Noise Spectral Density Curves' plot,
    S_in interpolated linearly between sweep points; no extrapolation."""
    if not plot.plotname.lower().startswith("noise spectral"):
        raise MeasureError(f"{plot.path}: '{plot.plotname}' is not a noise spectrum plot")
    freq, vn = np.real(plot["frequency"]), np.real(plot["inoise_spectrum"])
    if np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{plot.path}: noise sweep frequencies are not increasing")
    tol = 1e-9 * abs(f)
    if not freq[0] - tol <= f <= freq[-1] + tol:
        raise MeasureError(f"{plot.path}: {f:g} Hz is outside the noise sweep "
                           f"{freq[0]:g} .. {freq[-1]:g} Hz")
    s = np.interp(f, freq, vn ** 2) if len(freq) > 1 else vn[0] ** 2
    return float(nf_db(s, rs, t0, noiseless_source))
