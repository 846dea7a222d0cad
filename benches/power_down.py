# ----------------------------------------------------------------------------
# power_down.py    power-down current and wake-up time
# ----------------------------------------------------------------------------
"""Supply current in power-down and the wake-up time, from tone-free transients (DR-20)."""

import argparse
import csv
import re

import numpy as np

from measure import MeasureError, raw, settle
from benches import rf, tones

# --- Timing ---
ENTER_S  = 0.1e-6     # pd rises, the circuit settled
READ_S   = 2.0e-6     # the supply current is read this long after
HELD_S   = 2.2e-6     # pd falls this long after it rose
LONG_S   = 100e-6     # pd held this long in the long power-down (R23)
AFTER_S  = 5.0e-6     # run on after pd falls; a bias still outside its bounds at the end fails
LOW_S    = 60e-6      # the ramp with pd low: the gate feeds settle on their own (DR-21)
WAKE_S   = 2.0e-6     # the wake-up's limit: two tones start this long after pd falls
RAMP_S   = 20e-6      # slow supply ramp from 0 V
ARRIVE   = 0.95       # pd released when VDD reaches this share of its value
EDGE_S   = 1e-9
STEP_S   = 2e-9       # no tone: the bias is all that moves
HOLD_S   = 100e-9     # largest step through the long power-down
PACE_HZ  = 50e6       # holds the step near STEP_S from LEAD_S before pd falls
LEAD_S   = 0.2e-6
RUNNING  = 5e-3       # the supply current, A, that shows the circuit running before pd

# --- Bounds ---
GAIN_DB  = 0.5        # small_signal's gain
IIP3_DB  = 1.0        # two tones at the tabled code, from tt's code sweep (R18)
PIN_DBM  = -25.0
BAND     = rf.ROOT / "runs" / "iip3_band.csv"
#  swept bias   instance   net      offsets, mV
OFFSETS  = {
    "g1":  ("XRB1",  "vg1",   (-160, -80, -40, -20, -10, -5, 0, 5, 10, 20, 40, 80, 160)),
    "g3":  ("XRB3",  "vaux",  (-20, -10, -5, -2, 0, 2, 5, 10, 20)),
    "cas": ("XRCAS", "vcasb", (-200, -100, -50, -20, 0, 20, 50, 100, 200)),
}
# M2's gate is cas, vcas behind its RC filter
QUANTITIES = ("i_m1", "i_m3", "g1", "g3", "cas")


# --- Probes ---
def probes(run):
    """ngspice's expression for each quantity: M1's current in L1, M3's drain current."""
    m3 = rf.device(run, "lna_aux", "d", "g", "s")
    return {"i_m1": "i(l.xdut.xl1.l1)", "i_m3": f"@n.xdut.xaux.{m3}[ids]",
            "g1": "v(xdut.g1)", "g3": "v(xdut.g3)", "cas": "v(xdut.cas)"}


def offset_top():
    """The top cell with a DC source between each swept bias's feed and its net."""
    text = rf.TOP.read_text()
    lines, found = [], set()
    for line in rf.top_cell(text).split("\n"):
        words = line.split()
        for name, (instance, net, _) in OFFSETS.items():
            if len(words) > 2 and words[0].upper() == instance and words[1] == net:
                words[1] = f"{net}_off"
                line = " ".join(words) + f"\nVOF{name} {net}_off {net} dc 0"
                found.add(name)
        lines.append(line)
    if found != set(OFFSETS):
        raise rf.BenchError(f"spice/rosds.spice lacks the feeds of {sorted(set(OFFSETS) - found)}")
    return re.sub(r"(?im)^\.subckt\s+rosds\b", ".subckt rosds_offset", "\n".join(lines))


