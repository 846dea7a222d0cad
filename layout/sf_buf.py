# ----------------------------------------------------------------------------
# sf_buf.py    output follower, its sink resistor and switch
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfcore as rf                                         # noqa: E402
from rfcore import PITCH, SD_OFF, ACT_END                   # noqa: E402

# --- Sizes ---
CELL      = "sf_buf"
W_F       = 2.0      # follower finger width, um
L_F       = 0.15     # finger length, um
NF_SF     = 225      # follower fingers in all
NF_ROWS   = (113, 112)  # lower row gate above, upper row gate below
NF_DUM    = 2        # end dummy fingers
GBUS_W    = 1.4      # shared in bus, Metal1, between the rows
GSTRAP_W  = 0.8      # in strap, Metal2 and Metal3, centred on the bus
DBUS_W    = 2.0      # vdd buses, Metal1 only, below and above the pair
DEXT_W    = 1.0      # vdd bus ends to the legs, Metal2 and Metal3, on the bus's outer half
LEG_W     = 3.0      # in and out feed legs, Metal4
LEG_WD    = 2.0      # vdd feed legs
BAR_W     = 3.0      # in and out feed bars, Metal5
BAR_WD    = 2.0      # vdd feed bar
TAP_W     = 0.78     # substrate tie strips
TAP_GAP   = 0.8      # devices to a tie strip
#           w, um     l, um
R_SINK    = (20.0,    9.5)
W_SW      = 5.0      # switch finger width, um
NF_SW     = 24       # switch fingers
SW_GATE_W = 1.0      # pdb bus width
PAD_H     = 1.4      # out pad past the resistor's head
SINK_GAP  = 1.2      # out leg to the resistor's pSD
#           w, um     l, um
PULL_UP   = (1.0,     0.13)
NW_GAP    = 1.5      # resistor's pSD to the pull-up's nwell
NTAP_GAP  = 0.8      # pull-up's active to its nwell tie

assert sum(NF_ROWS) == NF_SF

# --- Cell ---
core = rf.Core(CELL, W_F, L_F, NF_DUM)
rect, place, cuts, column = core.rect, core.place, core.cuts, core.column
label, mos, gate_bar, dummy = core.label, core.mos, core.gate_bar, core.dummy

# --- Follower rows ---
# one in bus between the two rows, gates facing it; out over each active on Metal2 and Metal3,
# vdd outside on Metal1 alone, so out faces vdd only between the fingers (R22)
Y_B = W_F + 0.27 + GBUS_W + 0.27
rows = []
for ya, nf, up in ((0.0, NF_ROWS[0], True), (Y_B, NF_ROWS[1], False)):
    st, po = mos(0.0, ya, nf)
    gb = gate_bar(po, ya + W_F if up else ya, not up, GBUS_W)
    last = st[-1 if nf % 2 else -2] + 0.3
    db = (st[1] - 0.3, ya - 0.25 - DBUS_W, last, ya - 0.25) if up else \
         (st[1] - 0.3, ya + W_F + 0.25, last, ya + W_F + 0.25 + DBUS_W)
    rows.append({"ya": ya, "up": up, "st": st, "po": po, "bus": gb, "drain": db})
XC = (rows[0]["st"][0] + rows[0]["st"][-1]) / 2
X_LO = rows[0]["st"][0]
BUS = (min(r["bus"][0] for r in rows), rows[0]["bus"][1],
       max(r["bus"][2] for r in rows), rows[0]["bus"][3])


def mirror(x0, x1):
    return 2 * XC - x1, 2 * XC - x0


# --- Feed legs, inner to outer: in, vdd, out ---
# out outermost, so its right leg reaches the sink resistor on Metal4
LEG_G = (X_LO - 2 * PITCH - 1.0 - LEG_W, X_LO - 2 * PITCH - 1.0)
LEG_D = (LEG_G[0] - 1.0 - LEG_WD, LEG_G[0] - 1.0)
LEG_S = (LEG_D[0] - 1.0 - LEG_W, LEG_D[0] - 1.0)

# --- Straps ---
# in: Metal1 bus over both rows' poly, a narrower Metal2 and Metal3 strap on its centre line,
# away from the out straps
gy = (BUS[1] + BUS[3]) / 2
GATE = (LEG_G[0], gy - GSTRAP_W / 2, mirror(*LEG_G)[1], gy + GSTRAP_W / 2)
rect("Metal1", *BUS)
cuts("Via1", max(r["bus"][0] for r in rows), GATE[1], min(r["bus"][2] for r in rows), GATE[3])
for m in ("Metal2", "Metal3"):
    rect(m, *GATE)
cuts("Via2", LEG_G[1] + 0.3, GATE[1], mirror(*LEG_G)[0] - 0.3, GATE[3])

