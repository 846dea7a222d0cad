# ----------------------------------------------------------------------------
# feed_bypass.py    gate feeds' start-up bypass and its timer
# ----------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kitcell import Cell                                    # noqa: E402

# --- Devices, as in the schematic ---
S3       = {'w': '20u',  'l': '0.13u', 'ng': 4}   # g3's pass gate, N and P alike
S1N      = {'w': '2u',   'l': '0.13u', 'ng': 1}   # g1's pass gate
S1P      = {'w': '4u',   'l': '0.13u', 'ng': 1}
I1       = {'w': '0.5u', 'l': '1u',    'ng': 1}   # first inverter, N and P alike
I2P      = {'w': '1u',   'l': '0.13u', 'ng': 1}
I2N      = {'w': '0.5u', 'l': '0.13u', 'ng': 1}
RST      = {'w': '1u',   'l': '0.13u', 'ng': 1}
CT       = {'w': '31.6u', 'l': '31.6u'}           # timer MIM, 1.5 pF

# --- Floor plan, um: switches along the left edge, the MIM over the logic ---
X_SW     = 2.20     # switches' Activ, left
Y_S3N    = 2.00     # Activ bottoms, switch column
Y_S3P    = 8.40
Y_NT_SW  = 14.00    # the column's ntap1
Y_S1P    = 15.60
Y_S1N    = 21.00
X_GC     = 4.99     # switch gate contacts
X_BYPB   = 5.60     # bypb, Metal1 vertical
X_BYP    = 6.30     # byp, Metal1 vertical
X_I1     = 7.60     # first inverter
X_I2     = 10.50    # second inverter
X_RST    = 12.80    # reset switch
Y_LN     = 4.50     # logic NMOS, Activ bottom
Y_RST    = 4.00     # reset NMOS, Activ bottom
Y_LP     = 8.60     # logic PMOS, Activ bottom
Y_NT_LG  = 10.40    # logic ntap1
Y_IN     = 6.40     # inverters' input contacts; itim bus
Y_BYP    = 8.30     # byp, Metal2 back to the switches
Y_BYPB   = 9.00     # bypb, Metal2 back to the switches
Y_PD     = 3.35     # reset gate contact; pd bus
X_VDD    = 7.50     # vdd, Metal2 down to the logic ntap1
X_MIM    = 6.60     # MIM, lower left corner
Y_MIM    = 0.60
X_TOP    = 40.00    # top plate's via stack, Metal1 to TopMetal1
W_CELL   = 42.40
H_CELL   = 32.80
TIE      = 1.00     # ptap1 ring strips
TIE_GAP  = 0.60     # ring strips' corner gap
GAP_GC   = 0.60     # gate bar: poly past the Activ end to its far edge
W_LINE   = 0.26     # Metal1 line
W_BUS    = 0.30     # Metal2 bus
PAD      = 0.29     # Metal1 pad under Via1
VIA      = 0.19

# switches' pin bars, Metal2 from the left edge
PIN_Y    = {'vaux': 2.60, 'g3': 7.70, 'g1': 20.30, 'vg1': 22.40}

# --- Layout and layers ---
LAYER = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Via1': (19, 0),
         'Metal2': (10, 0), 'NWell': (31, 0), 'TopMetal1': (126, 0),
         'M1pin': (8, 2), 'M2pin': (10, 2), 'M1text': (8, 25), 'M2text': (10, 25)}
leaf = Cell('feed_bypass', LAYER)
ly, top, L = leaf.ly, leaf.top, leaf.L
pcell, place, rect = leaf.pcell, leaf.place, leaf.rect


def vline(x, y1, y2, w=W_LINE):
    rect('Metal1', x - w / 2, y1, x + w / 2, y2)


def hline(y, x1, x2, w=W_LINE):
    rect('Metal1', x1, y - w / 2, x2, y + w / 2)


def hbus(y, x1, x2, w=W_BUS):
    """Metal2 bus between two Via1 centres, with end caps."""
    rect('Metal2', x1 - 0.15, y - w / 2, x2 + 0.15, y + w / 2)


