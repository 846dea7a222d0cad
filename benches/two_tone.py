# ----------------------------------------------------------------------------
# two_tone.py    input IP3 at -25 dBm per tone
# ----------------------------------------------------------------------------
# benches two_tone (the tabled code) and two_tone_code0 (--code 0, aux off),
# where the model is first held to the transistors
import argparse

from benches import rf, tones

PIN_DBM = -25.0     # a tone


# --- Bench ---
def bench(code=None):
    run = rf.Run()
    code = rf.trim_code(run.corner) if code is None else code
    result, floor, _, _ = tones.iip3_point(run, code, PIN_DBM, "two_tone")
    rf.emit("iip3_dbm", result.worst_dbm)
    rf.emit("floor_dbc", floor)
    rf.emit("iip3_low_dbm", result.low_dbm)
    rf.emit("iip3_high_dbm", result.high_dbm)
    rf.emit("trim_code", code)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="two tones at -25 dBm")
    parser.add_argument("--code", type=int, choices=range(16), help="a fixed code in place of the tabled one")
    args = parser.parse_args()
    rf.main(lambda: bench(args.code))
