# ----------------------------------------------------------------------------
# bias_drift.py    the bias nodes' DC through a two-tone run (record, R9)
# ----------------------------------------------------------------------------
# The two-tone run starts at the operating point; the tones' rectified currents
# then move the bias. Each DC figure is the mean over a 50 ns window, coherent
# with both tones and every mixing product, slid along the run; the floor of
# each window is printed beside it. Codes: the tabled one and 0 (aux off).
import csv
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure import spectrum, twotone
from benches import rf, tones

PIN_DBM = -25.0                  # the two_tone bench's power
STOP    = 310e-9                 # 300 ns of windows after the first 10 ns
STARTS  = np.arange(0.0, STOP - tones.WINDOW + 1e-12, 10e-9)
NODES   = ("g1", "vg1", "g3", "vaux", "sn", "mid", "cas", "d", "rfout")


def probe(node):
    return "v(rfout)" if node == "rfout" else f"v(xdut.{node})"


# --- One code: op, then each window's mean and floor ---
def record(run, code):
    saved = tuple(probe(node) for node in NODES)
    _, plot = tones.run_tones(run, code, PIN_DBM, f"bias_drift_{code}", saved, stop=STOP)
    time = plot["time"]
    points = int(round(tones.WINDOW / tones.STEP))
    rows = [[run.corner, code, "op", "", *(f"{plot[probe(n)][0]:.6f}" for n in NODES)]]
    for start in STARTS:
        means, floor = [], None
        for node in NODES:
            spec = spectrum.coherent(time, plot[probe(node)], start, start + tones.WINDOW, points)
            means.append(f"{spec.bins[0].real:.6f}")
            if node == "rfout":
                floor = twotone.floor_dbc(spec, tones.F1, tones.F2, *tones.FLOOR_BAND)
        rows.append([run.corner, code, f"{1e9 * start:.0f}", f"{floor:.1f}", *means])
    return rows


# --- Bench ---
def bench():
    run = rf.Run()
    tabled = rf.trim_code(run.corner)
    with ThreadPoolExecutor(2) as pool:
        tables = list(pool.map(lambda code: record(run, code), (tabled, 0)))
    with open(run.dir / "bias_drift.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["corner", "code", "window_ns", "floor_dbc", *(f"{n}_v" for n in NODES)])
        for rows in tables:
            table.writerows(rows)
    for rows in tables:
        code, op, first, last = rows[0][1], rows[0], rows[2], rows[-1]
        for i, node in enumerate(NODES):
            # the first window's DC move from the op, and the move left after 300 ns
            rf.emit(f"code{code}_{node}_step_mv", 1e3 * (float(first[4 + i]) - float(op[4 + i])))
            rf.emit(f"code{code}_{node}_late_mv", 1e3 * (float(last[4 + i]) - float(op[4 + i])))
        rf.emit(f"code{code}_floor_10ns_dbc", float(first[3]))
        rf.emit(f"code{code}_floor_late_dbc", float(last[3]))
    rf.emit("trim_code", tabled)


if __name__ == "__main__":
    rf.main(bench)
