# ----------------------------------------------------------------------------
# test_measure_noise.py    a 6 dB pad's NF equals its loss (DR-6)
# ----------------------------------------------------------------------------
import numpy as np
import pytest
from scipy.constants import k

from measure import MeasureError, last_plot, nf_db, nf_db_at
from conftest import pad_resistors, pad_s

T0, RS, F = 290.0, 50.0, 2.45e9   # F lies between the sweep points 2.4 and 2.5 GHz
S = pad_s()
LOSS = (1 - abs(S[1, 1]) ** 2) / abs(S[1, 0]) ** 2   # 1 / available gain
LOSS_DB = 10 * np.log10(LOSS)


def nf(run_deck, deck, **kw):
    assert pad_resistors(deck) == pad_resistors()     # same pad as pad_sp.cir
    return nf_db_at(last_plot(run_deck(deck), "Noise Spectral"), F, **kw)


def test_nf_of_the_source_alone():
    assert nf_db(4 * k * T0 * RS) == pytest.approx(0.0, abs=1e-12)
    assert nf_db(4 * k * T0 * RS, noiseless_source=True) == pytest.approx(10 * np.log10(2))


@pytest.mark.parametrize("ascii", [False, True])
def test_pad_nf_equals_loss(run_deck, ascii):
    """Source and pad at 290 K by dtemp=-10.15 (circuit at 27 C), load noisy=0."""
    plot = last_plot(run_deck("pad_noise.cir", ascii), "Noise Spectral")
    assert LOSS_DB == pytest.approx(6.0, abs=1e-3)
    assert nf_db_at(plot, F) == pytest.approx(6.0, abs=0.05)
    assert nf_db_at(plot, F) == pytest.approx(LOSS_DB, abs=1e-3)
    # inoise_spectrum is in V/sqrt(Hz): sqrt(4 k T0 Rs L), about 1.264 nV/sqrt(Hz)
    np.testing.assert_allclose(plot["inoise_spectrum"], np.sqrt(4 * k * T0 * RS * LOSS), rtol=1e-5)


def test_noiseless_source_form(run_deck):
    """Rs noisy=0: F = 1 + S_in / (4 k T0 Rs) gives the same loss."""
    assert nf(run_deck, "pad_noise_quiet_source.cir", noiseless_source=True) == \
        pytest.approx(LOSS_DB, abs=1e-3)


def test_source_at_27c_read_as_290k(run_deck):
    """Rs left at 300.15 K: F = 300.15 / 290 + L - 1, not L."""
    got = nf(run_deck, "pad_noise_hot_source.cir")
    assert got == pytest.approx(10 * np.log10(300.15 / T0 + LOSS - 1), abs=1e-3)
    assert got - LOSS_DB > 0.03


def test_noisy_load_is_counted(run_deck):
    """A matched load at 290 K doubles the output noise: F = 2 L."""
    assert nf(run_deck, "pad_noise_noisy_load.cir") == \
        pytest.approx(LOSS_DB + 10 * np.log10(2), abs=0.01)


def test_ngspice45_instance_temp_is_not_the_noise_temperature(run_deck):
    """ngspice 45: a resistor's noise at TNOM + temp = 317 K; the benches use dtemp."""
    got = nf(run_deck, "pad_noise_instance_temp.cir")
    assert got == pytest.approx(LOSS_DB + 10 * np.log10(317.0 / T0), abs=1e-3)


def test_nf_refuses_outside_sweep_and_wrong_plot(run_deck):
    raw = run_deck("pad_noise.cir")
    with pytest.raises(MeasureError, match="outside the noise sweep"):
        nf_db_at(last_plot(raw, "Noise Spectral"), 2.6e9)
    with pytest.raises(MeasureError, match="no plot"):
        last_plot(raw, "AC")
    with pytest.raises(MeasureError, match="not a noise spectrum"):
        nf_db_at(last_plot(run_deck("rc.cir"), "AC"), 1e6)
    with pytest.raises(MeasureError, match="positive"):
        nf_db([1e-18, 0.0])
