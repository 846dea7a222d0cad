# ----------------------------------------------------------------------------
# sparams.py    two-port figures from an ngspice .sp plot
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from .errors import MeasureError

# --- Edwards-Sinsky stability factor, stable iff mu > 1 ---
# mu    = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|)
# mu'   = (1 - |S22|^2) / (|S11 - Delta conj(S22)| + |S12 S21|)
# Delta = S11 S22 - S12 S21


def s_matrix(plot):
    """(frequency, S) with S[..., i, j] = S_(i+1)(j+1) from vectors s_1_1 .. s_2_2."""
    s = np.stack([np.stack([plot["s_1_1"], plot["s_1_2"]], -1),
                  np.stack([plot["s_2_1"], plot["s_2_2"]], -1)], -2)
    return np.real(plot["frequency"]), s


def mu(s):
    """(mu, mu') of S (shape (2, 2) or (n, 2, 2))."""
    s = np.asarray(s, complex)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    cross = np.abs(s12 * s21)
    mu1 = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + cross)
    mu2 = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + cross)
    return mu1, mu2


def band(freq, f_low, f_high, what):
    """Index mask of freq in [f_low, f_high]; the sweep must cover the band."""
    tol = 1e-9 * max(abs(f_high), 1.0)
    if f_low > f_high or freq[0] > f_low + tol or freq[-1] < f_high - tol:
        raise MeasureError(f"{what}: band {f_low:g} .. {f_high:g} Hz is not covered by "
                           f"the sweep {freq[0]:g} .. {freq[-1]:g} Hz")
    sel = (freq >= f_low - tol) & (freq <= f_high + tol)
    if not np.any(sel):
        raise MeasureError(f"{what}: no sweep point in {f_low:g} .. {f_high:g} Hz")
    return sel


@dataclass(frozen=True)
class MuMin:
    mu: float        # least mu over the band (the judged figure)
    freq: float      # where it occurs, Hz
    mu_prime: float  # least mu' over the band, for information


def mu_min(plot, f_low, f_high):
    """Least mu (and mu') over [f_low, f_high]."""
    freq, s = s_matrix(plot)
    sel = band(freq, f_low, f_high, plot.path)
    m1, m2 = mu(s[sel])
    i = int(np.argmin(m1))
    return MuMin(float(m1[i]), float(freq[sel][i]), float(np.min(m2)))


def s11_max_db(plot, f_low, f_high):
    """Largest 20 log10 |S11| over [f_low, f_high]."""
    freq = np.real(plot["frequency"])
    sel = band(freq, f_low, f_high, plot.path)
    return float(20.0 * np.log10(np.max(np.abs(plot["s_1_1"][sel]))))
