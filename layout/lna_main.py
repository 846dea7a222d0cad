# ----------------------------------------------------------------------------------------------
#  lna_main.py
#  M1 and cascode M2 of rosds, drawn from SG13_dev PCells.
# ----------------------------------------------------------------------------------------------
import os
import re

import pya

# ---- Sizes -----------------------------------------------------------------------------------
CELL      = "lna_main"
W_F       = 2.0      # finger width, um
L_F       = 0.13     # finger length, um
NF_M1     = 64       # M1 fingers, one PCell
NF_M2     = 64       # M2 fingers a PCell
N_M2      = 2        # M2 PCells in its row
NF_DUM    = 2        # end dummy fingers
GATE_W    = 2.0      # M1 gate strap width (Metal1 to Metal3)
NC_G      = 2        # M1 gate contacts a finger
CAS_W     = 1.0      # M2 gate strap width
GAP       = 1.2      # M1 active to M2 active (mid stripes)
LEG_W     = 3.0      # feed legs, Metal4
BAR_W     = 3.0      # feed bars, Metal5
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
#  global stripe index j sits at x = SD_OFF + j * PITCH; M2's PCells skip one index between them,
#  and M1 starts at an odd index so that its drains stand under M2's sources (mid stripes).
Y1 = 0.0                                   # M1 active bottom
Y2 = Y1 + W_F + GAP                        # M2 active bottom
M2_X = [k * (NF_M2 + 2) * PITCH for k in range(N_M2)]
M1_IDX = (N_M2 * (NF_M2 + 2) - 2 - NF_M1) // 2
if M1_IDX % 2 == 0:
    M1_IDX += 1
M1_X = M1_IDX * PITCH

m1_st, m1_po = mos(M1_X, Y1, NF_M1)
m2_st, m2_po = [], []
for x in M2_X:
    st, po = mos(x, Y2, NF_M2)
    m2_st.append(st)
    m2_po.append(po)

# ---- M1: gate strap below, source strap over the active, drains up to mid --------------------
XL = m2_st[0][0] - 0.3                  # mid bar and drain strap ends
XR = m2_st[-1][-1] + 0.3
g_m1 = gate_bar(m1_po, Y1, True, GATE_W, NC_G)
LEG_G = (M1_X - 2 * PITCH - 1.0 - LEG_W, M1_X - 2 * PITCH - 1.0)    # inner legs (g)
LEG_S = (LEG_G[0] - 1.0 - LEG_W, LEG_G[0] - 1.0)                    # outer legs (s)
XC = (m1_st[0] + m1_st[-1]) / 2            # cell centre line


def mirror(x0, x1):
    return 2 * XC - x1, 2 * XC - x0


g_box = (LEG_G[0], g_m1[1], mirror(*LEG_G)[1], g_m1[3])
cuts("Via1", g_m1[0], g_box[1], g_m1[2], g_box[3] - 0.35 - (NC_G - 1) * 0.34)
rect("Metal2", *g_box)
rect("Metal3", *g_box)
cuts("Via2", g_box[0], g_box[1], g_box[2], g_box[3])

s_box = (LEG_S[0], Y1 + 0.15, mirror(*LEG_S)[1], Y1 + W_F - 0.15)
n_s1 = [column(x, Y1 + 0.15, Y1 + W_F - 0.15) for x in m1_st[0::2]]
rect("Metal2", *s_box)
rect("Metal3", *s_box)
cuts("Via2", *s_box)

# mid: M1's drains and M2's sources, Metal1 stripes and one Metal2 bar in the gap
MID = (Y1 + W_F + 0.25, Y2 - 0.25)
for x in m1_st[1::2]:
    rect("Metal1", x - 0.08, Y1 + W_F, x + 0.08, Y2)
for x in [x for st in m2_st for x in st[0::2]]:
    rect("Metal1", x - 0.08, MID[0], x + 0.08, Y2)
    column(x, MID[0], MID[1])
