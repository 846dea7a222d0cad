# ----------------------------------------------------------------------------
# im5_nodes.py    IM3 and IM5 at each node (record, DR-11)
# ----------------------------------------------------------------------------
import csv
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure import spectrum
from benches import rf, tones

PIN_DBM = -20.0     # a tone

# --- Nodes: name, plus, minus (None: ground) ---
NODES = (("vgs1",  "v(xdut.g1)",  "v(xdut.s1)"),
         ("vgs3",  "v(xdut.g3)",  "v(xdut.sn)"),
         ("g3",    "v(xdut.g3)",  None),
         ("sn",    "v(xdut.sn)",  None),
         ("mid",   "v(xdut.mid)", None),
         ("d",     "v(xdut.d)",   None),
         ("rfout", "v(rfout)",    None))


# --- Products against the node's own tone ---
def products(spec):
    f1, f2 = tones.F1, tones.F2
    tone = min(abs(spec.amplitude(f1)), abs(spec.amplitude(f2)))
    level = {}
    for name, f in (("im3_low", 2 * f1 - f2), ("im3_high", 2 * f2 - f1),
                    ("im5_low", 3 * f1 - 2 * f2), ("im5_high", 3 * f2 - 2 * f1)):
        level[name] = 20 * np.log10(abs(spec.amplitude(f)) / tone)
    return tone, level


# --- Bench ---
def bench():
    run = rf.Run()
    tabled = rf.trim_code(run.corner)
    saved = tuple(sorted({v for _, p, m in NODES for v in (p, m) if v}))
    points = int(round(tones.WINDOW / tones.STEP))

    def one(code):
        return code, tones.run_tones(run, code, PIN_DBM, f"im5_nodes_{code}", saved)[1]

    # the tabled code and code 0 (aux off)
    with ThreadPoolExecutor(2) as pool:
        plots = dict(pool.map(one, (tabled, 0)))
    rows = []
    for code, plot in plots.items():
        for name, plus, minus in NODES:
            wave = plot[plus] - (plot[minus] if minus else 0.0)
            spec = spectrum.coherent(plot["time"], wave, tones.SETTLE, tones.SETTLE + tones.WINDOW, points)
            tone, level = products(spec)
            rows.append([run.corner, code, name, f"{1e3 * tone:.3f}", *(f"{level[k]:.1f}" for k in sorted(level))])
            for key, value in level.items():
                rf.emit(f"code{code}_{name}_{key}_dbc", value)
            rf.emit(f"code{code}_{name}_tone_mv", 1e3 * tone)
    with open(run.dir / "im5_nodes.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["corner", "code", "node", "tone_mv", "im3_high_dbc", "im3_low_dbc", "im5_high_dbc", "im5_low_dbc"])
        table.writerows(rows)
    rf.emit("trim_code", tabled)


if __name__ == "__main__":
    rf.main(bench)
