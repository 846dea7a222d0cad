# ----------------------------------------------------------------------------
# pd_cycle.py    gain of a -40 dBm tone after a power-down cycle
# ----------------------------------------------------------------------------
import numpy as np

from measure import raw, twotone
from benches import rf

# --- Power-up, power-down, wake-up, tone ---
RAMP_S      = 200e-9     # VDD ramp from 0 V, pd high with it
RELEASE_S   = 300e-9     # pd falls, VDD within its range (the datasheet's power-up sequence)
ENTER_S     = 2.0e-6     # pd rises from the running state
LEAVE_S     = 3.0e-6     # pd falls
EDGE_S      = 1e-9
TONE_S      = 5.0e-6     # the wake-up's 2 us after pd falls
PERIODS     = 20         # DFT over the last 20 periods
RUN_PERIODS = 60
PIN_DBM     = -40.0
COARSE_S    = 2e-9       # largest step: before the tone only the bias moves
RUNNING_A   = 5e-3       # the supply current that shows the circuit running before pd rises


# --- Bench ---
# the step is held fine from the tone on (rf.pacer): with 13 ps steps gear's damping read
# the gain 0.46 dB low
def bench():
    run = rf.Run()
    code = rf.trim_code(run.corner)
    gain_settled_db, _ = rf.gain_and_op(run, code, "settled", ("i(vsup)",))
    emf = twotone.available_power_emf(PIN_DBM, rf.RS)
    stop = TONE_S + RUN_PERIODS / rf.F0
    supply = f"pwl(0 0 {RAMP_S:.4g} {{vdd}})"
    pd = (f"pwl(0 0 {RAMP_S:.6g} {{vdd}} {RELEASE_S:.6g} {{vdd}} {RELEASE_S + EDGE_S:.6g} 0 "
          f"{ENTER_S:.6g} 0 {ENTER_S + EDGE_S:.6g} {{vdd}} {LEAVE_S:.6g} {{vdd}} {LEAVE_S + EDGE_S:.6g} 0)")
    body = f"""
{rf.dut(code, supply=supply, pd="vpd")}
VPD vpd 0 {pd}
VS src 0 dc 0 sin(0 {emf:.9g} {rf.F0:.6g} {TONE_S:.6g} 0 0)
RS src rfin {rf.RS}
{rf.pacer(TONE_S)}
.control
save v(rfout) i(vsup)
tran 10p {stop + 20e-12:.6g} 0 {COARSE_S:.3g} uic
write pd_cycle.raw v(rfout) i(vsup)
.endc
"""
    run.ngspice("pd_cycle", run.deck("power-up, power-down and wake-up, then a tone", body), minutes=20)
    plot = raw.last_plot(run.dir / "pd_cycle.raw", "Transient")
    time = plot["time"]
    before = (time > ENTER_S - 0.1e-6) & (time <= ENTER_S)
    running = -float(np.mean(plot["i(vsup)"][before]))
    if not running > RUNNING_A:
        raise rf.BenchError(f"the circuit was not running before pd rose ({1e3 * running:.3g} mA)")
    gain_db = rf.tone_gain_db(plot, stop, emf, PERIODS)
    rf.emit("idd_running_ma", 1e3 * running)
    rf.emit("gain_db", gain_db)
    rf.emit("gain_settled_db", gain_settled_db)
    rf.emit("gain_error_db", gain_db - gain_settled_db)
    rf.emit("trim_code", code)


if __name__ == "__main__":
    rf.main(bench)
