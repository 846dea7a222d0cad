# ----------------------------------------------------------------------------
# dac4.py    4-bit current DAC, common-centroid row
# ----------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kitcell import Cell                                    # noqa: E402

# --- Slot table: common-centroid plan, slot -> bit ---
SLOTS = "D 3 2 3 1 3 2 3 0 R 3 2 3 1 3 2 3 D".split()

# --- Devices, as in the schematic ---
UNIT     = {'w': '6u',   'l': '4u',    'ng': 2}   # unit source, two 3 um fingers
PAIR     = {'w': '2u',   'l': '0.13u', 'ng': 2}   # steering pair: o and d switch, 1 um each
INV_P    = {'w': '0.6u', 'l': '0.13u', 'ng': 1}   # pin inverter
INV_N    = {'w': '0.3u', 'l': '0.13u', 'ng': 1}
NTAP_W   = '1u'                                   # NBL.a: an ntap1 1 um wide
TAP      = {'w': '1u',   'l': '1u'}               # inverter ties, ntap1 and ptap1

# --- Floor plan, um ---
PITCH    = 10.0     # slot pitch
Y_STRAP  = 3.18     # unit gate strap, poly, bottom
H_STRAP  = 0.40
Y_IUNIT  = 3.70     # iunit bus, Metal2
Y_NTAP   = 5.00     # vdd rail: ntap1 strip, Metal1
Y_IOUT   = -1.35    # iout bus, Metal2
Y_VSS    = -2.15    # vss bus, Metal2
Y_PAIR   = -4.00    # steering pairs, Activ bottom
Y_PGATE  = -4.60    # their gate contacts
Y_BUS    = -5.40    # first pin bus; then one a BUS_STEP down
BUS_STEP = 0.60
BUSES    = ['t3b', 't3', 't2b', 't2', 't1b', 't1', 't0b', 't0']
Y_IVDD   = -10.75   # inverters' vdd line, Metal2, 0.5 um
Y_INVP   = -12.00   # inverter PMOS, Activ bottom
Y_INVG   = -12.57   # inverter gate contact
Y_INVN   = -13.40   # inverter NMOS, Activ bottom
Y_PTAP   = -15.00   # ptap1 under each NMOS
INV_SLOT = [0, 1, 2, 3]   # inverter k under slot INV_SLOT[k]
INV_DX   = 7.0      # clear of the pair's gate lines
INV_GX   = -0.45    # inverter gate contact, left of its Activ
INV_TAP  = 1.6      # its ntap1, right of its Activ
X_VDD    = -1.70    # vdd strap, Metal1
X_VSS    = -3.10    # vss strap, Metal1
W_LINE   = 0.30     # Metal1 line, Metal2 bus

# --- Layout and layers ---
LAYER = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Metal1': (8, 0), 'Metal2': (10, 0),
         'NWell': (31, 0), 'M1text': (8, 25), 'M2text': (10, 25)}
leaf = Cell('dac4', LAYER)
ly, top, L = leaf.ly, leaf.top, leaf.L
pcell, place, rect = leaf.pcell, leaf.place, leaf.rect


def vline(x, y1, y2, w=W_LINE):
    rect('Metal1', x - w / 2, y1, x + w / 2, y2)


def hbus(y, x1, x2, w=W_LINE):
    rect('Metal2', x1, y - w / 2, x2, y + w / 2)


def label(layer, text, x, y):
    top.shapes(L[layer]).insert(pya.DText(text, pya.DTrans(x, y)))


via1 = pcell('via_stack', {'b_layer': 'Metal1', 't_layer': 'Metal2', 'vn_columns': 1, 'vn_rows': 1})
pcon = pcell('via_stack', {'b_layer': 'GatPoly', 't_layer': 'Metal1', 'vn_columns': 1, 'vn_rows': 1})


def boxes(cell, layer):
    """A PCell's shapes on one layer, left to right."""
    found = [s.dbbox() for s in cell.shapes(L[layer]).each()]
    return sorted({(b.left, b.bottom, b.right, b.top): b for b in found}.values(),
                  key=lambda b: b.left)


def columns(cell):
    """Contact columns of a MOS PCell (Metal1), left to right: x centre, half width."""
    return [((b.left + b.right) / 2, b.width() / 2) for b in boxes(cell, 'Metal1')]


def bus_y(name):
    return Y_BUS - BUS_STEP * BUSES.index(name)


