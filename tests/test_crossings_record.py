# ----------------------------------------------------------------------------
# test_crossings_record.py    the crossings' record against its limits
# ----------------------------------------------------------------------------
import pytest

from crossings import record


def write(tmp_path, lines):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


def test_rows_are_held_to_their_limits(tmp_path):
    write(tmp_path, ["gain,ff_lowv_hot,13.5,dB,schematic", "gain,ss_cold_bcs,11.9,dB,schematic",
                     "nf,ff_lowv_hot,4.6,dB,schematic", "idd,ff_lowv_hot,15.7,mA,schematic"])
    out = tmp_path / "crossings.csv"
    record.main([str(tmp_path), str(out)])
    rows = [line.split(",") for line in out.read_text().splitlines()[2:]]
    assert [row[-1] for row in rows] == ["met", "missed", "missed", "missed (printed only)"]
    assert rows[0][5] == ">= 12" and rows[2][5] == "<= 4.5"


def test_a_missing_run_or_an_unknown_row_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        record.main([str(tmp_path), str(tmp_path / "x.csv")])
    write(tmp_path, ["gain_db,tt,13,dB,schematic"])
    with pytest.raises(SystemExit, match="not in"):
        record.main([str(tmp_path), str(tmp_path / "x.csv")])
