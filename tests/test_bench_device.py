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


# --- The schematic bench (mds_benefit) lists no cell, so signoff hands it no netlist ---
def signoff_env(monkeypatch, tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))
    if netlist:
        (tmp_path / "cells.spice").write_text(SCHEMATIC)
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    else:
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)


def test_the_schematic_run_needs_no_netlist_and_reads_the_leaves(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path, netlist=False)
    run = rf.Run(schematic=True)
    assert run.cells == [rf.ROOT / "spice" / f"{cell}.spice" for cell in rf.LEAVES]


def test_a_run_on_signoffs_netlist_fails_without_one(monkeypatch, tmp_path):
    signoff_env(monkeypatch, tmp_path, netlist=False)
    with pytest.raises(rf.BenchError, match="SIGNOFF_NETLIST unset"):
        rf.Run()
    signoff_env(monkeypatch, tmp_path, netlist=True)
    assert rf.Run().cells == [tmp_path / "cells.spice"]
