# ----------------------------------------------------------------------------
# rfcore.py    drawing and strap helpers of lna_main, lna_aux
# ----------------------------------------------------------------------------
import os
import re

import pya

# --- Kit geometry, as the nmos PCell draws ---
PITCH     = 0.51     # contact 0.16 + 2 x 0.11 + 0.13, at l = 0.13 um
SD_OFF    = 0.15     # first stripe centre from the PCell origin
PO_OFF    = 0.34     # first poly edge from the PCell origin
PO_END    = 0.18     # poly past active
ACT_END   = 0.30     # active past the last stripe's left edge
CUT       = 0.19     # Via1 to Via4
CUT_SP    = 0.29     # cut space in an array
CUT_PITCH = 0.41     # cut pitch in a single column
CNT       = 0.16     # contact

LY = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
      "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
      "Via4": (66, 0), "Metal5": (67, 0), "NWell": (31, 0)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]


def g5(v):
    """um to dbu on the 5 nm grid."""
    return int(round(v * 200.0)) * 5


# --- Drawing ---
class Core:
    """One RF-core cell: its layout, top cell and finger size."""

    def __init__(self, name, w_f, l_f, nf_dum):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)
        self.name, self.w_f, self.l_f, self.nf_dum = name, w_f, l_f, nf_dum

    def rect(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.ly.layer(*LY[layer])).insert(
            pya.Box(g5(x0), g5(y0), g5(x1), g5(y1)))

    def place(self, pcell, x, y, **params):
        cell = self.ly.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in params.items()})
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(g5(x), g5(y))))
        return cell

    def cuts(self, cut, x0, y0, x1, y1, margin=0.1):
        """A cut array filling a box; returns the number of cuts."""
        step = CUT + CUT_SP
        nx = int((x1 - x0 - 2 * margin + CUT_SP) / step + 1e-6)
        ny = int((y1 - y0 - 2 * margin + CUT_SP) / step + 1e-6)
        if nx < 1 or ny < 1:
            raise ValueError("no room for %s in %.3f x %.3f" % (cut, x1 - x0, y1 - y0))
        if nx > 1 and ny > 1:
            sx = sy = step
        else:
            sx = sy = CUT + 0.22 + 0.04
        ox = x0 + (x1 - x0 - (nx - 1) * sx - CUT) / 2
        oy = y0 + (y1 - y0 - (ny - 1) * sy - CUT) / 2
        for i in range(nx):
            for j in range(ny):
                x = g5(ox + i * sx) / 1000.0
                y = g5(oy + j * sy) / 1000.0
                self.rect(cut, x, y, x + CUT, y + CUT)
        return nx * ny

    def column(self, xc, y0, y1):
        """Via1 column on a 0.16 um stripe, Metal1 widened to 0.21 um; returns the cut count."""
        n = int((y1 - y0 - 2 * 0.05 - CUT) / CUT_PITCH + 1e-6) + 1
        oy = y0 + (y1 - y0 - (n - 1) * CUT_PITCH - CUT) / 2
        m1_top = oy + (n - 1) * CUT_PITCH + CUT + 0.05
        self.rect("Metal1", xc - 0.105, oy - 0.05, xc + 0.105, m1_top)
        for j in range(n):
            y = oy + j * CUT_PITCH
            self.rect("Via1", xc - CUT / 2, y, xc + CUT / 2, y + CUT)
        return n

    def label(self, layer, x0, y0, x1, y1, name):
        shapes = self.top.shapes(self.ly.layer(*PIN[layer]))
        shapes.insert(pya.Box(g5(x0), g5(y0), g5(x1), g5(y1)))
        shapes.insert(pya.Text(name, pya.Trans(g5((x0 + x1) / 2), g5((y0 + y1) / 2))))

    def pitch(self):
        """Stripe pitch of the PCell at the core's finger length."""
        return round(PITCH + self.l_f - 0.13, 3)

    def mos(self, x, y, ng):
        """nmos PCell of ng fingers; returns stripe centres and poly left edges."""
        self.place("nmos", x, y, w="%gu" % (ng * self.w_f), l="%gu" % self.l_f, ng=ng)
        pitch = self.pitch()
        stripes = [x + SD_OFF + k * pitch for k in range(ng + 1)]
        polys = [x + PO_OFF + k * pitch for k in range(ng)]
        return stripes, polys

    def gate_bar(self, polys, ya, below, bus_w, nc=1):
        """Poly bar, nc contacts a finger, Metal1 bus of bus_w; returns the Metal1 bus box."""
        s = -1 if below else 1
        p0, p1 = sorted((ya + s * PO_END, ya + s * (0.60 + (nc - 1) * 0.34)))
        m0, m1 = sorted((ya + s * 0.27, ya + s * (0.27 + bus_w)))
        self.rect("GatPoly", polys[0] - 0.1, p0, polys[-1] + self.l_f + 0.1, p1)
        for xp in polys:
            xc = xp + self.l_f / 2
            for i in range(nc):
                c0, c1 = sorted((ya + s * (0.32 + i * 0.34), ya + s * (0.48 + i * 0.34)))
                self.rect("Cont", xc - CNT / 2, c0, xc + CNT / 2, c1)
        box = (polys[0] - 0.1, m0, polys[-1] + self.l_f + 0.1, m1)
        self.rect("Metal1", *box)
        return box

    def dummy(self, x, ya, below):
        """End dummy of nf_dum fingers, gate, source and drain on one Metal1 block."""
        stripes, polys = self.mos(x, ya, self.nf_dum)
        self.gate_bar(polys, ya if below else ya + self.w_f, below, 0.26)
        y0, y1 = (ya - 0.53, ya + self.w_f) if below else (ya, ya + self.w_f + 0.53)
        box = (stripes[0] - 0.08, y0, stripes[-1] + 0.08, y1)
        self.rect("Metal1", *box)
        return box

    def ring(self, x0, y0, x1, y1, tap_w):
        """ptap1 ring, strips of tap_w from (x0, y0) to (x1, y1); returns its Metal1 boxes."""
        self.place("ptap1", x0, y0, w="%gu" % (x1 + tap_w - x0), l="%gu" % tap_w)
        self.place("ptap1", x0, y1, w="%gu" % (x1 + tap_w - x0), l="%gu" % tap_w)
        self.place("ptap1", x0, y0 + tap_w + 0.4, w="%gu" % tap_w,
                   l="%gu" % (y1 - y0 - tap_w - 0.8))
        self.place("ptap1", x1, y0 + tap_w + 0.4, w="%gu" % tap_w,
                   l="%gu" % (y1 - y0 - tap_w - 0.8))
        m1 = [(x0 + 0.14, y0 + 0.14, x1 + tap_w - 0.14, y0 + tap_w - 0.14),
              (x0 + 0.14, y1 + 0.14, x1 + tap_w - 0.14, y1 + tap_w - 0.14),
              (x0 + 0.14, y0 + 0.14, x0 + tap_w - 0.14, y1 + tap_w - 0.14),
              (x1 + 0.14, y0 + 0.14, x1 + tap_w - 0.14, y1 + tap_w - 0.14)]
        for b in m1:
            self.rect("Metal1", *b)
        return m1

    def write(self, out, txt):
        """The strap file CELL.straps.txt beside the GDS, then the GDS."""
        path = os.path.join(os.path.dirname(out) or ".", self.name + ".straps.txt")
        open(path, "w").write("\n".join(txt) + "\n")
        self.top.write(out)


