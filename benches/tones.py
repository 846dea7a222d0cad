"""The two-tone run that two_tone, im3_sweep and mds_benefit share.

Tones at 2.42 and 2.46 GHz, equal available power from the 50 ohm port, a transient from the
operating point with a 2 ps step limit, then a coherent 50 ns window after 10 ns of settling:
the window holds 121 and 123 periods, and the third-order products fall on bins 119 and 125.
"""

from measure import raw, spectrum, twotone
from benches import rf

F1, F2 = 2.42e9, 2.46e9
SETTLE, WINDOW, STEP = 10e-9, 50e-9, 2e-12
# The floor is read between half the lower tone and one and a half times the upper one,
# outside every mixing product up to the ninth order.
FLOOR_BAND = (0.5 * F1, 1.5 * F2)


def run_tones(run, code, pin_dbm, name, nodes=("v(rfout)",), extra=""):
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
tran {STEP:.3g} {SETTLE + WINDOW:.6g} 0 {STEP:.3g}
write {name}.raw {saved}
.endc
"""
    run.ngspice(name, run.deck(f"two tones at {pin_dbm} dBm", body), minutes=15)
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
