# ----------------------------------------------------------------------------
# tones.py    the shared two-tone run at RFOUT
# ----------------------------------------------------------------------------
import numpy as np

from measure import raw, spectrum, twotone
from benches import rf

# --- Tones and window ---
# equal available power from the 50 ohm port; the 50 ns window holds 121 and 123
# periods, the IM3 products fall on bins 119 and 125
F1, F2               = 2.42e9, 2.46e9
SETTLE, WINDOW, STEP = 10e-9, 50e-9, 2e-12      # settling, coherent window, step limit
COARSE               = 2e-9                     # step limit before a late start
PACER_HZ             = 30e9                     # after it: 20 GHz left 2.3 ps steps
# floor: half the lower tone to 1.5 times the upper, no mixing product to order 9
FLOOR_BAND           = (0.5 * F1, 1.5 * F2)


# --- Runs ---
# stop: a longer run for a record of the settling (bias_drift); the spectra stay the 10 to 60 ns window's.
# start, pd: the tones begin at start, pd driven by a source of ngspice's (a wake-up); the bias
# before start steps coarsely, the tones' window as finely as from 0
def run_tones(run, code, pin_dbm, name, nodes=("v(rfout)",), extra="", stop=SETTLE + WINDOW, start=0.0, pd=None):
    """Simulate one two-tone point; return {node: coherent spectrum} and the raw plot."""
    emf = twotone.available_power_emf(pin_dbm, rf.RS)
    saved = " ".join(nodes)
    if start:
        extra += (f"\nVPD vpd 0 {pd}" if pd else "") + f"\n{rf.pacer(start, PACER_HZ)}"
        analysis = f"tran {STEP:.3g} {start + stop:.6g} 0 {COARSE:.3g}"
    else:
        analysis = f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}"
    body = f"""
{rf.dut(code, pd="vpd" if pd else "0")}
VS1 src 0 dc 0 sin(0 {emf:.9g} {F1:.6g} {start:.6g} 0 0)
VS2 src2 src dc 0 sin(0 {emf:.9g} {F2:.6g} {start:.6g} 0 0)
RS src2 rfin {rf.RS}
{extra}
* A tighter tolerance than the header's, for a numerical floor far below the third-order products.
.options reltol=1e-5 vntol=1e-8 abstol=1e-13
.control
save {saved}
{analysis}
write {name}.raw {saved}
.endc
"""
    run.ngspice(name, run.deck(f"two tones at {pin_dbm} dBm", body), minutes=15 * max(1.0, stop / (SETTLE + WINDOW)))
    plot = raw.last_plot(run.dir / f"{name}.raw", "Transient")
    time = plot["time"]
    begin = start + SETTLE
    window = (time >= begin) & (time <= begin + WINDOW)
    if start and np.max(np.diff(time[window])) > STEP * (1 + 1e-6):
        raise rf.BenchError(f"{name}: a step of {np.max(np.diff(time[window])):.3g} s in the window, over {STEP:.3g} s")
    points = int(round(WINDOW / STEP))
    spectra = {node: spectrum.coherent(time, plot[node], begin, begin + WINDOW, points) for node in nodes}
    return spectra, plot


def iip3_point(run, code, pin_dbm, name, nodes=("v(rfout)",), extra="", start=0.0, pd=None):
    """IIP3 (worse side) and the numerical floor at RFOUT for one tone power."""
    spectra, plot = run_tones(run, code, pin_dbm, name, nodes, extra, start=start, pd=pd)
    out = spectra["v(rfout)"]
    result = twotone.iip3(out, F1, F2, pin_dbm)
    floor = twotone.floor_dbc(out, F1, F2, *FLOOR_BAND)
    return result, floor, spectra, plot
