# ----------------------------------------------------------------------------
# test_measure_twotone.py    spectrum and two-tone figures, known answers
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import (MeasureError, available_power_emf, coherent, floor_dbc, iip3, im3_phasors, odd_orders,
                     im3_above_floor, im3_slope, worst_slope)

F1, F2 = 2.42e9, 2.46e9            # tones; window 10 .. 60 ns gives df = 20 MHz
T0, T1, N = 10e-9, 60e-9, 4096
R = 50.0


# --- A known cubic ---
def ngspice_like_grid(t_stop=60e-9, seed=1):
    """Irregular increasing time points 0 .. t_stop, steps of 1 to 6 ps."""
    steps = np.random.default_rng(seed).uniform(1e-12, 6e-12, int(t_stop / 3e-12))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < t_stop], t_stop)


def dbm_of_emf(a):
    """Available power (dBm) of a peak EMF a in R: P = a^2 / (8 R)."""
    return 10 * np.log10(a ** 2 / (8 * R) / 1e-3)


# y = a1 x + a3 x^3, x = A (cos w1 t + cos w2 t): IM3 = (3/4) a3 A^3 per side,
# input IP3 amplitude A_ip3 = sqrt(4 |a1| / (3 |a3|)).
A1, A3 = 10.0, -10.0 * 4 / (3 * 0.5 ** 2)     # A_ip3 = 0.5 V EMF
A_IP3 = np.sqrt(4 * abs(A1) / (3 * abs(A3)))
A = A_IP3 / 100                                # 40 dB below the intercept


def two_tone_spectrum(extra_side=None):
    """Spectrum of the cubic; extra_side 'low'/'high' doubles that IM3 product."""
    t = ngspice_like_grid()
    x = A * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t))
    y = A1 * x + A3 * x ** 3
    if extra_side:
        f = 2 * F1 - F2 if extra_side == "low" else 2 * F2 - F1
        y += 0.75 * A3 * A ** 3 * np.cos(2 * np.pi * f * t)
    return coherent(t, y, T0, T1, N)


def test_known_cubic_iip3():
    r = iip3(two_tone_spectrum(), F1, F2, dbm_of_emf(A))
    assert A_IP3 == pytest.approx(0.5)
    assert r.low_dbm == pytest.approx(dbm_of_emf(A_IP3), abs=0.05)
    assert r.high_dbm == pytest.approx(dbm_of_emf(A_IP3), abs=0.05)
    assert dbm_of_emf(A) == pytest.approx(dbm_of_emf(A_IP3) - 40)


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("tones", [(F1, F2), (F2, F1)])
def test_worse_side_is_chosen(side, tones):
    r = iip3(two_tone_spectrum(side), *tones, dbm_of_emf(A))
    assert r.worst_side == side
    assert r.worst_dbm == pytest.approx(dbm_of_emf(A_IP3) - 10 * np.log10(2), abs=0.05)
    other = r.high_dbm if side == "low" else r.low_dbm
    assert other == pytest.approx(dbm_of_emf(A_IP3), abs=0.05)


def test_swapped_tones_same_iip3():
    spec = two_tone_spectrum("high")
    assert iip3(spec, F1, F2, -40.0) == iip3(spec, F2, F1, -40.0)


def test_spectrum_amplitude_and_coherence():
    t = ngspice_like_grid()
    spec = coherent(t, 0.3 + 0.7 * np.sin(2 * np.pi * F1 * t), T0, T1, N)
    assert spec.df == pytest.approx(20e6)
    phase = np.exp(2j * np.pi * F1 * T0)       # phase is referred to t_start
    assert spec.amplitude(F1) == pytest.approx(-0.7j * phase, abs=1e-6)
    assert spec.amplitude(0.0) == pytest.approx(0.3, abs=1e-6)
    assert spec.dbv(F1) == pytest.approx(20 * np.log10(0.7), abs=1e-4)
    with pytest.raises(MeasureError, match="not coherent"):
        spec.amplitude(F1 + 1e6)


