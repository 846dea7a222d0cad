# ----------------------------------------------------------------------------
# settle.py    bias bounds and settling time of a transient
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from .errors import MeasureError


@dataclass(frozen=True)
class Bounds:
    low:  float     # least allowed change from the settled value (negative)
    high: float     # largest allowed change (positive)


# --- Bounds from a sweep ---
# offsets: a bias moved about its settled point (0 included); effects: the figure
# at each; each side's bound is where |effect - effect(0)| first reaches the limit,
# interpolated, or the sweep's end where it never does (a narrower bound, never a wider)
def bound(offsets, effects, limit):
    """Offsets on either side of 0 at which the effect's change first reaches limit."""
    offsets, effects = np.asarray(offsets, float), np.asarray(effects, float)
    if offsets.shape != effects.shape or offsets.size < 3 or not np.all(np.isfinite(effects)):
        raise MeasureError("a bound needs matching offsets and finite effects, three at least")
    if not limit > 0:
        raise MeasureError("the limit must be positive")
    order = np.argsort(offsets)
    offsets, effects = offsets[order], effects[order]
    zero = np.flatnonzero(offsets == 0)
    if zero.size != 1 or zero[0] in (0, offsets.size - 1):
        raise MeasureError("the sweep must hold the settled point and offsets on both sides of it")
    centre = zero[0]
    change = np.abs(effects - effects[centre])

    def side(indices):
        previous = centre
        for k in indices:
            if change[k] >= limit:
                share = (limit - change[previous]) / (change[k] - change[previous])
                return offsets[previous] + share * (offsets[k] - offsets[previous])
            previous = k
        return offsets[previous]

    return Bounds(float(side(range(centre - 1, -1, -1))), float(side(range(centre + 1, offsets.size))))


def carried(offsets, follower, edge):
    """The change of a quantity that follows the swept one (follower at each offset) when the
    swept one reaches edge, interpolated."""
    offsets, follower = np.asarray(offsets, float), np.asarray(follower, float)
    order = np.argsort(offsets)
    offsets, follower = offsets[order], follower[order]
    if not offsets[0] <= edge <= offsets[-1]:
        raise MeasureError(f"{edge:.4g} lies outside the sweep")
    return float(np.interp(edge, offsets, follower) - np.interp(0.0, offsets, follower))


def reached(offsets, follower, change):
    """The offset at which a quantity that rises with it has changed by change, interpolated
    on the side of change's sign."""
    offsets, follower = np.asarray(offsets, float), np.asarray(follower, float)
    order = np.argsort(offsets)
    offsets, follower = offsets[order], follower[order] - np.interp(0.0, offsets[order], follower[order])
    if np.any(np.diff(follower) <= 0):
        raise MeasureError("the quantity does not rise with the offset throughout the sweep")
    if not follower[0] <= change <= follower[-1]:
        return float(offsets[0] if change < 0 else offsets[-1])
    return float(np.interp(change, follower, offsets))


# --- The IIP3 band about the tabled code ---
# IM3's amplitude, not IIP3, is taken as linear in M3's current between the tabled code
# and each neighbour: near the cancellation it is a phasor that the current moves, and
# this reads the band narrower than IIP3 interpolated in dB would.
def iip3_band(currents, iip3_dbm, drop_db):
    """Changes of M3's current about the middle of three codes (their currents and IIP3s, the
    tabled code in the middle) that keep IIP3 within drop_db; a neighbour within drop_db
    bounds its side at its own current."""
    currents, iip3_dbm = np.asarray(currents, float), np.asarray(iip3_dbm, float)
    if currents.shape != (3,) or iip3_dbm.shape != (3,) or not np.all(np.isfinite(iip3_dbm)):
        raise MeasureError("the band needs three codes' currents and IIP3s")
    if not (currents[0] < currents[1] < currents[2]):
        raise MeasureError("the codes' currents must rise through the three")
    if not drop_db > 0:
        raise MeasureError("the drop must be positive")
    allowed = 10 ** (2 * drop_db / 20) - 1              # IM3 up by twice the IIP3 drop

    def side(k):
        grown = 10 ** (2 * (iip3_dbm[1] - iip3_dbm[k]) / 20) - 1
        share = 1.0 if grown <= allowed else allowed / grown
        return share * (currents[k] - currents[1])

    return Bounds(float(side(0)), float(side(2)))


# --- Settling of a trace ---
def settle_time(time, values, settled, bounds, start):
    """Time after start at which values enter settled + bounds for the last time; the trace
    must end inside them."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.size < 2 or np.any(np.diff(time) < 0) or not np.all(np.isfinite(values)):
        raise MeasureError("a trace needs rising times and finite values of the same length")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the start {start:.4g} s lies outside the trace")
    low, high = settled + bounds.low, settled + bounds.high
    inside = (values >= low) & (values <= high)
    after = time >= start
    if not inside[-1]:
        raise MeasureError("the trace ends outside its bounds: not settled within the run")
    outside = np.flatnonzero(after & ~inside)
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    edge = low if values[k] < low else high
    share = (edge - values[k]) / (values[k + 1] - values[k])
    return float(time[k] + share * (time[k + 1] - time[k]) - start)
