# ----------------------------------------------------------------------------
# small_signal.py    gain, noise figure, S11 and stability
# ----------------------------------------------------------------------------
import math

from measure import noise, raw, sparams
from benches import rf


# --- Gain and noise figure, 150 fF load alone (DR-6) ---
# source resistor noiseless: NF = 1 + S_in / (4 k T0 Rs), T0 = 290 K at any corner
def ac_and_noise(run, code):
    body = f"""
{rf.dut(code)}
* The 50 ohm source: EMF of 2 V, so RFOUT in volts is the gain from half the EMF.
VS src 0 dc 0 ac 2
RS src rfin {rf.RS} noisy=0
.control
ac lin 1 {rf.F0} {rf.F0}
write ac.raw v(rfout)
noise v(rfout) vs lin 1 {rf.F0} {rf.F0}
setplot noise1
write noise.raw
.endc
"""
    run.ngspice("ac_noise", run.deck("small_signal .ac and .noise", body))
    gain = abs(raw.last_plot(run.dir / "ac.raw", "AC")["v(rfout)"][0])
    if not gain > 0:
        raise rf.BenchError("no signal at RFOUT")
    return 20 * math.log10(gain), noise.nf_db_at(raw.last_plot(run.dir / "noise.raw", "Noise Spectral"), rf.F0, rs=rf.RS, noiseless_source=True)


# --- S11 and mu, 50 ohm ports, 150 fF inside the two-port ---
def s_parameters(run, code):
    body = f"""
{rf.dut(code)}
{rf.ports()}
.control
sp lin 991 0.1g 10g
write sp.raw s_1_1 s_1_2 s_2_1 s_2_2
sp lin 81 2.40g 2.48g
write sp_band.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
"""
    run.ngspice("sp", run.deck("small_signal .sp", body))
    wide = raw.last_plot(run.dir / "sp.raw", "SP")
    band = raw.last_plot(run.dir / "sp_band.raw", "SP")
    return sparams.s11_max_db(band, 2.40e9, 2.48e9), sparams.mu_min(wide, 0.1e9, 10e9)


# --- Bench ---
def bench():
    run = rf.Run()
    code = rf.trim_code(run.corner)
    gain_db, nf_db = ac_and_noise(run, code)
    s11_db, mu = s_parameters(run, code)
    rf.emit("gain_db", gain_db)
    rf.emit("nf_db", nf_db)
    rf.emit("s11_max_db", s11_db)
    rf.emit("mu_min", mu.mu)
    rf.emit("mu_min_ghz", mu.freq / 1e9)
    rf.emit("trim_code", code)


if __name__ == "__main__":
    rf.main(bench)
