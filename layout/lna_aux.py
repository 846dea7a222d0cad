# ----------------------------------------------------------------------------
# lna_aux.py    M3 and its centred replica M3r
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfcore as rf                                         # noqa: E402
from rfcore import PITCH, SD_OFF, ACT_END                   # noqa: E402

# --- Sizes ---
CELL      = "lna_aux"
W_F       = 2.0      # finger width, um
L_F       = 0.13     # finger length, um
NF_M3     = 325      # M3 fingers in all
NF_M3R    = 46       # M3r fingers in all
NF_SIDE   = 35       # M3 fingers each side of M3r in the middle rows
NF_DUM    = 2        # end dummy fingers
#           (device, fingers) left to right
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
SRC_END   = 0.30     # s and sr straps past their end source stripes
VBL_W     = 2.0      # vb legs, Metal4, each side of M3r
SR_W      = 2.0      # sr spine, Metal4, between the vb legs
SR_GAP    = 0.5      # sr to vb, Metal4

assert sum(n for r in ROWS for d, n in r if d == "M3") == NF_M3
assert sum(n for r in ROWS for d, n in r if d == "M3R") == NF_M3R

# --- Cell ---
core = rf.Core(CELL, W_F, L_F, NF_DUM)
rect, place, cuts, column = core.rect, core.place, core.cuts, core.column
label, mos, gate_bar, dummy = core.label, core.mos, core.gate_bar, core.dummy

# --- Rows ---
# gate strap below, source over the active, drain strap above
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


# --- Feed legs, inner to outer: g, s, d ---
LEG_G = (X_LO - 2 * PITCH - 1.0 - LEG_W, X_LO - 2 * PITCH - 1.0)
LEG_S = (LEG_G[0] - 1.0 - LEG_W, LEG_G[0] - 1.0)
LEG_D = (LEG_S[0] - 1.0 - LEG_WD, LEG_S[0] - 1.0)

# --- Straps ---
# split rows: s from each leg, M3r's sr between
n_s1 = []
for row in rows:
    ya = row["ya"]
    segs = row["segs"]
    y0, y1 = ya + 0.15, ya + W_F - 0.15
    if len(segs) == 1:
        row["src"] = [(LEG_S[0], y0, mirror(*LEG_S)[1], y1)]
    else:
        row["src"] = [(LEG_S[0], y0, segs[0]["st"][0::2][-1] + SRC_END, y1),
                      (segs[-1]["st"][0] - SRC_END, y0, mirror(*LEG_S)[1], y1)]
        rst = segs[1]["st"][0::2]
        row["sr"] = (rst[0] - SRC_END, y0, rst[-1] + SRC_END, y1)
    for b in row["src"] + ([row["sr"]] if "sr" in row else []):
        rect("Metal2", *b)
        rect("Metal3", *b)
        cuts("Via2", *b)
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

# --- Dummies and substrate ties ---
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
ring_m1 = core.ring(RING_X0, RING_Y0, RING_X1, RING_Y1, TAP_W)
for k, b in enumerate(dums):
    if k % 2 == 0:
        rect("Metal1", ring_m1[2][0], b[1], b[2], b[3])
    else:
        rect("Metal1", b[0], b[1], ring_m1[3][2], b[3])

# --- Feeds: g and s bars below, d bar above, legs at both ends ---
BAR_G = (RING_Y0 - 1.0 - BAR_W, RING_Y0 - 1.0)
BAR_S = (BAR_G[0] - 1.0 - BAR_W, BAR_G[0] - 1.0)
BAR_D = (RING_Y1 + TAP_W + 1.0, RING_Y1 + TAP_W + 1.0 + BAR_WD)
n_g3, n_s3, n_d3 = [], [], []
for lg, ls, ld in ((LEG_G, LEG_S, LEG_D), (mirror(*LEG_G), mirror(*LEG_S), mirror(*LEG_D))):
    top_g = rows[-1]["segs"][0]["gate"][3]
    top_s = rows[-1]["src"][0][3]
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
        n_s3.append(cuts("Via3", ls[0], row["src"][0][1], ls[1], row["src"][0][3]))
        n_d3.append(cuts("Via3", ld[0], db[1], ld[1], db[3]))
rect("Metal5", LEG_G[0], BAR_G[0], mirror(*LEG_G)[1], BAR_G[1])
rect("Metal5", LEG_S[0], BAR_S[0], mirror(*LEG_S)[1], BAR_S[1])
rect("Metal5", LEG_D[0], BAR_D[0], mirror(*LEG_D)[1], BAR_D[1])

# --- vb and sr over M3r, Metal4 ---
rep = [seg for row in rows for seg in row["segs"] if seg["dev"] == "M3R"]
srs = [row["sr"] for row in rows if "sr" in row]
VB = (max(s["gate"][0] for s in rep), min(s["gate"][1] for s in rep),
      min(s["gate"][2] for s in rep), max(s["drain"][3] for s in rep))
