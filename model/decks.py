# ----------------------------------------------------------------------------
# model/decks.py    block simulations that feed the model
# ----------------------------------------------------------------------------
"""One code at one corner from one netlist (one mismatch draw), the bias chain live."""

import itertools
import math
import re
import sys
from dataclasses import dataclass, field

import numpy as np

from benches import rf
from measure import MeasureError, raw
from measure import noise as spectral

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# --- Frequencies of the Volterra terms (tones 2.42 and 2.46 GHz) ---
F1, F2  = 2.42e9, 2.46e9
DF      = F2 - F1
F0      = 0.5 * (F1 + F2)
AC_STEP = 20e6           # one .ac a excitation: every term's frequency on this grid
AC_STOP = 2 * F2         # up to the sum frequency 2 f2


# --- The devices in the signal path ---
@dataclass(frozen=True)
class Device:
    name:     str
    drain:    str        # top-cell nets, as renamed for the model
    source:   str
    controls: tuple      # (name, plus, minus): the voltages its current is fitted in
    sweeps:   tuple      # (source, half range V or A, step): one to three nested
    degree:   int        # of the polynomial fitted over the whole sweep
    local:    tuple = () # (half range of the first control, degree): the fit of the terms to third order
    powers:   tuple = () # (control, highest power) for a control swept over less than its swing


# Each instance line of spice/rosds.spice gets DC sources in its gate and a 0 V probe in its
# current's path; `pins` renames the instance's nets: (position, new net, source line).
INSERTS = {
    "XMAIN": ((1, "g1_sw", "VSWM1 g1_sw g1 dc 0 ac 0"),          # XMAIN g s d cas vss mid
              (2, "s1_pr", "VPRM1 s1_pr s1 dc 0 ac 0"),
              (3, "d_pr",  "VPRM2 d d_pr dc 0 ac 0"),
              (4, "cas_sw", "VSWM2 cas_sw cas dc 0 ac 0"),
              (6, "mid1_pr", "VPRMID mid1_pr mid dc 0 ac 0")),
    "XAUX":  ((1, "g3_sw", "VSWM3 g3_sw g3 dc 0 ac 0"),          # XAUX g s d vb vss sr
              (2, "sn_pr", "VPRM3 sn_pr sn dc 0 ac 0"),
              (3, "mid3_pr", "VPRM3D mid3_pr mid dc 0 ac 0")),
    "XBUF":  ((1, "d_sw",  "VSWMSF d_sw d dc 0 ac 0"),           # XBUF in out pdb vdd vss
              (4, "vdd_pr", "VPRMSF vdd vdd_pr dc 0")),
}
# The follower's source, its bulk at VSS and its sink all sit inside sf_buf, and a source in its
# VSS pin moves bulk and sink together (as the gate would): a current into RFOUT moves its source
# apart from its gate instead, and is open at AC.
SHUNTS = ("IOUTMSF vss rfout dc 0 ac 0",)
M1 = Device("M1", "mid", "s1_pr", (("vgs", "g1_sw", "s1_pr"), ("vds", "mid", "s1_pr"), ("vbs", "gnd", "s1_pr")),
            (("vswm1", 0.06, 0.01), ("vprm1", 0.04, 0.02), ("vswm2", 0.06, 0.02)), 4)
M2 = Device("M2", "d_pr", "mid", (("vgs", "cas_sw", "mid"), ("vds", "d_pr", "mid")),
            (("vswm1", 0.06, 0.01), ("vprm2", 0.15, 0.025)), 4)
# M3's gate swings +-97 mV at -25 dBm a tone: the sweep spans it, and its terms to third order come
# from the middle +-60 mV, which resolves them best. mid is swept over +-40 mV only (design notes),
# so vds enters to its square: higher powers of it ran away over the swing.
M3 = Device("M3", "mid3_pr", "sn_pr", (("vgs", "g3_sw", "sn_pr"), ("vds", "mid3_pr", "sn_pr"), ("vbs", "gnd", "sn_pr")),
            (("vswm3", 0.12, 0.006), ("vprm3", 0.04, 0.01), ("vswm2", 0.04, 0.02)), 8, (0.06, 5), (("vds", 2),))
