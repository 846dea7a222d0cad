# ----------------------------------------------------------------------------
# bias_mirror.py    bias mirror from the kit's PCells
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from biascore import Band, Row, ResRow, Small, array, draw, units     # noqa: E402

# --- Sizes, one finger a PCell ---
#  device    fingers   role
PMOS_MIRROR = {
    "MPD":    8,       # diode, 20 uA
    "MPR":    88,      # M1 replica, 220 uA
    "MPC":    48,      # cascode-bias stack
}
NMOS_LOWER = {
    "MN0":    25,      # diode
    "MNP":    25,      # into MPD
    "MND":    8,       # idac
}
NMOS_CASCODE = {       # above their lower devices, one for one
    "MN0":    "MCI",
    "MNP":    "MCP",
    "MND":    "MCD",
}
#  switch    w, um    node
PD_NMOS = {
    "PDI":    1.0,     # iref to VSS
    "PDN":    1.0,     # bn
    "PDG":    4.0,     # vg1
    "PDC":    2.0,     # vcas
}
PD_PMOS = {
    "PDP":    2.0,     # pb to VDD
    "PDU":    2.0,     # idac
}
#  finger           model           w        l
P_FINGER      = ("sg13_lv_pmos",   4.0,     2.0)
N_FINGER      = ("sg13_lv_nmos",   1.0,     2.0)
M1_FINGER     = ("sg13_lv_nmos",   2.0,     0.13)     # lna_main's M1 finger
N_SWITCH      = ("sg13_lv_nmos",   1.0,     0.13)     # w from PD_NMOS
P_SWITCH      = ("sg13_lv_pmos",   2.0,     0.13)     # w from PD_PMOS
P_ROWS        = 3                                     # PMOS mirror rows (3: least area)
N_ROWS        = 2                                     # NMOS rows, lower and cascode each
#  resistor      w        l
R_IN          = (1.0,     28.0)
R_S1          = (8.0,     3.3)
R_Y           = (1.0,     14.0)
# replica row, left to right, between its end dummies
REPLICA_ROW   = ["M2RA", "M1RA", "M2RB", "M2CA", "M2CB", "M2RC", "M1RB", "M2RD"]

# --- Terminals: source, drain, gate ---
NETS = {
    "MPD":  ("vdd", "pb",   "pb"),    "MPR":  ("vdd", "vg1",  "pb"),
    "MPC":  ("vdd", "vcas", "pb"),
    "MN0":  ("vss", "xi",   "bn"),    "MNP":  ("vss", "xp",   "bn"),
    "MND":  ("vss", "xd",   "bn"),    "MCI":  ("xi",  "bn",   "iref"),
    "MCP":  ("xp",  "pb",   "iref"),  "MCD":  ("xd",  "idac", "iref"),
    "M2RA": ("mr",  "vg1",  "vcas"),  "M2RB": ("mr",  "vg1",  "vcas"),
    "M2RC": ("mr",  "vg1",  "vcas"),  "M2RD": ("mr",  "vg1",  "vcas"),
    "M1RA": ("sr1", "mr",   "vg1"),   "M1RB": ("sr1", "mr",   "vg1"),
    "M2CA": ("yc",  "vcas", "vcas"),  "M2CB": ("yc",  "vcas", "vcas"),
    "PDI":  ("vss", "iref", "pd"),    "PDN":  ("vss", "bn",   "pd"),
    "PDG":  ("vss", "vg1",  "pd"),    "PDC":  ("vss", "vcas", "pd"),
    "PDP":  ("vdd", "pb",   "pdb"),   "PDU":  ("vdd", "idac", "pdb"),
}
PORTS = ["iref", "vg1", "vcas", "idac", "pd", "pdb", "vdd", "vss"]

# --- Drawing rules, um ---
GLOB_RAIL     = 2.00     # M2 supply, global band
REPLICA_PITCH = 1.40     # replica row
SW_PITCH      = 1.40     # switches

# --- Columns ---
p_rows = array(PMOS_MIRROR, P_ROWS)
n_rows = array(NMOS_LOWER, N_ROWS)

G_P, SD_P = ["pb", "vdd"], ["vdd", "pb", "vg1", "vcas"]
G_NL, SD_NL = ["bn", "vss"], ["vss", "xi", "xp", "xd"]
G_NC, SD_NC = ["iref", "vss"], ["vss", "xi", "xp", "xd", "bn", "pb", "idac"]

nmos_column = [Band(["vss"], tie="ptap")]
for names in n_rows:
    cascodes = [NMOS_CASCODE.get(n, n) for n in names]
    nmos_column += [Band(G_NL), Row(N_FINGER[0], units(NETS, names, "vss", N_FINGER)), Band(SD_NL),
                    Band(G_NC), Row(N_FINGER[0], units(NETS, cascodes, "vss", N_FINGER)),
                    Band(SD_NC), Band(["vss"], tie="ptap")]
n_switches = [NETS[k] + (w, N_SWITCH[2]) for k, w in PD_NMOS.items()]
p_switches = [NETS[k] + (w, P_SWITCH[2]) for k, w in PD_PMOS.items()]
switches = Small(Row(N_SWITCH[0], n_switches, SW_PITCH), Row(P_SWITCH[0], p_switches, SW_PITCH))
right_column = [Band(["vss"], tie="ptap"), Band(["vg1", "vcas", "vss"]),
                Row(M1_FINGER[0], units(NETS, REPLICA_ROW, "vss", M1_FINGER), REPLICA_PITCH),
                Band(["vss", "vg1", "mr", "sr1", "vcas", "yc"]),
                ResRow([(R_S1[0], R_S1[1], "sr1", "vss"), (R_Y[0], R_Y[1], "yc", "vss")]),
                Band(["sr1", "yc", "vss"]), Band(["vss"], tie="ptap"),
                ResRow([(R_IN[0], R_IN[1], "iref", "bn")]), Band(["iref", "bn"]),
                Band(["vss"], tie="ptap"), Band(["pd", "pdb"]), switches]

glob = Band(["vss", "pd", "iref", "bn", "pb", "vg1", "vcas", "idac", "pdb", "vdd"], rail=GLOB_RAIL)

pmos_column = [Band(["vdd"], tie="ntap")]
for i, names in enumerate(p_rows):
    pmos_column += [Band(G_P), Row(P_FINGER[0], units(NETS, names, "vdd", P_FINGER)), Band(SD_P)]
    if i % 2:
        pmos_column += [Band(["vdd"], tie="ntap")]

# --- Drawing ---
# The right column runs out to the PMOS column's right end, its risers with it.
draw("bias_mirror", [nmos_column, right_column], glob, pmos_column, PORTS, out, fill=True)
