# ----------------------------------------------------------------------------
# test_plots_datasheet.py    the datasheet's plots from small case records
# ----------------------------------------------------------------------------
import shutil
import struct
from pathlib import Path

import pytest

from plots import datasheet

CASE = Path(__file__).parent / "cases" / "datasheet_runs"
PLOTS = ("small_signal", "im3_vs_pin", "iip3_vs_code", "model_vs_code")


def runs(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASE, folder)
    return folder


def make(folder, tmp_path):
    datasheet.main([str(folder), str(tmp_path / "plots"), "--codes", str(folder / "codes.csv")])


def png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_the_case_records_make_four_small_pngs(tmp_path):
    make(runs(tmp_path), tmp_path)
    for name in PLOTS:
        path = tmp_path / "plots" / f"{name}.png"
        assert png_size(path) == (640, 420)
        assert path.stat().st_size < 80_000


def test_a_missing_record_fails(tmp_path):
    folder = runs(tmp_path)
    (folder / "curves_im3_ss_cold.csv").unlink()
    with pytest.raises(SystemExit, match="curves_im3_ss_cold.csv is missing"):
        make(folder, tmp_path)


def test_a_missing_orders_record_fails_and_the_others_are_made(tmp_path):
    folder = runs(tmp_path)
    (folder / "im3_orders.csv").unlink()
    with pytest.raises(SystemExit, match="im3_orders.csv is missing"):
        make(folder, tmp_path)
    assert all((tmp_path / "plots" / f"{name}.png").is_file() for name in PLOTS[:3])
    assert not (tmp_path / "plots" / "model_vs_code.png").exists()


def test_a_garbled_column_fails(tmp_path):
    folder = runs(tmp_path)
    path = folder / "curves_small_signal_tt.csv"
    lines = path.read_text().splitlines()
    row = lines[3].split(",")
    row[2] = "14.2x"
    lines[3] = ",".join(row)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="column gain_db holds '14.2x'"):
        make(folder, tmp_path)


def test_a_renamed_column_fails(tmp_path):
    folder = runs(tmp_path)
    path = folder / "trim_slopes.csv"
    path.write_text(path.read_text().replace("iip3_dbm", "iip3", 1))
    with pytest.raises(SystemExit, match="no column iip3_dbm"):
        make(folder, tmp_path)


def test_orders_without_code_0_fail(tmp_path):
    folder = runs(tmp_path)
    path = folder / "im3_orders.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("tt,0,")) + "\n")
    with pytest.raises(SystemExit, match=r"no transistors rows for codes \[0\]"):
        make(folder, tmp_path)