def via1(x, y):
    rect('Metal1', x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    rect('Via1', x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def pin(layer, net, x1, y1, x2, y2):
    rect(layer + 'pin', x1, y1, x2, y2)
    top.shapes(L[layer + 'text']).insert(pya.DText(net, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def label(net, x, y):
    top.shapes(L['M1text']).insert(pya.DText(net, pya.DTrans(x, y)))


pcon = pcell('via_stack', {'b_layer': 'GatPoly', 't_layer': 'Metal1', 'vn_columns': 1, 'vn_rows': 1})
stack_m5 = pcell('via_stack', {'b_layer': 'Metal1', 't_layer': 'Metal5', 'vn_columns': 2, 'vn_rows': 2})
stack_tm1 = pcell('via_stack', {'b_layer': 'Metal1', 't_layer': 'TopMetal1', 'vn_columns': 2,
                                'vn_rows': 2, 'vt1_columns': 1, 'vt1_rows': 1})


def gate_contact(x, y):
    place(pcon, x, y)
    rect('Metal1', x - 0.20, y - 0.13, x + 0.20, y + 0.13)


def strips(x, ng, l):
    """Source and drain stripe centres of a MOS PCell, left to right."""
    return [x + 0.15 + (l + 0.38) * k for k in range(ng + 1)]


def finger_width(params):
    return float(params['w'][:-1]) / params['ng']


def mos(kind, params, x, y):
    place(pcell(kind, params), x, y)
    return strips(x, params['ng'], float(params['l'][:-1]))


def gate_bar(x, ng, y_edge, below, x_contact):
    """Poly bar joining the fingers past one Activ end, contact at x_contact."""
    s = -1 if below else 1
    y0, y1 = sorted((y_edge + s * 0.18, y_edge + s * GAP_GC))
    rect('GatPoly', x + 0.34, y0, x_contact + 0.15, y1)
    gate_contact(x_contact, (y0 + y1) / 2)
    return (y0 + y1) / 2


def pass_gate(lower, upper):
    """N and P in one column, stripes joined across, a gate bar each between the two Activs.

    lower, upper: (kind, size, Activ bottom); returns the stripes and the two gate bars' y.
    """
    (kind_lo, size_lo, y_lo), (kind_up, size_up, y_up) = lower, upper
    stripes = mos(kind_lo, size_lo, X_SW, y_lo)
    mos(kind_up, size_up, X_SW, y_up)
    for x in stripes:
        rect('Metal1', x - 0.08, y_lo, x + 0.08, y_up + finger_width(size_up))
    y_gate_lo = gate_bar(X_SW, size_lo['ng'], y_lo + finger_width(size_lo), False, X_GC)
    y_gate_up = gate_bar(X_SW, size_up['ng'], y_up, True, X_GC)
    return stripes, y_gate_lo, y_gate_up


# --- Substrate ring: ptap1 strips, joined in Metal1 at the corners ---
tie_x = pcell('ptap1', {'w': '%gu' % W_CELL, 'l': '%gu' % TIE})
tie_y = pcell('ptap1', {'w': '%gu' % TIE, 'l': '%gu' % (H_CELL - 2 * (TIE + TIE_GAP))})
place(tie_x, 0, 0)
place(tie_x, 0, H_CELL - TIE)
place(tie_y, 0, TIE + TIE_GAP)
place(tie_y, W_CELL - TIE, TIE + TIE_GAP)
for x in (0, W_CELL - TIE):
    rect('Metal1', x + 0.23, 0.5, x + TIE - 0.23, H_CELL - 0.5)

# --- g3's pass gate: N below P, stripes in line, g3 on the inner two ---
# The inner stripes carry 3.8 um2 of junction a device against 5.3 for the outer three, so
# they take g3, the RF node; the stripes run unbroken from N to P to keep g3's wire short.
s3, y_byp3, y_bypb3 = pass_gate(('nmos', S3, Y_S3N), ('pmos', S3, Y_S3P))
for x in s3[0::2]:
    via1(x, PIN_Y['vaux'])
for x in s3[1::2]:
    via1(x, PIN_Y['g3'])
hbus(PIN_Y['vaux'], 0.15, s3[-1])
hbus(PIN_Y['g3'], 0.15, s3[-2])

# --- g1's pass gate: P below N, g1 on the left stripe ---
s1, y_bypb1, y_byp1 = pass_gate(('pmos', S1P, Y_S1P), ('nmos', S1N, Y_S1N))
via1(s1[0], PIN_Y['g1'])
via1(s1[1], PIN_Y['vg1'])
hbus(PIN_Y['g1'], 0.15, s1[0])
hbus(PIN_Y['vg1'], 0.15, s1[1])

# --- Switch gates to byp and bypb ---
for y in (y_byp3, y_byp1):
    hline(y, X_GC - 0.13, X_BYP)
for y in (y_bypb3, y_bypb1):
    hline(y, X_GC - 0.13, X_BYPB)
vline(X_BYP, y_byp3 - W_LINE / 2, y_byp1 + W_LINE / 2)
vline(X_BYPB, y_bypb3 - W_LINE / 2, y_bypb1 + W_LINE / 2)
label('byp', X_BYP, Y_BYP + 1.0)
label('bypb', X_BYPB, Y_BYPB + 1.0)

# --- Column's well tie ---
place(pcell('ntap1', {'w': '%gu' % 2.34, 'l': '1u'}), X_SW, Y_NT_SW)
via1(X_SW + 1.2, Y_NT_SW + 0.5)

# --- Inverters: NMOS below, PMOS above, one poly gate each ---
n1 = mos('nmos', I1, X_I1, Y_LN)
mos('pmos', I1, X_I1, Y_LP)
rect('GatPoly', X_I1 + 0.34, Y_LN + 0.5, X_I1 + 1.34, Y_LP)
n2 = mos('nmos', I2N, X_I2, Y_LN)
mos('pmos', I2P, X_I2, Y_LP)
rect('GatPoly', X_I2 + 0.34, Y_LN + 0.5, X_I2 + 0.47, Y_LP)

# first inverter's input: itim
gate_contact(X_I1 + 0.84, Y_IN)
via1(X_I1 + 0.84, Y_IN)

# second's input, left of its Activ: byp from the first's drains
rect('GatPoly', X_I2 - 0.60, Y_IN - 0.15, X_I2 + 0.47, Y_IN + 0.15)
gate_contact(X_I2 - 0.45, Y_IN)
hline(Y_IN, n1[1], X_I2 - 0.45)

# drains joined, sources to the ring and to the ntap1
for x, y_top in ((n1[1], Y_LP), (n2[1], Y_LP)):
    vline(x, Y_LN + 0.5, y_top, 0.16)
for x, p_top in ((n1[0], Y_LP + 0.5), (n2[0], Y_LP + 1.0)):
    vline(x, 0.5, Y_LN, 0.16)
    vline(x, p_top, Y_NT_LG + 0.5, 0.16)
place(pcell('ntap1', {'w': '5u', 'l': '1u'}), X_I1 - 0.3, Y_NT_LG)

# outputs back to the switches, Metal2
via1(n1[1], Y_BYP)
via1(X_BYP, Y_BYP)
hbus(Y_BYP, X_BYP, n1[1])
via1(n2[1], Y_BYPB)
via1(X_BYPB, Y_BYPB)
hbus(Y_BYPB, X_BYPB, n2[1])

# --- Reset switch across the MIM, gate below on pd ---
r = mos('nmos', RST, X_RST, Y_RST)
vline(r[0], 0.5, Y_RST, 0.16)
vline(r[1], Y_RST + 1.0, Y_IN, 0.16)
via1(r[1], Y_IN)
rect('GatPoly', X_RST + 0.34, Y_PD - 0.15, X_RST + 0.47, Y_RST - 0.18)
rect('GatPoly', X_RST + 0.34, Y_PD - 0.15, X_RST + 1.15, Y_PD + 0.15)
gate_contact(X_RST + 1.0, Y_PD)
via1(X_RST + 1.0, Y_PD)
hbus(Y_PD, X_RST + 1.0, W_CELL - 0.15)

# --- NWell: the PMOS switches, the logic PMOS and both ntap1s ---
rect('NWell', X_SW - 0.60, (Y_S3N + 5.0 + Y_S3P) / 2, X_SW + 3.20, (Y_S1P + 4.0 + Y_S1N) / 2)
rect('NWell', X_SW - 0.60, (Y_S3N + 5.0 + Y_S3P) / 2, X_I1 + 5.0, Y_NT_LG + 1.4)

# --- vdd: the column's ntap1 to the logic's, Metal2 ---
y_nt = Y_NT_SW + 0.5
hbus(y_nt, X_SW + 1.2, X_VDD)
rect('Metal2', X_VDD - 0.15, Y_NT_LG + 0.5, X_VDD + 0.15, y_nt + 0.15)
via1(X_VDD + 0.3, Y_NT_LG + 0.5)
rect('Metal2', X_VDD - 0.15, Y_NT_LG + 0.35, X_VDD + 0.45, Y_NT_LG + 0.65)

# --- Timer MIM over the logic: bottom plate on the ring, top plate out to its stack ---
# The MIM stays clear of the switches, so g1 and g3 see no plate. The top plate leaves on
# TopMetal1 to a stack outside Metal5's plate: a TopVia1 inside would land on the bottom plate.
place(pcell('cmim', CT), X_MIM, Y_MIM)
for x in (16.0, 24.0, 32.0):
    place(stack_m5, x, 0.5)
place(stack_tm1, X_TOP, Y_IN)
rect('TopMetal1', X_MIM + 30.0, Y_IN - 1.0, X_TOP + 0.82, Y_IN + 1.0)
hbus(Y_IN, X_I1 + 0.84, X_TOP)

# --- Port labels, on metal ---
for net, y in PIN_Y.items():
    pin('M2', net, 0, y - W_BUS / 2, 0.6, y + W_BUS / 2)
pin('M2', 'itim', X_TOP - 0.35, Y_IN - W_BUS / 2, X_TOP + 0.35, Y_IN + W_BUS / 2)
pin('M2', 'pd', W_CELL - 0.6, Y_PD - W_BUS / 2, W_CELL, Y_PD + W_BUS / 2)
pin('M2', 'vdd', X_VDD - 0.15, y_nt - 1.0, X_VDD + 0.15, y_nt - 0.4)
pin('M1', 'vss', W_CELL - TIE + 0.23, H_CELL / 2 - 0.3, W_CELL - 0.23, H_CELL / 2 + 0.3)

out = globals().get('out') or 'build/layout/feed_bypass.gds'
ly.write(out)
