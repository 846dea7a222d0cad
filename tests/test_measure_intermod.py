# ----------------------------------------------------------------------------
# test_measure_intermod.py    IM3 and IM5 against the tones, known answers
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasureError, coherent, intermod_dbc

F1, F2 = 2.42e9, 2.46e9            # window 10 .. 60 ns: df = 20 MHz
T0, T1, N = 10e-9, 60e-9, 4096


# --- Planted products ---
# tones of 1 V and 0.5 V; IM3 and IM5 products planted at set levels under the weaker tone
def planted(levels):
    """Spectrum of two tones plus products {frequency: dBc against the 0.5 V tone}."""
    t = np.linspace(0.0, 60e-9, 30001)
    y = np.cos(2 * np.pi * F1 * t) + 0.5 * np.cos(2 * np.pi * F2 * t + 0.3)
    for f, dbc in levels.items():
        y += 0.5 * 10 ** (dbc / 20) * np.cos(2 * np.pi * f * t + 1.1)
    return coherent(t, y, T0, T1, N)


LOW3, HIGH3 = 2 * F1 - F2, 2 * F2 - F1
LOW5, HIGH5 = 3 * F1 - 2 * F2, 3 * F2 - 2 * F1


@pytest.mark.parametrize("tones", [(F1, F2), (F2, F1)])
def test_known_levels_both_orders(tones):
    spec = planted({LOW3: -60.0, HIGH3: -55.0, LOW5: -72.0, HIGH5: -80.0})
    im3 = intermod_dbc(spec, *tones, 3)
    im5 = intermod_dbc(spec, *tones, 5)
    assert im3.low_dbc == pytest.approx(-60.0, abs=0.01)
    assert im3.high_dbc == pytest.approx(-55.0, abs=0.01)
    assert im5.low_dbc == pytest.approx(-72.0, abs=0.01)
    assert im5.high_dbc == pytest.approx(-80.0, abs=0.01)


@pytest.mark.parametrize("tones", [(F1, F2), (F2, F1)])
@pytest.mark.parametrize("side, levels", [("low", {LOW3: -50.0, HIGH3: -58.0}),
                                          ("high", {LOW3: -58.0, HIGH3: -50.0})])
def test_worse_side_is_chosen(tones, side, levels):
    result = intermod_dbc(planted(levels), *tones, 3)
    assert result.worst_side == side
    assert result.worst_dbc == pytest.approx(-50.0, abs=0.01)


def test_garbled_input_fails():
    spec = planted({LOW3: -60.0, HIGH3: -60.0})
    with pytest.raises(MeasureError, match="not coherent"):
        intermod_dbc(spec, F1 + 3e6, F2, 3)
    with pytest.raises(MeasureError, match="not an odd order"):
        intermod_dbc(spec, F1, F2, 4)
    with pytest.raises(MeasureError, match="must differ"):
        intermod_dbc(spec, F1, F1, 3)
    silent = coherent(np.linspace(0.0, 60e-9, 3001), np.zeros(3001), T0, T1, N)
    with pytest.raises(MeasureError, match="zero"):
        intermod_dbc(silent, F1, F2, 3)
