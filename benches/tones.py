# ----------------------------------------------------------------------------
# tones.py    the shared two-tone run at RFOUT
# ----------------------------------------------------------------------------
from measure import raw, spectrum, twotone
from benches import rf

# --- Tones and window ---
# equal available power from the 50 ohm port; the 50 ns window holds 121 and 123
# periods, the IM3 products fall on bins 119 and 125
F1, F2               = 2.42e9, 2.46e9
SETTLE, WINDOW, STEP = 10e-9, 50e-9, 2e-12      # settling, coherent window, step limit
# floor: half the lower tone to 1.5 times the upper, no mixing product to order 9
FLOOR_BAND           = (0.5 * F1, 1.5 * F2)


# --- Runs ---
# stop: a longer run for a record of the settling (bias_drift); the spectra stay the 10 to 60 ns window's
def run_tones(run, code, pin_dbm, name, nodes=("v(rfout)",), extra="", stop=SETTLE + WINDOW):
    """Simulate one two-tone point; return {node: coherent spectrum} and the raw plot."""
    emf = twotone.available_power_emf(pin_dbm, rf.RS)
    saved = " ".join(nodes)
    body = f"""
{rf.dut(code)}
VS1 src 0 dc 0 sin(0 {emf:.9g} {F1:.6g} 0 0 0)
VS2 src2 src dc 0 sin(0 {emf:.9g} {F2:.6g} 0 0 0)
RS src2 rfin {rf.RS}
{extra}
* A tighter tolerance than the header's, for a numerical floor far below the third-order products.
.options reltol=1e-5 vntol=1e-8 abstol=1e-13
.control
save {saved}
tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}
write {name}.raw {saved}
.endc
"""
    run.ngspice(name, run.deck(f"two tones at {pin_dbm} dBm", body), minutes=15 * max(1.0, stop / (SETTLE + WINDOW)))
    plot = raw.last_plot(run.dir / f"{name}.raw", "Transient")
    time = plot["time"]
    points = int(round(WINDOW / STEP))
    spectra = {node: spectrum.coherent(time, plot[node], SETTLE, SETTLE + WINDOW, points) for node in nodes}
    return spectra, plot


def iip3_point(run, code, pin_dbm, name, nodes=("v(rfout)",), extra=""):
    """IIP3 (worse side) and the numerical floor at RFOUT for one tone power."""
    spectra, plot = run_tones(run, code, pin_dbm, name, nodes, extra)
    out = spectra["v(rfout)"]
    result = twotone.iip3(out, F1, F2, pin_dbm)
    floor = twotone.floor_dbc(out, F1, F2, *FLOOR_BAND)
    return result, floor, spectra, plot
