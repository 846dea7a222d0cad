# ----------------------------------------------------------------------------
# lna_main.py    M1 and cascode M2 from SG13_dev PCells
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfcore as rf                                         # noqa: E402
from rfcore import PITCH, SD_OFF, ACT_END                   # noqa: E402

# --- Sizes ---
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

# --- Cell ---
core = rf.Core(CELL, W_F, L_F, NF_DUM)
rect, place, cuts, column = core.rect, core.place, core.cuts, core.column
label, mos, gate_bar, dummy = core.label, core.mos, core.gate_bar, core.dummy

# --- Rows ---
# M1 at an odd stripe index: its drains under M2's sources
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

# --- M1: gate strap below, source over the active ---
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

# mid: Metal1 stripes, one Metal2 bar in the gap
MID = (Y1 + W_F + 0.25, Y2 - 0.25)
for x in m1_st[1::2]:
    rect("Metal1", x - 0.08, Y1 + W_F, x + 0.08, Y2)
for x in [x for st in m2_st for x in st[0::2]]:
    rect("Metal1", x - 0.08, MID[0], x + 0.08, Y2)
    column(x, MID[0], MID[1])
rect("Metal2", XL, MID[0], XR, MID[1])

# --- M2: drain over the active, cascode gate above ---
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

# --- Dummies and substrate ties ---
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
ring_m1 = core.ring(RING_X0, RING_Y0, RING_X1, RING_Y1, TAP_W)
# dummies to the ring: M2's sideways, M1's down
rect("Metal1", ring_m1[2][0], vss[0][1], vss[0][2], vss[0][3])
rect("Metal1", vss[1][0], vss[1][1], ring_m1[3][2], vss[1][3])
for b in vss[2:]:
    rect("Metal1", b[0], ring_m1[0][1], b[2], b[3])

# --- Feeds: g and s from both ends ---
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

# --- Ports ---
label("Metal5", XC - 1.0, BAR_G[0], XC + 1.0, BAR_G[1], "g")
label("Metal5", XC - 1.0, BAR_S[0], XC + 1.0, BAR_S[1], "s")
label("Metal3", XC - 1.0, d_box[1], XC + 1.0, d_box[3], "d")
label("Metal3", XC - 1.0, cas_box[1], XC + 1.0, cas_box[3], "cas")
label("Metal2", XC - 1.0, MID[0], XC + 1.0, MID[1], "mid")
label("Metal1", XC - 1.0, ring_m1[0][1], XC + 1.0, ring_m1[0][3], "vss")

# --- Strap resistance (DR-15) ---
def feed(bar, leg, n4, n3, bus_y):
    """One feed, this cell's bar and leg widths."""
    return rf.feed(XC, bar, leg, n4, n3, bus_y, BAR_W, LEG_W)


rows = []
row_end = m1_po[0] - 0.1                    # where Metal1 joins the gate strap
lo = row_end - (LEG_G[0] + LEG_G[1]) / 2
li = XC - row_end
path = feed(BAR_G, LEG_G, n_leg_g[0][1], n_leg_g[0][0], (g_box[1] + g_box[3]) / 2)
path += [rf.strap(lo, GATE_W, ("Metal2", "Metal3")),
         rf.strap(li, GATE_W, ("Metal1", "Metal2", "Metal3"))]
rows.append(("g", path, rf.gate_local(NC_G), rf.poly_finger(W_F, L_F)))
ls = XC - (LEG_S[0] + LEG_S[1]) / 2
path = feed(BAR_S, LEG_S, n_leg_s[0][1], n_leg_s[0][0], (s_box[1] + s_box[3]) / 2)
path += [rf.strap(ls, s_box[3] - s_box[1], ("Metal2", "Metal3"), 2)]
rows.append(("s", path, rf.source_local(n_s1[len(n_s1) // 2], W_F), None))

txt = rf.header(CELL)
txt.append("# each net is fed from both ends: the farthest finger is the centre one, two equal paths")
for net, path, local, extra in rows:
    one = sum(r for _, r in path)
    txt.append("")
    straps = [("one feed", one), ("both feeds, label to the finger's strap", one / 2)]
    txt += rf.finger_path(net, path, straps, local, extra)
core.write(out, txt)