def test_spectrum_rejects_bad_input():
    t = ngspice_like_grid()
    y = np.cos(2 * np.pi * F1 * t)
    with pytest.raises(MeasureError, match="does not cover"):
        coherent(t, y, T0, 61e-9, N)
    t_bad = t.copy()
    t_bad[100] = t_bad[99]
    with pytest.raises(MeasureError, match="not strictly increasing"):
        coherent(t_bad, y, T0, T1, N)


# --- Floor ---
def spur_spectrum():
    """Tones 1 and 0.5, a large IM5 (ignored) and a 1e-4 spur at 2.60 GHz, bin 130."""
    t = ngspice_like_grid()
    y = (np.cos(2 * np.pi * F1 * t) + 0.5 * np.cos(2 * np.pi * F2 * t)
         + 1e-2 * np.cos(2 * np.pi * (3 * F1 - 2 * F2) * t)
         + 1e-4 * np.cos(2 * np.pi * 2.60e9 * t))
    return coherent(t, y, T0, T1, N)


def test_floor_finds_planted_spur():
    level = floor_dbc(spur_spectrum(), F1, F2, 2.30e9, 2.70e9)
    assert level == pytest.approx(20 * np.log10(1e-4 / 0.5), abs=0.1)


def test_floor_raises_on_band_of_products_only():
    with pytest.raises(MeasureError, match="no bin"):
        floor_dbc(spur_spectrum(), F1, F2, 2.38e9, 2.38e9)


# --- IM3 slope ---
PINS = np.array([-30.0, -25.0, -20.0])
LINE = 3 * PINS - 10.0


def test_clean_slope_is_three():
    s = im3_slope(PINS, LINE)
    assert s.lsq == pytest.approx(3.0) and s.worst == pytest.approx(3.0)


def test_null_at_middle_point_is_not_hidden():
    p3 = LINE + 20 * np.log10([0.060, 0.031, 0.060])
    s = im3_slope(PINS, p3)
    assert s.lsq == pytest.approx(3.0)
    np.testing.assert_allclose(s.local, [1.853, 4.147], atol=1e-3)
    assert abs(s.worst - 3.0) > 1.1


def test_unequal_local_slopes_either_order():
    p3 = LINE + 20 * np.log10([0.060, 0.045, 0.080])
    fwd, rev = im3_slope(PINS, p3), im3_slope(PINS[::-1], p3[::-1])
    assert fwd.worst == rev.worst == pytest.approx(3 + 20 * np.log10(0.080 / 0.045) / 5)


@pytest.mark.parametrize("pins, p3", [([-30, -25], [0, 15]), ([-30, -30, -20], [0, 1, 2]),
                                      ([-30, -25, -20], [0, np.nan, 30])])
def test_slope_rejects_bad_input(pins, p3):
    with pytest.raises(MeasureError):
        im3_slope(pins, p3)


def test_available_power_emf():
    assert available_power_emf(0.0) == pytest.approx(np.sqrt(8 * 50 * 1e-3))
    assert available_power_emf(-30.0, r=75) == pytest.approx(np.sqrt(8 * 75 * 1e-6))


# --- IM3 products against the floor ---
def floor_case(low_dbc, high_dbc):
    """Tones 1 and 0.5, IM3 products at the given dBc, a -70 dBc spur as the floor."""
    t = ngspice_like_grid()
    ref = 0.5
    y = (np.cos(2 * np.pi * F1 * t) + ref * np.cos(2 * np.pi * F2 * t)
         + ref * 10 ** (low_dbc / 20) * np.cos(2 * np.pi * (2 * F1 - F2) * t)
         + ref * 10 ** (high_dbc / 20) * np.cos(2 * np.pi * (2 * F2 - F1) * t)
         + ref * 10 ** (-70 / 20) * np.cos(2 * np.pi * 2.60e9 * t))
    spec = coherent(t, y, T0, T1, N)
    return spec, floor_dbc(spec, F1, F2, 2.30e9, 2.70e9)


