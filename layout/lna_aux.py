# ----------------------------------------------------------------------------------------------
#  lna_aux.py
#  M3 and its centred replica M3r of rosds, from SG13_dev PCells.
# ----------------------------------------------------------------------------------------------
import os
import re

import pya

# ---- Sizes -----------------------------------------------------------------------------------
CELL      = "lna_aux"
W_F       = 2.0      # finger width, um
L_F       = 0.13     # finger length, um
NF_M3     = 325      # M3 fingers in all
NF_M3R    = 46       # M3r fingers in all
NF_SIDE   = 35       # M3 fingers each side of M3r in the middle rows
NF_DUM    = 2        # end dummy fingers
#           device and fingers, left to right; M3r in the middle rows' centre
ROWS      = [[("M3", 93)],
             [("M3", NF_SIDE), ("M3R", NF_M3R // 2), ("M3", NF_SIDE)],
             [("M3", NF_SIDE), ("M3R", NF_M3R // 2), ("M3", NF_SIDE)],
             [("M3", 92)]]
GATE_W    = 2.0      # gate strap width (Metal1 to Metal3)
NC_G      = 2        # gate contacts a finger
DBUS_W    = 1.0      # drain strap width
ROW_GAP   = 1.0      # drain strap to the next gate strap (d to g coupling)
LEG_W     = 3.0      # g and s feed legs, Metal4
LEG_WD    = 2.0      # d feed legs
BAR_W     = 4.0      # g and s feed bars, Metal5
BAR_WD    = 2.0      # d feed bar
TAP_W     = 0.78     # substrate tie strips

# ---- Kit geometry (SG13G2 rules, as the nmos PCell draws) ------------------------------------
PITCH     = 0.51     # contact 0.16 + 2 x 0.11 + 0.13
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
      "Via4": (66, 0), "Metal5": (67, 0)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

assert sum(n for r in ROWS for d, n in r if d == "M3") == NF_M3
assert sum(n for r in ROWS for d, n in r if d == "M3R") == NF_M3R

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell(CELL)


def g5(v):
    """um to dbu on the 5 nm grid."""
    return int(round(v * 200.0)) * 5


def rect(layer, x0, y0, x1, y1):
    top.shapes(ly.layer(*LY[layer])).insert(pya.Box(g5(x0), g5(y0), g5(x1), g5(y1)))


def place(pcell, x, y, **params):
    cell = ly.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(g5(x), g5(y))))
    return cell


def cuts(cut, x0, y0, x1, y1, margin=0.1):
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
            rect(cut, x, y, x + CUT, y + CUT)
    return nx * ny


def column(xc, y0, y1):
    """Via1 column on a 0.16 um stripe, Metal1 widened to 0.21 um; returns the cut count."""
    n = int((y1 - y0 - 2 * 0.05 - CUT) / CUT_PITCH + 1e-6) + 1
    oy = y0 + (y1 - y0 - (n - 1) * CUT_PITCH - CUT) / 2
    rect("Metal1", xc - 0.105, oy - 0.05, xc + 0.105, oy + (n - 1) * CUT_PITCH + CUT + 0.05)
    for j in range(n):
        y = oy + j * CUT_PITCH
        rect("Via1", xc - CUT / 2, y, xc + CUT / 2, y + CUT)
    return n


def label(layer, x0, y0, x1, y1, name):
    top.shapes(ly.layer(*PIN[layer])).insert(pya.Box(g5(x0), g5(y0), g5(x1), g5(y1)))
    top.shapes(ly.layer(*PIN[layer])).insert(
        pya.Text(name, pya.Trans(g5((x0 + x1) / 2), g5((y0 + y1) / 2))))


def mos(x, y, ng):
    """nmos PCell of ng fingers; returns stripe centres and poly left edges."""
    place("nmos", x, y, w="%gu" % (ng * W_F), l="%gu" % L_F, ng=ng)
    stripes = [x + SD_OFF + k * PITCH for k in range(ng + 1)]
    polys = [x + PO_OFF + k * PITCH for k in range(ng)]
    return stripes, polys


def gate_bar(polys, ya, below, bus_w, nc=1):
    """Poly bar, nc contacts a finger, Metal1 bus of bus_w; returns the Metal1 bus box."""
    s = -1 if below else 1
    p0, p1 = sorted((ya + s * PO_END, ya + s * (0.60 + (nc - 1) * 0.34)))
    m0, m1 = sorted((ya + s * 0.27, ya + s * (0.27 + bus_w)))
    rect("GatPoly", polys[0] - 0.1, p0, polys[-1] + L_F + 0.1, p1)
    for xp in polys:
        xc = xp + L_F / 2
        for i in range(nc):
            c0, c1 = sorted((ya + s * (0.32 + i * 0.34), ya + s * (0.48 + i * 0.34)))
            rect("Cont", xc - CNT / 2, c0, xc + CNT / 2, c1)
    box = (polys[0] - 0.1, m0, polys[-1] + L_F + 0.1, m1)
    rect("Metal1", *box)
    return box
def dummy(x, ya, below):
    """End dummy of NF_DUM fingers, gate, source and drain on one Metal1 block."""
    stripes, polys = mos(x, ya, NF_DUM)
    gate_bar(polys, ya if below else ya + W_F, below, 0.26)
    y0, y1 = (ya - 0.53, ya + W_F) if below else (ya, ya + W_F + 0.53)
    box = (stripes[0] - 0.08, y0, stripes[-1] + 0.08, y1)
    rect("Metal1", *box)
    return box


# ---- Rows --------------------------------------------------------------------------------------
#  Every row: gate strap below, source strap over the active, drains up into the drain strap.
#  Segments of one row stand one stripe index apart; rows are centred on one line.
ROW_PITCH = W_F + 0.25 + DBUS_W + ROW_GAP + GATE_W + 0.27
SPAN = [sum(n for _, n in r) + 2 * (len(r) - 1) for r in ROWS]
rows = []
for r, segs in enumerate(ROWS):
    ya = r * ROW_PITCH
    idx = (max(SPAN) - SPAN[r]) // 2
    row = {"ya": ya, "segs": []}
    for dev, nf in segs:
        st, po = mos(idx * PITCH, ya, nf)
        gb = gate_bar(po, ya, True, GATE_W, NC_G)
        db = (st[1] - 0.3, ya + W_F + 0.25, st[-1 if nf % 2 else -2] + 0.3, ya + W_F + 0.25 + DBUS_W)
        row["segs"].append({"dev": dev, "st": st, "po": po, "gate": gb, "drain": db})
        idx += nf + 2
    rows.append(row)
XC = (rows[0]["segs"][0]["st"][0] + rows[0]["segs"][-1]["st"][-1]) / 2
X_LO = min(r["segs"][0]["st"][0] for r in rows)
X_HI = max(r["segs"][-1]["st"][-1] for r in rows)


def mirror(x0, x1):
    return 2 * XC - x1, 2 * XC - x0


# ---- Feed legs, inner to outer: g, s, d --------------------------------------------------------
LEG_G = (X_LO - 2 * PITCH - 1.0 - LEG_W, X_LO - 2 * PITCH - 1.0)
LEG_S = (LEG_G[0] - 1.0 - LEG_W, LEG_G[0] - 1.0)
LEG_D = (LEG_S[0] - 1.0 - LEG_WD, LEG_S[0] - 1.0)

# ---- Straps ------------------------------------------------------------------------------------
n_s1 = []
for row in rows:
    ya = row["ya"]
    row["src"] = (LEG_S[0], ya + 0.15, mirror(*LEG_S)[1], ya + W_F - 0.15)
    rect("Metal2", *row["src"])
    rect("Metal3", *row["src"])
    cuts("Via2", *row["src"])
    segs = row["segs"]
    for k, seg in enumerate(segs):
        st, gb, db = seg["st"], seg["gate"], seg["drain"]
        n_s1 += [column(x, ya + 0.15, ya + W_F - 0.15) for x in st[0::2]]
        for x in st[1::2]:
            rect("Metal1", x - 0.08, ya + W_F, x + 0.08, db[1])
        rect("Metal1", *db)
        cuts("Via1", gb[0], gb[1], gb[2], gb[3] - 0.35 - (NC_G - 1) * 0.34)
        cuts("Via1", *db)
        # M3's straps run out to their legs; M3r's stay on its own fingers
        g0, g1, d0, d1 = gb[0], gb[2], db[0], db[2]
        if seg["dev"] == "M3" and k == 0:
            g0, d0 = LEG_G[0], LEG_D[0]
        if seg["dev"] == "M3" and k == len(segs) - 1:
            g1, d1 = mirror(*LEG_G)[1], mirror(*LEG_D)[1]
        seg["gate"] = (g0, gb[1], g1, gb[3])
        seg["drain"] = (d0, db[1], d1, db[3])
        for b in (seg["gate"], seg["drain"]):
            rect("Metal2", *b)
            rect("Metal3", *b)
            cuts("Via2", *b)

# ---- Dummies and substrate ties ------------------------------------------------------------------
DUM_W = NF_DUM * PITCH + ACT_END
TAP_GAP = 0.8
dums = []
for row in rows:
    st0, st1 = row["segs"][0]["st"], row["segs"][-1]["st"]
    dums.append(dummy(st0[0] - SD_OFF - 2 * PITCH - DUM_W + ACT_END, row["ya"], True))
    dums.append(dummy(st1[-1] - SD_OFF + 2 * PITCH, row["ya"], True))
RING_X0 = min(b[0] for b in dums) - TAP_GAP - TAP_W
RING_X1 = max(b[2] for b in dums) + TAP_GAP
RING_Y0 = rows[0]["segs"][0]["gate"][1] - TAP_GAP - TAP_W
RING_Y1 = rows[-1]["segs"][0]["drain"][3] + TAP_GAP
place("ptap1", RING_X0, RING_Y0, w="%gu" % (RING_X1 + TAP_W - RING_X0), l="%gu" % TAP_W)
place("ptap1", RING_X0, RING_Y1, w="%gu" % (RING_X1 + TAP_W - RING_X0), l="%gu" % TAP_W)
place("ptap1", RING_X0, RING_Y0 + TAP_W + 0.4, w="%gu" % TAP_W,
      l="%gu" % (RING_Y1 - RING_Y0 - TAP_W - 0.8))
place("ptap1", RING_X1, RING_Y0 + TAP_W + 0.4, w="%gu" % TAP_W,
      l="%gu" % (RING_Y1 - RING_Y0 - TAP_W - 0.8))
ring_m1 = [(RING_X0 + 0.14, RING_Y0 + 0.14, RING_X1 + TAP_W - 0.14, RING_Y0 + TAP_W - 0.14),
           (RING_X0 + 0.14, RING_Y1 + 0.14, RING_X1 + TAP_W - 0.14, RING_Y1 + TAP_W - 0.14),
           (RING_X0 + 0.14, RING_Y0 + 0.14, RING_X0 + TAP_W - 0.14, RING_Y1 + TAP_W - 0.14),
           (RING_X1 + 0.14, RING_Y0 + 0.14, RING_X1 + TAP_W - 0.14, RING_Y1 + TAP_W - 0.14)]
for b in ring_m1:
    rect("Metal1", *b)
for k, b in enumerate(dums):
    if k % 2 == 0:
        rect("Metal1", ring_m1[2][0], b[1], b[2], b[3])
    else:
        rect("Metal1", b[0], b[1], ring_m1[3][2], b[3])

# ---- Feeds: g and s bars below, d bar above, legs at both ends ---------------------------------
BAR_G = (RING_Y0 - 1.0 - BAR_W, RING_Y0 - 1.0)
BAR_S = (BAR_G[0] - 1.0 - BAR_W, BAR_G[0] - 1.0)
BAR_D = (RING_Y1 + TAP_W + 1.0, RING_Y1 + TAP_W + 1.0 + BAR_WD)
n_g3, n_s3, n_d3 = [], [], []
for lg, ls, ld in ((LEG_G, LEG_S, LEG_D), (mirror(*LEG_G), mirror(*LEG_S), mirror(*LEG_D))):
    top_g = rows[-1]["segs"][0]["gate"][3]
    top_s = rows[-1]["src"][3]
    bot_d = rows[0]["segs"][0]["drain"][1]
    rect("Metal4", lg[0], BAR_G[0], lg[1], top_g)
    rect("Metal4", ls[0], BAR_S[0], ls[1], top_s)
    rect("Metal4", ld[0], bot_d, ld[1], BAR_D[1])
    n_g4 = cuts("Via4", lg[0], BAR_G[0], lg[1], BAR_G[1])
    n_d4 = cuts("Via4", ld[0], BAR_D[0], ld[1], BAR_D[1])
    n_s4 = cuts("Via4", ls[0], BAR_S[0], ls[1], BAR_S[1])
    for row in rows:
        gb, db = row["segs"][0]["gate"], row["segs"][0]["drain"]
        n_g3.append(cuts("Via3", lg[0], gb[1], lg[1], gb[3]))
        n_s3.append(cuts("Via3", ls[0], row["src"][1], ls[1], row["src"][3]))
        n_d3.append(cuts("Via3", ld[0], db[1], ld[1], db[3]))
rect("Metal5", LEG_G[0], BAR_G[0], mirror(*LEG_G)[1], BAR_G[1])
rect("Metal5", LEG_S[0], BAR_S[0], mirror(*LEG_S)[1], BAR_S[1])
rect("Metal5", LEG_D[0], BAR_D[0], mirror(*LEG_D)[1], BAR_D[1])

# ---- vb: M3r's gate and drain straps joined over M3r in Metal4 ----------------------------------
rep = [seg for row in rows for seg in row["segs"] if seg["dev"] == "M3R"]
VB = (max(s["gate"][0] for s in rep), min(s["gate"][1] for s in rep),
      min(s["gate"][2] for s in rep), max(s["drain"][3] for s in rep))
rect("Metal4", *VB)
for seg in rep:
    for b in (seg["gate"], seg["drain"]):
        cuts("Via3", VB[0], b[1], VB[2], b[3])

# ---- Ports ---------------------------------------------------------------------------------------
label("Metal5", XC - 1.0, BAR_G[0], XC + 1.0, BAR_G[1], "g")
label("Metal5", XC - 1.0, BAR_S[0], XC + 1.0, BAR_S[1], "s")
label("Metal5", XC - 1.0, BAR_D[0], XC + 1.0, BAR_D[1], "d")
label("Metal4", XC - 1.0, VB[1], XC + 1.0, VB[3], "vb")
label("Metal1", XC - 1.0, ring_m1[0][1], XC + 1.0, ring_m1[0][3], "vss")

# ---- Strap resistance, label to the farthest finger (DR-15) -----------------------------------------
ITF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")
RS, RV = {}, {}
for line in open(ITF):
    m = re.match(r"\s*(CONDUCTOR|VIA)\s+(\S+).*\b(RPSQ|RPV)=([0-9.eE+-]+)", line)
    if m:
        (RS if m.group(1) == "CONDUCTOR" else RV)[m.group(2)] = float(m.group(4))


def sheet(*metals):
    return 1.0 / sum(1.0 / RS[m] for m in metals)


def mid(b, i):
    return (b[i] + b[i + 2]) / 2


def feed(bar, leg, n4, n3, bus_y, bar_w, leg_w):
    """One feed: bar from the label to a leg, Via4, leg to the strap's row, Via3."""
    lb = XC - (leg[0] + leg[1]) / 2
    ll = abs(bus_y - (bar[0] + bar[1]) / 2)
    return [("bar, Metal5, %.1f um x %.1f um" % (lb, bar_w), RS["Metal5"] * lb / bar_w),
            ("Via4, %d cuts" % n4, RV["Via4"] / n4),
            ("leg, Metal4, %.1f um x %.1f um" % (ll, leg_w), RS["Metal4"] * ll / leg_w),
            ("Via3, %d cuts" % n3, RV["Via3"] / n3)]


def gate_path(r):
    """Row r's farthest finger: the centre of a whole row (two feeds), or the inner end of
    the side segment of a row split by M3r (one feed)."""
    seg = rows[r]["segs"][0]
    gb = seg["gate"]
    path = feed(BAR_G, LEG_G, n_g4, n_g3[r], mid(gb, 1), BAR_W, LEG_W)
    x_m1 = seg["po"][0] - 0.1
    x_far = XC if len(rows[r]["segs"]) == 1 else seg["po"][-1] + L_F / 2
    lo, li = x_m1 - (LEG_G[0] + LEG_G[1]) / 2, x_far - x_m1
    path += [("strap, Metal2 | Metal3, %.1f um x %.1f um" % (lo, GATE_W),
              sheet("Metal2", "Metal3") * lo / GATE_W),
             ("strap, Metal1 | Metal2 | Metal3, %.1f um x %.1f um" % (li, GATE_W),
              sheet("Metal1", "Metal2", "Metal3") * li / GATE_W)]
    return path, 2 if len(rows[r]["segs"]) == 1 else 1


def source_path(r):
    src = rows[r]["src"]
    path = feed(BAR_S, LEG_S, n_s4, n_s3[r], mid(src, 1), BAR_W, LEG_W)
    ls = XC - (LEG_S[0] + LEG_S[1]) / 2
    path += [("strap, Metal2 | Metal3, %.1f um x %.2f um" % (ls, src[3] - src[1]),
              sheet("Metal2", "Metal3") * ls / (src[3] - src[1]))]
    return path, 2


nc = int((W_F - 2 * 0.07 + 0.18) / (CNT + 0.18) + 1e-6)
local = {"g": [("poly contacts, %d cuts" % NC_G, RV["Cont"] / NC_G)],
         "s": [("Via1 column, %d cuts" % min(n_s1), RV["Via1"] / min(n_s1)),
               ("Metal1 stripe, W / 3", RS["Metal1"] * W_F / 3 / CNT),
               ("diffusion contacts, %d cuts" % nc, RV["ContIntActiv"] / nc)]}
txt = ["# %s: strap resistance from the port label to the farthest finger, ohm" % CELL,
       "# sheet and via resistance: the kit's typical interconnect table (ITF)",
       "# g and s are fed from both ends; a row split by M3r feeds each side from its own end",
       "",
       "%-4s %-4s %-10s %-10s %-10s" % ("net", "row", "strap", "finger", "total")]
worst = {}
for net, fn in (("g", gate_path), ("s", source_path)):
    for r in range(len(rows)):
        path, feeds = fn(r)
        strap = sum(v for _, v in path) / feeds
        fin = sum(v for _, v in local[net])
        txt.append("%-4s %-4d %-10.3f %-10.3f %-10.3f" % (net, r + 1, strap, fin, strap + fin))
        if strap > worst.get(net, (0,))[0]:
            worst[net] = (strap, r, path, feeds)
for net in ("g", "s"):
    strap, r, path, feeds = worst[net]
    txt += ["", "# %s, row %d: %s" % (net, r + 1, "two equal feeds" if feeds == 2 else "one feed")]
    for what, v in path:
        txt.append("%-4s %-48s %8.3f" % (net, what, v))
    txt.append("%-4s %-48s %8.3f" % (net, "label to the finger's strap", strap))
    for what, v in local[net]:
        txt.append("%-4s %-48s %8.3f" % (net, what, v))
    txt.append("%-4s %-48s %8.3f" % (net, "total, label to the farthest finger",
                                     strap + sum(v for _, v in local[net])))
    if net == "g":
        txt.append("%-4s %-48s %8.3f" % (net, "poly finger, W / 3L (inside the device)",
                                         RS["GatPoly"] * W_F / L_F / 3))
open(os.path.join(os.path.dirname(out) or ".", CELL + ".straps.txt"), "w").write("\n".join(txt) + "\n")

top.write(out)