# --- PCells and their geometry ---
unit = pcell('pmos', UNIT)
pair = pcell('pmos', PAIR)
invp = pcell('pmos', INV_P)
invn = pcell('nmos', INV_N)
ntap = pcell('ntap1', TAP)
ptap = pcell('ptap1', TAP)
u_act = unit.dbbox_per_layer(L['Activ'])
u_col = columns(unit)                          # source, drain, source
u_gate = boxes(unit, 'GatPoly')
p_act = pair.dbbox_per_layer(L['Activ'])
p_col = columns(pair)                          # iout, n, vss
p_gate = boxes(pair, 'GatPoly')                # o (tkb), d (tk)
i_col = columns(invp)                          # source, drain
i_gate = boxes(invp, 'GatPoly')[0]
i_top = Y_INVP + invp.dbbox_per_layer(L['Activ']).top
n_act = invn.dbbox_per_layer(L['Activ'])
PAIR_DX = u_col[1][0] - p_col[1][0]           # pair's n column under the unit's drain
X_END = PITCH * (len(SLOTS) - 1) + u_act.right
g_cx = (u_gate[0].left + u_gate[0].right) / 2  # unit gate contact over finger 1

# --- Unit row and steering pairs ---
iunit_x, iout_x, vss_x, bus_x, centres = [], [], [X_VSS], [], []
for slot, bit in enumerate(SLOTS):
    ux = PITCH * slot
    place(unit, ux, 0)
    centres.append((bit, ux + u_act.center().x, u_act.center().y))
    rect('GatPoly', ux + u_gate[0].left, Y_STRAP, ux + u_gate[-1].right, Y_STRAP + H_STRAP)
    gy = Y_STRAP + H_STRAP / 2
    place(pcon, ux + g_cx, gy)
    rect('Metal1', ux + g_cx - 0.2, gy - 0.15, ux + g_cx + 0.2, Y_IUNIT + 0.25)
    for sx, sw in (u_col[0], u_col[2]):        # sources up to the vdd rail
        rect('Metal1', ux + sx - sw, u_act.top, ux + sx + sw, Y_NTAP + 0.5)
    dx, dw = u_col[1]
    if bit == 'D':                             # dummy: gate, drain, source at vdd
        rect('Metal1', ux + u_col[0][0] - u_col[0][1], Y_IUNIT - 0.2,
             ux + u_col[2][0] + u_col[2][1], Y_IUNIT + 0.2)
        rect('Metal1', ux + dx - dw, u_act.top, ux + dx + dw, Y_IUNIT + 0.2)
        continue
    place(via1, ux + g_cx, Y_IUNIT)
    iunit_x.append(ux + g_cx)
    if bit == 'R':                             # reference diode: drain at iunit
        rect('Metal1', ux + dx - dw, u_act.top, ux + dx + dw, Y_IUNIT)
        place(via1, ux + dx, Y_IUNIT)
        continue
    px = ux + PAIR_DX
    place(pair, px, Y_PAIR)
    rect('Metal1', ux + dx - dw, Y_PAIR + p_act.top, ux + dx + dw, u_act.bottom)
    node = 'n%s%s' % (bit, 'abcdefgh'[SLOTS[:slot].count(bit)])   # the schematic's name
    label('M1text', node, ux + dx, Y_IOUT + 0.6)
    (ox, ow), _, (vx, vw) = p_col
    rect('Metal1', px + ox - ow, Y_PAIR + p_act.top, px + ox + ow, Y_IOUT)
    place(via1, px + ox, Y_IOUT)
    rect('Metal1', px + vx - vw, Y_PAIR + p_act.top, px + vx + vw, Y_VSS)
    place(via1, px + vx, Y_VSS)
    iout_x.append(px + ox)
    vss_x.append(px + vx)
    for gate, net in zip(p_gate, ('t%sb' % bit, 't%s' % bit)):
        gx = px + (gate.left + gate.right) / 2
        rect('GatPoly', px + gate.left, Y_PGATE, px + gate.right, Y_PAIR + gate.bottom)
        place(pcon, gx, Y_PGATE)
        vline(gx, Y_PGATE + 0.15, bus_y(net) - 0.15)
        place(via1, gx, bus_y(net))
        bus_x.append(gx)

