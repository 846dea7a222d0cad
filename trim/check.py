"""Recorded runs of the trim (DR-10): two tones at -25 dBm at several trim codes at one corner.

  --neighbours  the tabled code and its two neighbours (make trim-check): the tabled code must be
                the best of the three, or the difference is recorded.
  --all         every code (make trim-sweep): the two-tone optimum that the search's rule is held to.
Run by signoff as the benches trim_check and trim_sweep (no row uses them; they are records).
Prints iip3_code<N>_dbm for each code, best_code, and for --neighbours tabled_is_best and the
shortfall of the tabled code against the best of those run."""

import argparse
import csv
from concurrent.futures import ThreadPoolExecutor

from benches import rf, tones

PIN_DBM = -25.0
WORKERS = 4     # ngspice runs side by side, one thread each


def main(all_codes):
    run = rf.Run()
    tabled = rf.trim_code(run.corner)
    codes = list(range(16)) if all_codes else [code for code in (tabled - 1, tabled, tabled + 1) if 0 <= code <= 15]
    def one(code):
        result, floor, _, _ = tones.iip3_point(run, code, PIN_DBM, f"check_{code}")
        return code, (result, floor)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(pool.map(one, codes))
    for code in codes:
        rf.emit(f"iip3_code{code}_dbm", results[code][0].worst_dbm)
    best = max(results, key=lambda code: results[code][0].worst_dbm)
    with open(run.dir / "trim_check.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["corner", "code", "tabled", "iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "floor_dbc"])
        for code, (result, floor) in results.items():
            table.writerow([run.corner, code, int(code == tabled), f"{result.worst_dbm:.3f}", f"{result.low_dbm:.3f}", f"{result.high_dbm:.3f}", f"{floor:.1f}"])
    rf.emit("tabled_code", tabled)
    rf.emit("best_code", best)
    rf.emit("tabled_is_best", int(best == tabled))
    rf.emit("tabled_shortfall_db", results[best][0].worst_dbm - results[tabled][0].worst_dbm)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    group = parser.add_mutually_exclusive_group(required=True)
    group.add_argument("--neighbours", action="store_true")
    group.add_argument("--all", action="store_true")
    args = parser.parse_args()
    rf.main(lambda: main(args.all))
