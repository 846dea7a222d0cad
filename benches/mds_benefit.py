"""mds_benefit: what the auxiliary path buys, on the schematic at typical.

It stays on the schematic once the leaves are drawn (the specification's row): its decks include
the leaves' spice/CELL.spice in place of signoff's netlist of their extraction.

IIP3 at the corner's trim code minus IIP3 with the auxiliary gate grounded at DC only (DR-7):
code 0, at which dac4 delivers no current, so M3's replica pulls vaux to VSS behind Rb3 while Cc
and M3 stay in the circuit and the input loop keeps its tuning. Prints iip3_gain_db, the IIP3 of
both states, the gain at 2.44 GHz in both (gain_delta_db, the difference, trimmed minus off), and
vaux and M3's current at code 0 to show that the gate is at ground."""

import math

from measure import raw
from benches import rf, tones

PIN_DBM = -25.0
M3 = "@n.xdut.xaux.xm3.nsg13_lv_nmos"


def gain_db(run, code):
    body = f"""
{rf.dut(code)}
VS src 0 dc 0 ac 2
RS src rfin {rf.RS}
.control
op
print v(xdut.vaux) {M3}[ids]
ac lin 1 {rf.F0} {rf.F0}
write gain{code}.raw v(rfout)
.endc
"""
    log = run.ngspice(f"gain{code}", run.deck(f"gain at code {code}", body))
    gain = abs(raw.last_plot(run.dir / f"gain{code}.raw", "AC")["v(rfout)"][0])
    return 20 * math.log10(gain), rf.measured(log, "v(xdut.vaux)"), rf.measured(log, f"{M3}[ids]")


def bench():
    run = rf.Run(schematic=True)
    code = rf.trim_code(run.corner)
    if code == 0:
        raise rf.BenchError(f"the trim code at {run.corner} is 0, the auxiliary path's off state: nothing to compare")
    on, _, _, _ = tones.iip3_point(run, code, PIN_DBM, "tones_trimmed")
    off, _, _, _ = tones.iip3_point(run, 0, PIN_DBM, "tones_off")
    gain_on, _, _ = gain_db(run, code)
    gain_off, vaux_off, i3_off = gain_db(run, 0)
    rf.emit("iip3_gain_db", on.worst_dbm - off.worst_dbm)
    rf.emit("iip3_trimmed_dbm", on.worst_dbm)
    rf.emit("iip3_aux_off_dbm", off.worst_dbm)
    rf.emit("gain_delta_db", gain_on - gain_off)
    rf.emit("gain_trimmed_db", gain_on)
    rf.emit("gain_aux_off_db", gain_off)
    rf.emit("vaux_off_v", vaux_off)
    rf.emit("m3_current_off_ua", 1e6 * i3_off)
    rf.emit("trim_code", code)


if __name__ == "__main__":
    rf.main(bench)
