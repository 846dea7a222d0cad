"""small_signal: gain, noise figure, S11 and stability of rosds at its corner's trim code.

Gain and NF come from .ac and .noise with RFOUT loaded by the mixer's 150 fF alone (DR-6). The
source resistor is noiseless and NF = 1 + S_in / (4 k T0 Rs) with T0 = 290 K: the same as a source
at 290 K, whatever the corner's temperature (ngspice 45 takes a resistor's instance temp= as
TNOM + temp for noise, design notes); S11 and mu from .sp in a deck of its own, with AC-coupled 50 ohm
ports at RFIN and RFOUT and the 150 fF kept inside the two-port.
Prints gain_db (2.44 GHz, half the source EMF to RFOUT), nf_db (2.44 GHz), s11_max_db
(2.40 to 2.48 GHz) and mu_min (0.1 to 10 GHz).
"""

import math

from measure import noise, raw, sparams
from benches import rf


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


def s_parameters(run, code):
    body = f"""
{rf.dut(code)}
* 50 ohm ports; RFIN is DC-coupled (Cb is inside rosds), RFOUT AC-coupled so the port does not
* load the follower's bias. 150 fF stays at RFOUT inside the two-port.
VP1 rfin 0 dc 0 ac 1 portnum 1 z0 {rf.RS}
CK2 rfout p2 1u
VP2 p2 0 dc 0 ac 0 portnum 2 z0 {rf.RS}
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
