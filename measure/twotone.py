# ----------------------------------------------------------------------------
# twotone.py    two-tone IIP3, spur floor, IM3 slope
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from .errors import MeasureError

# --- IIP3, tones f_lo < f_hi at Pin each, dBm ---
# IIP3_low  = Pin + (P(f_lo) - P(2 f_lo - f_hi)) / 2
# IIP3_high = Pin + (P(f_hi) - P(2 f_hi - f_lo)) / 2
# judged: the lower of the two


@dataclass(frozen=True)
class IIP3:
    low_dbm: float    # from the IM3 product at 2 f_lo - f_hi
    high_dbm: float   # from the IM3 product at 2 f_hi - f_lo
    worst_dbm: float  # min(low, high)
    worst_side: str   # 'low' or 'high'


def iip3(spec, f1, f2, pin_dbm):
    """Input IP3 (dBm) of both IM3 sides of a coherent Spectrum; tone order free."""
    if f1 == f2:
        raise MeasureError("the two tones must differ")
    lo, hi = min(f1, f2), max(f1, f2)
    low = pin_dbm + (spec.dbv(lo) - spec.dbv(2 * lo - hi)) / 2.0
    high = pin_dbm + (spec.dbv(hi) - spec.dbv(2 * hi - lo)) / 2.0
    side = "low" if low <= high else "high"
    return IIP3(float(low), float(high), float(min(low, high)), side)


@dataclass(frozen=True)
class Intermod:
    low_dbc: float    # at n f_lo - (n - 1) f_hi
    high_dbc: float   # at n f_hi - (n - 1) f_lo
    worst_dbc: float  # max(low, high)
    worst_side: str   # 'low' or 'high'


# order 2n - 1 at n f_lo - (n - 1) f_hi and its mirror, each against the weaker tone
def intermod_dbc(spec, f1, f2, order):
    """Odd-order intermodulation (3, 5, ...) of a coherent Spectrum, dBc on both sides; tone order free."""
    if f1 == f2:
        raise MeasureError("the two tones must differ")
    if order < 3 or order % 2 == 0:
        raise MeasureError(f"order {order} is not an odd order of 3 or more")
    lo, hi = min(f1, f2), max(f1, f2)
    n = (order + 1) // 2
    if n * lo - (n - 1) * hi <= 0:
        raise MeasureError(f"the low order-{order} product of {lo:g} and {hi:g} Hz is not above DC")
    tone = min(abs(spec.amplitude(lo)), abs(spec.amplitude(hi)))
    if tone == 0.0:
        raise MeasureError("zero tone amplitude: no dBc value")
    low = spec.dbv(n * lo - (n - 1) * hi) - 20.0 * np.log10(tone)
    high = spec.dbv(n * hi - (n - 1) * lo) - 20.0 * np.log10(tone)
    side = "low" if low >= high else "high"
    return Intermod(float(low), float(high), float(max(low, high)), side)


def mixing_bins(spec, f1, f2, max_order):
    """Bins of all |m f1 + n f2| with |m| + |n| <= max_order (DC included)."""
    k1, k2 = spec.index(f1), spec.index(f2)
    return {abs(m * k1 + n * k2)
            for m in range(-max_order, max_order + 1)
            for n in range(-(max_order - abs(m)), max_order - abs(m) + 1)}


def floor_dbc(spec, f1, f2, f_low, f_high, max_order=9):
    """Largest non-mixing bin in [f_low, f_high], dB below the weaker tone."""
    if f_low > f_high or f_high > spec.freqs[-1]:
        raise MeasureError(f"band {f_low:g} .. {f_high:g} Hz is empty or beyond "
                           f"{spec.freqs[-1]:g} Hz")
    skip = mixing_bins(spec, f1, f2, max_order)
    ks = [k for k in range(int(np.ceil(f_low / spec.df - 1e-9)),
                           int(np.floor(f_high / spec.df + 1e-9)) + 1) if k not in skip]
    if not ks:
        raise MeasureError(f"band {f_low:g} .. {f_high:g} Hz holds no bin that is "
                           f"not a mixing product of order <= {max_order}")
    spur = np.max(np.abs(spec.bins[ks]))
    ref = min(abs(spec.amplitude(f1)), abs(spec.amplitude(f2)))
    if spur == 0.0 or ref == 0.0:
        raise MeasureError("zero spur or tone amplitude: no dBc value")
    return 20.0 * np.log10(spur / ref)