n_s1 = []
for row in rows:
    ya, st, db = row["ya"], row["st"], row["drain"]
    row["src"] = (LEG_S[0], ya + 0.15, mirror(*LEG_S)[1], ya + W_F - 0.15)
    n_s1 += [column(x, ya + 0.15, ya + W_F - 0.15) for x in st[0::2]]
    for x in st[1::2]:
        if row["up"]:
            rect("Metal1", x - 0.08, db[3], x + 0.08, ya)
        else:
            rect("Metal1", x - 0.08, ya + W_F, x + 0.08, db[1])
    rect("Metal1", *db)
    ey = (db[1], db[1] + DEXT_W) if row["up"] else (db[3] - DEXT_W, db[3])
    row["drain"] = (LEG_D[0], ey[0], mirror(*LEG_D)[1], ey[1])
    for x0, x1 in ((LEG_D[0], db[0] + 1.0), (db[2] - 1.0, mirror(*LEG_D)[1])):
        rect("Metal2", x0, ey[0], x1, ey[1])
        cuts("Via1", max(x0, db[0]), ey[0], min(x1, db[2]), ey[1])
    for x0, x1 in (LEG_D, mirror(*LEG_D)):
        rect("Metal3", x0, ey[0], x1, ey[1])
        cuts("Via2", x0, ey[0], x1, ey[1])
    b = row["src"]
    rect("Metal2", *b)
    rect("Metal3", *b)
    cuts("Via2", *b)

# --- Dummies, and tie strips at the row ends ---
DUM_W = NF_DUM * core.pitch() + ACT_END
dums = []
for row in rows:
    st = row["st"]
    dums.append(dummy(st[0] - SD_OFF - 2 * PITCH - DUM_W + ACT_END, row["ya"], not row["up"]))
    dums.append(dummy(st[-1] - SD_OFF + 2 * PITCH, row["ya"], not row["up"]))
TIE_L = min(b[0] for b in dums) - TAP_GAP - TAP_W
TIE_R = max(b[2] for b in dums) + TAP_GAP

# --- Feed bars: in and out below, vdd above ---
Y_BOT = rows[0]["drain"][1]
Y_TOP = rows[-1]["drain"][3]
BAR_G = (Y_BOT - 1.0 - BAR_W, Y_BOT - 1.0)
BAR_S = (BAR_G[0] - 1.0 - BAR_W, BAR_G[0] - 1.0)
BAR_D = (Y_TOP + 1.0, Y_TOP + 1.0 + BAR_WD)

# --- Sink: switch at the bottom, resistor above it ---
XS = mirror(*LEG_S)[1] + SINK_GAP + 0.2
sw_len = NF_SW * PITCH + ACT_END
XW = XS + (R_SINK[0] - sw_len) / 2
YW = BAR_S[0] + 0.27 + SW_GATE_W
# mos() draws the core's finger: the switch's for this one call
core.w_f, core.l_f = W_SW, 0.13
sw_st, sw_po = mos(XW, YW, NF_SW)

# pdb: gate bus below, Metal2 over it
pdb = gate_bar(sw_po, YW, True, SW_GATE_W)
core.w_f, core.l_f = W_F, L_F
rect("Metal2", *pdb)
cuts("Via1", pdb[0], pdb[1], pdb[2], pdb[3] - 0.35)

# sk: drains up to the resistor's lower head
YR = YW + W_SW + 0.25 + 1.0 + 0.43
place("rppd", XS, YR, w="%gu" % R_SINK[0], l="%gu" % R_SINK[1], b=0)
HEAD_OUT = (XS + 0.02, YR + R_SINK[1] + 0.13, XS + R_SINK[0] - 0.02, YR + R_SINK[1] + 0.43)
HEAD_SK = (XS + 0.02, YR - 0.43, XS + R_SINK[0] - 0.02, YR - 0.13)
sk = (sw_st[1] - 0.3, YW + W_SW + 0.25, sw_st[-2] + 0.3, HEAD_SK[3])
for x in sw_st[1::2]:
    rect("Metal1", x - 0.08, YW + W_SW, x + 0.08, sk[1])
rect("Metal1", *sk)

# out: a pad past the upper head, Metal1 to Metal4, linked to the right out leg
pad = (HEAD_OUT[0], HEAD_OUT[1], HEAD_OUT[2], HEAD_OUT[3] + PAD_H)
for m in ("Metal1", "Metal2", "Metal3", "Metal4"):
    rect(m, *pad)
via_box = (pad[0], HEAD_OUT[3] + 0.05, pad[2], pad[3])
n_pad = [cuts(c, *via_box) for c in ("Via1", "Via2", "Via3")]
out_link = (mirror(*LEG_S)[0], pad[1], pad[2], pad[3])
rect("Metal4", *out_link)

