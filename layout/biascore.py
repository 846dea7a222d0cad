# ----------------------------------------------------------------------------
# biascore.py    column stacks of bias_mirror, beta_ref
# ----------------------------------------------------------------------------
import pya

# --- Drawing rules, um ---
STRAP       = 0.16     # M1 on a source or drain
PAD         = 0.29     # M1 pad under Via1
VIA         = 0.19     # Via1, Via2
TRACK       = 0.30     # M2 signal track
RAIL        = 1.00     # M2 source rail
TIE_RAIL    = 0.60     # M2 on a tie
TGAP        = 0.30     # M2 track space
M3W         = 0.30     # M3 riser
SUPPLY      = 1.50     # M3 supply riser
CH          = 7.00     # riser channel, each column end
UGAP        = 0.40     # Activ space between fingers
EDGE        = 1.00     # channel to first finger
CGAP        = 3.00     # between columns
NW_GAP      = 1.00     # small NMOS to the small PMOS
NW_ENC      = 0.40     # NWell round the small PMOS and their tie
TIE_GAP     = 0.40     # small PMOS to their tie
TIE_W       = 1.00     # their ntap1, square (NBL.a)

LAYERS = {
    "poly":  (5, 0),   "cont":  (6, 0),   "psd":   (14, 0),  "nwell": (31, 0),
    "m1":    (8, 0),   "v1":    (19, 0),  "m2":    (10, 0),  "v2":    (29, 0),
    "m3":    (30, 0),  "m2pin": (10, 2),  "m2txt": (10, 25)}


