# ----------------------------------------------------------------------------
# curves.py    datasheet records: small signal and IM3 curves
# ----------------------------------------------------------------------------
import csv
import datetime
import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure import MeasureError, noise, raw, sparams
from benches import rf, tones

# --- Sweeps ---
F_START   = 1.5e9            # small-signal sweep, Hz
F_STOP    = 3.5e9
POINTS    = 81               # 25 MHz steps
BAND      = (2.40e9, 2.48e9)
PIN_DBM   = tuple(-40.0 + 2.5 * k for k in range(13))   # -40 to -10 dBm a tone
PIN_IIP3  = -25.0            # the iip3 row's tone power
MARGIN_DB = 10.0             # a product this close to its floor is no measurement
WORKERS   = 3                # ngspice runs side by side, one thread each
DRAWN     = ("lna_main", "lna_aux", "bias_mirror", "dac4")


# --- Netlist and record header ---
def netlist_kind(run):
    """'extracted' when every drawn leaf in signoff's netlist is its extraction, 'schematic' when none is."""
    text = "\n".join(path.read_text() for path in run.cells)
    extracted = {cell for cell in DRAWN if re.search(rf"(?im)^\*\s*{cell}, extracted\b", text)}
    if extracted == set(DRAWN):
        return "extracted"
    if not extracted:
        return "schematic"
    raise rf.BenchError(f"the netlist mixes extracted ({', '.join(sorted(extracted))}) and schematic leaves")


def header(run, code, kind, what):
    where = "the drawn leaves' extraction, fingers folded" if kind == "extracted" else "the leaves' schematics"
    return (f"# bench curves (python3 -m benches.curves), corner {run.corner}, trim code {code}, netlist {kind} "
            f"({where}), {run.vdd:g} V, {run.temp:g} C, run {datetime.date.today().isoformat()}: {what}\n")


# --- Small signal ---
def ac_and_noise(run, code, name, points, f_start, f_stop):
    body = f"""
{rf.dut(code)}
* source EMF 2 V: RFOUT reads the gain from half the EMF
VS src 0 dc 0 ac 2
RS src rfin {rf.RS} noisy=0
.control
ac lin {points} {f_start:.6g} {f_stop:.6g}
write {name}_ac.raw v(rfout)
noise v(rfout) vs lin {points} {f_start:.6g} {f_stop:.6g}
setplot noise1
write {name}_noise.raw
.endc
"""
    run.ngspice(name, run.deck("curves .ac and .noise", body))
    ac = raw.last_plot(run.dir / f"{name}_ac.raw", "AC")
    spectrum = raw.last_plot(run.dir / f"{name}_noise.raw", "Noise Spectral")
    freq, gain = np.real(ac["frequency"]), np.abs(ac["v(rfout)"])
    if len(freq) != points or not np.allclose(np.real(spectrum["frequency"]), freq, rtol=1e-9):
        raise rf.BenchError(f"{name}: the .ac and .noise sweeps do not hold the same {points} frequencies")
    if not np.all(gain > 0):
        raise rf.BenchError(f"{name}: no signal at RFOUT")
    try:
        nf = noise.nf_db(np.real(spectrum["inoise_spectrum"]) ** 2, rs=rf.RS, noiseless_source=True)
    except MeasureError as error:
        raise rf.BenchError(f"{name}: {error}") from None
    return freq, 20 * np.log10(gain), np.atleast_1d(nf)


def s_parameters(run, code):
    body = f"""
{rf.dut(code)}
{rf.ports()}
.control
sp lin {POINTS} {F_START:.6g} {F_STOP:.6g}
write curves_sp.raw s_1_1 s_1_2 s_2_1 s_2_2
sp lin 81 {BAND[0]:.6g} {BAND[1]:.6g}
write curves_sp_band.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
"""
    run.ngspice("curves_sp", run.deck("curves .sp", body))
    wide = raw.last_plot(run.dir / "curves_sp.raw", "SP")
    band = raw.last_plot(run.dir / "curves_sp_band.raw", "SP")
    try:
        s11_max = sparams.s11_max_db(band, *BAND)
    except MeasureError as error:
        raise rf.BenchError(f"curves_sp: {error}") from None
    return np.real(wide["frequency"]), 20 * np.log10(np.abs(wide["s_1_1"])), s11_max