# --- Pull-up: PMOS on pdb, holds out at VDD in power-down ---
# drain on the left stripe, towards the out pad; source and nwell tie on the right
XP = XS + R_SINK[0] + 0.2 + NW_GAP + 0.41
YP = HEAD_OUT[1] + 0.35
core.place("pmos", XP, YP, w="%gu" % PULL_UP[0], l="%gu" % PULL_UP[1], ng=1)
XT = XP + 0.81 + NTAP_GAP
YT = YP - 0.5
core.place("ntap1", XT, YT, w="1u", l="2u")
nwell = (XP - 0.41, YT - 0.34, XT + 1.34, YT + 2.34)
rect("NWell", *nwell)

# source to the tie; vdd from the top bar down a Metal4 leg onto the tie
rect("Metal1", XP + 0.58, YP + 0.3, XT + 0.5, YP + 0.7)
tie = (XT, YT, XT + 1.0, YT + 2.0)
for m in ("Metal2", "Metal3", "Metal4"):
    rect(m, *tie)
for c in ("Via1", "Via2", "Via3"):
    cuts(c, *tie)

# drain: Metal2 and Metal3 to the out pad
column(XP + 0.15, YP + 0.1, YP + PULL_UP[0] - 0.1)
drain_pu = (XP - 0.1, YP + 0.05, XP + 0.4, YP + PULL_UP[0] - 0.05)
rect("Metal2", *drain_pu)
cuts("Via2", *drain_pu, margin=0.05)
rect("Metal3", pad[2] - 1.0, drain_pu[1], drain_pu[2], drain_pu[3])

# gate: contact below the active, Metal3 down to the pdb bus
pu_gate = gate_bar([XP + 0.34], YP, True, 0.5)
gate_pad = (pu_gate[0] - 0.05, pu_gate[1] - 0.05, pu_gate[2] + 0.05, pu_gate[3])
rect("Metal2", *gate_pad)
cuts("Via1", *pu_gate, margin=0.05)
cuts("Via2", *gate_pad, margin=0.05)
pdb_run = (gate_pad[0], pdb[1], gate_pad[2], gate_pad[3])
rect("Metal3", *pdb_run)
rect("Metal2", pdb[2] - 0.5, pdb[1], gate_pad[2], pdb[3])
cuts("Via2", gate_pad[0], pdb[1], gate_pad[2], pdb[3], margin=0.05)

# --- Substrate ring, tie strips joined to it ---
RING_X0 = LEG_S[0] - TAP_GAP - TAP_W
RING_X1 = nwell[2] + TAP_GAP + 0.5
RING_Y0 = min(BAR_S[0], pdb[1]) - TAP_GAP - TAP_W
RING_Y1 = max(BAR_D[1], pad[3], nwell[3]) + TAP_GAP + 0.5
ring_m1 = core.ring(RING_X0, RING_Y0, RING_X1, RING_Y1, TAP_W)
ties = []
for x in (TIE_L, TIE_R):
    place("ptap1", x, RING_Y0 + TAP_W + 0.4, w="%gu" % TAP_W,
          l="%gu" % (RING_Y1 - RING_Y0 - TAP_W - 0.8))
    ties.append((x + 0.14, RING_Y0 + 0.14, x + TAP_W - 0.14, RING_Y1 + TAP_W - 0.14))
    rect("Metal1", *ties[-1])
for k, b in enumerate(dums):
    if k % 2 == 0:
        rect("Metal1", ties[0][0], b[1], b[2], b[3])
    else:
        rect("Metal1", b[0], b[1], ties[1][2], b[3])

# vss: switch sources on Metal2 to the ring's right side
vss_sw = (XW, YW + 0.15, ring_m1[3][2], YW + W_SW - 0.15)
for x in sw_st[0::2]:
    column(x, vss_sw[1], vss_sw[3])
rect("Metal2", *vss_sw)
cuts("Via1", ring_m1[3][0], vss_sw[1], ring_m1[3][2], vss_sw[3], margin=0.05)

# --- Feeds: legs at both ends ---
n_g3, n_s3, n_d3 = [], [], []
for lg, ls, ld in ((LEG_G, LEG_S, LEG_D), (mirror(*LEG_G), mirror(*LEG_S), mirror(*LEG_D))):
    rect("Metal4", lg[0], BAR_G[0], lg[1], BUS[3])
    rect("Metal4", ls[0], BAR_S[0], ls[1], max(rows[-1]["src"][3], pad[3]))
    rect("Metal4", ld[0], rows[0]["drain"][1], ld[1], BAR_D[1])
    n_g4 = cuts("Via4", lg[0], BAR_G[0], lg[1], BAR_G[1])
    n_s4 = cuts("Via4", ls[0], BAR_S[0], ls[1], BAR_S[1])
    cuts("Via4", ld[0], BAR_D[0], ld[1], BAR_D[1])
    # the in strap as wide as the bus under the leg
    for m in ("Metal2", "Metal3"):
        rect(m, lg[0], BUS[1], lg[1], BUS[3])
    cuts("Via2", lg[0], BUS[1], lg[1], BUS[3])
    n_g3 = cuts("Via3", lg[0], BUS[1], lg[1], BUS[3])
    for row in rows:
        n_s3.append(cuts("Via3", ls[0], row["src"][1], ls[1], row["src"][3]))
        cuts("Via3", ld[0], row["drain"][1], ld[1], row["drain"][3])