# --- Strap resistance, the kit's typical ITF (DR-15) ---
ITF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")
RS, RV = {}, {}
for _line in open(ITF):
    _m = re.match(r"\s*(CONDUCTOR|VIA)\s+(\S+).*\b(RPSQ|RPV)=([0-9.eE+-]+)", _line)
    if _m:
        (RS if _m.group(1) == "CONDUCTOR" else RV)[_m.group(2)] = float(_m.group(4))


def header(cell):
    return ["# %s: strap resistance from the port label to the farthest finger, ohm" % cell,
            "# sheet and via resistance: the kit's typical interconnect table (ITF)"]


def row_table(cell, notes, rows, local):
    """Strap, finger and total of each net's rows; returns the text and each net's worst row.

    rows: (net, row, path, feeds) in the table's order; the strap is the path over its feeds.
    """
    txt = header(cell) + notes + [
        "",
        "%-4s %-4s %-10s %-10s %-10s" % ("net", "row", "strap", "finger", "total")]
    worst = {}
    for net, r, path, feeds in rows:
        strap = sum(v for _, v in path) / feeds
        fin = sum(v for _, v in local[net])
        txt.append("%-4s %-4d %-10.3f %-10.3f %-10.3f" % (net, r + 1, strap, fin, strap + fin))
        if strap > worst.get(net, (0,))[0]:
            worst[net] = (strap, r, path, feeds)
    return txt, worst


def line(net, what, value):
    return "%-4s %-48s %8.3f" % (net, what, value)


def finger_path(net, path, straps, local, poly=None):
    """A path's lines, its strap sums (the last one counts), the finger's own, the total."""
    txt = [line(net, what, v) for what, v in path + straps + local]
    txt.append(line(net, "total, label to the farthest finger",
                    straps[-1][1] + sum(v for _, v in local)))
    if poly:
        txt.append(line(net, poly[0] + " (inside the device)", poly[1]))
    return txt


def sheet(*metals):
    return 1.0 / sum(1.0 / RS[m] for m in metals)


def feed(xc, bar, leg, n4, n3, bus_y, bar_w, leg_w):
    """One feed: bar from the label at xc to a leg, Via4, leg to the strap's row, Via3."""
    lb = xc - (leg[0] + leg[1]) / 2
    ll = abs(bus_y - (bar[0] + bar[1]) / 2)
    return [("bar, Metal5, %.1f um x %.1f um" % (lb, bar_w), RS["Metal5"] * lb / bar_w),
            ("Via4, %d cuts" % n4, RV["Via4"] / n4),
            ("leg, Metal4, %.1f um x %.1f um" % (ll, leg_w), RS["Metal4"] * ll / leg_w),
            ("Via3, %d cuts" % n3, RV["Via3"] / n3)]


def strap(length, width, metals, digits=1):
    """A strap of parallel metals, length by width."""
    return ("strap, %s, %.1f um x %.*f um" % (" | ".join(metals), length, digits, width),
            sheet(*metals) * length / width)


def gate_local(nc_g):
    """Poly contacts of one finger."""
    return [("poly contacts, %d cuts" % nc_g, RV["Cont"] / nc_g)]


def source_local(n_via1, w_f):
    """Via1 column, Metal1 stripe and diffusion contacts of one source stripe."""
    nc = int((w_f - 2 * 0.07 + 0.18) / (CNT + 0.18) + 1e-6)
    return [("Via1 column, %d cuts" % n_via1, RV["Via1"] / n_via1),
            ("Metal1 stripe, W / 3", RS["Metal1"] * w_f / 3 / CNT),
            ("diffusion contacts, %d cuts" % nc, RV["ContIntActiv"] / nc)]


def poly_finger(w_f, l_f):
    """A finger's own poly, fed from one end."""
    return ("poly finger, W / 3L", RS["GatPoly"] * w_f / l_f / 3)
