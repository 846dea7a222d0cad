# ----------------------------------------------------------------------------
# spectrum.py    coherent spectrum of a transient waveform
# ----------------------------------------------------------------------------
import numpy as np
from scipy.interpolate import CubicSpline

from .errors import MeasureError

# --- Coherent spectrum ---
# cubic spline onto N uniform samples t_i = t_start + i T / N, rectangular window
# coherent tone: f = k df, df = 1 / T
# peak amplitude A = 2 X_k / N (X_0 / N at DC, X_N/2 / N at Nyquist)
# A cos(2 pi f (t - t_start) + phi) reads as A exp(j phi)
BIN_TOLERANCE = 1e-6  # in bins: how far f / df may be from an integer


class Spectrum:
    """Single-sided complex peak-amplitude spectrum: .bins[k] at k * .df."""

    def __init__(self, samples, span):
        n = len(samples)
        self.df = 1.0 / span
        self.bins = np.fft.rfft(samples) * (2.0 / n)
        self.bins[0] /= 2.0
        if n % 2 == 0:
            self.bins[-1] /= 2.0
        self.freqs = np.arange(len(self.bins)) * self.df

    def index(self, f):
        """Bin k = f / df, refused unless f is within BIN_TOLERANCE of a bin."""
        k = f / self.df
        kr = int(round(k))
        if abs(k - kr) > BIN_TOLERANCE:
            raise MeasureError(f"{f:.9g} Hz is not coherent with the window "
                               f"(f/df = {k:.9f}, df = {self.df:.9g} Hz)")
        if not 0 <= kr < len(self.bins):
            raise MeasureError(f"{f:.9g} Hz is outside 0 .. {self.freqs[-1]:.9g} Hz")
        return kr

    def amplitude(self, f):
        """Complex peak amplitude at f."""
        return self.bins[self.index(f)]

    def dbv(self, f):
        """20 log10 |amplitude(f)| (dB of the waveform's unit)."""
        a = abs(self.amplitude(f))
        if a == 0.0:
            raise MeasureError(f"zero amplitude at {f:.9g} Hz: no dB value")
        return 20.0 * np.log10(a)


def coherent(t, y, t_start, t_stop, n_points):
    """Spectrum of y(t) over [t_start, t_stop); n_points / (2 T) above every harmonic."""
    t, y = np.asarray(t, float), np.asarray(y)
    if t.shape != y.shape or t.ndim != 1 or len(t) < 4:
        raise MeasureError(f"time and waveform must be equal 1-D vectors (>= 4 points), "
                           f"got {t.shape} and {y.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite value in time or waveform")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time vector is not strictly increasing")
    span = t_stop - t_start
    if span <= 0 or n_points < 2:
        raise MeasureError(f"bad window {t_start:g} .. {t_stop:g} s, {n_points} points")
    if t[0] > t_start or t[-1] < t_stop - 1e-9 * span:
        raise MeasureError(f"waveform {t[0]:g} .. {t[-1]:g} s does not cover "
                           f"the window {t_start:g} .. {t_stop:g} s")
    lo = max(np.searchsorted(t, t_start) - 3, 0)
    hi = min(np.searchsorted(t, t_stop) + 3, len(t))
    tu = t_start + np.arange(n_points) * (span / n_points)
    return Spectrum(CubicSpline(t[lo:hi], y[lo:hi])(tu), span)
