# ----------------------------------------------------------------------------
# test_measure_raw.py    raw reader against hand values, bad files
# ----------------------------------------------------------------------------
import re

import numpy as np
import pytest

from measure import MeasureError, last_plot, read_raw

TAU = 1e3 * 1e-9  # R1 C1 of tests/cases/rc.cir


@pytest.mark.parametrize("ascii", [False, True])
def test_rc_transient_and_ac(run_deck, ascii):
    plots = read_raw(run_deck("rc.cir", ascii))
    assert [p.plotname for p in plots] == ["Transient Analysis", "AC Analysis"]
    tran, ac = plots
    assert tran.flags == "real" and ac.flags == "complex"
    assert tran.names == ["time", "v(in)", "v(out)", "i(v1)"]
    t = tran["time"]
    assert t[0] < 1e-9 and t[-1] == pytest.approx(5e-6)   # uic: first point after t = 0
    np.testing.assert_allclose(tran["V(OUT)"], np.exp(-t / TAU), atol=1e-5)
    f = ac["frequency"]
    assert f.dtype == float and len(f) == 41
    np.testing.assert_allclose(ac["v(out)"], 1 / (1 + 2j * np.pi * f * TAU), rtol=1e-9)
    assert last_plot(run_deck("rc.cir", ascii), "ac") is not None


def test_binary_equals_ascii(run_deck):
    b, a = read_raw(run_deck("rc.cir")), read_raw(run_deck("rc.cir", ascii=True))
    for pb, pa in zip(b, a):
        for name in pb.names:
            np.testing.assert_allclose(pb[name], pa[name], rtol=1e-14, atol=1e-300)


def test_unknown_plot_or_vector(run_deck):
    raw = run_deck("rc.cir")
    with pytest.raises(MeasureError, match="no plot"):
        last_plot(raw, "Noise Spectral")
    with pytest.raises(MeasureError, match="no vector"):
        last_plot(raw, "Transient")["v(nowhere)"]
    assert "V(OUT)" in last_plot(raw, "Transient") and "v(nowhere)" not in last_plot(raw, "Transient")


# --- Bad files ---
def flip(buf, word, mask=0xFF):
    """buf with the bytes of the first `word` XORed with mask (a garbled header)."""
    i = buf.index(word)
    return buf[:i] + bytes(b ^ mask for b in word) + buf[i + len(word):]


def data_start(buf):
    for mark in (b"Binary:\n", b"Values:\n"):
        if mark in buf:
            return buf.index(mark) + len(mark)


BAD = {
    "garbled points": lambda b: flip(b, b"No. Points"),
    "garbled variables": lambda b: flip(b, b"Variables:"),
    "case-flipped flags": lambda b: flip(b, b"Flags", 0x20),
    "cut in first data": lambda b: b[:(data_start(b) + len(b)) // 2],
    "cut in last data": lambda b: b[:-37],
    "empty": lambda b: b"",
    "no variables list": lambda b: b.replace(b"\nVariables:\n", b"\n", 1),
    "no points line": lambda b: re.sub(rb"No. Points: *\d+\n", b"", b, count=1),
    "points miscounted": lambda b: re.sub(rb"No. Points: *(\d+)",
                                          lambda m: b"No. Points: %d" % (int(m[1]) + 1), b, count=1),
}


@pytest.mark.parametrize("ascii", [False, True])
@pytest.mark.parametrize("bad", BAD)
def test_bad_file_raises(run_deck, tmp_path, ascii, bad):
    raw = run_deck("rc.cir", ascii)
    broken = tmp_path / "broken.raw"
    broken.write_bytes(BAD[bad](raw.read_bytes()))
    with pytest.raises(MeasureError, match="broken.raw"):
        read_raw(broken)


@pytest.mark.parametrize("value", [b"nan", b"1.0x3", b"1.0e-3,0"])
def test_bad_ascii_number_raises(run_deck, tmp_path, value):
    buf = run_deck("rc.cir", ascii=True).read_bytes()
    i = data_start(buf) + 3                      # ' 0\t' then the first time value
    j = buf.index(b"\n", i)
    broken = tmp_path / "broken.raw"
    broken.write_bytes(buf[:i] + value + buf[j:])
    with pytest.raises(MeasureError, match="broken.raw"):
        read_raw(broken)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")