# --- Layout, layers and helpers ---
class Cell:
    def __init__(self, name):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)
        self.L = {name: self.ly.layer(*ld) for name, ld in LAYERS.items()}
        self.pcells = {}
        self.risers = []

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.L[layer]).insert(
            pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pcell(self, name, x, y, rot=0, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.ly.create_cell(name, "SG13_dev",
                                                   {k: str(v) for k, v in params.items()})
        cell = self.pcells[key]
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rot, False, x, y)))
        return cell

    def via1(self, x, y):
        self.box("m1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.box("v1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def via2(self, x, y):
        self.box("v2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def riser(self, x0, x1, ys, net):
        w = SUPPLY if net in ("vdd", "vss") else M3W
        lo, hi = min(ys), max(ys)
        x = x0 + w / 2
        while any(abs(x - xr) < (w + wr) / 2 + 0.3 and lo < h + 0.5 and l < hi + 0.5
                  for xr, wr, l, h in self.risers):
            x += 0.1
        assert x + w / 2 <= x1, "no room for an M3 riser"
        self.risers.append((x, w, lo, hi))
        self.box("m3", x - w / 2, lo - 0.15, x + w / 2, hi + 0.15)
        nv = int((w + 0.12) / 0.41)
        for y in ys:
            for i in range(nv):
                self.via2(x + (i - (nv - 1) / 2) * 0.41, y)


# --- Interleaving, mirrored about the centre ---
def spread(counts):
    slots = [((i + 0.5) / n, name) for name, n in counts.items() for i in range(n)]
    return [name for _, name in sorted(slots)]


def interleave(counts):
    half = spread({k: n // 2 for k, n in counts.items() if n // 2})
    odd = [k for k, n in counts.items() if n % 2]
    return half + odd + half[::-1]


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

    def place(self, cell, x0, x1, y):
        self.x0, self.x1 = x0, x1
        self.track = {}
        if self.tie:
            model = {"ptap": "ptap1", "ntap": "ntap1"}[self.tie]
            tie = cell.pcell(model, x0 + 0.5, y, w="%gu" % (x1 - x0 - 1.0), l="1u")
            m1 = tie.dbbox_per_layer(cell.L["m1"])
            yc = y + m1.center().y
            self.track[self.nets[0]] = yc
            cell.box("m2", x0, yc - TIE_RAIL / 2, x1, yc + TIE_RAIL / 2)
            x = x0 + 1.5
            while x < x1 - 1.5:
                cell.box("v1", x - VIA / 2, yc - VIA / 2, x + VIA / 2, yc + VIA / 2)
                x += 2.0
            return
        yc = y + 0.6
        for net, w in zip(self.nets, self.widths):
            yc += w / 2
            self.track[net] = yc
            cell.box("m2", x0, yc - w / 2, x1, yc + w / 2)
            yc += w / 2 + TGAP


class Row:
    # gates down, sources and drains up; units are (source, drain, gate, w, l)
    def __init__(self, model, units, pitch=0.0):
        self.model, self.units = model, units
        self.pitches = [max(pitch, 0.3 + l + 0.38 + UGAP) for *_, l in units]
        self.height = max(w for _, _, _, w, _ in units) + 0.56 + 0.18 + 0.6

    def length(self):
        return sum(self.pitches)

    def place(self, cell, x0, y, below, above):
        ya = y + 0.3 + 0.56                             # Activ bottom
        kind = "pmos" if "pmos" in self.model else "nmos"
        if kind == "pmos":                              # one pSD a row (pSD.b)
            cell.box("psd", x0 - 0.18, ya - 0.3, x0 + self.length() - UGAP + 0.18,
                     ya + max(w for _, _, _, w, _ in self.units) + 0.3)
        x = x0
        for (s, d, g, w, l), pitch in zip(self.units, self.pitches):
            cell.pcell(kind, x, ya, model=self.model, w="%gu" % w, ws="%gu" % w, l="%gu" % l, ng=1)
            for k, net in enumerate((s, d)):
                xs = x + 0.15 + k * (l + 0.38)
                yt = above.track[net]
                cell.box("m1", xs - STRAP / 2, ya, xs + STRAP / 2, yt)
                cell.via1(xs, yt)

            # gate head: poly, contacts, M1
            xg = x + 0.34 + l / 2
            hw = max(l, 0.30) / 2
            cell.box("poly", xg - hw, ya - 0.14, xg + hw, ya - 0.56)
            ncont = 1 if l < 1.0 else 3
            for c in range(ncont):
                xc = xg + (c - (ncont - 1) / 2) * 0.6
                cell.box("cont", xc - 0.08, ya - 0.30, xc + 0.08, ya - 0.46)
            pw = PAD / 2 if ncont == 1 else 0.8
            cell.box("m1", xg - pw, ya - 0.25, xg + pw, ya - 0.51)
            yt = below.track[g]
            cell.box("m1", xg - STRAP / 2, ya - 0.25, xg + STRAP / 2, yt)
            cell.via1(xg, yt)
            x += pitch


class ResRow:
    # rppd along x, both heads up
    def __init__(self, resistors):
        self.resistors = resistors                      # (w, l, net_a, net_b)
        self.height = max(w for w, _, _, _ in self.resistors) + 1.6

    def length(self):
        return sum(l + 1.22 + 2.0 for _, l, _, _ in self.resistors)

    def place(self, cell, x0, y, below, above):
        x = x0
        for w, l, na, nb in self.resistors:
            # R90: body along x from x to x + l, heads beyond its ends
            xr = x + l + 0.61
            res = cell.pcell("rppd", xr, y + 0.8, rot=90, w="%gu" % w, l="%gu" % l, b=0)
            t = pya.DCplxTrans(1, 90, False, xr, y + 0.8)
            heads = sorted((t * s.dbbox() for s in res.shapes(cell.L["m1"]).each()),
                           key=lambda b: b.center().x)
            for head, net in zip(heads, (nb, na)):
                xs = head.center().x
                yt = above.track[net]
                cell.box("m1", xs - 0.14, head.top - 0.3, xs + 0.14, yt)
                cell.via1(xs, yt)
            x += l + 1.22 + 2.0


class Small:
    # a row of small NMOS, then one of small PMOS in an NWell with their tie
    def __init__(self, nmos, pmos):
        self.n, self.p = nmos, pmos
        self.height = max(self.n.height, self.p.height)

    def length(self):
        return self.n.length() + NW_GAP + self.p.length() + TIE_GAP + TIE_W

    def place(self, cell, x0, y, below, above):
        self.n.place(cell, x0, y, below, above)
        xp = x0 + self.n.length() + NW_GAP
        self.p.place(cell, xp, y, below, above)
        ya = y + 0.3 + 0.56
        xt = xp + self.p.length() + TIE_GAP
        cell.pcell("ntap1", xt, ya, w="%gu" % TIE_W, l="%gu" % TIE_W)
        xc, yt = xt + TIE_W / 2, above.track["vdd"]
        cell.box("m1", xc - STRAP / 2, ya + TIE_W / 2, xc + STRAP / 2, yt)
        cell.via1(xc, yt)
        cell.box("nwell", xp - NW_ENC, ya - NW_ENC, xt + TIE_W + NW_ENC,
                 ya + max(w for _, _, _, w, _ in self.p.units) + NW_ENC)


def units(nets, names, rail, finger):
    """A row's units, dummies on the rail at both ends."""
    _, w, l = finger
    return [nets.get(n, (rail,) * 3) + (w, l) for n in ["D"] + names + ["D"]]


# --- Placement ---
def width(column):
    return max(item.length() for item in column if not isinstance(item, Band)) + 2 * (EDGE + CH)


def height(column):
    return sum(item.height for item in column)


def place(cell, column, x0, x1, y, cap=None):
    # cap: a band placed over the column, for a row at its top
    items = []
    for item in column:
        if isinstance(item, Band):
            item.place(cell, x0, x1, y)
        items.append((item, y))
        y += item.height
    stack = column + [cap]
    for k, (item, yi) in enumerate(items):
        if not isinstance(item, Band):
            item.place(cell, x0 + CH + EDGE, yi, stack[k - 1], stack[k + 1])
    return y


def draw(name, bottom, glob, pmos_column, ports, out, fill=False):
    """Bottom columns side by side under the global band, the PMOS column in its NWell above.

    fill: the last bottom column reaches the right end of the widest column.
    """
    cell = Cell(name)
    w_bottom = sum(width(c) for c in bottom) + CGAP * (len(bottom) - 1)
    w_all = max(width(pmos_column), w_bottom)
    y_g = max(height(c) for c in bottom)
    glob.place(cell, 0.0, w_all, y_g)
    x = 0.0
    for k, column in enumerate(bottom):
        x1 = w_all if fill and k == len(bottom) - 1 else x + width(column)
        place(cell, column, x, x1, 0.0, cap=glob)
        x += width(column) + CGAP
    y_nw = y_g + glob.height + 2.0
    y_top = place(cell, pmos_column, 0.0, w_all, y_nw)
    cell.box("nwell", -0.5, y_nw - 0.5, w_all + 0.5, y_top + 0.5)

    # M3 risers, one a net at each column end
    for column in bottom + [pmos_column]:
        bands = [b for b in column if isinstance(b, Band)]
        x0, x1 = bands[0].x0, bands[0].x1
        for net in sorted({n for b in bands for n in b.track}):
            ys = [b.track[net] for b in bands + [glob] if net in b.track]
            if len(ys) > 1:
                cell.riser(x0 + 0.3, x0 + CH, ys, net)
                cell.riser(x1 - CH, x1 - 0.3, ys, net)

    # ports, at the global band's left end
    for net in ports:
        y = glob.track[net]
        cell.box("m2pin", 0.0, y - TRACK / 2, 1.0, y + TRACK / 2)
        cell.top.shapes(cell.L["m2txt"]).insert(pya.DText(net, 0.5, y))
        cell.top.shapes(cell.L["m2pin"]).insert(pya.DText(net, 0.5, y))

    opts = pya.SaveLayoutOptions()
    opts.write_context_info = False
    cell.ly.write(out, opts)
