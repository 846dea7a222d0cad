# ----------------------------------------------------------------------------
# im3_orders.py    IM3 split into its A^3, A^5, A^7 terms
# ----------------------------------------------------------------------------
# A record, not a row. Each product is fitted over seven powers as c3 A^3 + c5 A^5 + c7 A^7
# (A the peak EMF a tone); the transistors' terms are set beside the model's cubic Volterra
# product and its harmonic iteration's terms.
import argparse
import csv
import math
from concurrent.futures import ThreadPoolExecutor

from benches import rf, tones
from measure import MeasureError, twotone
from model import decks, harmonic, volterra

POWERS  = (-35.0, -32.5, -30.0, -27.5, -25.0, -22.5, -20.0)   # dBm a tone
AT_DBM  = -25.0                                               # where each term's share is printed
WORKERS = len(POWERS)
SIDES   = ("low", "high")


# --- Transistors ---
def transistor_points(run, code):
    """{pin: (IIP3, {side: phasor})} from two-tone runs at every power."""
    def point(pin):
        name = f"orders_{code}_{int(-10 * pin)}"
        result, floor, spectra, _ = tones.iip3_point(run, code, pin, name)
        out = spectra["v(rfout)"]
        try:
            twotone.im3_above_floor(out, tones.F1, tones.F2, floor)
        except MeasureError as error:
            raise rf.BenchError(f"code {code} at {pin:g} dBm: {error}") from None
        return pin, (result, twotone.im3_phasors(out, tones.F1, tones.F2))

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(point, POWERS))


# --- Model ---
def model_cubic(block):
    """{side: c3} of the cubic Volterra product, turned by the tones' phases as the transistors' are."""
    h1 = {f: volterra.output(block, "in", f) for f in (decks.F1, decks.F2)}
    im3 = {side: 0.75 * volterra.third_order_output(block, near, near, -far)
           for side, (near, far) in zip(SIDES, ((decks.F1, decks.F2), (decks.F2, decks.F1)))}
    return twotone.turned_im3(h1[decks.F1], h1[decks.F2], im3["low"], im3["high"])


def model_points(block):
    """{pin: (IIP3, {side: phasor})} from the harmonic iteration at every power."""
    points = {}
    for pin in POWERS:
        result = harmonic.two_tone(block, pin)
        points[pin] = (result.iip3, result.im3)
    return points


# --- Fits and figures ---
def emf(pin):
    return float(twotone.available_power_emf(pin, rf.RS))


def fit(points, side):
    try:
        return twotone.odd_orders([emf(pin) for pin in POWERS], [points[pin][1][side] for pin in POWERS])
    except MeasureError as error:
        raise rf.BenchError(str(error)) from None


def cubic_iip3_dbm(c3, h1):
    """The small-signal limit: the power a tone at which |c3| A^3 equals |H1| A."""
    return 10 * math.log10(abs(h1) / abs(c3) / (8 * rf.RS) / 1e-3)


def share(c, n, pin=AT_DBM):
    """c_n A^n over c3 A^3 at a tone power: its size and angle."""
    ratio = c[n] / c[3] * emf(pin) ** (n - 3)
    return abs(ratio), math.degrees(math.atan2(ratio.imag, ratio.real))


def angle(value):
    return math.degrees(math.atan2(value.imag, value.real))


def write_points(run, rows):
    with open(run.dir / "im3_orders_points.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["corner", "code", "source", "pin_dbm", "iip3_low_dbm", "iip3_high_dbm",
                        "im3_low_re", "im3_low_im", "im3_high_re", "im3_high_im"])
        table.writerows(rows)


def write_fits(run, rows):
    with open(run.dir / "im3_orders.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["corner", "code", "source", "side", "cubic_iip3_dbm", "c3_deg",
                        "c5_share_at_25", "c5_deg_to_c3", "c7_share_at_25", "c7_deg_to_c3", "iip3_at_25_dbm"])
        table.writerows(rows)


# --- Bench ---
def bench(around, model_only, fixed):
    run = rf.Run()
    tabled = rf.trim_code(run.corner) if fixed is None else fixed
    codes = [code for code in range(tabled - around, tabled + around + 1) if 0 <= code <= 15]
    top = decks.top_for_model(rf.TOP.read_text())
    point_rows, fit_rows = [], []
    for code in codes:
        block = decks.simulate(run, code, top, noise=False)
        h1 = {"low": volterra.output(block, "in", decks.F1), "high": volterra.output(block, "in", decks.F2)}
        sources = {"model_series": model_points(block)}
        if not model_only:
            sources["transistors"] = transistor_points(run, code)
        cubic, limit = model_cubic(block), volterra.iip3(block)
        for side in SIDES:
            fit_rows.append([run.corner, code, "model_cubic", side, f"{cubic_iip3_dbm(cubic[side], h1[side]):.3f}",
                             f"{angle(cubic[side]):.2f}", "", "", "", "", f"{getattr(limit, side + '_dbm'):.3f}"])
        for source, points in sources.items():
            for pin in POWERS:
                result, phasor = points[pin]
                point_rows.append([run.corner, code, source, pin, f"{result.low_dbm:.3f}", f"{result.high_dbm:.3f}",
                                   *(f"{part:.6g}" for side in SIDES for part in (phasor[side].real, phasor[side].imag))])
            for side in SIDES:
                c = fit(points, side)
                (s5, a5), (s7, a7) = share(c, 5), share(c, 7)
                at = getattr(points[AT_DBM][0], f"{side}_dbm")
                fit_rows.append([run.corner, code, source, side, f"{cubic_iip3_dbm(c[3], h1[side]):.3f}", f"{angle(c[3]):.2f}",
                                 f"{s5:.4f}", f"{a5:.1f}", f"{s7:.4f}", f"{a7:.1f}", f"{at:.3f}"])
                if code == tabled:
                    tag = "" if source == "transistors" else "model_"
                    rf.emit(f"{tag}cubic_iip3_{side}_dbm", cubic_iip3_dbm(c[3], h1[side]))
                    rf.emit(f"{tag}c5_share_{side}", s5)
                    rf.emit(f"{tag}c5_deg_{side}", a5)
        if code == tabled:
            for side in SIDES:
                rf.emit(f"volterra_cubic_iip3_{side}_dbm", cubic_iip3_dbm(cubic[side], h1[side]))
                rf.emit(f"volterra_c3_deg_{side}", angle(cubic[side]))
    write_points(run, point_rows)
    write_fits(run, fit_rows)
    rf.emit("code", tabled)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="IM3 split into its odd orders")
    parser.add_argument("--around", type=int, default=0, help="codes this far either side of the tabled one too")
    parser.add_argument("--model-only", action="store_true", help="the model's terms alone")
    parser.add_argument("--code", type=int, choices=range(16), help="a fixed code in place of the tabled one")
    args = parser.parse_args()
    rf.main(lambda: bench(args.around, args.model_only, args.code))
