# ----------------------------------------------------------------------------
# conftest.py    ngspice deck runner, the 6 dB pi pad
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


# --- Decks of tests/cases, ngspice -b in tmp_path ---
@pytest.fixture
def run_deck(tmp_path):
    """run_deck(name, ascii=False): the deck's raw file; no ngspice or no raw file fails."""
    def run(name, ascii=False):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH: the raw-file tests cannot run")
        text = (CASES / name).read_text()
        if ascii:
            text = text.replace(".control\n", ".control\nset filetype=ascii\n", 1)
        work = tmp_path / ("ascii" if ascii else "binary")
        work.mkdir(exist_ok=True)
        (work / name).write_text(text)
        done = subprocess.run(["ngspice", "-b", name], cwd=work, capture_output=True,
                              text=True, timeout=120)
        raw = work / (Path(name).stem + ".raw")
        if done.returncode != 0 or not raw.is_file():
            pytest.fail(f"ngspice -b {name} failed (rc {done.returncode}):\n"
                        f"{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
        return raw
    return run


# --- The 6 dB pi pad of the pad_*.cir decks ---
Z0 = 50.0


def pad_resistors(deck="pad_sp.cir"):
    """(shunt, series) ohms of R1 = R3 and R2 as written in the deck."""
    text = (CASES / deck).read_text()
    r = dict(re.findall(r"^(R\d)\s+\S+\s+\S+\s+([\d.]+)", text, re.M))
    assert r["R1"] == r["R3"]
    return float(r["R1"]), float(r["R2"])


def pad_s():
    """S of the pi pad from its ABCD matrix [1 0; Y 1][1 Rs; 0 1][1 0; Y 1]."""
    # S11 = (A + B/Z0 - C Z0 - D) / d, S21 = 2 / d, d = A + B/Z0 + C Z0 + D
    rp, rs = pad_resistors()
    y = 1 / rp
    a, b, c, d = 1 + rs * y, rs, 2 * y + rs * y * y, 1 + rs * y
    den = a + b / Z0 + c * Z0 + d
    s11, s21 = (a + b / Z0 - c * Z0 - d) / den, 2 / den
    return np.array([[s11, s21], [s21, s11]])