# --- Pin inverters: tkb = not tk ---
x_ties = []
for k, slot in enumerate(INV_SLOT):
    ix = PITCH * slot + INV_DX
    place(invp, ix, Y_INVP)
    place(invn, ix, Y_INVN)
    top_n = Y_INVN + n_act.top
    rect('GatPoly', ix + i_gate.left, top_n + 0.18, ix + i_gate.right, Y_INVP - 0.18)
    rect('GatPoly', ix + INV_GX - 0.15, Y_INVG - 0.15, ix + i_gate.right, Y_INVG + 0.15)
    place(pcon, ix + INV_GX, Y_INVG)
    vline(ix + INV_GX, Y_INVG - 0.08, bus_y('t%d' % k) + 0.15)
    place(via1, ix + INV_GX, bus_y('t%d' % k))
    (sx, sw), (dx, dw) = i_col
    rect('Metal1', ix + dx - dw, top_n, ix + dx + dw, Y_INVP)          # output node
    vline(ix + dx, i_top, bus_y('t%db' % k) + 0.15)
    place(via1, ix + dx, bus_y('t%db' % k))
    rect('Metal1', ix + sx - sw, i_top, ix + sx + sw, Y_IVDD)          # PMOS source
    place(via1, ix + sx, Y_IVDD)
    rect('Metal1', ix + sx - sw, Y_PTAP + 0.9, ix + sx + sw, Y_INVN)   # NMOS source
    place(ntap, ix + INV_TAP, Y_IVDD - 0.75)
    place(via1, ix + INV_TAP + 0.5, Y_IVDD)
    place(ptap, ix, Y_PTAP)
    rect('NWell', ix + INV_GX - 0.3, Y_INVP - 0.35, ix + INV_TAP + 1.3, Y_IVDD + 0.55)
    bus_x += [ix + INV_GX, ix + dx]
    x_ties.append(ix + INV_TAP + 1.3)

# --- Supplies, buses and well ---
place(pcell('ntap1', {'w': NTAP_W, 'l': '%gu' % (X_END + 2.0 - (X_VDD - 0.3))}),
      X_END + 2.0, Y_NTAP, 90)
vline(X_VDD, Y_IVDD - 0.2, Y_NTAP + 0.5, 0.6)
place(via1, X_VDD, Y_IVDD)
hbus(Y_IVDD, X_VDD - 0.3, max(x_ties), 0.5)
vline(X_VSS, Y_PTAP + 0.1, Y_VSS + 0.1, 0.6)
place(via1, X_VSS, Y_VSS)
rect('Metal1', X_VSS - 0.3, Y_PTAP + 0.1, max(x_ties), Y_PTAP + 0.9)
hbus(Y_VSS, min(vss_x) - 0.3, max(vss_x) + 0.3)
hbus(Y_IOUT, min(iout_x) - 0.3, max(iout_x) + 0.3)
hbus(Y_IUNIT, min(iunit_x) - 0.3, max(iunit_x) + 0.3)
for name in BUSES:
    hbus(bus_y(name), min(bus_x) - 0.5, max(bus_x) + 0.5)
rect('NWell', X_VDD - 0.6, Y_PAIR - 0.35, X_END + 2.3, Y_NTAP + 1.3)

# --- Port labels, on metal ---
for k in range(4):
    label('M2text', 't%d' % k, min(bus_x) - 0.3, bus_y('t%d' % k))
label('M2text', 'iunit', min(iunit_x), Y_IUNIT)
label('M2text', 'iout', min(iout_x), Y_IOUT)
label('M1text', 'vdd', X_VDD, Y_NTAP + 0.5)
label('M2text', 'vss', X_VSS + 1.0, Y_VSS)

# --- Bit centroids from the drawn units ---
rows = []
for name in ['0', '1', '2', '3', 'R']:
    mine = [(x, y) for bit, x, y in centres if bit == name]
    rows.append((name, sum(x for x, _ in mine) / len(mine), sum(y for _, y in mine) / len(mine),
                 len(mine)))
rows.append(('row', sum(x for _, x, _ in centres) / len(centres),
             sum(y for _, _, y in centres) / len(centres), len(centres)))

out = globals().get('out') or 'build/layout/dac4.gds'
ly.write(out)
with open(out[:-len('.gds')] + '.centroids.csv', 'w') as f:
    f.write('bit,x_um,y_um,units\n')
    for name, x, y, n in rows:
        f.write('%s,%.4f,%.4f,%d\n' % (name, x, y, n))
