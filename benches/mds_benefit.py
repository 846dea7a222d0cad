# ----------------------------------------------------------------------------
# mds_benefit.py    IIP3 gained by the auxiliary path, schematic, tt
# ----------------------------------------------------------------------------
# The specification sets this row on the schematic, so the bench stays there once
# the leaves are drawn: its decks include $SIGNOFF_HEADER and spice/CELL.spice
# themselves, and its entry in signoff/rosds.toml lists no cell (a bench that lists
# cells must simulate signoff's netlist, the extraction). Its code comes from the trim
# rule on the schematic's own DC sweeps, not from the extracted trim table.

import time

from benches import rf, tones
from trim import search

PIN_DBM = -25.0
M3      = "@n.xdut.xaux.xm3.nsg13_lv_nmos"


# --- Gain at 2.44 GHz, vaux and M3's current ---
def gain_db(run, code):
    gain, (vaux, i3) = rf.gain_and_op(run, code, f"gain{code}", ("v(xdut.vaux)", f"{M3}[ids]"))
    return gain, vaux, i3


# --- Bench ---
# aux off, gate grounded at DC only (DR-7): code 0, dac4 delivers nothing, M3r pulls
# vaux to VSS behind Rb3; Cc and M3 stay, the input loop keeps its tuning
def bench():
    run = rf.Run(schematic=True)
    start = time.monotonic()
    points = search.sweep_codes(run)
    code = search.rule_code(points)
    rule_seconds = time.monotonic() - start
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
    rf.emit("cancel_ratio", search.cancel_ratio(search.by_code(points)[code]))
    rf.emit("cancel_ratio_below", search.cancel_ratio(search.by_code(points)[code - 1]))
    rf.emit("rule_seconds", rule_seconds)
    table = search.table_code(run.corner)
    if table is None:
        print(f"trim table: no code for {run.corner}")
    else:
        rf.emit("table_code", table)


if __name__ == "__main__":
    rf.main(bench)
