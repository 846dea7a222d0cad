# ----------------------------------------------------------------------------
# sf_buf_tones.py    sf_buf alone: two tones from the drain tank
# ----------------------------------------------------------------------------
import cmath
import csv
import math

from measure import MeasureError, intermod_dbc, raw, spectrum
from benches import rf, tones

# --- Tone at in, each, mV: d's level at -20 dBm a tone and the corner's tabled code ---
TONE_MV = {"tt": 213.0, "ss_cold": 187.0, "ff_hot": 210.0}
INK     = rf.ROOT / "spice" / "ind_q8.spice"
INKDC   = rf.ROOT / "spice" / "ind_dc.spice"


# --- Tank and block ---
# M2's drain as a current into in, which sits at VDD in DC through Ld
def circuit(drive):
    return f"""
.include "{INKDC}"
.include "{INK}"
VSUP vdd  0 {{vdd}}
VPDB pdb  0 {{vdd}}
XLD  vdd  in ind_q8 l=2n
XCT  in   vdd cap_cmim w=33u l=33u
XRLD in   vdd 0 rppd w=2u l=3.2u
{drive}
XDUT in out pdb vdd 0 sf_buf
CMIX out  0 {rf.CLOAD}
"""


def deck(run, title, body):
    return "\n".join([f"* {title} at {run.corner}", f'.include "{run.header}"',
                      *(f'.include "{cell}"' for cell in run.cells), body.strip(), ".end", ""])


# --- Drive: the tank's impedance at each tone, the block loading it ---
def tank_impedance(run):
    body = circuit("IAC in 0 dc 0 ac 1") + """
.control
op
print v(out) i(vsup)
ac lin 3 2.42g 2.46g
write sf_buf_tank.raw v(in)
.endc
"""
    log = run.ngspice("sf_buf_tank", deck(run, "sf_buf tank impedance", body))
    plot = raw.last_plot(run.dir / "sf_buf_tank.raw", "AC")
    freq = [abs(f) for f in plot["frequency"]]
    zin = dict(zip((round(f, -3) for f in freq), plot["v(in)"]))
    if not {round(tones.F1), round(tones.F2)} <= set(zin):
        raise rf.BenchError(f"the tank's .ac ran at {sorted(zin)} Hz, not at the two tones")
    return zin[round(tones.F1)], zin[round(tones.F2)], rf.measured(log, "v(out)"), -rf.measured(log, "i(vsup)")


# --- Bench ---
def bench():
    run = rf.Run()
    if run.corner not in TONE_MV:
        raise rf.BenchError(f"no tone level for corner {run.corner}: {', '.join(TONE_MV)} only")
    target = 1e-3 * TONE_MV[run.corner]
    z1, z2, out_dc, idd = tank_impedance(run)
    # each current's phase set so the tone at in starts at zero phase
    i1, i2 = target / abs(z1), target / abs(z2)
    p1, p2 = -math.degrees(cmath.phase(z1)), -math.degrees(cmath.phase(z2))
    drive = (f"I1 0 in dc 0 sin(0 {i1:.9g} {tones.F1:.6g} 0 0 {p1:.6g})\n"
             f"I2 0 in dc 0 sin(0 {i2:.9g} {tones.F2:.6g} 0 0 {p2:.6g})")
    stop = tones.SETTLE + tones.WINDOW
    body = circuit(drive) + f"""
.options reltol=1e-5 vntol=1e-8 abstol=1e-13
.control
save v(in) v(out) i(vsup)
tran {tones.STEP:.3g} {stop:.6g} 0 {tones.STEP:.3g}
write sf_buf_tones.raw v(in) v(out) i(vsup)
.endc
"""
    run.ngspice("sf_buf_tones", deck(run, "sf_buf two tones from the drain tank", body), minutes=15)
    plot = raw.last_plot(run.dir / "sf_buf_tones.raw", "Transient")
    points = int(round(tones.WINDOW / tones.STEP))
    begin, end = tones.SETTLE, tones.SETTLE + tones.WINDOW
    spectra = {node: spectrum.coherent(plot["time"], plot[f"v({node})"], begin, end, points) for node in ("in", "out")}
    try:
        im3 = {node: intermod_dbc(spec, tones.F1, tones.F2, 3) for node, spec in spectra.items()}
        im5 = intermod_dbc(spectra["out"], tones.F1, tones.F2, 5)
    except MeasureError as error:
        raise rf.BenchError(f"sf_buf_tones: {error}") from None
    tone_in = min(abs(spectra["in"].amplitude(f)) for f in (tones.F1, tones.F2))
    tone_out = min(abs(spectra["out"].amplitude(f)) for f in (tones.F1, tones.F2))
    rf.emit("im3_dbc", im3["out"].worst_dbc, f"worse side {im3['out'].worst_side}, at out against out's tones")
    rf.emit("im3_low_dbc", im3["out"].low_dbc)
    rf.emit("im3_high_dbc", im3["out"].high_dbc)
    rf.emit("im5_dbc", im5.worst_dbc, f"worse side {im5.worst_side}")
    rf.emit("im3_in_dbc", im3["in"].worst_dbc, "at in, the block's input current into the tank")
    rf.emit("tone_in_mv", 1e3 * tone_in)
    rf.emit("tone_out_mv", 1e3 * tone_out)
    rf.emit("idd_ma", 1e3 * idd)
    rf.emit("out_dc_v", out_dc)
    figures = [im3["out"].worst_dbc, im3["out"].low_dbc, im3["out"].high_dbc, im5.worst_dbc, im3["in"].worst_dbc,
               1e3 * tone_in, 1e3 * tone_out, 1e3 * idd, out_dc]
    with open(run.dir / "sf_buf_tones.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["corner", "im3_dbc", "im3_low_dbc", "im3_high_dbc", "im5_dbc", "im3_in_dbc",
                        "tone_in_mv", "tone_out_mv", "idd_ma", "out_dc_v"])
        table.writerow([run.corner, *(f"{value:.4g}" for value in figures)])


if __name__ == "__main__":
    rf.main(bench)
