# ----------------------------------------------------------------------------
# trim/search.py    the trim search: one code a corner
# ----------------------------------------------------------------------------
"""Run by signoff as the bench 'trim' (python3 -m trim.search --bench); 'make trim' writes
trim/codes.csv from its choices (--write)."""

import argparse
import csv
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from benches import rf
from measure import twotone
from model import bench as model_bench, decks, harmonic

# --- The rule in the table ---
# MDS asks M3's g3 to cancel the main stage's third order, which with the source inductors is
# M1's g3 less the g2 term that its degeneration rebuilds at 2w: e1 = g3 - 2 g2^2 / (3 g1)
# (the MDS expression with the source network short at the tones' difference and far above 1/g1
# at their sum). M3 is taken at the first code whose g3, in its own vgs, reaches CANCEL_RATIO
# times |e1|; where M3's g3 peaks inside the DAC's span, not before the first code past the peak,
# since on the rising flank its g3 follows its own swing (g4 > 0) and the slope leaves 3.
# CANCEL_RATIO is the rule's one constant, the same at every corner: it stands for the gates'
# drive ratio and phases, which these DC figures do not hold. It was set once, on the schematic
# at tt where the row mds_benefit takes its code, between code 9's ratio (3.43) and code 10's
# (3.48); no other corner's figure set it (design notes, "The trim rule from DC sweeps").
CANCEL_RATIO = 3.45

# --- trim_near_best, from the recorded two-tone sweep of every code ---
RECORD  = rf.ROOT / "runs" / "trim_slopes.csv"
TYPICAL = "tt"      # judged without im3_slope, which is out of reach there (DR-11)

# --- The model's rule, printed beside it ---
# the best model IIP3 among codes whose predicted slope stays within 3 +- 0.3
SLOPE_DBM = (-30.0, -25.0, -20.0)
SLOPE_BAND = (2.7, 3.3)
CODES = range(16)
WORKERS = 3


# --- DC sweeps of M1 and M3 at every code ---
# The model's own sweeps and fits of the two devices (model/decks.py), nothing else: the same g1 to
# g5 that its blocks hold, in a few seconds a code, so that the schematic's bench can take its code
# by the rule too.
RULE_DEVICES = (decks.M1, decks.M3)


@dataclass(frozen=True)
class Point:
    """One code's DC figures: each device's current, A, and g1 to g5 in its own vgs."""
    code:    int
    current: dict
    g:       dict    # device -> (g1, g2, g3, g4, g5)


def dc_point(block, code):
    """A code's Point from the model's Block."""
    return Point(code, {d.name: block.current[d.name] for d in RULE_DEVICES},
                 {d.name: tuple(block.g(d.name, n) for n in range(1, 6)) for d in RULE_DEVICES})


def sweep_code(run, code, top):
    """M1's and M3's sweeps at one code, from nodesets at its operating point as the model's
    decks do (at ss_cold's code 0 the operating point needs them)."""
    netlist = decks.circuit(code, top)
    nodes = decks.operating_nodes(run, f"rule_op_{code}", code, netlist)
    probes = " ".join(f"i(v.xdut.{decks.probe(d)})" for d in RULE_DEVICES)
    control = "\n".join([f"op\nprint {probes}", *(decks.sweep_lines(code, d) for d in RULE_DEVICES)])
    log = decks.with_nodesets(nodes, lambda nodeset: run.ngspice(
        f"rule_{code}", run.deck(f"rule sweeps, code {code}", f"{netlist}\n{nodeset}\n.control\n{control}\n.endc"),
        stepping=True), f"rule code {code}")
    current, g = {}, {}
    for device in RULE_DEVICES:
        current[device.name] = rf.measured(log, f"i(v.xdut.{decks.probe(device)})")
        x, values, center = decks.read_sweep(run, code, device)
        poly = decks.fit_device(device, x, values, center)
        g[device.name] = tuple(poly.get((0,) * n, 0.0) for n in range(1, 6))
    return Point(code, current, g)


def sweep_codes(run, top=None):
    """Every code's Point, from the DC sweeps alone."""
    top = top or decks.top_for_model(rf.TOP.read_text())
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda code: sweep_code(run, code, top), CODES))


