"""The trim search: one DC search a corner picks the 4-bit code of the auxiliary bias (DR-5).

Its decks are made from the leaf cells with the whole bias chain live (beta_ref, bias_mirror,
dac4 at each code, the replicas): the top cell is read and given a DC source in series with M1's
and M3's gate feeds and 0 V probes in their source returns. At each code the search
- sweeps each gate source over the real swing (+-60 mV) and fits g1 to g5 of M1 and of M3 against
  their own gate-source voltages;
- takes from .ac of the same netlist at 2.44 GHz the drive ratio k = v(g3)/v(g1) and the rotation
  rho = vgs3/vgs1 (k together with the factor (1 - w^2 L1 Cin + j w L1 g1) of the architecture);
- computes the plain balance g3_M1 + |k|^3 g3_M3 and the MDS residual of "Linearization of a
  cascode low-noise amplifier by derivative superposition", section 5, equation 12, with the rotation
  from .ac: eps = g3_M1 + rho |rho|^2 g3_M3 - (2 g2_M1^2 / (3 g1_M1)) / (1 + 1 / (j 2 w (L1 + L2) g1_M1)).

Which code it picks (first cut; the design notes give the evidence): neither the plain balance
nor eps finds the two-tone optimum on this design, because M3 works on the plateau of its g3
(moderate inversion), where its g2 and gate charge and M1's drain and body terms decide the
third-order current. The search picks the code whose M3 DC current is nearest a target that
rises as the fourth power of the absolute temperature, TARGET_M3_A at 27 C (M3's g3 per ampere falls
with temperature; the exponent and the target come from the recorded code sweeps, runs/trim_slopes.csv:
the best two-tone code at tt, and at ss_cold and ff_hot the codes whose IM3 slopes stay cubic).
Both residuals are printed beside it at every code. The model's full residual will replace this
rule.

Run by signoff as the bench 'trim' (python3 -m trim.search --bench): prints code, table_current
(1 when trim/codes.csv holds the same code for this corner) and the figures at the chosen code,
and writes trim_choice.csv into the run's folder, from which 'make trim' writes trim/codes.csv.
"""

import argparse
import cmath
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from benches import rf

TARGET_M3_A = 0.45e-3    # M3's DC current at 27 C (design notes: trim target)
TARGET_EXPONENT = 4      # the target goes as (T / 300.15 K) ** 4
SWEEP_V, STEP_V = 0.06, 0.003
CODES = range(16)
W0 = 2 * math.pi * rf.F0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def top_for_search(text):
    """The top cell with gate sources and source probes, renamed rosds_trim. Fails if the lines
    it needs are not there, so a changed top can't be searched silently wrong."""
    body = re.search(r"(?ims)^\.subckt\s+rosds\b.*?^\.ends\b[^\n]*", text)
    if not body:
        raise rf.BenchError("spice/rosds.spice holds no .subckt rosds")
    lines, found = [], set()
    for line in body[0].split("\n"):
        words = line.split()
        name = words[0].upper() if words else ""
        if name == "XMAIN":      # XMAIN g s d cas vss mid lna_main
            words[1], words[2] = "g1_sw", "s1_pr"
            lines += [" ".join(words), "VSWM g1_sw g1 dc 0", "VPRM s1_pr s1 dc 0"]
        elif name == "XAUX":     # XAUX g s d vb vss sr lna_aux
            words[1], words[2] = "g3_sw", "sn_pr"
            lines += [" ".join(words), "VSWA g3_sw g3 dc 0", "VPRA sn_pr sn dc 0"]
        else:
            lines.append(line)
            continue
        found.add(name)
    if found != {"XMAIN", "XAUX"}:
        raise rf.BenchError(f"spice/rosds.spice lacks {sorted({'XMAIN', 'XAUX'} - found)}")
    searched = "\n".join(lines)
    searched = re.sub(r"(?im)^\.subckt\s+rosds\b", ".subckt rosds_trim", searched)
    return searched


def inductance(text, name):
    found = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+ind_q8\s+l=(\S+)", text)
    if not found:
        raise rf.BenchError(f"spice/rosds.spice has no {name} ind_q8 line")
    return float(found[1].lower().replace("n", "e-9"))