def small_signal(run, code, kind):
    freq, gain, nf = ac_and_noise(run, code, "curves_ac_noise", POINTS, F_START, F_STOP)
    _, gain0, nf0 = ac_and_noise(run, code, "curves_f0", 1, rf.F0, rf.F0)
    freq_sp, s11, s11_max = s_parameters(run, code)
    if len(freq_sp) != POINTS or not np.allclose(freq_sp, freq, rtol=1e-9):
        raise rf.BenchError("the .sp sweep does not hold the .ac sweep's frequencies")
    with open(run.dir / "small_signal_vs_f.csv", "w", newline="") as stream:
        stream.write(header(run, code, kind, "S11, gain from half the source EMF to RFOUT (150 fF), NF (noiseless 50 ohm source, T0 290 K)"))
        table = csv.writer(stream)
        table.writerow(["freq_ghz", "s11_db", "gain_db", "nf_db"])
        for row in zip(freq, s11, gain, nf):
            table.writerow([f"{row[0] / 1e9:.4f}", *(f"{value:.3f}" for value in row[1:])])
    return gain0[0], nf0[0], s11_max


# --- Two tones ---
def im3_point(run, code, pin):
    """Both tones, both IM3 products and the floor at RFOUT (dBV), each product marked 'floor' near the floor."""
    result, floor_dbc, spectra, _ = tones.iip3_point(run, code, pin, f"curves_im3_{int(round(-10 * pin))}")
    out = spectra["v(rfout)"]
    lo, hi = min(tones.F1, tones.F2), max(tones.F1, tones.F2)
    try:
        fund = {"low": out.dbv(lo), "high": out.dbv(hi)}
        floor = min(fund.values()) + floor_dbc
        products = {}
        for side, f in (("low", 2 * lo - hi), ("high", 2 * hi - lo)):
            level = 20 * math.log10(max(abs(out.amplitude(f)), 1e-300))
            products[side] = (level, "measured" if level - floor >= MARGIN_DB else "floor")
    except MeasureError as error:
        raise rf.BenchError(f"at {pin:g} dBm: {error}") from None
    measured = all(state == "measured" for _, state in products.values())
    return pin, dict(result=result, fund=fund, products=products, floor=floor, floor_dbc=floor_dbc, measured=measured)


def im3_sweep(run, code, kind):
    with ThreadPoolExecutor(WORKERS) as pool:
        points = dict(pool.map(lambda pin: im3_point(run, code, pin), PIN_DBM))
    with open(run.dir / "im3_vs_pin.csv", "w", newline="") as stream:
        stream.write(header(run, code, kind, f"tones {tones.F1 / 1e9:g} and {tones.F2 / 1e9:g} GHz"))
        stream.write("# levels in dBV, peak amplitude at RFOUT (150 fF); IM3 low at 2 f1 - f2, high at 2 f2 - f1; "
                     f"'floor': the product stands less than {MARGIN_DB:g} dB above floor_dbv, no measurement; iip3_dbm from both products, worse side\n")
        table = csv.writer(stream)
        table.writerow(["pin_dbm", "fund_low_dbv", "fund_high_dbv", "im3_low_dbv", "im3_low_state", "im3_high_dbv",
                        "im3_high_state", "floor_dbv", "floor_dbc", "iip3_dbm"])
        for pin in PIN_DBM:
            p = points[pin]
            (low, low_state), (high, high_state) = p["products"]["low"], p["products"]["high"]
            table.writerow([f"{pin:.1f}", f"{p['fund']['low']:.3f}", f"{p['fund']['high']:.3f}", f"{low:.3f}", low_state,
                            f"{high:.3f}", high_state, f"{p['floor']:.3f}", f"{p['floor_dbc']:.1f}", f"{p['result'].worst_dbm:.3f}"])
    return points


# --- Bench ---
def bench():
    run = rf.Run()
    code = rf.trim_code(run.corner)
    kind = netlist_kind(run)
    gain0, nf0, s11_max = small_signal(run, code, kind)
    points = im3_sweep(run, code, kind)
    at_floor = sum(not p["measured"] for p in points.values())
    rf.emit("gain_db", gain0, "2.44 GHz")
    rf.emit("nf_db", nf0, "2.44 GHz")
    rf.emit("s11_max_db", s11_max, "2.40 to 2.48 GHz")
    rf.emit("points", POINTS)
    rf.emit("im3_points", len(points))
    rf.emit("im3_floor_points", at_floor)
    near = "" if points[PIN_IIP3]["measured"] else f"a product within {MARGIN_DB:g} dB of the floor"
    rf.emit("iip3_25_dbm", points[PIN_IIP3]["result"].worst_dbm, near)
    rf.emit("trim_code", code)


if __name__ == "__main__":
    rf.main(bench)
