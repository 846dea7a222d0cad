# ----------------------------------------------------------------------------
# test_layout_dac4.py    dac4's bit centroids at the row's centre
# ----------------------------------------------------------------------------
import csv
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

# --- The drawn row and its limits ---
ROOT    = Path(__file__).resolve().parents[1]
SCRIPT  = ROOT / "layout" / "dac4.py"
TOL_UM  = 0.01                                  # centroid off the row's centre
WEIGHTS = {"0": 1, "1": 2, "2": 4, "3": 8}      # units a bit
SWAPS   = [(1, 2), (7, 8)]                      # slots exchanged: bits 3 and 2, bits 3 and 0


def draw(folder, swap=None):
    """Run layout/dac4.py (a copy, its slot table swapped if asked) and read its centroid file."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH: the layout can't be drawn")
    text = SCRIPT.read_text()
    if swap:
        slots = re.search(r'^SLOTS = "(.*)"', text, re.M)[1].split()
        a, b = swap
        slots[a], slots[b] = slots[b], slots[a]
        text, n = re.subn(r'^SLOTS = ".*"', 'SLOTS = "%s"' % " ".join(slots), text, flags=re.M)
        assert n == 1
    script, gds = folder / "dac4.py", folder / "dac4.gds"
    script.write_text(text)
    shutil.copy(SCRIPT.parent / "kitcell.py", folder)         # dac4.py imports it from its folder
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    # a temporary folder of its own: the kit's PCell library writes a fixed file there (R14)
    env = dict(os.environ, KLAYOUT_PATH=f"{kit}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(folder))
    done = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"out={gds}"],
                          cwd=folder, env=env, capture_output=True, text=True, timeout=300)
    table = folder / "dac4.centroids.csv"
    if done.returncode != 0 or not gds.is_file() or not table.is_file():
        pytest.fail(f"layout/dac4.py failed (rc {done.returncode}):\n"
                    f"{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    with open(table) as f:
        return {row["bit"]: row for row in csv.DictReader(f)}


def weight_faults(rows):
    return [f"bit {bit}: {rows[bit]['units'] if bit in rows else 0} units, not {n}"
            for bit, n in WEIGHTS.items() if bit not in rows or int(rows[bit]["units"]) != n]


def centroid_faults(rows):
    """Bits 1 to 3 on the centre; bit 0 and the reference R straddle it."""
    cx, cy = float(rows["row"]["x_um"]), float(rows["row"]["y_um"])
    x = {bit: float(row["x_um"]) for bit, row in rows.items()}
    faults = [f"bit {bit}: y {rows[bit]['y_um']} um off the unit row ({cy} um)"
              for bit in WEIGHTS if abs(float(rows[bit]["y_um"]) - cy) > TOL_UM]
    faults += [f"bit {bit}: x {x[bit]:.4f} um, centre {cx:.4f} um"
               for bit in "123" if abs(x[bit] - cx) > TOL_UM]
    if abs((x["0"] + x["R"]) / 2 - cx) > TOL_UM:
        faults.append(f"bit 0 ({x['0']:.4f} um) and R ({x['R']:.4f} um) not about {cx:.4f} um")
    return faults


# --- The row as drawn ---
def test_drawn_row_holds_each_bit_at_the_centre(tmp_path):
    rows = draw(tmp_path)
    assert int(rows["row"]["units"]) == 18      # 15 units, R and two dummies
    assert weight_faults(rows) == []
    assert centroid_faults(rows) == []


# --- Two units of different bits swapped: LVS misses it ---
@pytest.mark.parametrize("swap", SWAPS, ids=[f"slots_{a}_{b}" for a, b in SWAPS])
def test_swapped_units_move_a_centroid(tmp_path, swap):
    rows = draw(tmp_path, swap)
    assert weight_faults(rows) == []            # same units a bit: the same circuit
    faults = centroid_faults(rows)
    assert any(f.startswith("bit 3") for f in faults), faults