# --- The settled circuit and its bounds ---
def sweeps(run, code):
    """Each bias moved about the settled point: the quantities and .ac gain at every offset."""
    expressions = probes(run)
    steps = []
    for name, (_, _, offsets) in OFFSETS.items():
        for k, offset in enumerate(offsets):
            tag = f"{name}_{k}"
            steps += [f"alter v.xdut.vof{name} dc = {offset * 1e-3:.6g}", "op",
                      *(f"let {tag}_{q} = {expressions[q]}" for q in QUANTITIES),
                      *(f'echo "{tag}_{q} = $&{tag}_{q}"' for q in QUANTITIES),
                      f"ac lin 1 {rf.F0:.6g} {rf.F0:.6g}", f"let {tag}_gain = db(v(rfout))",
                      f'echo "{tag}_gain = $&{tag}_gain"', f"alter v.xdut.vof{name} dc = 0", "destroy all"]
    dut = rf.dut(code).replace(" rosds", " rosds_offset")
    body = f"{offset_top()}\n{dut}\nVS src 0 dc 0 ac 2\nRS src rfin {rf.RS}\n.control\n" + "\n".join(steps) + "\n.endc"
    log = run.ngspice("sweeps", run.deck(f"bias sweeps at code {code}", body))
    table = {}
    for name, (_, _, offsets) in OFFSETS.items():
        table[name] = {what: np.array([rf.measured(log, f"{name}_{k}_{what}") for k in range(len(offsets))])
                       for what in (*QUANTITIES, "gain")}
        table[name]["offset"] = 1e-3 * np.array(offsets, float)
    return table


def band_share():
    """The IIP3 band of M3's current at tt, as shares of the tabled code's current."""
    if not BAND.is_file():
        raise rf.BenchError(f"{BAND} is missing: run 'make iip3-band'")
    rows = [row for row in csv.DictReader(line for line in BAND.read_text().splitlines() if not line.startswith("#"))]
    rows = sorted((row for row in rows if row.get("corner") == "tt"), key=lambda row: int(row["code"]))
    if len(rows) != 3 or [row["tabled"] for row in rows] != ["0", "1", "0"]:
        raise rf.BenchError(f"{BAND} must hold tt's tabled code and its two neighbours")
    currents = [float(row["i_m3_ma"]) for row in rows]
    band = settle.iip3_band(currents, [float(row["iip3_dbm"]) for row in rows], IIP3_DB)
    return settle.Bounds(band.low / currents[1], band.high / currents[1])


def bounds(run, code):
    """The settled values and each quantity's bounds: 0.5 dB of gain, and for M3's current and
    g3 also 1 dB of IIP3."""
    table = sweeps(run, code)
    centre = {name: table[name]["offset"].tolist().index(0.0) for name in OFFSETS}
    settled = {q: table["g1"][q][centre["g1"]] for q in QUANTITIES}
    found = {}
    for name, follower in (("g1", "i_m1"), ("g3", "i_m3"), ("cas", None)):
        sweep = table[name]
        edge = settle.bound(sweep["offset"], sweep["gain"], GAIN_DB)
        found[name] = edge
        if follower:
            found[follower] = settle.Bounds(*sorted((settle.carried(sweep["offset"], sweep[follower], edge.low),
                                                     settle.carried(sweep["offset"], sweep[follower], edge.high))))
    share = band_share()
    band = settle.Bounds(share.low * settled["i_m3"], share.high * settled["i_m3"])
    sweep = table["g3"]
    found["i_m3"] = settle.Bounds(max(found["i_m3"].low, band.low), min(found["i_m3"].high, band.high))
    found["g3"] = settle.Bounds(max(found["g3"].low, settle.reached(sweep["offset"], sweep["i_m3"], found["i_m3"].low)),
                                min(found["g3"].high, settle.reached(sweep["offset"], sweep["i_m3"], found["i_m3"].high)))
    return settled, found


