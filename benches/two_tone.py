"""two_tone: input IP3 of rosds at its corner's trim code, tones at 2.42 and 2.46 GHz at -25 dBm
each from the 50 ohm port. Prints iip3_dbm (the worse side), floor_dbc (the largest bin of the
RFOUT spectrum between 1.21 and 3.69 GHz that is no mixing product up to the ninth order, against
the weaker tone), and both sides for the record."""

from benches import rf, tones

PIN_DBM = -25.0


def bench():
    run = rf.Run()
    code = rf.trim_code(run.corner)
    result, floor, _, _ = tones.iip3_point(run, code, PIN_DBM, "two_tone")
    rf.emit("iip3_dbm", result.worst_dbm)
    rf.emit("floor_dbc", floor)
    rf.emit("iip3_low_dbm", result.low_dbm)
    rf.emit("iip3_high_dbm", result.high_dbm)
    rf.emit("trim_code", code)


if __name__ == "__main__":
    rf.main(bench)