MSF = Device("MSF", "vdd_pr", "rfout_n", (("vgs", "d_sw", "rfout_n"), ("vbs", "gnd", "rfout_n")),
             (("vswmsf", 0.12, 0.006), ("ioutmsf", 2.5e-3, 2.5e-4)), 5)
DEVICES = (M1, M2, M3, MSF)


def probe(device):
    return f"vpr{device.name.lower()}"


def element(source):
    """A model source as ngspice names it inside the DUT: v.xdut.vswm1, i.xdut.ioutmsf."""
    return f"{source[0]}.xdut.{source}"


# The model's own nets at AC: the source-side names (a 0 V source's two ends are one node).
AC_NODE = {"gnd": "gnd", "g1_sw": "g1", "s1_pr": "s1", "d_pr": "d", "cas_sw": "cas", "g3_sw": "g3", "sn_pr": "sn",
           "mid1_pr": "mid", "mid3_pr": "mid", "d_sw": "d", "vdd_pr": "vdd", "rfout_n": "rfout", "mid": "mid", "s1": "s1",
           "sn": "sn"}


def top_for_model(text):
    """The top cell with the model's sources, probes and one injection source an element;
    renamed rosds_model. Fails if a line it needs is missing."""
    lines, found = [], set()
    for line in rf.top_cell(text).split("\n"):
        words = line.split()
        name = words[0].upper() if words else ""
        if name not in INSERTS:
            lines.append(line)
            continue
        added = []
        for position, net, source in INSERTS[name]:
            words[position] = net
            added.append(source)
        lines += [" ".join(words), *added]
        found.add(name)
    missing = set(INSERTS) - found
    if missing:
        raise rf.BenchError(f"spice/rosds.spice lacks {sorted(missing)}")
    for device in DEVICES:
        tag = device.name.lower()
        source = "rfout" if device.source == "rfout_n" else device.source
        lines.insert(-1, f"IINJ{tag} {device.drain} {source} dc 0 ac 0")
    for charges in CHARGES:
        for terminal in charges.terminals:
            lines.insert(-1, f"IINJ{terminal.element.lower()} {terminal.node} {terminal.back} dc 0 ac 0")
    for name, _, (plus, minus) in PASSIVES:
        lines.insert(-1, f"IINJn{name.lower()} {plus} {minus} dc 0 ac 0")
    for line in SHUNTS:
        lines.insert(-1, line)
    return re.sub(r"(?im)^\.subckt\s+rosds\b", ".subckt rosds_model", "\n".join(lines))


# --- Passives whose loss is a noise source: (instance, file, nets in the top cell) ---
PASSIVES = (("XLG", "rosds", ("a", "g1")), ("XL1", "rosds", ("s1", "sn")), ("XL2", "rosds", ("sn", "vss")),
            ("XLD", "rosds", ("vdd", "d")), ("XRB1", "rosds", ("vg1", "g1")), ("XRB3", "rosds", ("vaux", "g3")),
            ("XRLD", "rosds", ("d", "vdd")), ("XRSK", "sf_buf", ("rfout", "vss")))


def passive_line(name, cell):
    """The passive's instance line as the cell's netlist writes it."""
    text = (rf.ROOT / "spice" / f"{cell}.spice").read_text()
    found = re.findall(rf"(?im)^{name}\s+.*$", text)
    if len(found) != 1:
        raise rf.BenchError(f"spice/{cell}.spice has {len(found)} lines for {name}")
    return found[0]


def passives_deck(code):
    """Each passive alone, 1 V of AC across its two ends at F0: its impedance in place of the
    netlist's figures."""
    lines = []
    for name, cell, _ in PASSIVES:
        words = passive_line(name, cell).split()
        tag = name.lower()
        words[0], words[1], words[2] = f"XP{tag}", f"p{tag}", "0"
        if words[3].lower() == "vss":            # an rppd's substrate pin
            words[3] = "0"
        lines += [f"VP{tag} p{tag} 0 dc 0 ac 1", " ".join(words)]
    saved = " ".join(f"i(vp{name.lower()})" for name, _, _ in PASSIVES)
    return "\n".join(lines) + f"\n.control\nac lin 1 {F0:.6g} {F0:.6g}\nwrite passives_{code}.raw {saved}\n.endc"


def noise_sources():
    return [f"n{name.lower()}" for name, _, _ in PASSIVES]