# --- Transients ---
# paced: the step may grow to HOLD_S until the pacer starts, and must stay within STEP_S from
# pd's fall on, so a long power-down costs little more than a short one
def transient(run, code, name, supply, pd, stop, expressions, paced=None):
    """A tone-free run from the operating point (supply a constant) or from 0 V (a ramp)."""
    saved = ["i(vsup)", "v(vdd)", "v(rfout)", *(expressions[q] for q in QUANTITIES)]
    start = "" if supply == "{vdd}" else " uic"
    largest = STEP_S if paced is None else HOLD_S
    pacer = "" if paced is None else rf.pacer(paced - LEAD_S, PACE_HZ)
    body = f"""
{rf.dut(code, supply=supply, pd="vpd")}
VPD vpd 0 {pd}
RS rfin 0 {rf.RS}
{pacer}
.control
save {' '.join(saved)}
tran {STEP_S:.3g} {stop:.6g} 0 {largest:.3g}{start}
write {name}.raw {' '.join(saved)}
.endc
"""
    run.ngspice(name, run.deck(f"{name}: power-down transient at code {code}", body), minutes=20)
    plot = raw.last_plot(run.dir / f"{name}.raw", "Transient")
    time = plot["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise rf.BenchError(f"{name}: the run ended at {time[-1]:.6g} s, before {stop:.6g} s")
    if paced is not None:
        step = np.max(np.diff(time[time >= paced]))
        if step > STEP_S * (1 + 1e-6):
            raise rf.BenchError(f"{name}: a step of {step:.3g} s after pd fell, over {STEP_S:.3g} s")
    return plot


def trace(plot, expression):
    """A saved vector; ngspice writes a device's current (@dev[ids]) as i(@dev[ids])."""
    for name in (expression, f"i({expression})"):
        if name in plot:
            return plot[name]
    raise rf.BenchError(f"the transient holds no vector for {expression}")


def wake(plot, expressions, settled, found, start, label):
    """Each quantity's settling time after pd falls, us."""
    times = {}
    for q in QUANTITIES:
        try:
            times[q] = 1e6 * settle.settle_time(plot["time"], trace(plot, expressions[q]), settled[q], found[q], start)
        except MeasureError as error:
            raise rf.BenchError(f"{label}: {q}: {error}") from None
    return times


def pd_pulse(vdd, held=HELD_S):
    """pd high for held from ENTER_S, 1 ns edges."""
    fall = ENTER_S + held
    return f"pwl(0 0 {ENTER_S:.6g} 0 {ENTER_S + EDGE_S:.6g} {vdd:.6g} {fall:.6g} {vdd:.6g} {fall + EDGE_S:.6g} 0)"


def mean_before(plot, vector, end, span=0.1e-6):
    """A vector's mean over span up to end."""
    time = plot["time"]
    read = (time > end - span) & (time <= end)
    if not np.any(read):
        raise rf.BenchError(f"no point of {vector} between {end - span:.6g} and {end:.6g} s")
    return float(np.mean(plot[vector][read]))


def pulse(run, code, expressions, settled, found, held=HELD_S, name="pulse", coarse=False):
    """From the running state: pd high for held, then low. The supply current and RFOUT READ_S
    after pd rises, and at the end of the hold."""
    fall = ENTER_S + held
    plot = transient(run, code, name, "{vdd}", pd_pulse(run.vdd, held), fall + AFTER_S, expressions,
                     paced=fall if coarse else None)
    time, idd = plot["time"], -plot["i(vsup)"]
    before = time < ENTER_S
    if not np.mean(idd[before]) > RUNNING:
        raise rf.BenchError(f"{name}: the circuit was not running before pd rose ({1e3 * np.mean(idd[before]):.3g} mA)")
    levels = {"idd_a": -mean_before(plot, "i(vsup)", ENTER_S + READ_S),
              "rfout_v": mean_before(plot, "v(rfout)", ENTER_S + READ_S),
              "idd_end_a": -mean_before(plot, "i(vsup)", fall),
              "rfout_end_v": mean_before(plot, "v(rfout)", fall)}
    return levels, wake(plot, expressions, settled, found, fall, name)


def ramp(run, code, expressions, settled, found, sequenced=True):
    """From a 20 us supply ramp; pd held high until VDD reaches 95% (the power-up sequence), or
    low throughout (then timed from VDD's arrival)."""
    arrive = ARRIVE * RAMP_S
    supply = f"pwl(0 0 {RAMP_S:.6g} {run.vdd:.6g})"
    pd = (f"pwl(0 0 {arrive:.6g} {ARRIVE * run.vdd:.6g} {arrive + EDGE_S:.6g} 0)" if sequenced else "dc 0")
    name = "ramp" if sequenced else "ramp_pd_low"
    plot = transient(run, code, name, supply, pd, arrive + (AFTER_S if sequenced else LOW_S), expressions)
    return wake(plot, expressions, settled, found, arrive, name)


# --- Benches ---
def bench(sequenced):
    run = rf.Run()
    code = rf.trim_code(run.corner)
    expressions = probes(run)
    settled, found = bounds(run, code)
    for q in QUANTITIES:
        scale, unit = (1e6, "ua") if q.startswith("i_") else (1e3, "mv")
        rf.emit(f"{q}_settled", settled[q])
        rf.emit(f"{q}_bound_low_{unit}", scale * found[q].low)
        rf.emit(f"{q}_bound_high_{unit}", scale * found[q].high)
    if not sequenced:
        times = ramp(run, code, expressions, settled, found, sequenced=False)
        for q in QUANTITIES:
            rf.emit(f"ramp_pd_low_{q}_us", times[q])
        rf.emit("ramp_pd_low_us", max(times.values()))
        rf.emit("trim_code", code)
        return
    levels, pulse_times = pulse(run, code, expressions, settled, found)
    ramp_times = ramp(run, code, expressions, settled, found)
    long_levels, long_times = pulse(run, code, expressions, settled, found, held=LONG_S, name="long",
                                     coarse=True)
    rf.emit("idd_ua", 1e6 * levels["idd_a"])
    rf.emit("rfout_pd_v", levels["rfout_v"])
    # the leakage and RFOUT at the end of the long power-down, beside the 2 us figures
    rf.emit("long_idd_end_ua", 1e6 * long_levels["idd_end_a"])
    rf.emit("long_rfout_end_v", long_levels["rfout_end_v"])
    cases = {"pulse": pulse_times, "ramp": ramp_times, "long": long_times}
    for case, times in cases.items():
        for q in QUANTITIES:
            rf.emit(f"{case}_{q}_us", times[q])
    for case, times in cases.items():
        rf.emit(f"{case}_us", max(times.values()))
    rf.emit("wake_us", max(max(times.values()) for times in cases.values()))
    rf.emit("trim_code", code)


def band():
    """tt's tabled code and its neighbours: two tones at -25 dBm and M3's current, for runs/."""
    run = rf.Run()
    tabled = rf.trim_code(run.corner)
    m3 = probes(run)["i_m3"]
    rows = []
    for code in (tabled - 1, tabled, tabled + 1):
        result, _, _, _ = tones.iip3_point(run, code, PIN_DBM, f"band_{code}")
        _, (current,) = rf.gain_and_op(run, code, f"band_op_{code}", (m3,))
        rows.append([run.corner, code, int(code == tabled), f"{result.worst_dbm:.3f}", f"{1e3 * current:.5f}"])
        rf.emit(f"iip3_code{code}_dbm", result.worst_dbm)
        rf.emit(f"i_m3_code{code}_ma", 1e3 * current)
    with open(run.dir / "iip3_band.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["corner", "code", "tabled", "iip3_dbm", "i_m3_ma"])
        table.writerows(rows)


def wake_tones():
    """Two tones at -25 dBm from WAKE_S after pd falls, against the settled circuit's, for runs/."""
    run = rf.Run()
    code = rf.trim_code(run.corner)
    woken, floor, _, _ = tones.iip3_point(run, code, PIN_DBM, "wake_tones", start=ENTER_S + HELD_S + WAKE_S,
                                          pd=pd_pulse(run.vdd))
    settled, _, _, _ = tones.iip3_point(run, code, PIN_DBM, "settled_tones")
    rf.emit("iip3_dbm", woken.worst_dbm)
    rf.emit("floor_dbc", floor)
    rf.emit("iip3_settled_dbm", settled.worst_dbm)
    rf.emit("iip3_change_db", woken.worst_dbm - settled.worst_dbm)
    rf.emit("trim_code", code)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    group = parser.add_mutually_exclusive_group()
    # the 20 us ramp with pd low throughout (make power-up, a record)
    group.add_argument("--pd-low", action="store_true")
    # the IIP3 band's code sweep at tt (make iip3-band)
    group.add_argument("--band", action="store_true")
    # two tones after a wake-up (make wake-tones)
    group.add_argument("--tones", action="store_true")
    args = parser.parse_args()
    rf.main(band if args.band else wake_tones if args.tones else lambda: bench(not args.pd_low))
