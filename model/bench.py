# ----------------------------------------------------------------------------
# model/bench.py    the model bench: IIP3 and NF from block simulations
# ----------------------------------------------------------------------------
"""Run by signoff as the benches 'model' (the tabled code) and 'model_code0' (--code 0)."""

import argparse
import csv

from benches import rf
from model import decks, harmonic, noise, volterra

YIELD_DBM = -8.0     # the yield row's bound on each sample
PIN_DBM   = -25.0    # a tone, as two_tone


def write_terms(run, block, name):
    """Each element's share of the third-order product at RFOUT, both sides."""
    with open(run.dir / name, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["element", "im3_low_re", "im3_low_im", "im3_high_re", "im3_high_im"])
        for element in volterra.ELEMENTS:
            row = [element.name]
            for fa, fb in ((decks.F1, decks.F2), (decks.F2, decks.F1)):
                part = volterra.output(block, element.name, 2 * fa - fb) * volterra.third_order_current(block, element, fa, fa, -fb)
                row += [f"{part.real:.6g}", f"{part.imag:.6g}"]
            table.writerow(row)


def bench(fixed=None):
    run = rf.Run()
    code = rf.trim_code(run.corner) if fixed is None else fixed
    block = decks.simulate(run, code, decks.top_for_model(rf.TOP.read_text()))
    # the series summed at the two_tone bench's power: near the MDS null the fifth order moves
    # IIP3 by a few dB between -30 and -20 dBm, so the cubic limit is printed beside it
    result = harmonic.two_tone(block, PIN_DBM).iip3
    cubic = volterra.iip3(block)
    nf_db, parts = noise.nf_db(block, run)
    write_terms(run, block, "model_terms.csv")
    rf.emit("code", code)
    rf.emit("iip3_dbm", result.worst_dbm)
    rf.emit("iip3_low_dbm", result.low_dbm)
    rf.emit("iip3_high_dbm", result.high_dbm)
    rf.emit("iip3_cubic_dbm", cubic.worst_dbm)
    rf.emit("iip3_m8_pass", int(result.worst_dbm >= YIELD_DBM))
    rf.emit("nf_db", nf_db)
    rf.emit("nf_ngspice_db", block.nf_ngspice_db)
    total = sum(part.density for part in parts)
    for part in parts:
        rf.emit(f"nf_share_{part.name.lower().replace(' ', '_')}", part.density / total)
    rf.emit("i_m1_ma", 1e3 * block.current["M1"])
    rf.emit("i_m3_ma", 1e3 * block.current["M3"])
    rf.emit("cgs_m1_ff", 1e15 * block.cgate["M1"])
    rf.emit("cgs_m3_ff", 1e15 * block.cgate["M3"])
    for device in ("M1", "M3"):
        for n in (1, 2, 3):
            rf.emit(f"g{n}_{device.lower()}", block.g(device, n))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="the model bench")
    parser.add_argument("--code", type=int, choices=range(16), help="a fixed code in place of the tabled one")
    args = parser.parse_args()
    rf.main(lambda: bench(args.code))