VB_L = (VB[0], VB[1], VB[0] + VBL_W, VB[3])
VB_R = (VB[2] - VBL_W, VB[1], VB[2], VB[3])
for leg in (VB_L, VB_R):
    rect("Metal4", *leg)
    for seg in rep:
        for b in (seg["gate"], seg["drain"]):
            cuts("Via3", leg[0], b[1], leg[2], b[3])
SR_X = (VB_L[2] + SR_GAP, VB_R[0] - SR_GAP)
n_sr3 = []
for b in srs:
    rect("Metal4", SR_X[0], b[1], SR_X[1], b[3])
    n_sr3.append(cuts("Via3", SR_X[0], b[1], SR_X[1], b[3]))
SR = (XC - SR_W / 2, srs[0][1], XC + SR_W / 2, srs[-1][3])
rect("Metal4", *SR)

# --- Ports ---
label("Metal5", XC - 1.0, BAR_G[0], XC + 1.0, BAR_G[1], "g")
label("Metal5", XC - 1.0, BAR_S[0], XC + 1.0, BAR_S[1], "s")
label("Metal5", XC - 1.0, BAR_D[0], XC + 1.0, BAR_D[1], "d")
label("Metal4", *VB_L, "vb")
label("Metal4", *SR, "sr")
label("Metal1", XC - 1.0, ring_m1[0][1], XC + 1.0, ring_m1[0][3], "vss")

# --- Strap resistance (DR-15) ---
def mid(b, i):
    return (b[i] + b[i + 2]) / 2


def feed(bar, leg, n4, n3, bus_y, bar_w, leg_w):
    """One feed from the label at the cell's centre line."""
    return rf.feed(XC, bar, leg, n4, n3, bus_y, bar_w, leg_w)


def gate_path(r):
    """Row r's farthest finger: a whole row's centre (two feeds), a split row's inner end."""
    seg = rows[r]["segs"][0]
    gb = seg["gate"]
    path = feed(BAR_G, LEG_G, n_g4, n_g3[r], mid(gb, 1), BAR_W, LEG_W)
    x_m1 = seg["po"][0] - 0.1
    x_far = XC if len(rows[r]["segs"]) == 1 else seg["po"][-1] + L_F / 2
    lo, li = x_m1 - (LEG_G[0] + LEG_G[1]) / 2, x_far - x_m1
    path += [rf.strap(lo, GATE_W, ("Metal2", "Metal3")),
             rf.strap(li, GATE_W, ("Metal1", "Metal2", "Metal3"))]
    return path, 2 if len(rows[r]["segs"]) == 1 else 1


def source_path(r):
    """Row r's farthest finger: as the gate's; a split row's farther side."""
    src = rows[r]["src"][0]
    path = feed(BAR_S, LEG_S, n_s4, n_s3[r], mid(src, 1), BAR_W, LEG_W)
    segs = rows[r]["segs"]
    split = len(segs) > 1
    x_leg = (LEG_S[0] + LEG_S[1]) / 2
    ls = max(segs[0]["st"][0::2][-1] - x_leg, 2 * XC - x_leg - segs[-1]["st"][0]) if split \
        else XC - x_leg
    path += [rf.strap(ls, src[3] - src[1], ("Metal2", "Metal3"), 2)]
    return path, 1 if split else 2


def replica_path(r):
    """sr: spine from the label to row r's island, Via3, strap to M3r's end source."""
    b = rows[r]["sr"]
    k = srs.index(b)
    lsp = abs(mid(SR, 1) - mid(b, 1))
    ls = XC - b[0] - SRC_END
    return [("spine, Metal4, %.1f um x %.1f um" % (lsp, SR_W), rf.RS["Metal4"] * lsp / SR_W),
            ("Via3, %d cuts" % n_sr3[k], rf.RV["Via3"] / n_sr3[k]),
            rf.strap(ls, b[3] - b[1], ("Metal2", "Metal3"), 2)], 1


local = {"g": rf.gate_local(NC_G), "s": rf.source_local(min(n_s1), W_F)}
local["sr"] = local["s"]
notes = ["# g and s are fed from both ends; a row split by M3r feeds each side from its own end",
         "# sr, M3r's source: its own strap, fed from its label between M3r's two rows"]
paths = [(net, r) + fn(r) for net, fn in (("g", gate_path), ("s", source_path), ("sr", replica_path))
         for r in range(len(rows)) if net != "sr" or "sr" in rows[r]]
txt, worst = rf.row_table(CELL, notes, paths, local)
for net in ("g", "s", "sr"):
    strap, r, path, feeds = worst[net]
    txt += ["", "# %s, row %d: %s" % (net, r + 1, "two equal feeds" if feeds == 2 else "one feed")]
    txt += rf.finger_path(net, path, [("label to the finger's strap", strap)], local[net],
                          rf.poly_finger(W_F, L_F) if net == "g" else None)
core.write(out, txt)
