# ----------------------------------------------------------------------------
# check.py    recorded two-tone runs of the trim over codes
# ----------------------------------------------------------------------------
"""Recorded runs of the trim (DR-10): two tones at -25 dBm at several trim codes at one corner."""

import argparse
import csv
from concurrent.futures import ThreadPoolExecutor

from measure import MeasureError, twotone
from benches import rf, tones

# benches trim_check, trim_sweep and trim_slopes: records, no row
PIN_DBM   = -25.0                    # a tone
SLOPE_DBM = (-30.0, -25.0, -20.0)    # the im3_slope row's powers
WORKERS   = 4                        # ngspice runs side by side, one thread each


# --- IM3 slopes ---
# None: the record says 'floor' for that code's slopes, as im3_sweep would fail there
def near_floor(spec, floor):
    """IM3 levels of both sides, or None where a product is within 10 dB of the run's floor."""
    try:
        return twotone.im3_above_floor(spec, tones.F1, tones.F2, floor)
    except MeasureError:
        return None


def slopes(run, codes, results):
    """Both sides' IM3 levels at the sweep's powers, and their local slopes, at each code."""
    def one(point):
        code, pin = point
        _, floor, spectra, _ = tones.iip3_point(run, code, pin, f"check_{code}_{int(-pin)}")
        return point, near_floor(spectra["v(rfout)"], floor)

    points = [(code, pin) for code in codes for pin in SLOPE_DBM if pin != PIN_DBM]
    with ThreadPoolExecutor(WORKERS) as pool:
        levels = dict(pool.map(one, points))
    rows = {}
    for code in codes:
        found = [results[code][2] if pin == PIN_DBM else levels[(code, pin)] for pin in SLOPE_DBM]
        if any(level is None for level in found):
            rows[code] = None
            continue
        rows[code] = {side: twotone.im3_slope(list(SLOPE_DBM), [level[side] for level in found]) for side in ("low", "high")}
    return rows


# --- Runs and record ---
def main(all_codes, with_slopes):
    run = rf.Run()
    tabled = rf.trim_code(run.corner)
    codes = list(range(16)) if all_codes else [code for code in (tabled - 1, tabled, tabled + 1) if 0 <= code <= 15]
    def one(code):
        result, floor, spectra, _ = tones.iip3_point(run, code, PIN_DBM, f"check_{code}")
        levels = near_floor(spectra["v(rfout)"], floor) if with_slopes else None
        return code, (result, floor, levels)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(pool.map(one, codes))
    local = slopes(run, codes, results) if with_slopes else {}
    for code in codes:
        rf.emit(f"iip3_code{code}_dbm", results[code][0].worst_dbm)
    best = max(results, key=lambda code: results[code][0].worst_dbm)
    with open(run.dir / "trim_check.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        extra = ["slope_worst", "slope_low_30_25", "slope_low_25_20", "slope_high_30_25", "slope_high_25_20"] if with_slopes else []
        table.writerow(["corner", "code", "tabled", "iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "floor_dbc", *extra])
        for code, (result, floor, _) in results.items():
            more = []
            if with_slopes and local[code] is None:
                more = ["floor"] * 5
            elif with_slopes:
                worst = twotone.worst_slope(local[code].values())
                more = [f"{worst:.3f}", *(f"{value:.3f}" for side in ("low", "high") for value in local[code][side].local)]
            table.writerow([run.corner, code, int(code == tabled), f"{result.worst_dbm:.3f}", f"{result.low_dbm:.3f}", f"{result.high_dbm:.3f}", f"{floor:.1f}", *more])
    rf.emit("tabled_code", tabled)
    rf.emit("best_code", best)
    rf.emit("tabled_is_best", int(best == tabled))
    rf.emit("tabled_shortfall_db", results[best][0].worst_dbm - results[tabled][0].worst_dbm)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    group = parser.add_mutually_exclusive_group(required=True)
    # the tabled code and its two neighbours (make trim-check), any shortfall recorded
    group.add_argument("--neighbours", action="store_true")
    # every code (make trim-sweep): the optimum the search's rule is held to
    group.add_argument("--all", action="store_true")
    # also -30 and -20 dBm, each side's local IM3 slopes (make trim-slopes)
    parser.add_argument("--slopes", action="store_true")
    args = parser.parse_args()
    rf.main(lambda: main(args.all, args.slopes))