@pytest.mark.parametrize("tones", [(F1, F2), (F2, F1)])
def test_products_clear_of_the_floor_are_read(tones):
    spec, floor = floor_case(-45.0, -58.0)
    assert floor == pytest.approx(-70.0, abs=0.1)
    levels = im3_above_floor(spec, *tones, floor)
    weaker = 20 * np.log10(0.5)
    assert levels["low"] == pytest.approx(weaker - 45.0, abs=0.1)
    assert levels["high"] == pytest.approx(weaker - 58.0, abs=0.1)


@pytest.mark.parametrize("tones", [(F1, F2), (F2, F1)])
@pytest.mark.parametrize("side, low, high", [("low", -63.0, -45.0), ("high", -45.0, -63.0)])
def test_product_near_the_floor_fails_naming_it(tones, side, low, high):
    spec, floor = floor_case(low, high)
    with pytest.raises(MeasureError, match=f"the {side} IM3 product .* 7.0 dB above"):
        im3_above_floor(spec, *tones, floor)


def test_worst_slope_over_sides_either_order():
    low, high = im3_slope(PINS, LINE + [0, 1, 2]), im3_slope(PINS, LINE + [0, -2, -1])
    assert worst_slope([low, high]) == worst_slope([high, low]) == pytest.approx(2.6)


# --- IM3 phasors and their odd orders ---
# y = a1 x + a3 x^3 + a5 x^5, x = A (cos w1 t + cos w2 t): each IM3 product is
# (3/4) a3 A^3 + (25/8) a5 A^5 (multinomial counts 3, then 20 + 30, over 2^4)
ODD_A1, ODD_A3, ODD_A5 = 2.0, -30.0, 400.0
ODD_EMF = np.array([0.01, 0.014, 0.02, 0.028, 0.04, 0.056, 0.08])


def odd_spectrum(a, delay=0.0, sine=False):
    t = ngspice_like_grid()
    shift = -np.pi / 2 if sine else 0.0
    x = a * (np.cos(2 * np.pi * F1 * (t - delay) + shift) + np.cos(2 * np.pi * F2 * (t - delay) + shift))
    return coherent(t, ODD_A1 * x + ODD_A3 * x ** 3 + ODD_A5 * x ** 5, T0, T1, N)


@pytest.mark.parametrize("tones", [(F1, F2), (F2, F1)])
def test_odd_orders_of_a_known_quintic(tones):
    for side in ("low", "high"):
        phasors = [im3_phasors(odd_spectrum(a), *tones)[side] for a in ODD_EMF]
        c = odd_orders(ODD_EMF, phasors)
        assert c[3] == pytest.approx(0.75 * ODD_A3, rel=1e-3)
        assert c[5] == pytest.approx(25 / 8 * ODD_A5, rel=1e-2)
        assert abs(c[7]) < 1e-2 * abs(c[5]) / ODD_EMF.max() ** 2


def test_im3_phasor_ignores_delay_and_sine_sources():
    plain = im3_phasors(odd_spectrum(0.05), F1, F2)
    for other in (im3_phasors(odd_spectrum(0.05, delay=37e-12), F1, F2), im3_phasors(odd_spectrum(0.05, sine=True), F1, F2)):
        assert other["low"] == pytest.approx(plain["low"], rel=1e-4)
        assert other["high"] == pytest.approx(plain["high"], rel=1e-4)
    assert plain["low"].real < 0 and abs(plain["low"].imag) < 1e-3 * abs(plain["low"])


@pytest.mark.parametrize("emf, phasors", [([0.01, 0.02, 0.03], [1, 2, 3]), ([0.01, 0.01, 0.02, 0.03, 0.04], [1, 2, 3, 4, 5]),
                                          ([0.01, 0.02, 0.03, 0.04, 0.05], [1, 2, np.nan, 4, 5]),
                                          ([0.0, 0.02, 0.03, 0.04, 0.05], [1, 2, 3, 4, 5])])
def test_odd_orders_rejects_bad_input(emf, phasors):
    with pytest.raises(MeasureError):
        odd_orders(emf, phasors)