def excitations():
    """The source EMF, or 1 A into an element: a device's channel, or a terminal's charge."""
    return ["in"] + [device.name for device in DEVICES] + [terminal.element for terminal in charge_terminals()]


def circuit(code, top_text):
    dut = rf.dut(code).replace(" rosds", " rosds_model")
    return f"{top_text}\n{dut}\nVS src 0 dc 0 ac 0\nRS src rfin {rf.RS} noisy=0"


def net(name):
    return "v(rfout)" if name == "rfout_n" else f"v(xdut.{name})"


# --- DC sweeps ---
def printed(device):
    """The nets a sweep writes: every control's ends but ground."""
    return sorted({n for _, plus, minus in device.controls for n in (plus, minus) if n != "gnd"})


def grid(sweep):
    source, span, step = sweep
    return [n * step for n in range(-int(round(span / step)), int(round(span / step)) + 1)]


def half_sweeps(device):
    """Each nested pair swept from the operating point outwards, a quadrant a dc command: a sweep
    that starts at a corner of its grid must solve a cold operating point there, which failed at
    ss_cold (design notes). Returns (file suffix, dc words, outer value) for each."""
    pairs = device.sweeps[:2]
    quadrants = list(itertools.product((1, -1), repeat=len(pairs)))
    outer = grid(device.sweeps[2]) if len(device.sweeps) > 2 else [None]
    outer = sorted(outer, key=lambda value: (abs(value), value)) if outer != [None] else outer
    runs = []
    for n, value in enumerate(outer):
        for q, signs in enumerate(quadrants):
            words = " ".join(f"{element(source)} 0 {sign * span:.6g} {sign * step:.6g}"
                             for (source, span, step), sign in zip(pairs, signs))
            runs.append((f"{n}_{q}", words, value))
    return runs


def sweep_lines(code, device):
    tag = device.name.lower()
    probes = " ".join(net(n) for n in printed(device)) + f" i(v.xdut.{probe(device)})"
    lines = []
    for suffix, words, value in half_sweeps(device):
        if value is not None:
            lines.append(f"alter {element(device.sweeps[2][0])} dc={value:.6g}")
        lines.append(f"dc {words}\nwrdata dc_{code}_{tag}_{suffix}.txt {probes}\ndestroy all")
    if len(device.sweeps) > 2:
        lines.append(f"alter {element(device.sweeps[2][0])} dc=0")
    return "\n".join(lines)