def main_term(point):
    """|e1| = |g3 - 2 g2^2 / (3 g1)| of M1 at the code, A/V^3."""
    g1, g2, g3 = point.g["M1"][:3]
    if not g1 > 0:
        raise rf.BenchError(f"M1's g1 at code {point.code} is {g1:.3g}: no main stage to cancel")
    return abs(g3 - 2 * g2 ** 2 / (3 * g1))


def cancel_ratio(point):
    """M3's g3 over the main stage's |e1| at the code."""
    return point.g["M3"][2] / main_term(point)


def by_code(points):
    table = {point.code: point for point in points}
    if sorted(table) != list(CODES) or len(table) != len(points):
        raise rf.BenchError(f"the rule needs every code once, got {sorted(point.code for point in points)}")
    return table


def past_peak(points):
    """The first code past M3's g3 peak where the peak lies inside the span, else None."""
    table = by_code(points)
    peak = max(CODES, key=lambda code: table[code].g["M3"][2])
    return peak + 1 if peak < CODES[-1] else None


def rule_code(points):
    """The code the rule tables: the first whose M3 g3 reaches CANCEL_RATIO x |e1|, and not
    before the first code past M3's g3 peak; where none reaches it, the code of the largest ratio."""
    table = by_code(points)
    ratios = {code: cancel_ratio(table[code]) for code in CODES}
    if not max(ratios.values()) > 0:
        raise rf.BenchError("M3's g3 is positive at no code: nothing to cancel with")
    reached = [code for code in CODES if ratios[code] >= CANCEL_RATIO]
    if not reached:
        # a replica or DAC that falls short still gets the code nearest cancellation
        nearest = max(CODES, key=lambda code: ratios[code])
        print(f"no code reaches {CANCEL_RATIO} x |e1|: the largest ratio is {ratios[nearest]:.2f}, at code {nearest}")
        return nearest
    return max(reached[0], past_peak(points) or CODES[0])


# --- The record ---
@dataclass(frozen=True)
class Recorded:
    iip3:  float           # worse side, -25 dBm a tone, dBm
    slope: float | None    # worst local IM3 slope; None where the record says 'floor'


def cubic(slope):
    return slope is not None and SLOPE_BAND[0] <= slope <= SLOPE_BAND[1]


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise rf.BenchError(f"{where}: '{text}' is no number") from None
    if not math.isfinite(value):
        raise rf.BenchError(f"{where}: {text} is not finite")
    return value


def read_record(corner, path=RECORD):
    """Every code's recorded IIP3 and worst slope at the corner. Fails on a missing file, a
    corner that is absent or lacks a code, a code twice, or any line it cannot read."""
    if not path.is_file():
        raise rf.BenchError(f"{path} is missing: run 'make trim-slopes'")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    table = csv.DictReader(lines)
    needed = {"corner", "code", "iip3_dbm", "slope_worst"}
    if not table.fieldnames or not needed <= set(table.fieldnames):
        raise rf.BenchError(f"{path.name}: the header lacks {sorted(needed - set(table.fieldnames or []))}")
    found = {}
    for line, row in enumerate(table, 2):
        where = f"{path.name}, row {line}"
        if None in row or None in row.values():
            raise rf.BenchError(f"{where}: {len(table.fieldnames)} fields expected")
        code = number(row["code"], where)
        if code != int(code) or int(code) not in CODES:
            raise rf.BenchError(f"{where}: code {row['code']} is not 4 bits")
        key = (row["corner"], int(code))
        if key in found:
            raise rf.BenchError(f"{where}: code {key[1]} at {key[0]} is recorded twice")
        slope = None if row["slope_worst"] == "floor" else number(row["slope_worst"], where)
        found[key] = Recorded(number(row["iip3_dbm"], where), slope)
    codes = {code: recorded for (name, code), recorded in found.items() if name == corner}
    if not codes:
        raise rf.BenchError(f"{path.name} holds no sweep at {corner}: run 'make trim-slopes'")
    missing = sorted(set(CODES) - set(codes))
    if missing:
        raise rf.BenchError(f"{path.name} lacks codes {missing} at {corner}")
    return codes


