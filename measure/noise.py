# ----------------------------------------------------------------------------
# noise.py    noise figure from an ngspice .noise run
# ----------------------------------------------------------------------------
import numpy as np
from scipy.constants import k as BOLTZMANN

from .errors import MeasureError

# --- Noise figure ---
# S_in = inoise_spectrum^2, V^2/Hz at the source EMF
# Rs noisy at T0:     F = S_in / (4 k T0 Rs)
# Rs noiseless:       F = 1 + S_in / (4 k T0 Rs)
# the load noiseless (noisy=0), or its noise counts


def nf_db(inoise_v2_per_hz, rs=50.0, t0=290.0, noiseless_source=False):
    """NF = 10 log10 F from the input-referred PSD S_in."""
    s = np.asarray(inoise_v2_per_hz, float)
    if not np.all(np.isfinite(s)) or np.any(s <= 0):
        raise MeasureError("input-referred noise PSD must be finite and positive")
    f = s / (4.0 * BOLTZMANN * t0 * rs) + (1.0 if noiseless_source else 0.0)
    return 10.0 * np.log10(f)


def nf_db_at(plot, f, rs=50.0, t0=290.0, noiseless_source=False):
    """NF at f from a noise spectrum plot, S_in interpolated, never extrapolated."""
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
