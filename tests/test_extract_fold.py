# ----------------------------------------------------------------------------
# test_extract_fold.py    fingers folded, areas the first finger's way
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from extract.fold import FoldError, fold

CASE = Path(__file__).parent / "cases" / "fold_fingers.spice"


def device(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return line.split()[1:6], {k: float(v.rstrip("u")) if k == "l" else float(v) for k, v in re.findall(r"(\w+)=(\S+)", line)}


def test_fingers_fold_with_their_orientation():
    text, before, after = fold(CASE.read_text())
    assert (before, after) == (4, 3)
    nets, p = device(text, "X0")
    assert nets == ["d", "g", "s", "b", "sg13_lv_nmos"]
    assert p["w"] == pytest.approx(4e-6) and p["ng"] == 2
    assert p["ad"] == pytest.approx(0.38e-12 + 0.40e-12)   # X1's source is X0's drain
    assert p["as"] == pytest.approx(0.30e-12 + 0.20e-12)
    assert p["pd"] == pytest.approx(2.38e-6 + 2.50e-6)
    assert p["ps"] == pytest.approx(2.00e-6 + 1.50e-6)
    _, narrow = device(text, "X2")
    assert narrow["w"] == pytest.approx(1e-6) and narrow["ng"] == 1


def test_other_lines_stay_as_written():
    text, _, _ = fold(CASE.read_text())
    for line in ("X4 d s b rppd l=3.3u w=8u b=0", "Cw0 d g 1.5e-15", ".subckt pair g s d b", ".ends pair"):
        assert line in text.splitlines()


def test_a_device_without_its_areas_fails():
    broken = CASE.read_text().replace(" ad=0.38p", "")
    with pytest.raises(FoldError, match="lack"):
        fold(broken)


def test_an_extraction_without_devices_fails():
    with pytest.raises(FoldError, match="no MOS"):
        fold(".subckt empty a b\nCw0 a b 1f\n.ends empty\n")
