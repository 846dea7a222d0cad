# ----------------------------------------------------------------------------
# two_tone.py    input IP3 at -25 dBm per tone
# ----------------------------------------------------------------------------
# benches two_tone (the tabled code) and mds_corners (--code0: the tabled code and code 0, aux
# off, side by side), whose code-0 figure the model is first held to
import argparse
from concurrent.futures import ThreadPoolExecutor

from benches import rf, tones

PIN_DBM = -25.0     # a tone


# --- Bench ---
def point(run, code, name):
    result, floor, _, _ = tones.iip3_point(run, code, PIN_DBM, name)
    return result, floor


def emit(result, floor, tag=""):
    rf.emit(f"iip3{tag}_dbm", result.worst_dbm)
    rf.emit(f"floor{tag}_dbc", floor)
    rf.emit(f"iip3{tag}_low_dbm", result.low_dbm)
    rf.emit(f"iip3{tag}_high_dbm", result.high_dbm)


def bench():
    run = rf.Run()
    code = rf.trim_code(run.corner)
    emit(*point(run, code, "two_tone"))
    rf.emit("trim_code", code)


# Benches share no results, so the tabled code is run again beside code 0 here.
def bench_code0():
    run = rf.Run()
    code = rf.trim_code(run.corner)
    with ThreadPoolExecutor(2) as pool:
        tabled = pool.submit(point, run, code, "two_tone")
        off = pool.submit(point, run, 0, "two_tone_code0")
        (result, floor), (result0, floor0) = tabled.result(), off.result()
    emit(result, floor)
    emit(result0, floor0, "_code0")
    rf.emit("iip3_over_code0_db", result.worst_dbm - result0.worst_dbm)
    rf.emit("trim_code", code)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="two tones at -25 dBm")
    parser.add_argument("--code0", action="store_true", help="code 0 beside the tabled code, and the difference")
    args = parser.parse_args()
    rf.main(bench_code0 if args.code0 else bench)