def fit(vgs, current, order=5):
    """g1..g5 of i(vgs) about the sweep's middle point (the operating point)."""
    x = vgs - vgs[len(vgs) // 2]
    coefficients = np.polyfit(x, current, order)[::-1]
    return coefficients[1:]


def search_code(run, code, top_text):
    half = int(round(SWEEP_V / STEP_V)) + 1
    # Each sweep starts at the operating point and runs out to either side: a sweep that starts
    # at -60 mV must solve a cold operating point there, which failed at ss_cold (design notes).
    sweeps = []
    for device, source, probes in (("m1", "vswm", "v(xdut.g1_sw) v(xdut.s1) i(v.xdut.vprm)"),
                                   ("m3", "vswa", "v(xdut.g3_sw) v(xdut.sn) i(v.xdut.vpra)")):
        for side, sign in (("lo", -1), ("hi", 1)):
            sweeps.append(f"dc v.xdut.{source} 0 {sign * SWEEP_V} {sign * STEP_V}\n"
                          f"wrdata {device}{side}_{code}.txt {probes}")
    circuit = f"{top_text}\n{rf.dut(code).replace(' rosds', ' rosds_trim')}\nRS rfin 0 {rf.RS}"
    # The sweeps start from nodesets at the operating point: from scratch, some codes at ss_cold
    # found no operating point but ngspice's transient fallback (design notes).
    log = run.ngspice(f"op_{code}", run.deck(f"trim operating point, code {code}", f"{circuit}\n.control\nop\nprint all\n.endc"))
    nodes = re.findall(rf"(?im)^(xdut\.[\w.]+)\s*=\s*({NUMBER})\s*$", log)
    if len(nodes) < 20:
        raise rf.BenchError(f"the operating point of code {code} printed {len(nodes)} nodes")
    nodeset = "\n".join(f".nodeset v({name})={value}" for name, value in nodes)
    body = f"""
{circuit}
{nodeset}
.control
op
print i(v.xdut.vprm) i(v.xdut.vpra)
{chr(10).join(sweeps)}
.endc
"""
    log = run.ngspice(f"dc_{code}", run.deck(f"trim DC search, code {code}", body))
    i1, i3 = rf.measured(log, "i(v.xdut.vprm)"), rf.measured(log, "i(v.xdut.vpra)")
    curves = []
    for device in ("m1", "m3"):
        halves = []
        for side in ("lo", "hi"):
            path = run.dir / f"{device}{side}_{code}.txt"
            data = np.loadtxt(path) if path.is_file() else np.empty((0, 0))
            if data.ndim != 2 or data.shape != (half, 6):
                raise rf.BenchError(f"{path.name}: the DC sweep gave {data.shape}, not {half} points")
            halves.append(data)
        data = np.vstack([halves[0][::-1], halves[1][1:]])
        curves.append(fit(data[:, 1] - data[:, 3], data[:, 5]))
    ac = f"""
{rf.dut(code)}
VS src 0 dc 0 ac 1
RS src rfin {rf.RS}
.control
ac lin 1 {rf.F0} {rf.F0}
print v(xdut.g1) v(xdut.g3) v(xdut.s1) v(xdut.sn)
.endc
"""
    log = run.ngspice(f"ac_{code}", run.deck(f"trim rotation, code {code}", ac))
    phasor = {}
    for node in ("g1", "g3", "s1", "sn"):
        found = re.findall(rf"(?im)^\s*v\(xdut\.{node}\)\s*=\s*({NUMBER})\s*,\s*({NUMBER})\s*$", log)
        if not found:
            raise rf.BenchError(f"the .ac of code {code} gave no complex v(xdut.{node})")
        phasor[node] = complex(float(found[-1][0]), float(found[-1][1]))
    return i1, i3, curves, phasor


def residuals(curves, phasor, l1, l2):
    (g1m, g2m, g3m, _, _), (_, _, g3a, _, _) = curves
    k = phasor["g3"] / phasor["g1"]
    rho = (phasor["g3"] - phasor["sn"]) / (phasor["g1"] - phasor["s1"])
    plain = g3m + abs(k) ** 3 * g3a
    feedback = (2 * g2m ** 2 / (3 * g1m)) / (1 + 1 / (1j * 2 * W0 * (l1 + l2) * g1m))
    eps = g3m + rho * abs(rho) ** 2 * g3a - feedback
    return k, rho, plain, eps


def target_m3(temp_c):
    """M3's target DC current at a temperature in C."""
    return TARGET_M3_A * ((temp_c + 273.15) / 300.15) ** TARGET_EXPONENT


def search(run):
    text = rf.TOP.read_text()
    top_text = top_for_search(text)
    l1, l2 = inductance(text, "XL1"), inductance(text, "XL2")
    rows = []
    for code in CODES:
        i1, i3, curves, phasor = search_code(run, code, top_text)
        k, rho, plain, eps = residuals(curves, phasor, l1, l2)
        rows.append(dict(code=code, i_m1=i1, i_m3=i3, g=curves, k=k, rho=rho, plain=plain, eps=eps))
    target = target_m3(run.temp)
    chosen = min(rows, key=lambda row: abs(row["i_m3"] - target))
    return chosen, rows


def table_code(corner):
    try:
        return rf.trim_code(corner)
    except rf.BenchError:
        return None


def bench():
    run = rf.Run()
    chosen, rows = search(run)
    with open(run.dir / "trim_choice.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["corner", "code", "i_m3_ma", "plain_a_v3", "eps_abs_a_v3"])
        table.writerow([run.corner, chosen["code"], f"{1e3 * chosen['i_m3']:.4f}", f"{chosen['plain']:.5f}", f"{abs(chosen['eps']):.5f}"])
    with open(run.dir / "trim_codes_all.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["code", "i_m1_ma", "i_m3_ma", "g1_m1", "g2_m1", "g3_m1", "g1_m3", "g2_m3", "g3_m3", "k_abs", "rho_abs", "rho_deg", "plain", "eps_abs"])
        for row in rows:
            (m1, m3) = row["g"]
            table.writerow([row["code"], f"{1e3 * row['i_m1']:.4f}", f"{1e3 * row['i_m3']:.4f}", *(f"{x:.5g}" for x in (*m1[:3], *m3[:3])),
                            f"{abs(row['k']):.4f}", f"{abs(row['rho']):.4f}", f"{math.degrees(cmath.phase(row['rho'])):.1f}",
                            f"{row['plain']:.5f}", f"{abs(row['eps']):.5f}"])
    tabled = table_code(run.corner)
    rf.emit("code", chosen["code"])
    rf.emit("table_current", int(tabled == chosen["code"]))
    rf.emit("i_m3_ma", 1e3 * chosen["i_m3"])
    rf.emit("target_m3_ma", 1e3 * target_m3(run.temp))
    rf.emit("i_m1_ma", 1e3 * chosen["i_m1"])
    rf.emit("plain_balance_a_v3", chosen["plain"])
    rf.emit("eps_abs_a_v3", abs(chosen["eps"]))
    rf.emit("k_abs", abs(chosen["k"]))
    rf.emit("plain_code", min(rows, key=lambda row: abs(row["plain"]))["code"])
    rf.emit("eps_code", min(rows, key=lambda row: abs(row["eps"]))["code"])


HEADER = ("# Generated by 'make trim' (python3 -m trim.search --write) from the trim bench's DC search at\n"
          "# each corner and crossing (signoff sim of signoff/rosds.toml and crossings/rosds_crossings.toml,\n"
          "# bench trim, on the drawn leaves' extraction). Do not edit by hand.\n")


def write_table(choices, out):
    """Gather the trim bench's trim_choice.csv files into the product's trim table."""
    rows = []
    for path in choices:
        with open(path) as stream:
            rows += list(csv.DictReader(stream))
    corners = [row["corner"] for row in rows]
    if not rows or len(set(corners)) != len(corners):
        raise SystemExit(f"trim: expected one choice a corner, got {corners}")
    with open(out, "w", newline="") as stream:
        stream.write(HEADER)
        table = csv.writer(stream)
        table.writerow(["corner", "code", "i_m3_ma", "plain_a_v3", "eps_abs_a_v3"])
        for row in sorted(rows, key=lambda row: row["corner"]):
            table.writerow([row["corner"], row["code"], row["i_m3_ma"], row["plain_a_v3"], row["eps_abs_a_v3"]])


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--bench", action="store_true", help="run as signoff's command bench")
    parser.add_argument("--write", nargs="+", metavar="CHOICE", help="write trim/codes.csv from trim_choice.csv files")
    args = parser.parse_args()
    if args.bench:
        rf.main(bench)
    elif args.write:
        write_table(args.write, rf.CODES)
    else:
        parser.error("give --bench or --write")
