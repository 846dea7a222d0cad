# ----------------------------------------------------------------------------
# im3_sweep.py    IM3 slope at -30, -25, -20 dBm; swing room
# ----------------------------------------------------------------------------
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure import MeasureError, twotone
from benches import rf, tones

POWERS = (-30.0, -25.0, -20.0)     # dBm a tone, run side by side (DR-14)


# --- Room at d and RFOUT (DR-2) ---
def rooms(run, code):
    """Operating-point room at d and RFOUT: vds - vdsat of M2, and RFOUT's voltage over the sink."""
    m2 = f"@n.xdut.xmain.{rf.device(run, 'lna_main', 'd', 'cas', 'mid')}"
    body = f"""
{rf.dut(code)}
RS rfin 0 {rf.RS}
.control
op
print {m2}[vds] {m2}[vdss] v(rfout) v(xdut.d)
.endc
"""
    log = run.ngspice("rooms", run.deck("operating point rooms", body))
    room_d = abs(rf.measured(log, f"{m2}[vds]")) - rf.measured(log, f"{m2}[vdss]")
    room_out = rf.measured(log, "v(rfout)")
    if room_d <= 0 or room_out <= 0:
        raise rf.BenchError(f"no room at the operating point: d {room_d:.3f} V, RFOUT {room_out:.3f} V")
    return room_d, room_out


def peak_swing(plot, node):
    """Largest excursion from the window's mean, over the coherent window."""
    time, wave = plot["time"], plot[node]
    inside = (time >= tones.SETTLE) & (time <= tones.SETTLE + tones.WINDOW)
    part = wave[inside]
    return float(np.max(np.abs(part - part.mean())))


# --- Bench ---
def bench():
    run = rf.Run()
    code = rf.trim_code(run.corner)
    def point(pin):
        nodes = ("v(rfout)", "v(xdut.d)") if pin == max(POWERS) else ("v(rfout)",)
        return pin, tones.iip3_point(run, code, pin, f"im3_{int(-pin)}", nodes)

    with ThreadPoolExecutor(len(POWERS)) as pool:
        points = dict(pool.map(point, POWERS))
    # a product under 10 dB above its power's floor gives no slope: the bench fails
    p3 = {"low": [], "high": []}
    for pin in POWERS:
        result, floor, spectra, _ = points[pin]
        rf.emit(f"floor_{int(-pin)}_dbc", floor)
        try:
            levels = twotone.im3_above_floor(spectra["v(rfout)"], tones.F1, tones.F2, floor)
        except MeasureError as error:
            raise rf.BenchError(f"at {pin:g} dBm: {error}") from None
        for side in p3:
            p3[side].append(levels[side])
        rf.emit(f"iip3_at_{int(-pin)}_dbm", result.worst_dbm)
    # the least of the three powers' IIP3, printed beside the -25 dBm row's figure (R10)
    rf.emit("iip3_least_dbm", min(points[pin][0].worst_dbm for pin in POWERS))
    plot = points[max(POWERS)][3]
    room_d, room_out = rooms(run, code)
    swing_d, swing_out = peak_swing(plot, "v(xdut.d)"), peak_swing(plot, "v(rfout)")
    # judged: the local slope farthest from 3, both sides; a least-squares slope over
    # three points would hide a null at -25 dBm (second review of the plan, case 3)
    slopes = {side: twotone.im3_slope(list(POWERS), levels) for side, levels in p3.items()}
    worst = twotone.worst_slope(slopes.values())
    rf.emit("slope_db_per_db", worst)
    for side, slope in slopes.items():
        rf.emit(f"slope_ls_{side}_db_per_db", slope.lsq)
        for (a, b), local in zip(zip(POWERS, POWERS[1:]), slope.local):
            rf.emit(f"slope_{side}_{int(-a)}_{int(-b)}_db_per_db", local)
    rf.emit("swing_d_pct", 100 * swing_d / room_d)
    rf.emit("swing_out_pct", 100 * swing_out / room_out)
    rf.emit("trim_code", code)


if __name__ == "__main__":
    rf.main(bench)