rect("Metal2", XL, MID[0], XR, MID[1])

# ---- M2: drain strap over the active, cascode gate strap above --------------------------------
d_box = (XL, Y2 + 0.15, XR, Y2 + W_F - 0.15)
for x in [x for st in m2_st for x in st[1::2]]:
    column(x, Y2 + 0.15, Y2 + W_F - 0.15)
rect("Metal2", *d_box)
rect("Metal3", *d_box)
cuts("Via2", *d_box)
cas = []
for po in m2_po:
    cas.append(gate_bar(po, Y2 + W_F, False, CAS_W))
cas_box = (cas[0][0], cas[0][1], cas[-1][2], cas[0][3])
for m in ("Metal1", "Metal2", "Metal3"):
    rect(m, *cas_box)
cuts("Via1", cas_box[0], cas_box[1] + 0.35, cas_box[2], cas_box[3])
cuts("Via2", *cas_box)

# ---- Dummies and substrate ties ------------------------------------------------------------------
DUM_W = NF_DUM * PITCH + ACT_END
TAP_GAP = 0.8
vss = []
vss.append(dummy(M2_X[0] - 2 * PITCH - DUM_W + ACT_END, Y2, False))
vss.append(dummy(m2_st[-1][-1] - SD_OFF + 2 * PITCH, Y2, False))
vss.append(dummy(M1_X - 2 * PITCH - DUM_W + ACT_END, Y1, True))
vss.append(dummy(m1_st[-1] - SD_OFF + 2 * PITCH, Y1, True))

RING_X0 = vss[0][0] - TAP_GAP - TAP_W
RING_X1 = vss[1][2] + TAP_GAP
RING_Y0 = g_box[1] - TAP_GAP - TAP_W
RING_Y1 = cas_box[3] + TAP_GAP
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
# dummies to the ring: M2's sideways, M1's down
rect("Metal1", ring_m1[2][0], vss[0][1], vss[0][2], vss[0][3])
rect("Metal1", vss[1][0], vss[1][1], ring_m1[3][2], vss[1][3])
for b in vss[2:]:
    rect("Metal1", b[0], ring_m1[0][1], b[2], b[3])

# ---- Feeds: g and s from both ends, legs in Metal4, bars in Metal5 -------------------------------
BAR_G = (RING_Y0 - 1.0 - BAR_W, RING_Y0 - 1.0)
BAR_S = (BAR_G[0] - 1.0 - BAR_W, BAR_G[0] - 1.0)
n_leg_g = []
n_leg_s = []
for lg, ls in ((LEG_G, LEG_S), (mirror(*LEG_G), mirror(*LEG_S))):
    rect("Metal4", lg[0], BAR_G[0], lg[1], g_box[3])
    n_leg_g.append((cuts("Via3", lg[0], g_box[1], lg[1], g_box[3]),
                    cuts("Via4", lg[0], BAR_G[0], lg[1], BAR_G[1])))
    rect("Metal4", ls[0], BAR_S[0], ls[1], s_box[3])
    n_leg_s.append((cuts("Via3", ls[0], s_box[1], ls[1], s_box[3]),
                    cuts("Via4", ls[0], BAR_S[0], ls[1], BAR_S[1])))
rect("Metal5", LEG_G[0], BAR_G[0], mirror(*LEG_G)[1], BAR_G[1])
rect("Metal5", LEG_S[0], BAR_S[0], mirror(*LEG_S)[1], BAR_S[1])

# ---- Ports ---------------------------------------------------------------------------------------
label("Metal5", XC - 1.0, BAR_G[0], XC + 1.0, BAR_G[1], "g")
label("Metal5", XC - 1.0, BAR_S[0], XC + 1.0, BAR_S[1], "s")
label("Metal3", XC - 1.0, d_box[1], XC + 1.0, d_box[3], "d")
label("Metal3", XC - 1.0, cas_box[1], XC + 1.0, cas_box[3], "cas")
label("Metal2", XC - 1.0, MID[0], XC + 1.0, MID[1], "mid")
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