def im3_above_floor(spec, f1, f2, floor, margin_db=10.0):
    """Both IM3 products in dB, each at least margin_db above the run's floor, or raises."""
    lo, hi = min(f1, f2), max(f1, f2)
    ref = min(spec.dbv(lo), spec.dbv(hi))
    levels = {}
    for side, f in (("low", 2 * lo - hi), ("high", 2 * hi - lo)):
        level = 20.0 * np.log10(max(abs(spec.amplitude(f)), 1e-300))
        if level - ref - floor < margin_db:
            raise MeasureError(f"the {side} IM3 product at {f / 1e9:.4g} GHz is {level - ref:.1f} dBc, "
                               f"{level - ref - floor:.1f} dB above the run's floor of {floor:.1f} dBc "
                               f"(at least {margin_db:g} dB needed)")
        levels[side] = level
    return levels


@dataclass(frozen=True)
class Slope:
    lsq: float         # least-squares slope of P3 against Pin, dB/dB
    local: np.ndarray  # slopes between neighbouring powers, ascending Pin
    worst: float       # the local slope farthest from 3


def im3_slope(pins_dbm, p3_dbm):
    """IM3 slope dP3/dPin: least squares, local, and worst local (judged)."""
    pin, p3 = np.asarray(pins_dbm, float), np.asarray(p3_dbm, float)
    if pin.shape != p3.shape or pin.ndim != 1 or len(pin) < 3:
        raise MeasureError(f"need >= 3 (Pin, P3) pairs, got {pin.shape} and {p3.shape}")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(p3))):
        raise MeasureError("non-finite tone or IM3 power")
    order = np.argsort(pin)
    pin, p3 = pin[order], p3[order]
    if np.any(np.diff(pin) == 0):
        raise MeasureError("repeated tone power")
    local = np.diff(p3) / np.diff(pin)
    lsq = np.polyfit(pin, p3, 1)[0]
    return Slope(float(lsq), local, float(local[np.argmax(np.abs(local - 3.0))]))


def worst_slope(slopes):
    """Of several sides' Slopes, the local slope farthest from 3 (the judged figure)."""
    return max((slope.worst for slope in slopes), key=lambda value: abs(value - 3.0))


def available_power_emf(pin_dbm, r=50.0):
    """Peak EMF V of a source r of available power pin_dbm: P = V^2 / (8 r)."""
    return np.sqrt(8.0 * r * 1e-3 * 10.0 ** (pin_dbm / 10.0))


# --- IM3 phasors and their odd orders ---
# phasor of each IM3 product against the output tones' own phases (2 phi_lo - phi_hi on the low
# side), so neither the window's start nor the sources' sine or cosine moves it
def im3_phasors(spec, f1, f2):
    """Complex IM3 products {'low', 'high'} at 2 f_lo - f_hi and 2 f_hi - f_lo, V peak."""
    lo, hi = min(f1, f2), max(f1, f2)
    return turned_im3(spec.amplitude(lo), spec.amplitude(hi), spec.amplitude(2 * lo - hi), spec.amplitude(2 * hi - lo))


def turned_im3(tone_lo, tone_hi, im3_lo, im3_hi):
    """IM3 phasors turned by the tones' phases: the low side by 2 phi_lo - phi_hi."""
    if tone_lo == 0 or tone_hi == 0:
        raise MeasureError("zero tone amplitude: no phase reference")
    u, v = tone_lo / abs(tone_lo), tone_hi / abs(tone_hi)
    return {"low": complex(im3_lo / (u * u * np.conj(v))), "high": complex(im3_hi / (v * v * np.conj(u)))}


def odd_orders(emf, phasors, orders=(3, 5, 7)):
    """Complex c_n of sum c_n A^n fitted to IM3 phasors at peak EMFs A. The fit is made on
    phasor / A, so that an error fixed against the tones weighs every power alike."""
    a, p = np.asarray(emf, float), np.asarray(phasors, complex)
    if a.shape != p.shape or a.ndim != 1 or len(a) <= len(orders):
        raise MeasureError(f"need more than {len(orders)} (EMF, phasor) pairs, got {a.shape} and {p.shape}")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(p))) or np.any(a <= 0):
        raise MeasureError("non-finite phasor or EMF, or an EMF that is not positive")
    if len(np.unique(a)) != len(a):
        raise MeasureError("repeated EMF")
    scale = a.max()
    basis = np.column_stack([(a / scale) ** (n - 1) for n in orders])
    solution, *_ = np.linalg.lstsq(basis, p / a, rcond=None)
    return {n: complex(c / scale ** (n - 1)) for n, c in zip(orders, solution)}
