# ----------------------------------------------------------------------------
# test_measure_sparams.py    a 6 dB pi pad's S-parameters, closed form
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasureError, last_plot, mu, mu_min, s11_max_db
from conftest import pad_s


@pytest.mark.parametrize("ascii", [False, True])
def test_pad_against_closed_form(run_deck, ascii):
    plot = last_plot(run_deck("pad_sp.cir", ascii), "SP")
    s = pad_s()
    np.testing.assert_allclose(plot["s_2_1"], s[1, 0], atol=1e-9)
    np.testing.assert_allclose(plot["s_1_1"], s[0, 0], atol=1e-9)
    assert 20 * np.log10(abs(plot["s_2_1"][0])) == pytest.approx(-6.0, abs=0.01)
    assert s11_max_db(plot, 2.0e9, 3.0e9) < -60
    m = mu_min(plot, 2.0e9, 3.0e9)
    mu_closed = mu(s)[0]
    assert m.mu > 1 and m.mu == pytest.approx(mu_closed, rel=1e-6)
    assert m.mu_prime == pytest.approx(mu_closed, rel=1e-6)   # symmetric pad
    assert 2.0e9 <= m.freq <= 3.0e9


def test_mu_by_hand():
    """mu and mu' of a hand-worked S; |S11| > 1 gives mu < 0."""
    # Delta = -0.05, mu = 0.75 / (0.325 + 0.2), mu' = 0.91 / (0.515 + 0.2)
    m1, m2 = mu(np.array([[0.5, 0.1], [2.0, 0.3]]))
    assert m1 == pytest.approx(0.75 / 0.525) and m2 == pytest.approx(0.91 / 0.715)
    assert mu(np.array([[1.2, 0.1], [2.0, 0.3]]))[0] < 0


def test_band_outside_or_between_points_raises(run_deck):
    plot = last_plot(run_deck("pad_sp.cir"), "SP")   # 1 .. 4 GHz in 150 MHz steps
    with pytest.raises(MeasureError, match="not covered"):
        mu_min(plot, 3.5e9, 5e9)
    with pytest.raises(MeasureError, match="no sweep point"):
        s11_max_db(plot, 2.41e9, 2.44e9)
