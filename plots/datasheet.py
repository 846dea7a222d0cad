# ----------------------------------------------------------------------------
# datasheet.py    the datasheet's curves from the recorded runs
# ----------------------------------------------------------------------------
# python3 -m plots.datasheet runs doc/plots [--codes trim/codes.csv]
import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent

# --- Picture ---
SIZE_IN   = (6.4, 4.2)       # 640 x 420 px
DPI       = 100
MAX_BYTES = 80_000
CORNERS   = ("tt", "ss_cold", "ff_hot")
COLOURS   = {"tt": "#1f4e9c", "ss_cold": "#2a9d8f", "ff_hot": "#c0392b"}
FOOT      = 6.5              # footer font, pt

# --- Limits (the specification's rows) ---
BAND_GHZ  = (2.40, 2.48)
S11_MAX   = -8.0             # dB
GAIN_MIN  = 12.0             # dB
NF_MAX    = 4.5              # dB
IIP3_MIN  = -6.0             # dBm
PIN_IIP3  = -25.0            # dBm a tone

# --- Curves records' first line ---
HEADER = re.compile(r"^# bench curves \(python3 -m benches\.curves\), corner (\S+), trim code (\d+), "
                    r"netlist (extracted|schematic) .*, ([-\d.]+) V, ([-\d.]+) C, run (\d{4}-\d{2}-\d{2})")


class PlotError(Exception):
    pass


# --- Records ---
def rows(path, numeric, text=()):
    """The rows of a csv record (comment lines skipped): the numeric columns as numbers, the text ones as read."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    table = list(csv.DictReader(lines))
    if not table:
        raise PlotError(f"{path} holds no rows")
    columns = (*numeric, *text)
    missing = [name for name in columns if name not in table[0]]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    out = []
    for number, row in enumerate(table, 2):
        parsed = {}
        for name in columns:
            value = row[name]
            if name in text:
                parsed[name] = value
                continue
            try:
                parsed[name] = float(value)
            except (TypeError, ValueError):
                parsed[name] = math.nan
            if not math.isfinite(parsed[name]):
                raise PlotError(f"{path}, row {number}: column {name} holds '{value}', no number")
        out.append(parsed)
    return out


def curves_record(runs, what, corner, numeric, text=()):
    """A curves record of one corner: its header (corner, code, netlist, date) and its rows."""
    path = runs / f"curves_{what}_{corner}.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing (make curves)")
    found = HEADER.match(path.read_text().partition("\n")[0])
    if not found:
        raise PlotError(f"{path}: the first line does not name the bench, corner, code and netlist")
    if found[1] != corner:
        raise PlotError(f"{path}: the record is of corner {found[1]}, not {corner}")
    head = dict(corner=found[1], code=int(found[2]), netlist=found[3], vdd=found[4], temp=found[5], date=found[6])
    return head, rows(path, numeric, text)


def states(table, names):
    for row in table:
        for name in names:
            if row[name] not in ("measured", "floor"):
                raise PlotError(f"column {name} holds '{row[name]}', not 'measured' or 'floor'")


def tabled_codes(path):
    codes = {row["corner"]: int(row["code"]) for row in rows(path, ("code",), ("corner",))}
    for corner in CORNERS:
        if corner not in codes:
            raise PlotError(f"{path} has no code for {corner}")
    return codes


def source_note(heads, name):
    """'runs/NAME (bench curves, extracted, run DATE; codes ...)' from the records' headers."""
    netlists = {head["netlist"] for head in heads}
    dates = sorted({head["date"] for head in heads})
    when = dates[0] if len(dates) == 1 else f"{dates[0]} to {dates[-1]}"
    codes = ", ".join(f"{head['corner']} {head['code']}" for head in heads)
    return f"{name} (bench curves, {'/'.join(sorted(netlists))}, run {when}); trim codes {codes}"


def label(head):
    return f"{head['corner']} ({head['vdd']} V, {head['temp']} C)"


