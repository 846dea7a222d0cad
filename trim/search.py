# ----------------------------------------------------------------------------
# trim/search.py    the trim search: one code a corner
# ----------------------------------------------------------------------------
"""Run by signoff as the bench 'trim' (python3 -m trim.search --bench); 'make trim' writes
trim/codes.csv from its choices (--write)."""

import argparse
import csv
from concurrent.futures import ThreadPoolExecutor

from benches import rf
from measure import twotone
from model import bench as model_bench, decks, harmonic

# --- The rule in the table ---
# the code whose in-circuit M3 current is nearest a target that rises as T^6
# (calibrated on runs/trim_slopes.csv; design notes, "The trim target follows temperature")
TARGET_M3_A     = 0.44e-3
TARGET_EXPONENT = 6

# --- The model's rule, printed beside it ---
# the best model IIP3 among codes whose predicted slope stays within 3 +- 0.3
SLOPE_DBM = (-30.0, -25.0, -20.0)
SLOPE_BAND = (2.7, 3.3)
CODES = range(16)
WORKERS = 3


def target_m3(temp_c):
    """M3's target DC current at a temperature in C."""
    return TARGET_M3_A * ((temp_c + 273.15) / 300.15) ** TARGET_EXPONENT


def settle(block, pin):
    """The model summed at a tone power, or None where its currents did not settle."""
    try:
        return harmonic.two_tone(block, pin)
    except rf.BenchError:
        return None


def predicted(block):
    """The model's IIP3 at the model bench's power, and the local IM3 slope farthest from 3 over
    both sides at the three powers; None for either where the model's currents did not settle
    (no slope: the code is not cubic)."""
    points = {pin: settle(block, pin) for pin in SLOPE_DBM}
    at = points[model_bench.PIN_DBM]
    if any(point is None for point in points.values()):
        return (at.iip3 if at else None), None
    slope = twotone.worst_slope(twotone.im3_slope(SLOPE_DBM, [points[pin].im3_dbv[side] for pin in SLOPE_DBM])
                                for side in (0, 1))
    return at.iip3, slope


def evaluate(run, code, top):
    block = decks.simulate(run, code, top, noise=False)
    iip3, slope = predicted(block)
    return dict(code=code, block=block, iip3=iip3, slope=slope)


def model_choice(rows):
    cubic = [row for row in rows if row["slope"] is not None and SLOPE_BAND[0] <= row["slope"] <= SLOPE_BAND[1]]
    return max(cubic, key=lambda row: row["iip3"].worst_dbm) if cubic else None


def search(run):
    top = decks.top_for_model(rf.TOP.read_text())
    with ThreadPoolExecutor(WORKERS) as pool:
        rows = list(pool.map(lambda code: evaluate(run, code, top), CODES))
    target = target_m3(run.temp)
    chosen = min(rows, key=lambda row: abs(row["block"].current["M3"] - target))
    return chosen, model_choice(rows), rows


def table_code(corner):
    try:
        return rf.trim_code(corner)
    except rf.BenchError:
        return None


def settled(iip3):
    """The model's IIP3, worse side, low and high, as the tables print them."""
    if iip3 is None:
        return ["unsettled"] * 3
    return [f"{iip3.worst_dbm:.3f}", f"{iip3.low_dbm:.3f}", f"{iip3.high_dbm:.3f}"]


def write_codes(run, rows):
    with open(run.dir / "trim_codes_all.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["corner", "code", "i_m1_ma", "i_m3_ma", "g1_m1", "g2_m1", "g3_m1", "g1_m3", "g2_m3", "g3_m3",
                        "model_iip3_dbm", "model_iip3_low_dbm", "model_iip3_high_dbm", "model_slope"])
        for row in rows:
            block = row["block"]
            g = [block.g(device, n) for device in ("M1", "M3") for n in (1, 2, 3)]
            table.writerow([run.corner, row["code"], f"{1e3 * block.current['M1']:.4f}", f"{1e3 * block.current['M3']:.4f}",
                            *(f"{x:.5g}" for x in g), *settled(row["iip3"]),
                            "unsettled" if row["slope"] is None else f"{row['slope']:.3f}"])


def bench():
    run = rf.Run()
    chosen, model, rows = search(run)
    write_codes(run, rows)
    with open(run.dir / "trim_choice.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["corner", "code", "i_m3_ma", "model_iip3_dbm", "model_code"])
        table.writerow([run.corner, chosen["code"], f"{1e3 * chosen['block'].current['M3']:.4f}",
                        settled(chosen["iip3"])[0], model["code"] if model else "none"])
    rf.emit("code", chosen["code"])
    rf.emit("table_current", int(table_code(run.corner) == chosen["code"]))
    rf.emit("i_m3_ma", 1e3 * chosen["block"].current["M3"])
    rf.emit("target_m3_ma", 1e3 * target_m3(run.temp))
    rf.emit("i_m1_ma", 1e3 * chosen["block"].current["M1"])
    if chosen["iip3"] is not None:
        rf.emit("model_iip3_dbm", chosen["iip3"].worst_dbm)
    if chosen["slope"] is not None:
        rf.emit("model_slope", chosen["slope"])
    if model is None:
        print("model rule: no code with a predicted slope within 3 +- 0.3")
        return
    rf.emit("model_code", model["code"])
    rf.emit("model_code_iip3_dbm", model["iip3"].worst_dbm)
    rf.emit("model_code_slope", model["slope"])


HEADER = ("# Generated by 'make trim' (python3 -m trim.search --write) from the trim bench's choices at\n"
          "# each corner and crossing (signoff sim of signoff/rosds.toml and crossings/rosds_crossings.toml,\n"
          "# bench trim, on the drawn leaves' extraction). Do not edit by hand.\n")


def write_table(choices, out):
    """Gather the trim bench's trim_choice.csv files into the product's trim table."""
    rows = []
    for path in choices:
        with open(path) as stream:
            rows += list(csv.DictReader(stream))
    corners = [row["corner"] for row in rows]
    if not rows or len(set(corners)) != len(corners):
        raise SystemExit(f"trim: expected one choice a corner, got {corners}")
    with open(out, "w", newline="") as stream:
        stream.write(HEADER)
        table = csv.DictWriter(stream, ["corner", "code", "i_m3_ma", "model_iip3_dbm", "model_code"], extrasaction="ignore")
        table.writeheader()
        for row in sorted(rows, key=lambda row: row["corner"]):
            table.writerow(row)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="the trim search")
    parser.add_argument("--bench", action="store_true", help="run as signoff's command bench")
    parser.add_argument("--write", nargs="+", metavar="CHOICE", help="write trim/codes.csv from trim_choice.csv files")
    args = parser.parse_args()
    if args.bench:
        rf.main(bench)
    elif args.write:
        write_table(args.write, rf.CODES)
    else:
        parser.error("give --bench or --write")
