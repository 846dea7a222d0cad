# ----------------------------------------------------------------------------
# bias_mirror.py    bias mirror from the kit's PCells
# ----------------------------------------------------------------------------
import pya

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
# replica row, left to right (D: dummy)
REPLICA_ROW   = ["D", "M2RA", "M1RA", "M2RB", "M2CA", "M2CB", "M2RC", "M1RB", "M2RD", "D"]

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
STRAP       = 0.16     # M1 on a source or drain
PAD         = 0.29     # M1 pad under Via1
VIA         = 0.19     # Via1, Via2
TRACK       = 0.30     # M2 signal track
RAIL        = 1.00     # M2 source rail
TIE_RAIL    = 0.60     # M2 on a tie
GLOB_RAIL   = 2.00     # M2 supply, global band
TGAP        = 0.30     # M2 track space
M3W         = 0.30     # M3 riser
SUPPLY      = 1.50     # M3 supply riser
CH          = 7.00     # riser channel, each column end
UGAP        = 0.40     # Activ space between fingers
EDGE        = 1.00     # channel to first finger
CGAP        = 3.00     # between columns
SW_PITCH    = 1.40     # switch pitch
NW_GAP      = 1.00     # NMOS switches to the PMOS ones
NW_ENC      = 0.40     # NWell round the PMOS switches and their tie
TIE_GAP     = 0.40     # PMOS switches to their tie
TIE_W       = 1.00     # their ntap1, square (NBL.a)