def near_best(corner, code, record):
    """(1 or 0, the sweep's best code, its best cubic code or None). At tt the code must lie
    within one code of the best; elsewhere it must meet im3_slope and lie within one code of the
    best code that does; never at 0 or 15."""
    best = max(record, key=lambda c: record[c].iip3)
    cubic_codes = [c for c in record if cubic(record[c].slope)]
    best_cubic = max(cubic_codes, key=lambda c: record[c].iip3) if cubic_codes else None
    if code in (CODES[0], CODES[-1]):
        met = False
    elif corner == TYPICAL:
        met = abs(code - best) <= 1
    else:
        met = best_cubic is not None and cubic(record[code].slope) and abs(code - best_cubic) <= 1
    return int(met), best, best_cubic


def step_at_best(record, best):
    """The largest IIP3 fall from the best code to a neighbour, dB."""
    return max(record[best].iip3 - record[c].iip3 for c in (best - 1, best + 1) if c in record)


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
    candidates = [row for row in rows if cubic(row["slope"])]
    return max(candidates, key=lambda row: row["iip3"].worst_dbm) if candidates else None


def search(run):
    top = decks.top_for_model(rf.TOP.read_text())
    with ThreadPoolExecutor(WORKERS) as pool:
        rows = list(pool.map(lambda code: evaluate(run, code, top), CODES))
    points = [dc_point(row["block"], row["code"]) for row in rows]
    return rows[rule_code(points)], model_choice(rows), rows, points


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
    chosen, model, rows, points = search(run)
    code, block = chosen["code"], chosen["block"]
    write_codes(run, rows)
    with open(run.dir / "trim_choice.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["corner", "code", "i_m3_ma", "model_iip3_dbm", "model_code"])
        table.writerow([run.corner, code, f"{1e3 * block.current['M3']:.4f}",
                        settled(chosen["iip3"])[0], model["code"] if model else "none"])

    # the rule's code and the table's, the model's own choice beside them
    rf.emit("code", code)
    rf.emit("table_current", int(table_code(run.corner) == code))
    rf.emit("i_m3_ma", 1e3 * block.current["M3"])
    rf.emit("i_m1_ma", 1e3 * block.current["M1"])
    rf.emit("g3_m3", block.g("M3", 3))
    rf.emit("g3_m1", block.g("M1", 3))
    rf.emit("cancel_ratio", cancel_ratio(by_code(points)[code]))
    peak = past_peak(points)
    if peak is None:
        print("M3's g3 rises over the whole DAC span: no peak inside it")
    else:
        rf.emit("g3_peak_past_code", peak)
    if chosen["iip3"] is not None:
        rf.emit("model_iip3_dbm", chosen["iip3"].worst_dbm)
    if chosen["slope"] is not None:
        rf.emit("model_slope", chosen["slope"])
    if model is None:
        print("model rule: no code with a predicted slope within 3 +- 0.3")
    else:
        rf.emit("model_code", model["code"])
        rf.emit("model_code_iip3_dbm", model["iip3"].worst_dbm)
        rf.emit("model_code_slope", model["slope"])

    # the code against the recorded sweep; a record it cannot read fails the bench
    record = read_record(run.corner)
    met, best, best_cubic = near_best(run.corner, code, record)
    rf.emit("sweep_best_code", best)
    rf.emit("sweep_best_iip3_dbm", record[best].iip3)
    rf.emit("sweep_step_db", step_at_best(record, best))
    if best_cubic is None:
        print("recorded sweep: no code with a slope within 3 +- 0.3")
    else:
        rf.emit("sweep_best_cubic_code", best_cubic)
        rf.emit("sweep_best_cubic_iip3_dbm", record[best_cubic].iip3)
    rf.emit("sweep_iip3_dbm", record[code].iip3)
    if record[code].slope is None:
        print(f"recorded sweep: the slope at code {code} is at the floor")
    else:
        rf.emit("sweep_slope", record[code].slope)
    rf.emit("trim_near_best", met)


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