def finish(fig, ax, xlabel, ylabel, legend_size=7, bottom=0.19):
    """Axis labels, ticks, grid and legend of a one-panel plot."""
    ax.set_xlabel(xlabel, fontsize=8)
    ax.set_ylabel(ylabel, fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=legend_size, loc="lower right")
    fig.subplots_adjust(left=0.11, right=0.98, top=0.97, bottom=bottom)


def save(fig, path, footer):
    fig.text(0.01, 0.01, footer, fontsize=FOOT, ha="left", va="bottom", color="#444444")
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)
    buffer.seek(0)
    # 128-colour palette: a third of the bytes, no visible change
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")


# --- Plots ---
def small_signal(runs, out):
    heads, data = [], {}
    for corner in CORNERS:
        head, table = curves_record(runs, "small_signal", corner, ("freq_ghz", "s11_db", "gain_db", "nf_db"))
        heads.append(head)
        data[corner] = table
    fig, axes = plt.subplots(3, 1, sharex=True, figsize=SIZE_IN)
    panels = (("s11_db", "S11 (dB)", S11_MAX), ("gain_db", "gain (dB)", GAIN_MIN), ("nf_db", "NF (dB)", NF_MAX))
    for ax, (column, name, limit) in zip(axes, panels):
        ax.axvspan(*BAND_GHZ, color="#dddddd", lw=0)
        for head in heads:
            table = data[head["corner"]]
            ax.plot([r["freq_ghz"] for r in table], [r[column] for r in table], color=COLOURS[head["corner"]],
                    lw=1.2, label=label(head))
        ax.axhline(limit, color="black", ls="--", lw=0.8)
        ax.set_ylabel(name, fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(True, lw=0.3)
    axes[2].legend(fontsize=6.5, ncol=3, loc="upper center")
    axes[-1].set_xlabel("frequency (GHz)", fontsize=8)
    fig.subplots_adjust(left=0.10, right=0.98, top=0.97, bottom=0.19, hspace=0.12)
    save(fig, out / "small_signal.png", source_note(heads, "runs/curves_small_signal_CORNER.csv")
         + f"\nband {BAND_GHZ[0]:.2f} to {BAND_GHZ[1]:.2f} GHz shaded; limits dashed: S11 {S11_MAX:g} dB, "
         f"gain {GAIN_MIN:g} dB (half EMF to RFOUT, 150 fF), NF {NF_MAX:g} dB")


def worse_side(row):
    """The side with the lower IIP3 at this point, from its written levels."""
    iip3 = {side: row["pin_dbm"] + (row[f"fund_{side}_dbv"] - row[f"im3_{side}_dbv"]) / 2 for side in ("low", "high")}
    side = min(iip3, key=iip3.get)
    return side, iip3[side]


def im3_vs_pin(runs, out):
    numeric = ("pin_dbm", "fund_low_dbv", "fund_high_dbv", "im3_low_dbv", "im3_high_dbv", "floor_dbv", "iip3_dbm")
    fig, ax = plt.subplots(figsize=SIZE_IN)
    heads, near, marks = [], [], []
    for corner in CORNERS:
        head, table = curves_record(runs, "im3", corner, numeric, ("im3_low_state", "im3_high_state"))
        states(table, ("im3_low_state", "im3_high_state"))
        heads.append(head)
        at = [row for row in table if abs(row["pin_dbm"] - PIN_IIP3) < 1e-6]
        if len(at) != 1:
            raise PlotError(f"runs/curves_im3_{corner}.csv has {len(at)} rows at {PIN_IIP3:g} dBm")
        side, iip3 = worse_side(at[0])
        if abs(iip3 - at[0]["iip3_dbm"]) > 0.01:
            raise PlotError(f"runs/curves_im3_{corner}.csv: IIP3 from the levels {iip3:.3f} dBm, "
                            f"column iip3_dbm {at[0]['iip3_dbm']:.3f}")
        colour = COLOURS[corner]
        pin = [row["pin_dbm"] for row in table]
        ax.plot(pin, [row[f"fund_{side}_dbv"] for row in table], color=colour, lw=1.2, label=f"{label(head)}")
        ax.plot(pin, [row[f"im3_{side}_dbv"] for row in table], color=colour, lw=0.8)
        for state, face in (("measured", colour), ("floor", "white")):
            chosen = [row for row in table if row[f"im3_{side}_state"] == state]
            ax.plot([r["pin_dbm"] for r in chosen], [r[f"im3_{side}_dbv"] for r in chosen], "o", ms=3.5,
                    mfc=face, color=colour)
        ax.plot(pin, [row["floor_dbv"] for row in table], color=colour, lw=0.6, ls=":")
        fund0, im30 = at[0][f"fund_{side}_dbv"], at[0][f"im3_{side}_dbv"]
        out_ip3 = fund0 + (iip3 - PIN_IIP3)
        ax.plot([PIN_IIP3, iip3], [fund0, out_ip3], color=colour, lw=0.7, ls="--")
        ax.plot([PIN_IIP3, iip3], [im30, out_ip3], color=colour, lw=0.7, ls="--")
        ax.plot([iip3], [out_ip3], "x", ms=7, mew=1.5, color=colour)
        flag = "*" if at[0][f"im3_{side}_state"] == "floor" else ""
        if flag:
            near.append(corner)
        marks.append((iip3, out_ip3, f"{corner} IIP3 {iip3:.1f} dBm{flag} ({side})", colour))
    # labels stacked top left, each with a leader to its mark
    top = max(mark[1] for mark in marks)
    for number, (iip3, out_ip3, text, colour) in enumerate(sorted(marks, key=lambda mark: -mark[0])):
        ax.annotate(text, (iip3, out_ip3), xytext=(-38, top + 2 - 9 * number), fontsize=7, color=colour,
                    arrowprops=dict(arrowstyle="-", color=colour, lw=0.4, shrinkB=4))
    ax.set_xlim(-42, max(mark[0] for mark in marks) + 3)
    ax.set_ylim(top=top + 8)
    finish(fig, ax, "tone power, each tone (dBm)", "fundamental and IM3 at RFOUT (dBV, peak)", 6.5, 0.24)
    note = (f"; *: a product within 10 dB of the floor at {PIN_IIP3:g} dBm" if near else "")
    save(fig, out / "im3_vs_pin.png", source_note(heads, "runs/curves_im3_CORNER.csv")
         + f"\nIM3 of the worse side at {PIN_IIP3:g} dBm, open where within 10 dB of the run's floor (dotted)"
         f"\ndashed: slopes 1 and 3 from {PIN_IIP3:g} dBm" + note)


def trim_slopes(runs):
    path = runs / "trim_slopes.csv"
    table = rows(path, ("code", "iip3_dbm"), ("corner",))
    found = {}
    for row in table:
        found.setdefault(row["corner"], {})[int(row["code"])] = row["iip3_dbm"]
    return path, found


def iip3_vs_code(runs, out, codes_path):
    path, found = trim_slopes(runs)
    codes = tabled_codes(codes_path)
    fig, ax = plt.subplots(figsize=SIZE_IN)
    for corner in CORNERS:
        if corner not in found:
            raise PlotError(f"{path} has no rows for {corner}")
        xs = sorted(found[corner])
        ax.plot(xs, [found[corner][x] for x in xs], "o-", ms=3, lw=1.1, color=COLOURS[corner], label=corner)
        code = codes[corner]
        if code not in found[corner]:
            raise PlotError(f"{path} has no row for {corner}'s tabled code {code}")
        ax.plot([code], [found[corner][code]], "s", ms=9, mfc="none", mew=1.5, color=COLOURS[corner])
        right = corner != "ff_hot"
        ax.annotate(f"{corner} code {code}", (code, found[corner][code]), textcoords="offset points",
                    xytext=(8 if right else -8, -14), ha="left" if right else "right", fontsize=7, color=COLOURS[corner])
    ax.axhline(IIP3_MIN, color="black", ls="--", lw=0.8)
    ax.set_xticks(range(16))
    finish(fig, ax, "trim code", f"IIP3, {PIN_IIP3:g} dBm tones, worse side (dBm)")
    save(fig, out / "iip3_vs_code.png", "runs/trim_slopes.csv (make trim-slopes, bench trim_slopes, extracted)\n"
         f"squares: the tabled codes of trim/codes.csv; limit {IIP3_MIN:g} dBm dashed")


def orders(runs):
    """runs/im3_orders.csv: {(source, code): worse side's cubic-term IIP3 and -25 dBm IIP3}."""
    path = runs / "im3_orders.csv"
    found = {}
    for row in rows(path, ("code", "cubic_iip3_dbm", "iip3_at_25_dbm"), ("source", "side")):
        key = (row["source"], int(row["code"]))
        cubic, at = found.get(key, (math.inf, math.inf))
        found[key] = (min(cubic, row["cubic_iip3_dbm"]), min(at, row["iip3_at_25_dbm"]))
    return path, found


def model_vs_code(runs, out):
    path, found = orders(runs)
    codes = sorted(code for source, code in found if source == "transistors" and code > 0)
    for source in ("transistors", "model_cubic", "model_series"):
        missing = [code for code in codes + [0] if (source, code) not in found]
        if not codes or missing:
            raise PlotError(f"{path} has no {source} rows for codes {missing or 'above 0'}")
    fig, ax = plt.subplots(figsize=SIZE_IN)
    lines = (("transistors", 1, "o-", COLOURS["tt"], "transistors, -25 dBm (two_tone)"),
             ("transistors", 0, "o:", COLOURS["tt"], "transistors, A^3 term"),
             ("model_series", 1, "s-", "#e67e22", "model, -25 dBm (the model bench's figure)"),
             ("model_cubic", 0, "s:", "#e67e22", "model, cubic Volterra limit"))
    for source, column, style, colour, name in lines:
        ax.plot(codes, [found[(source, code)][column] for code in codes], style, ms=3, lw=1.1, color=colour, label=name)
    ax.axhline(IIP3_MIN, color="black", ls="--", lw=0.8)
    ax.set_xticks(codes)
    finish(fig, ax, "trim code", "IIP3 at tt, worse side (dBm)", legend_size=6.5)
    zero = [found[(source, 0)][column] for source, column, *_ in lines]
    save(fig, out / "model_vs_code.png", f"runs/{path.name} (make im3-orders, extracted; A^3 term fitted over -35 to -20 dBm)\n"
         f"code 0: transistors {zero[0]:.2f} (A^3 {zero[1]:.2f}), model {zero[2]:.2f} (cubic {zero[3]:.2f}) dBm; "
         f"limit {IIP3_MIN:g} dBm dashed")


# --- Command line ---
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m plots.datasheet")
    parser.add_argument("runs", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--codes", type=Path, default=ROOT / "trim" / "codes.csv")
    args = parser.parse_args(argv)
    if not args.runs.is_dir():
        raise SystemExit(f"datasheet: {args.runs} is no folder")
    args.out.mkdir(parents=True, exist_ok=True)
    failed = []
    for plot in (lambda: small_signal(args.runs, args.out), lambda: im3_vs_pin(args.runs, args.out),
                 lambda: iip3_vs_code(args.runs, args.out, args.codes), lambda: model_vs_code(args.runs, args.out)):
        try:
            plot()
        except PlotError as error:
            failed.append(str(error))
            plt.close("all")
    if failed:
        raise SystemExit("datasheet: " + "; ".join(failed))
    print(f"datasheet: 4 plots in {args.out}")


if __name__ == "__main__":
    main(sys.argv[1:])