def points(device):
    """Points of one quadrant's sweep."""
    return math.prod(len(grid(sweep)) // 2 + 1 for sweep in device.sweeps[:2])


def exponents(n_controls, degree):
    """Monomials of degree 1..degree as tuples of control indices (with repeats)."""
    return [combo for order in range(1, degree + 1)
            for combo in itertools.combinations_with_replacement(range(n_controls), order)]


def fit_polynomial(x, current, degree, center=None, allowed=lambda term: True):
    """Least-squares polynomial of the current in the controls about center (by default the
    middle point)."""
    x = x - (x[len(x) // 2] if center is None else center)
    terms = [term for term in exponents(x.shape[1], degree) if allowed(term)]
    basis = np.column_stack([np.ones(len(x))] + [np.prod(x[:, list(term)], axis=1) for term in terms])
    scale = np.max(np.abs(basis), axis=0)
    solution, *_ = np.linalg.lstsq(basis / scale, current, rcond=None)
    return dict(zip(terms, solution[1:] / scale[1:]))


def read_sweep(run, code, device):
    """The controls and the current at every point of the device's sweeps, and the controls at
    the operating point (every sweep's first point)."""
    names = printed(device)
    blocks = []
    for suffix, _, _ in half_sweeps(device):
        path = run.dir / f"dc_{code}_{device.name.lower()}_{suffix}.txt"
        data = np.loadtxt(path, ndmin=2) if path.is_file() else np.empty((0, 0))
        if data.shape != (points(device), 2 * (len(names) + 1)):
            raise rf.BenchError(f"{path.name}: the DC sweep gave {data.shape}, not {(points(device), 2 * (len(names) + 1))}")
        blocks.append(data)
    data = np.vstack(blocks)
    # the quadrants share their axes: each grid point once, so the fit weighs the grid evenly
    steps = np.column_stack([data[:, 0]] + [np.round(data[:, 2 * k + 1], 5) for k in range(len(names))])
    data = data[np.sort(np.unique(steps, axis=0, return_index=True)[1])]
    value = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
    value["gnd"] = np.zeros(len(data))
    x = np.column_stack([value[plus] - value[minus] for _, plus, minus in device.controls])
    return x, data[:, -1], x[0]


def joined(local, wide):
    """The terms to third order of the local fit, the higher ones of the wide fit."""
    return {**{term: value for term, value in wide.items() if len(term) > 3},
            **{term: value for term, value in local.items() if len(term) <= 3}}


def local_and_wide(fit, x, first, degree, local):
    """fit(points, degree) over every point, or with `local` (half range of the first control
    about `first`, degree) its terms to third order fitted over the middle alone."""
    wide = fit(np.ones(len(x), bool), degree)
    if not local:
        return wide
    half, local_degree = local
    return joined(fit(np.abs(x[:, 0] - first) <= half + 1e-9, local_degree), wide)


def fit_device(device, x, current, center):
    """The device's polynomial: one fit over the sweep, or with `local` the terms to third order
    fitted over the middle of the first control's range and the rest over the whole."""
    highest = {[name for name, _, _ in device.controls].index(name): power for name, power in device.powers}
    allowed = lambda term: all(term.count(k) <= power for k, power in highest.items())
    fit = lambda keep, degree: fit_polynomial(x[keep], current[keep], degree, center, allowed)
    return local_and_wide(fit, x, center[0], device.degree, device.local)


# --- Terminal charges from .ac on a grid of bias points ---
@dataclass(frozen=True)
class Terminal:
    element: str         # the charge's name in the model; its injection runs from node to back
    meter:   str         # the 0 V source in series with the terminal
    sign:    int         # of the meter's current into the terminal
    node:    str
    back:    str


@dataclass(frozen=True)
class Charges:
    name:      str
    controls:  tuple     # (name, plus, minus)
    knobs:     tuple     # DC sources of the grid: (ngspice source, half range, step)
    drives:    tuple     # AC drives in turn, one a control: ngspice sources
    terminals: tuple
    degree:    int
    local:     tuple = ()  # (half range of the first control, degree) for the terms to third order
    planar:    tuple = ()  # controls that the grid holds near one value: only their linear terms


# M1's gate and source charges; its drain shares mid with M2's source, so it has no meter of its
# own, but a drive in mid reads vds apart (with two drives the drain's coupling fell into the gate's fit)
M1Q = Charges("M1", (("vgs", "g1_sw", "s1_pr"), ("vds", "mid1_pr", "s1_pr"), ("vbs", "gnd", "s1_pr")),
              (("v.xdut.vswm1", 0.06, 0.02), ("v.xdut.vprm1", 0.04, 0.02)),
              ("v.xdut.vswm1", "v.xdut.vprm1", "v.xdut.vprmid"),
              (Terminal("M1g", "vswm1", -1, "g1_sw", "vss"), Terminal("M1s", "vprm1", -1, "s1_pr", "vss")),
              4, (), ("vds",))
# M3 below threshold near its fT: the gate's channel share leaves through the source and the
# drain, so each terminal gets its charge, and a drive of its own so that vds is read apart
# (with two drives the drain's coupling fell into the gate's fit, design notes)
M3Q = Charges("M3", (("vgs", "g3_sw", "sn_pr"), ("vds", "mid3_pr", "sn_pr"), ("vbs", "gnd", "sn_pr")),
              (("v.xdut.vswm3", 0.12, 0.03), ("v.xdut.vprm3", 0.04, 0.01)),
              ("v.xdut.vswm3", "v.xdut.vprm3", "v.xdut.vprm3d"),
              (Terminal("M3g", "vswm3", -1, "g3_sw", "vss"), Terminal("M3s", "vprm3", -1, "sn_pr", "vss"),
               Terminal("M3d", "vprm3d", -1, "mid3_pr", "vss")), 6, (0.06, 4), ("vds",))
# The follower's gate on d, returned to RFOUT: drain at VDD and bulk at VSS, so vgs and vbs are
# its whole state; the current into RFOUT moves the source against the gate.
MSFQ = Charges("MSF", (("vgs", "d_sw", "rfout_n"), ("vbs", "gnd", "rfout_n")),
               (("v.xdut.vswmsf", 0.12, 0.04), ("i.xdut.ioutmsf", 2e-3, 1e-3)), ("v.xdut.vswmsf", "i.xdut.ioutmsf"),
               (Terminal("MSFg", "vswmsf", -1, "d_sw", "rfout"),), 4)
# M2's drain on d: its junction, its overlap to cas (AC ground) and the extracted wiring, in v(d)
M2Q = Charges("M2", (("vdb", "d_pr", "gnd"),), (("v.xdut.vprm2", 0.2, 0.025),), ("v.xdut.vprm2",),
              (Terminal("M2d", "vprm2", 1, "d_pr", "vss"),), 4)
CHARGES = (M1Q, M3Q, MSFQ, M2Q)


def charge_terminals():
    return [terminal for charges in CHARGES for terminal in charges.terminals]


def charge_points(charges):
    """The grid with its last knob run forwards and backwards in turn, so that each operating
    point starts one step from the last."""
    inner = grid(charges.knobs[-1])
    outer = list(itertools.product(*(grid(knob) for knob in charges.knobs[:-1])))
    return [(*values, b) for n, values in enumerate(outer) for b in (inner if n % 2 == 0 else inner[::-1])]


def charge_nets(charges):
    return sorted({n for _, plus, minus in charges.controls for n in (plus, minus) if n != "gnd"})


def charge_lines(code, charges):
    """At each grid point the operating point, then 1 V or 1 A of AC on each drive in turn: the
    controls and the currents through the meters."""
    tag = charges.name.lower()
    nets = " ".join(net(n) for n in charge_nets(charges))
    meters = " ".join(f"i(v.xdut.{terminal.meter})" for terminal in charges.terminals)
    lines = []
    for n, values in enumerate(charge_points(charges)):
        lines += [f"alter {source} dc={value:.6g}" for (source, _, _), value in zip(charges.knobs, values)]
        lines += ["op", f"write cq_{code}_{tag}_{n}_op.raw {nets}", "destroy all"]
        for k, drive in enumerate(charges.drives):
            lines += [f"alter {drive} acmag=1", f"ac lin 1 {F0:.6g} {F0:.6g}",
                      f"write cq_{code}_{tag}_{n}_{k}.raw {nets} {meters}", "destroy all", f"alter {drive} acmag=0"]
    lines += [f"alter {source} dc=0" for source, _, _ in charges.knobs]
    return "\n".join(lines)


def fit_charge(x, gradients, degree, allowed=lambda term: True):
    """Least-squares polynomial Q about x = 0 whose gradient meets the gradients given at the
    points x (one row a point, one column a control); Q(0) left out."""
    terms = [term for term in exponents(x.shape[1], degree) if allowed(term)]
    basis = []
    for k in range(x.shape[1]):             # d(monomial)/d(control k)
        basis.append(np.column_stack([term.count(k) * np.prod(x[:, [c for i, c in enumerate(term) if i != term.index(k)]], axis=1)
                                      if k in term else np.zeros(len(x)) for term in terms]))
    solution, *_ = np.linalg.lstsq(np.vstack(basis), gradients.T.reshape(-1), rcond=None)
    return dict(zip(terms, solution))


def read_charges(run, code, charges):
    """Each terminal's charge polynomial about the operating point, whose gradient meets the
    capacitances that the drives give at every grid point; and the first terminal's capacitance
    to the first control there."""
    tag = charges.name.lower()
    where, gradients = [], {terminal.element: [] for terminal in charges.terminals}
    for n, _ in enumerate(charge_points(charges)):
        plot = raw.last_plot(run.dir / f"cq_{code}_{tag}_{n}_op.raw", "Operating Point")
        value = {name: plot[net(name)][0].real for name in charge_nets(charges)}
        value["gnd"] = 0.0
        where.append([value[plus] - value[minus] for _, plus, minus in charges.controls])
        rows, currents = [], {terminal.element: [] for terminal in charges.terminals}
        for k, _ in enumerate(charges.drives):
            plot = raw.last_plot(run.dir / f"cq_{code}_{tag}_{n}_{k}.raw", "AC")
            value = {name: plot[net(name)][0] for name in charge_nets(charges)}
            value["gnd"] = 0
            rows.append([value[plus] - value[minus] for _, plus, minus in charges.controls])
            for terminal in charges.terminals:
                currents[terminal.element].append(terminal.sign * plot[f"i(v.xdut.{terminal.meter})"][0] / (2j * math.pi * F0))
        # the real part is the capacitance; a channel's conductance falls in the imaginary part
        for terminal in charges.terminals:
            gradients[terminal.element].append(np.linalg.solve(np.array(rows), np.array(currents[terminal.element])).real)
    origin = charge_points(charges).index((0.0,) * len(charges.knobs))
    x = np.array(where) - np.array(where[origin])
    planar = [k for k, (name, _, _) in enumerate(charges.controls) if name in charges.planar]
    allowed = lambda term: all(term.count(k) <= 1 for k in planar)
    polys = {}
    for element, found in gradients.items():
        found = np.array(found)
        fit = lambda keep, degree: fit_charge(x[keep], found[keep], degree, allowed)
        polys[element] = local_and_wide(fit, x, 0.0, charges.degree, charges.local)
    return polys, np.array(gradients[charges.terminals[0].element])[origin][0]


# --- Network functions ---
AC_SAVED = sorted({AC_NODE[n] for d in DEVICES + CHARGES for _, p, m in d.controls for n in (p, m)} - {"gnd"} | {"rfout"})


def ac_lines(code):
    """Every excitation over the Volterra grid; each passive's noise injection at F0 alone."""
    saved = " ".join("v(rfout)" if n == "rfout" else f"v(xdut.{n})" for n in AC_SAVED)
    count = int(round(AC_STOP / AC_STEP))
    lines = []
    for excitation in excitations() + noise_sources():
        drive = "vs acmag=1" if excitation == "in" else f"i.xdut.iinj{excitation.lower()} acmag=1"
        sweep = f"ac lin {count} {AC_STEP:.6g} {AC_STOP:.6g}" if excitation in excitations() else f"ac lin 1 {F0:.6g} {F0:.6g}"
        lines += [f"alter {drive}", sweep, f"write ac_{code}_{excitation}.raw {saved}", "destroy all",
                  f"alter {drive.replace('acmag=1', 'acmag=0')}"]
    return "\n".join(lines)


@dataclass
class Block:
    """What one code's block simulations give the model."""
    code:    int
    current: dict = field(default_factory=dict)   # device -> DC current, A
    poly:    dict = field(default_factory=dict)   # element -> {monomial: coefficient}
    cgate:   dict = field(default_factory=dict)   # device -> its first charge's capacitance as driven, F
    ac:      dict = field(default_factory=dict)   # (excitation, net) -> {f: complex}
    impedance: dict = field(default_factory=dict) # passive -> impedance at F0, ohm
    nf_ngspice_db: float = float("nan")           # .noise of the same netlist

    def g(self, device, n):
        """g_n of a device's current in its own vgs alone."""
        return self.poly[device].get((0,) * n, 0.0)


# Nodes left without a nodeset: the model's own inserted nets and the passives' inner nodes.
# With them set, or with ten digits, the operating point of some codes needed gmin stepping or
# failed (design notes).
OWN_NETS = {net for inserts in INSERTS.values() for _, net, _ in inserts}
UNSET = re.compile(rf"(?i)^xdut\.({'|'.join(sorted(OWN_NETS))})$|^xdut\.x\w+\.(\d+|m)$")


def operating_nodes(run, name, code, netlist):
    """The operating point's node voltages, for nodesets: [(node, value)]."""
    log = run.ngspice(name, run.deck(f"operating point, code {code}",
                                     f"{netlist}\n.control\nset numdgt=16\nop\nprint all\n.endc"), stepping=True)
    nodes = [(node, value) for node, value in re.findall(rf"(?im)^(xdut\.[\w.]+)\s*=\s*({NUMBER})\s*$", log)
             if not UNSET.match(node)]
    if len(nodes) < 20:
        raise rf.BenchError(f"the operating point of code {code} printed {len(nodes)} nodes")
    return nodes


def with_nodesets(nodes, attempt, label):
    """attempt(nodeset lines) with nodesets on every node, and again where the operating point
    fell back to a transient one: with nodesets on the top cell's nets alone, then with none and
    10 pS from every node to ground. At ss_cold's code 0 vaux is held by picoamperes, and with
    the drawn feed_bypass the deck with neither nodesets nor the shunts fell back too (design
    notes)."""
    tries = ((nodes, []), ([(n, v) for n, v in nodes if re.fullmatch(r"xdut\.\w+", n)], []),
             ([], [".options rshunt=1e11"]))
    for number, (keep, options) in enumerate(tries):
        try:
            return attempt("\n".join([f".nodeset v({node})={value}" for node, value in keep] + options))
        except rf.BenchError as error:
            if number == len(tries) - 1 or "transient op" not in str(error).lower() and "source stepping failed" not in str(error).lower():
                raise
            keep, options = tries[number + 1]
            print(f"{label}: {error}; again with {len(keep)} nodesets {' '.join(options)}", file=sys.stderr)


def simulate(run, code, top_text, noise=True):
    """Run one code's decks; return its Block. noise=False leaves out .noise and the passives
    (the trim search needs neither)."""
    netlist = circuit(code, top_text)
    # Sweeps and .ac start from nodesets at the operating point: from scratch, some codes at
    # ss_cold found no operating point but ngspice's transient fallback (design notes).
    nodes = operating_nodes(run, f"model_op_{code}", code, netlist)
    probes = " ".join(f"i(v.xdut.{probe(d)})" for d in DEVICES)
    # every plot is destroyed once written: kept, a code's thousand analyses held 3.4 GB, and eight
    # samples side by side ran out of memory
    control = [f"op\nprint {probes}", *(sweep_lines(code, d) for d in DEVICES), ac_lines(code),
               *(charge_lines(code, charges) for charges in CHARGES)]
    noise_control = f"noise v(rfout) vs lin 1 {F0:.6g} {F0:.6g}\nsetplot noise1\nwrite noise_{code}.raw"

    def attempt(nodeset):
        run.ngspice(f"model_{code}", run.deck(f"model block simulations, code {code}",
                                              f"{netlist}\n{nodeset}\n.control\n" + "\n".join(control) + "\n.endc"), stepping=True)
        # .noise of the same netlist, for its total beside the model's sum (a deck of its own:
        # the noise plot is named only after the plots before it)
        if noise:
            run.ngspice(f"model_noise_{code}", run.deck(f"model .noise, code {code}",
                        f"{netlist}\n{nodeset}\n.control\n{noise_control}\n.endc"), stepping=True)
            run.ngspice(f"model_passives_{code}", run.deck("model passives alone", passives_deck(code)))

    with_nodesets(nodes, attempt, f"model code {code}")
    return read_block(run, code, noise)


def read_block(run, code, noise=True):
    """The Block of one code from the files of its block simulations in the run's folder."""
    block = Block(code)
    try:
        log = (run.dir / f"model_{code}.log").read_text()
        for device in DEVICES:
            block.current[device.name] = rf.measured(log, f"i(v.xdut.{probe(device)})")
            x, current, center = read_sweep(run, code, device)
            block.poly[device.name] = fit_device(device, x, current, center)
        for charges in CHARGES:
            polys, block.cgate[charges.name] = read_charges(run, code, charges)
            block.poly.update(polys)
        for excitation in excitations() + (noise_sources() if noise else []):
            plot = raw.last_plot(run.dir / f"ac_{code}_{excitation}.raw", "AC")
            frequencies = [round(f) for f in plot["frequency"]]
            for name in AC_SAVED:
                values = plot["v(rfout)" if name == "rfout" else f"v(xdut.{name})"]
                block.ac[(excitation, name)] = dict(zip(frequencies, (complex(v) for v in values)))
        if noise:
            block.nf_ngspice_db = spectral.nf_db_at(raw.last_plot(run.dir / f"noise_{code}.raw", "Noise Spectral"), F0,
                                                    rs=rf.RS, noiseless_source=True)
            block.impedance = passives(run, code)
    except (MeasureError, OSError) as error:
        raise rf.BenchError(str(error)) from None
    return block


def passives(run, code):
    """Each passive's impedance at F0, ohm, from the passives' deck."""
    plot = raw.last_plot(run.dir / f"passives_{code}.raw", "AC")
    # 1 V across the passive: the current into it is minus the source's
    return {name: complex(-1 / plot[f"i(vp{name.lower()})"][0]) for name, _, _ in PASSIVES}
