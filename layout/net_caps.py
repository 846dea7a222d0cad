# ----------------------------------------------------------------------------
# net_caps.py    one net's wiring capacitance split by layer and neighbour
# ----------------------------------------------------------------------------
# A geometric estimate from Magic's coefficients for sg13g2 (aF/um2, aF/um): plate overlap
# between metals and sidewall coupling on one metal. Fringe and shielding are left out, so the
# sum reads a little under Magic's extraction; it shows where the capacitance sits.
# klayout -zz -r layout/net_caps.py -rd gds=build/layout/sf_buf.gds -rd net=out
import pya

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0)}
LABELS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
#          sidewall, offset
SIDEWALL = {"Metal1": (28.735, -0.057), "Metal2": (40.981, -0.033), "Metal3": (37.679, -0.045),
            "Metal4": (49.526, 0.004), "Metal5": (53.129, 0.021)}
# upper over lower
OVERLAP = {("Metal2", "Metal1"): 67.225, ("Metal3", "Metal1"): 23.122, ("Metal3", "Metal2"): 67.225,
           ("Metal4", "Metal1"): 13.962, ("Metal4", "Metal2"): 23.122, ("Metal4", "Metal3"): 67.225,
           ("Metal5", "Metal1"): 10.000, ("Metal5", "Metal2"): 13.962, ("Metal5", "Metal3"): 23.122,
           ("Metal5", "Metal4"): 67.225}
REACH = 2.0      # sidewall coupling counted to this spacing, um

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
region = {name: l2n.make_layer(layout.layer(*ld), name) for name, ld in LAYERS.items()}
text = {name: l2n.make_text_layer(layout.layer(*ld), name + "_text") for name, ld in LABELS.items()}
sd = region["Activ"] - region["GatPoly"]
l2n.register(sd, "sd")
chain = [sd, region["Cont"], region["Metal1"], region["Via1"], region["Metal2"], region["Via2"],
         region["Metal3"], region["Via3"], region["Metal4"], region["Via4"], region["Metal5"]]
for layer in chain + [region["GatPoly"]]:
    l2n.connect(layer)
for a, b in zip(chain, chain[1:]):
    l2n.connect(a, b)
l2n.connect(region["GatPoly"], region["Cont"])
for name, t in text.items():
    l2n.connect(region[name], t)
l2n.extract_netlist()
circuit = l2n.netlist().circuit_by_name(top.name)
nets = {n.expanded_name(): n for n in circuit.each_net()}
if net not in nets:
    raise RuntimeError("no net %s in %s: %s" % (net, gds, ", ".join(sorted(nets))))


def shapes(name, layer):
    return l2n.shapes_of_net(nets[name], region[layer], True)


um = layout.dbu
rows = {}
for other in sorted(nets):
    if other == net:
        continue
    for m in METALS:
        mine, theirs = shapes(net, m), shapes(other, m)
        if mine.is_empty() or theirs.is_empty():
            continue
        side, offset = SIDEWALL[m]
        pairs = mine.separation_check(theirs, int(REACH / um), False, pya.Region.Projection)
        c = 0.0
        for pair in pairs.each():
            length = min(pair.first.length(), pair.second.length()) * um
            c += side * length / (pair.distance() * um + offset)
        if c > 0:
            rows[(other, m, m)] = rows.get((other, m, m), 0.0) + c
    for (upper, lower), coeff in OVERLAP.items():
        for a, b in ((upper, lower), (lower, upper)):
            area = (shapes(net, a) & shapes(other, b)).area() * um * um
            if area > 0:
                rows[(other, a, b)] = rows.get((other, a, b), 0.0) + coeff * area

print("# %s's wiring capacitance by neighbour and layer (%s), geometric estimate, fF" % (net, gds))
print("%-10s %-8s %-8s %8s" % ("neighbour", net, "theirs", "fF"))
total = {}
for (other, a, b), c in sorted(rows.items(), key=lambda kv: -kv[1]):
    if c >= 50:
        print("%-10s %-8s %-8s %8.1f" % (other, a, b, c / 1000))
    total[other] = total.get(other, 0.0) + c
for other, c in sorted(total.items(), key=lambda kv: -kv[1]):
    print("%-10s %-8s %-8s %8.1f" % (other, "all", "all", c / 1000))
