# ----------------------------------------------------------------------------
# beta_ref.py    constant-gm reference from the kit's PCells
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from biascore import Band, Row, ResRow, Small, draw, interleave, units     # noqa: E402

# --- Sizes, one finger a PCell ---
#  device    fingers   role
NMOS_PAIR = {
    "MA":     4,       # diode side
    "MB":     16,      # K = 4, over R
}
NMOS_CASCODE = {       # above their lower devices, one for one
    "MA":     "MCA",
    "MB":     "MCB",
}
PMOS_MIRROR = {
    "MPB":    16,      # diode
    "MPA":    16,      # into MA's branch
    "MPO":    16,      # output, iref
    "MPT":    1,       # timer, itim: the row's centre
}
#  device   w, um    l, um
SMALL_NMOS = {
    "MSS":   (4.0,     2.0),     # start-up sense
    "MSI":   (0.5,     0.5),     # start-up pull on pg
    "PDX":   (0.5,     0.13),    # x low
    "PDN":   (1.0,     0.13),    # ng low
    "IPN":   (1.0,     0.13),    # pd inverter
}
SMALL_PMOS = {
    "MSP":   (0.3,     10.0),    # start-up pull-up
    "IPP":   (2.0,     0.13),    # pd inverter
    "PDP":   (2.0,     0.13),    # pg high
}
#  finger           model           w        l
N_FINGER      = ("sg13_lv_nmos",   2.0,     2.0)
P_FINGER      = ("sg13_lv_pmos",   4.0,     4.0)
#  resistor  w        l        ends
RESISTORS = [
    (1.0,    30.0,    "a",     "ng"),      # RC, cascode gate step
    (1.0,    18.7,    "sr",    "vss"),     # R, the law's
]

# --- Terminals: source, drain, gate ---
NETS = {
    "MA":   ("vss", "na",   "ng"),    "MB":   ("sr",  "nb",   "ng"),
    "MCA":  ("na",  "ng",   "a"),     "MCB":  ("nb",  "pg",   "a"),
    "MPB":  ("vdd", "pg",   "pg"),    "MPA":  ("vdd", "a",    "pg"),
    "MPO":  ("vdd", "iref", "pg"),    "MPT":  ("vdd", "itim", "pg"),
    "MSS":  ("vss", "x",    "ng"),    "MSI":  ("vss", "pg",   "x"),
    "PDX":  ("vss", "x",    "pd"),    "PDN":  ("vss", "ng",   "pd"),
    "IPN":  ("vss", "pdb",  "pd"),    "MSP":  ("vdd", "x",    "pd"),
    "IPP":  ("vdd", "pdb",  "pd"),    "PDP":  ("vdd", "pg",   "pdb"),
}
PORTS = ["iref", "itim", "pd", "pdb", "vdd", "vss"]

# --- Drawing rules, um ---
SMALL_PITCH = 1.40     # least pitch of the small devices

# --- Columns ---
pair = interleave(NMOS_PAIR)
cascodes = [NMOS_CASCODE[n] for n in pair]
mirror = interleave(PMOS_MIRROR)

lower_column = [Band(["vss"], tie="ptap"),
                Band(["ng", "vss"]), Row(N_FINGER[0], units(NETS, pair, "vss", N_FINGER)),
                Band(["vss", "sr", "na", "nb"]), Band(["vss"], tie="ptap")]
cascode_column = [Band(["vss"], tie="ptap"),
                  Band(["a", "vss"]), Row(N_FINGER[0], units(NETS, cascodes, "vss", N_FINGER)),
                  Band(["vss", "na", "nb", "ng", "pg"]), Band(["vss"], tie="ptap")]
res_column = [Band(["vss"], tie="ptap"), ResRow(RESISTORS[:1]), Band(["a", "ng"]),
              ResRow(RESISTORS[1:]), Band(["sr", "vss"]), Band(["vss"], tie="ptap")]
small_n = [NETS[k] + size for k, size in SMALL_NMOS.items()]
small_p = [NETS[k] + size for k, size in SMALL_PMOS.items()]
small = Small(Row("sg13_lv_nmos", small_n, SMALL_PITCH), Row("sg13_lv_pmos", small_p, SMALL_PITCH))
small_column = [Band(["vss"], tie="ptap"), Band(["pd", "pdb", "ng", "x"]), small,
                Band(["vss", "x", "pg", "ng", "pdb", "vdd"])]

# itim, the timer's ramp, beside VDD alone; pd and pdb apart from sr and ng
glob = Band(["pd", "pdb", "vss", "na", "nb", "sr", "ng", "a", "pg", "iref", "vdd", "itim"])

pmos_column = [Band(["vdd"], tie="ntap"),
               Band(["pg", "vdd"]), Row(P_FINGER[0], units(NETS, mirror, "vdd", P_FINGER)),
               Band(["itim", "vdd", "iref", "pg", "a"]), Band(["vdd"], tie="ntap")]

# --- Drawing ---
bottom = [lower_column, cascode_column, res_column, small_column]
draw("beta_ref", bottom, glob, pmos_column, PORTS, out)