rect("Metal5", LEG_G[0], BAR_G[0], mirror(*LEG_G)[1], BAR_G[1])
rect("Metal5", LEG_S[0], BAR_S[0], mirror(*LEG_S)[1], BAR_S[1])
rect("Metal5", LEG_D[0], BAR_D[0], tie[2], BAR_D[1])
rect("Metal4", tie[0], min(tie[1], BAR_D[0]), tie[2], BAR_D[1])
cuts("Via4", tie[0], BAR_D[0], tie[2], BAR_D[1])

# --- Ports ---
label("Metal5", XC - 1.0, BAR_G[0], XC + 1.0, BAR_G[1], "in")
label("Metal5", XC - 1.0, BAR_S[0], XC + 1.0, BAR_S[1], "out")
label("Metal5", XC - 1.0, BAR_D[0], XC + 1.0, BAR_D[1], "vdd")
label("Metal2", pdb[0], pdb[1], pdb[0] + 2.0, pdb[3], "pdb")
label("Metal1", XC - 1.0, ring_m1[0][1], XC + 1.0, ring_m1[0][3], "vss")


# --- Strap resistance (DR-15) ---
def mid(b):
    return (b[1] + b[3]) / 2


def feed(bar, leg, n4, n3, bus_y, bar_w, leg_w):
    """One feed from the label at the cell's centre line."""
    return rf.feed(XC, bar, leg, n4, n3, bus_y, bar_w, leg_w)


def gate_path():
    """The rows' centre fingers, on the shared bus, fed from both legs."""
    path = feed(BAR_G, LEG_G, n_g4, n_g3, mid(GATE), BAR_W, LEG_W)
    x_m1 = rows[0]["po"][0] - 0.1
    path += [rf.strap(x_m1 - (LEG_G[0] + LEG_G[1]) / 2, GSTRAP_W, ("Metal2", "Metal3"))]
    length = XC - x_m1
    sheet = 1.0 / (GBUS_W / rf.RS["Metal1"] + GSTRAP_W / rf.RS["Metal2"] + GSTRAP_W / rf.RS["Metal3"])
    path += [("strap, Metal1 %.1f | Metal2, Metal3 %.1f, %.1f um" % (GBUS_W, GSTRAP_W, length),
              sheet * length)]
    return path


def source_path(r):
    """Row r's centre finger, fed from both legs."""
    src = rows[r]["src"]
    path = feed(BAR_S, LEG_S, n_s4, n_s3[r], mid(src), BAR_W, LEG_W)
    path += [rf.strap(XC - (LEG_S[0] + LEG_S[1]) / 2, src[3] - src[1], ("Metal2", "Metal3"), 2)]
    return path


local = {"in": rf.gate_local(1), "out": rf.source_local(min(n_s1), W_F)}
notes = ["# in and out are fed from both ends: a row's farthest finger is its centre one, two equal feeds",
         "# in: one bus between the two rows, both rows' gates on it"]
paths = [("in", r, gate_path(), 2) for r in range(len(rows))] + \
        [("out", r, source_path(r), 2) for r in range(len(rows))]
txt, worst = rf.row_table(CELL, notes, paths, local)
for net in ("in", "out"):
    strap, r, path, _ = worst[net]
    txt += ["", "# %s, row %d: one of two equal feeds" % (net, r + 1)]
    txt += rf.finger_path(net, path, [("both feeds, label to the finger's strap", strap)], local[net],
                          rf.poly_finger(W_F, L_F) if net == "in" else None)

# out leg to the sink resistor's head
lk = (pad[0] + pad[2]) / 2 - (mirror(*LEG_S)[0] + mirror(*LEG_S)[1]) / 2
txt += ["", "# out, right leg to the sink resistor's head (DC only: the sink current)",
        rf.line("out", "link, Metal4, %.1f um x %.1f um" % (lk, pad[3] - pad[1]),
                rf.RS["Metal4"] * lk / (pad[3] - pad[1])),
        rf.line("out", "Via1 to Via3, %d cuts each" % min(n_pad),
                sum(rf.RV[c] / n for c, n in zip(rf.CUTS[:3], n_pad)))]
core.write(out, txt)