def n_cont(w):
    return int((w - 2 * 0.07 + 0.18) / (CNT + 0.18) + 1e-6)


def feed(bar, leg, n4, n3, bus_y):
    """One feed: bar from the label to a leg, Via4, leg up to the strap, Via3."""
    lb = XC - (LEG_G[0] + LEG_G[1]) / 2 if leg == LEG_G else XC - (LEG_S[0] + LEG_S[1]) / 2
    ll = abs(bus_y - (bar[0] + bar[1]) / 2)
    return [("bar, Metal5, %.1f um x %.1f um" % (lb, BAR_W), RS["Metal5"] * lb / BAR_W),
            ("Via4, %d cuts" % n4, RV["Via4"] / n4),
            ("leg, Metal4, %.1f um x %.1f um" % (ll, LEG_W), RS["Metal4"] * ll / LEG_W),
            ("Via3, %d cuts" % n3, RV["Via3"] / n3)]


rows = []
row_end = m1_po[0] - 0.1                    # where Metal1 joins the gate strap
lo = row_end - (LEG_G[0] + LEG_G[1]) / 2
li = XC - row_end
path = feed(BAR_G, LEG_G, n_leg_g[0][1], n_leg_g[0][0], (g_box[1] + g_box[3]) / 2)
path += [("strap, Metal2 | Metal3, %.1f um x %.1f um" % (lo, GATE_W),
          sheet("Metal2", "Metal3") * lo / GATE_W),
         ("strap, Metal1 | Metal2 | Metal3, %.1f um x %.1f um" % (li, GATE_W),
          sheet("Metal1", "Metal2", "Metal3") * li / GATE_W)]
rows.append(("g", path, [("poly contacts, %d cuts" % NC_G, RV["Cont"] / NC_G)],
             ("poly finger, W / 3L", RS["GatPoly"] * W_F / L_F / 3)))
ls = XC - (LEG_S[0] + LEG_S[1]) / 2
path = feed(BAR_S, LEG_S, n_leg_s[0][1], n_leg_s[0][0], (s_box[1] + s_box[3]) / 2)
path += [("strap, Metal2 | Metal3, %.1f um x %.2f um" % (ls, s_box[3] - s_box[1]),
          sheet("Metal2", "Metal3") * ls / (s_box[3] - s_box[1]))]
nc = n_cont(W_F)
rows.append(("s", path, [("Via1 column, %d cuts" % n_s1[len(n_s1) // 2], RV["Via1"] / n_s1[len(n_s1) // 2]),
                         ("Metal1 stripe, W / 3", RS["Metal1"] * W_F / 3 / CNT),
                         ("diffusion contacts, %d cuts" % nc, RV["ContIntActiv"] / nc)], None))

txt = ["# %s: strap resistance from the port label to the farthest finger, ohm" % CELL,
       "# sheet and via resistance: the kit's typical interconnect table (ITF)",
       "# each net is fed from both ends: the farthest finger is the centre one, two equal paths"]
for net, path, local, extra in rows:
    one = sum(r for _, r in path)
    txt.append("")
    for what, r in path:
        txt.append("%-4s %-48s %8.3f" % (net, what, r))
    txt.append("%-4s %-48s %8.3f" % (net, "one feed", one))
    txt.append("%-4s %-48s %8.3f" % (net, "both feeds, label to the finger's strap", one / 2))
    for what, r in local:
        txt.append("%-4s %-48s %8.3f" % (net, what, r))
    txt.append("%-4s %-48s %8.3f" % (net, "total, label to the farthest finger",
                                     one / 2 + sum(r for _, r in local)))
    if extra:
        txt.append("%-4s %-48s %8.3f" % (net, extra[0] + " (inside the device)", extra[1]))
open(os.path.join(os.path.dirname(out) or ".", CELL + ".straps.txt"), "w").write("\n".join(txt) + "\n")

top.write(out)
