# ----------------------------------------------------------------------------
# function.py    gain of a -40 dBm tone from power-up (DR-9)
# ----------------------------------------------------------------------------
import numpy as np

from measure import raw, twotone
from benches import rf

# --- Power-up and tone ---
RAMP_S      = 200e-9     # VDD ramp from 0 V; trim pins follow it through 1 kohm
TONE_S      = 1.5e-6     # tone start: feed_bypass opens by 1.1 us (startup bench), the bias has settled
PERIODS     = 20         # DFT over the last 20 periods
RUN_PERIODS = 60         # tone periods simulated
PIN_DBM     = -40.0


# --- The settled circuit at the same code: operating point and .ac (R13) ---
# small_signal's gain, from the same netlist; the supply current of the operating point
def settled(run, code):
    gain_db, (i_sup,) = rf.gain_and_op(run, code, "settled", ("i(vsup)",))
    return gain_db, -1e3 * i_sup


# --- Bench ---
# gain: the tone at RFOUT over half the source EMF; against the settled circuit's
def bench():
    run = rf.Run()
    code = rf.trim_code(run.corner)
    gain_settled_db, idd_settled_ma = settled(run, code)
    emf = twotone.available_power_emf(PIN_DBM, rf.RS)
    period = 1 / rf.F0
    stop = TONE_S + RUN_PERIODS * period
    supply = f"pwl(0 0 {RAMP_S:.4g} {{vdd}})"
    body = f"""
{rf.dut(code, supply=supply)}
VS src 0 dc 0 sin(0 {emf:.9g} {rf.F0:.6g} {TONE_S:.6g} 0 0)
RS src rfin {rf.RS}
.control
save v(rfout) i(vsup)
tran 10p {stop + 20e-12:.6g} 0 10p uic
write function.raw v(rfout) i(vsup)
.endc
"""
    run.ngspice("function", run.deck("function from power-up", body), minutes=20)
    plot = raw.last_plot(run.dir / "function.raw", "Transient")
    gain_db = rf.tone_gain_db(plot, stop, emf, PERIODS)
    time, out, idd = plot["time"], plot["v(rfout)"], plot["i(vsup)"]
    # supply current and RFOUT's settling, the last 50 ns before the tone
    before = (time > TONE_S - 50e-9) & (time < TONE_S)
    drift = np.ptp(out[before])
    idd_ma = -1e3 * float(np.mean(idd[before]))
    rf.emit("gain_db", gain_db)
    rf.emit("idd_ma", idd_ma)
    rf.emit("gain_settled_db", gain_settled_db)
    rf.emit("idd_settled_ma", idd_settled_ma)
    rf.emit("gain_error_db", gain_db - gain_settled_db)
    rf.emit("idd_error_pct", 100 * (idd_ma / idd_settled_ma - 1))
    rf.emit("rfout_drift_mv", 1e3 * drift)
    rf.emit("trim_code", code)


if __name__ == "__main__":
    rf.main(bench)