# --- Layout, layers and helpers ---
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("bias_mirror")
L = {name: ly.layer(*ld) for name, ld in {
    "poly":  (5, 0),   "cont":  (6, 0),   "psd":   (14, 0),  "nwell": (31, 0),
    "m1":    (8, 0),   "v1":    (19, 0),  "m2":    (10, 0),  "v2":    (29, 0),
    "m3":    (30, 0),  "m2pin": (10, 2),  "m2txt": (10, 25)}.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(L[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


_pcells = {}


def pcell(name, x, y, rot=0, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    cell = _pcells[key]
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rot, False, x, y)))
    return cell


def via1(x, y):
    box("m1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    box("v1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def via2(x, y):
    box("v2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


# --- Interleaving, mirrored about the centre ---
def spread(counts):
    slots = [((i + 0.5) / n, name) for name, n in counts.items() for i in range(n)]
    return [name for _, name in sorted(slots)]


def array(counts, rows):
    half = spread({k: n // 2 for k, n in counts.items() if n // 2})
    odd = [k for k, n in counts.items() if n % 2]
    n = -(-(2 * len(half) + len(odd)) // rows)
    odd += ["D"] * (n * rows - 2 * len(half) - len(odd))  # inner dummies fill the array
    seq = half + odd + half[::-1]
    out = [seq[i * n:(i + 1) * n] for i in range(rows)]
    if rows % 2 == 0:                                   # odd fingers to the array's centre
        a, b, k = rows // 2 - 1, rows // 2, (n + 1) // 2
        out[a], out[b] = out[a][-k:] + out[a][:-k], out[b][k:] + out[b][:k]
    return out


# --- Stack items: bands, rows, ties ---
class Band:
    def __init__(self, nets, tie=None, rail=RAIL):
        self.nets, self.tie = nets, tie
        self.widths = [(TIE_RAIL if tie else rail) if n in ("vdd", "vss") and (tie or len(nets) > 3)
                       else TRACK for n in nets]
        self.height = (1.0 if tie else 0.6) + sum(self.widths) + TGAP * (len(nets) - 1) \
            + (0.0 if tie else 0.6)

    def place(self, x0, x1, y):
        self.x0, self.x1 = x0, x1
        self.track = {}
        if self.tie:
            model = {"ptap": "ptap1", "ntap": "ntap1"}[self.tie]
            cell = pcell(model, x0 + 0.5, y, w="%gu" % (x1 - x0 - 1.0), l="1u")
            m1 = cell.dbbox_per_layer(L["m1"])
            yc = y + m1.center().y
            self.track[self.nets[0]] = yc
            box("m2", x0, yc - TIE_RAIL / 2, x1, yc + TIE_RAIL / 2)
            x = x0 + 1.5
            while x < x1 - 1.5:
                box("v1", x - VIA / 2, yc - VIA / 2, x + VIA / 2, yc + VIA / 2)
                x += 2.0
            return
        yc = y + 0.6
        for net, w in zip(self.nets, self.widths):
            yc += w / 2
            self.track[net] = yc
            box("m2", x0, yc - w / 2, x1, yc + w / 2)
            yc += w / 2 + TGAP


class Row:
    # gates down, sources and drains up
    def __init__(self, units, finger, pitch=None, widths=None):
        self.units = units
        self.model, self.w, self.l = finger
        self.widths = widths or [self.w] * len(units)
        self.fpitch = self.l + 0.38                     # PCell strip pitch
        self.pitch = pitch or 0.3 + self.fpitch + UGAP
        self.height = max(self.widths) + 0.56 + 0.18 + 0.6

    def length(self):
        return self.pitch * len(self.units)

    def place(self, x0, y, below, above):
        ya = y + 0.3 + 0.56                             # Activ bottom
        kind = "pmos" if "pmos" in self.model else "nmos"
        if kind == "pmos":                              # one pSD a row (pSD.b)
            box("psd", x0 - 0.18, ya - 0.3, x0 + self.length() - UGAP + 0.18,
                ya + max(self.widths) + 0.3)
        for i, ((s, d, g), w) in enumerate(zip(self.units, self.widths)):
            x = x0 + i * self.pitch
            pcell(kind, x, ya, model=self.model, w="%gu" % w, ws="%gu" % w, l="%gu" % self.l, ng=1)
            for k, net in enumerate((s, d)):
                xs = x + 0.15 + k * self.fpitch
                yt = above.track[net]
                box("m1", xs - STRAP / 2, ya, xs + STRAP / 2, yt)
                via1(xs, yt)
            # gate head: poly, contacts, M1
            xg = x + 0.34 + self.l / 2
            hw = max(self.l, 0.30) / 2
            box("poly", xg - hw, ya - 0.14, xg + hw, ya - 0.56)
            ncont = 1 if self.l < 1.0 else 3
            for c in range(ncont):
                xc = xg + (c - (ncont - 1) / 2) * 0.6
                box("cont", xc - 0.08, ya - 0.30, xc + 0.08, ya - 0.46)
            pw = PAD / 2 if ncont == 1 else 0.8
            box("m1", xg - pw, ya - 0.25, xg + pw, ya - 0.51)
            yt = below.track[g]
            box("m1", xg - STRAP / 2, ya - 0.25, xg + STRAP / 2, yt)
            via1(xg, yt)


class ResRow:
    # rppd along x, both heads up
    def __init__(self, resistors):
        self.resistors = resistors                      # (w, l, net_a, net_b)
        self.height = max(w for w, _, _, _ in self.resistors) + 1.6

    def length(self):
        return sum(l + 1.22 + 2.0 for _, l, _, _ in self.resistors)

    def place(self, x0, y, below, above):
        x = x0
        for w, l, na, nb in self.resistors:
            # R90: body along x from x to x + l, heads beyond its ends
            xr = x + l + 0.61
            cell = pcell("rppd", xr, y + 0.8, rot=90, w="%gu" % w, l="%gu" % l, b=0)
            t = pya.DCplxTrans(1, 90, False, xr, y + 0.8)
            heads = sorted((t * s.dbbox() for s in cell.shapes(L["m1"]).each()),
                           key=lambda b: b.center().x)
            for head, net in zip(heads, (nb, na)):
                xs = head.center().x
                yt = above.track[net]
                box("m1", xs - 0.14, head.top - 0.3, xs + 0.14, yt)
                via1(xs, yt)
            x += l + 1.22 + 2.0


class Switches:
    # NMOS switches, then the PMOS ones in an NWell with their tie
    def __init__(self):
        self.n = Row([NETS[k] for k in PD_NMOS], N_SWITCH, SW_PITCH, list(PD_NMOS.values()))
        self.p = Row([NETS[k] for k in PD_PMOS], P_SWITCH, SW_PITCH, list(PD_PMOS.values()))
        self.height = max(self.n.height, self.p.height)

    def length(self):
        return self.n.length() + NW_GAP + self.p.length() + TIE_GAP + TIE_W

    def place(self, x0, y, below, above):
        self.n.place(x0, y, below, above)
        xp = x0 + self.n.length() + NW_GAP
        self.p.place(xp, y, below, above)
        ya = y + 0.3 + 0.56
        xt = xp + self.p.length() + TIE_GAP
        pcell("ntap1", xt, ya, w="%gu" % TIE_W, l="%gu" % TIE_W)
        xc, yt = xt + TIE_W / 2, above.track["vdd"]
        box("m1", xc - STRAP / 2, ya + TIE_W / 2, xc + STRAP / 2, yt)
        via1(xc, yt)
        box("nwell", xp - NW_ENC, ya - NW_ENC, xt + TIE_W + NW_ENC,
            ya + max(self.p.widths) + NW_ENC)


# --- Units of each row ---
def units(names, rail):
    return [NETS.get(n, (rail,) * 3) for n in ["D"] + names + ["D"]]


p_rows = array(PMOS_MIRROR, P_ROWS)
n_rows = array(NMOS_LOWER, N_ROWS)
replica = [NETS.get(n, ("vss",) * 3) for n in REPLICA_ROW]

G_P, SD_P = ["pb", "vdd"], ["vdd", "pb", "vg1", "vcas"]
G_NL, SD_NL = ["bn", "vss"], ["vss", "xi", "xp", "xd"]
G_NC, SD_NC = ["iref", "vss"], ["vss", "xi", "xp", "xd", "bn", "pb", "idac"]

nmos_column = [Band(["vss"], tie="ptap")]
for names in n_rows:
    cascodes = [NMOS_CASCODE.get(n, n) for n in names]
    nmos_column += [Band(G_NL), Row(units(names, "vss"), N_FINGER), Band(SD_NL),
                    Band(G_NC), Row(units(cascodes, "vss"), N_FINGER), Band(SD_NC),
                    Band(["vss"], tie="ptap")]
right_column = [Band(["vss"], tie="ptap"), Band(["vg1", "vcas", "vss"]),
                Row(replica, M1_FINGER, pitch=1.4),
                Band(["vss", "vg1", "mr", "sr1", "vcas", "yc"]),
                ResRow([(R_S1[0], R_S1[1], "sr1", "vss"), (R_Y[0], R_Y[1], "yc", "vss")]),
                Band(["sr1", "yc", "vss"]), Band(["vss"], tie="ptap"),
                ResRow([(R_IN[0], R_IN[1], "iref", "bn")]), Band(["iref", "bn"]),
                Band(["vss"], tie="ptap"), Band(["pd", "pdb"]), Switches()]

glob = Band(["vss", "pd", "iref", "bn", "pb", "vg1", "vcas", "idac", "pdb", "vdd"], rail=GLOB_RAIL)

pmos_column = [Band(["vdd"], tie="ntap")]
for i, names in enumerate(p_rows):
    pmos_column += [Band(G_P), Row(units(names, "vdd"), P_FINGER), Band(SD_P)]
    if i % 2:
        pmos_column += [Band(["vdd"], tie="ntap")]


# --- Placement ---
def width(column):
    return max(item.length() for item in column if not isinstance(item, Band)) + 2 * (EDGE + CH)


def height(column):
    return sum(item.height for item in column)


def place(column, x0, x1, y, cap=None):
    # cap: a band placed over the column, for a row at its top
    items = []
    for item in column:
        if isinstance(item, Band):
            item.place(x0, x1, y)
        items.append((item, y))
        y += item.height
    stack = column + [cap]
    for k, (item, yi) in enumerate(items):
        if not isinstance(item, Band):
            item.place(x0 + CH + EDGE, yi, stack[k - 1], stack[k + 1])
    return y


w_n, w_r, w_p = width(nmos_column), width(right_column), width(pmos_column)
w_all = max(w_p, w_n + CGAP + w_r)
y_g = max(height(nmos_column), height(right_column))
glob.place(0.0, w_all, y_g)
place(nmos_column, 0.0, w_n, 0.0)
place(right_column, w_n + CGAP, w_all, 0.0, cap=glob)
y_nw = y_g + glob.height + 2.0
y_top = place(pmos_column, 0.0, w_all, y_nw)
box("nwell", -0.5, y_nw - 0.5, w_all + 0.5, y_top + 0.5)

# --- M3 risers, one a net at each column end ---
risers = []


def riser(x0, x1, ys, net):
    w = SUPPLY if net in ("vdd", "vss") else M3W
    lo, hi = min(ys), max(ys)
    x = x0 + w / 2
    while any(abs(x - xr) < (w + wr) / 2 + 0.3 and lo < h + 0.5 and l < hi + 0.5
              for xr, wr, l, h in risers):
        x += 0.1
    assert x + w / 2 <= x1, "no room for an M3 riser"
    risers.append((x, w, lo, hi))
    box("m3", x - w / 2, lo - 0.15, x + w / 2, hi + 0.15)
    nv = int((w + 0.12) / 0.41)
    for y in ys:
        for i in range(nv):
            via2(x + (i - (nv - 1) / 2) * 0.41, y)


for column in (nmos_column, right_column, pmos_column):
    bands = [b for b in column if isinstance(b, Band)]
    x0, x1 = bands[0].x0, bands[0].x1
    for net in sorted({n for b in bands for n in b.track}):
        ys = [b.track[net] for b in bands + [glob] if net in b.track]
        if len(ys) > 1:
            riser(x0 + 0.3, x0 + CH, ys, net)
            riser(x1 - CH, x1 - 0.3, ys, net)

# --- Ports, at the global band's left end ---
for net in PORTS:
    y = glob.track[net]
    box("m2pin", 0.0, y - TRACK / 2, 1.0, y + TRACK / 2)
    top.shapes(L["m2txt"]).insert(pya.DText(net, 0.5, y))
    top.shapes(L["m2pin"]).insert(pya.DText(net, 0.5, y))

opts = pya.SaveLayoutOptions()
opts.write_context_info = False
ly.write(out, opts)
