# ----------------------------------------------------------------------------
# test_measure_settle.py    bias bounds and settling time, known answers
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasureError
from measure.settle import Bounds, bound, carried, iip3_band, reached, settle_time


# --- Bounds from a sweep ---
def test_bound_interpolates_each_side():
    offsets = [-20, -10, 0, 10, 20]
    effects = [-1.0, -0.4, 0.0, 0.2, 0.6]             # |change| reaches 0.5 at -11.67 and 17.5
    found = bound(offsets, effects, 0.5)
    assert found.low == pytest.approx(-10 - 10 * (0.1 / 0.6))
    assert found.high == pytest.approx(17.5)


def test_bound_is_blind_to_the_sweep_order():
    offsets, effects = [0, 20, -10, 10, -20], [0.0, 0.6, -0.4, 0.2, -1.0]
    assert bound(offsets, effects, 0.5) == bound(sorted(offsets), [-1.0, -0.4, 0.0, 0.2, 0.6], 0.5)


def test_bound_stops_at_the_sweep_end_when_never_reached():
    found = bound([-2, -1, 0, 1, 2], [0.1, 0.05, 0.0, 0.05, 0.1], 0.5)
    assert (found.low, found.high) == (-2.0, 2.0)


@pytest.mark.parametrize("offsets, effects, limit", [
    ([-1, 0, 1], [0.0, 0.0], 0.5),                    # lengths differ
    ([-1, 0, 1], [0.0, np.nan, 0.0], 0.5),            # a failed point
    ([1, 2, 3], [0.0, 0.1, 0.2], 0.5),                # no settled point
    ([0, 1, 2], [0.0, 0.1, 0.2], 0.5),                # one side only
    ([-1, 0, 1], [0.0, 0.0, 0.0], 0.0),               # no limit
])
def test_bound_refuses_a_bad_sweep(offsets, effects, limit):
    with pytest.raises(MeasureError):
        bound(offsets, effects, limit)


# --- A quantity that follows the swept bias ---
def test_carried_and_reached_invert_each_other():
    offsets = [-0.02, -0.01, 0.0, 0.01, 0.02]
    current = [0.6e-3, 0.8e-3, 1.0e-3, 1.3e-3, 1.6e-3]
    assert carried(offsets, current, 0.015) == pytest.approx(0.45e-3)
    assert reached(offsets, current, 0.45e-3) == pytest.approx(0.015)
    assert reached(offsets, current, -0.3e-3) == pytest.approx(-0.015)


def test_reached_beyond_the_sweep_gives_its_end():
    assert reached([-1, 0, 1], [-1.0, 0.0, 1.0], 5.0) == 1.0
    assert reached([-1, 0, 1], [-1.0, 0.0, 1.0], -5.0) == -1.0


def test_reached_needs_a_rising_quantity():
    with pytest.raises(MeasureError):
        reached([-1, 0, 1], [1.0, 0.0, 1.0], 0.5)


def test_carried_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        carried([-1, 0, 1], [-1.0, 0.0, 1.0], 2.0)


# --- The IIP3 band ---
def test_iip3_band_shares_each_neighbour():
    # IM3 grows by 10^(2 d / 20) - 1 for an IIP3 drop d; 1 dB allows 0.2589
    low_drop, high_drop = 4.0, 0.5
    found = iip3_band([0.40, 0.44, 0.48], [10.0, 10.0 + low_drop, 10.0 + low_drop - high_drop], 1.0)
    allowed, grown = 10 ** 0.1 - 1, 10 ** (2 * low_drop / 20) - 1
    assert found.low == pytest.approx(-0.04 * allowed / grown)
    assert found.high == pytest.approx(0.04)           # within 1 dB: the neighbour's own current


@pytest.mark.parametrize("currents, iip3", [
    ([0.40, 0.44], [10.0, 14.0]),
    ([0.44, 0.40, 0.48], [10.0, 14.0, 12.0]),
    ([0.40, 0.44, 0.48], [10.0, np.nan, 12.0]),
])
def test_iip3_band_refuses_bad_codes(currents, iip3):
    with pytest.raises(MeasureError):
        iip3_band(currents, iip3, 1.0)


# --- Settling ---
def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 10001)
    start, tau = 1e-6, 0.5e-6
    values = np.where(time < start, 0.0, 1.0 - np.exp(-(time - start) / tau))
    found = settle_time(time, values, 1.0, Bounds(-0.01, 0.01), start)
    assert found == pytest.approx(tau * np.log(100), rel=1e-3)


def test_settle_time_takes_the_last_entry():
    time = np.linspace(0, 4, 401)
    values = np.where((time > 2) & (time < 2.5), 1.0, 0.0)       # leaves its bounds once more
    assert settle_time(time, values, 0.0, Bounds(-0.1, 0.1), 0.0) == pytest.approx(2.51, abs=0.011)


def test_settle_time_inside_throughout_is_zero():
    time = np.linspace(0, 1, 11)
    assert settle_time(time, np.zeros(11), 0.0, Bounds(-0.1, 0.1), 0.5) == 0.0


@pytest.mark.parametrize("time, values, start", [
    (np.linspace(0, 1, 11), np.ones(11), 0.5),               # ends outside its bounds
    (np.linspace(0, 1, 11), np.zeros(10), 0.5),              # lengths differ
    (np.linspace(0, 1, 11)[::-1], np.zeros(11), 0.5),        # time falls
    (np.linspace(0, 1, 11), np.zeros(11), 2.0),              # start after the trace
    (np.linspace(0, 1, 11), np.full(11, np.nan), 0.5),       # not a number
])
def test_settle_time_refuses_a_bad_trace(time, values, start):
    with pytest.raises(MeasureError):
        settle_time(time, values, 0.0, Bounds(-0.1, 0.1), start)
