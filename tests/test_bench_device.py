# ----------------------------------------------------------------------------
# test_bench_device.py    a leaf's MOS found by its nets
# ----------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from benches import rf

SCHEMATIC = """.subckt lna_main g s d cas vss mid
XM1 mid g s vss sg13_lv_nmos w=128u l=0.13u ng=64
XM2 d cas mid vss sg13_lv_nmos w=256u l=0.13u ng=128
.ends lna_main
"""
FOLDED = """* lna_main, extracted by the project
.subckt lna_main g s d cas vss mid
X0 mid cas d vss sg13_lv_nmos w=0.000256 l=0.13u ng=128 pre_layout=0
X2 mid g s vss sg13_lv_nmos w=0.000128 l=0.13u ng=64 pre_layout=0
X4 vss vss vss vss sg13_lv_nmos w=1.6e-05 l=0.13u ng=8 pre_layout=0
Cw6 d mid 4.06e-14
.ends lna_main
"""


def run_with(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return SimpleNamespace(cells=[path])


@pytest.mark.parametrize("text, name", [(SCHEMATIC, "xm2.nsg13_lv_nmos"), (FOLDED, "x0.nsg13_lv_nmos")])
def test_the_cascode_is_found_either_way_round(tmp_path, text, name):
    assert rf.device(run_with(tmp_path, text), "lna_main", "d", "cas", "mid") == name


def test_no_device_or_no_cell_fails(tmp_path):
    with pytest.raises(rf.BenchError, match="0 devices"):
        rf.device(run_with(tmp_path, SCHEMATIC), "lna_main", "d", "g", "mid")
    with pytest.raises(rf.BenchError, match="no .subckt lna_aux"):
        rf.device(run_with(tmp_path, SCHEMATIC), "lna_aux", "d", "g", "s")
