# ----------------------------------------------------------------------------
# rf.py    shared by the command benches: corner, code, deck, ngspice
# ----------------------------------------------------------------------------
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import raw, spectrum

# --- Files ---
ROOT   = Path(__file__).resolve().parent.parent
TOP    = ROOT / "spice" / "rosds.spice"
LEAVES = ("lna_main", "lna_aux", "bias_mirror", "dac4", "beta_ref", "sf_buf", "feed_bypass")
CODES  = ROOT / "trim" / "codes.csv"

# --- Bench constants ---
F0     = 2.44e9      # band centre
RS     = 50.0        # source and port resistance
CLOAD  = "150f"      # the mixer's gm input
T0_C   = 16.85       # 290 K, the noise figure's reference

# --- ngspice log ---
# lines that void a run; a failed measure is caught where it is read
FATAL = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*singular matrix.*"
                   r"|.*transient op.*|.*gmin stepping failed.*|.*source stepping failed.*|.*no such vector.*"
                   r"|.*unable to open.*|.*could not find.*|.*unknown subckt.*|.*too (few|many) parameters.*)$")


# a failed step that the next may still rescue (ngspice's order: dynamic gmin,
# true gmin, source stepping, then the transient operating point)
STEPPED = re.compile(r"(?i)^warning: (dynamic|true) gmin stepping failed$")


class BenchError(RuntimeError):
    """The run, not the circuit, is at fault, or the circuit never did what is measured."""


# --- Run ---
class Run:
    """The corner and the files that signoff hands to a command bench."""

    # schematic=True: spice/CELL.spice, for a row that the specification sets on the
    # schematic; its bench lists no cell, so signoff hands it no netlist
    def __init__(self, schematic=False):
        needed = ("SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP") + \
                 (() if schematic else ("SIGNOFF_NETLIST",))
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} unset (use 'signoff sim signoff/rosds.toml BENCH')")
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.dir = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.cells = [ROOT / "spice" / f"{cell}.spice" for cell in LEAVES] if schematic \
            else [Path(os.environ["SIGNOFF_NETLIST"])]
        for path in (self.header, *self.cells, TOP):
            if not path.is_file():
                raise BenchError(f"{path} is missing")

    def deck(self, title, body):
        """The corner's header, the leaf cells, the top cell, then the bench's lines."""
        return "\n".join([f"* {title} at {self.corner}", f'.include "{self.header}"',
                          *(f'.include "{cell}"' for cell in self.cells), f'.include "{TOP}"', body.strip(), ".end", ""])

    # stepping=True: an operating point that needed gmin or source stepping stands
    # (the model's decks); the transient fallback still fails
    def ngspice(self, name, text, minutes=10, stepping=False):
        """Run one deck in the run's folder; its log, or BenchError on any error or time-out."""
        deck, log = self.dir / f"{name}.sp", self.dir / f"{name}.log"
        deck.write_text(text)
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.dir, capture_output=True, text=True,
                                  timeout=minutes * 60, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice {name} did not finish in {minutes} minutes") from None
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH") from None
        output = done.stdout + done.stderr
        log.write_text(output)
        if done.returncode != 0:
            raise BenchError(f"ngspice {name} exited with {done.returncode}; see {log}")
        for bad in FATAL.finditer(output):
            if stepping and STEPPED.match(bad[1].strip()):
                continue
            raise BenchError(f"ngspice {name}: {bad[1].strip()[:160]}; see {log}")
        return output


# --- Netlist and trim table ---
def device(run, cell, drain, gate, source):
    """ngspice name of cell's MOS on these nets (drain, source either way) in the run's netlist."""
    # the schematic names it, an extraction numbers it
    text = "\n".join(path.read_text() for path in run.cells)
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b", text)
    if not body:
        raise BenchError(f"the netlist holds no .subckt {cell}")
    found = []
    for line in body[0].splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5].startswith("sg13_"):
            d, g, s = words[1:4]
            if g == gate and {d, s} == {drain, source}:
                found.append((words[0].lower(), words[5]))
    if len(found) != 1:
        raise BenchError(f"{cell} has {len(found)} devices on {drain} {gate} {source}")
    name, model = found[0]
    return f"{name}.n{model}"


def trim_code(corner):
    """The corner's code in trim/codes.csv, the product's trim table."""
    if not CODES.is_file():
        raise BenchError(f"{CODES} is missing: run 'make trim'")
    rows = [row for row in csv.DictReader(line for line in CODES.read_text().splitlines() if not line.startswith("#"))]
    found = [row for row in rows if row.get("corner") == corner]
    if len(found) != 1:
        raise BenchError(f"{CODES} has {len(found)} rows for corner {corner}")
    code = int(found[0]["code"])
    if not 0 <= code <= 15:
        raise BenchError(f"{CODES}: code {code} at {corner} is not 4 bits")
    return code


# --- Device under test ---
# VDD through 1 ohm and 1 nH, trim pins through 1 kohm from supply or ground, pd low
# through 1 kohm unless a bench drives it, RFOUT loaded by the mixer's 150 fF; RFIN is left
# for the bench's source
def dut(code, supply="{vdd}", load=CLOAD, pd="0"):
    """rosds as the benches see it."""
    lines = [f"VSUP vsup 0 {supply}", "RSUP vsup vsup1 1", "LSUP vsup1 vdd 1n",
             "XDUT rfin rfout t0 t1 t2 t3 pd vdd 0 rosds", f"RPD {pd} pd 1k"]
    for bit in range(4):
        lines.append(f"RT{bit} {'vsup' if code >> bit & 1 else '0'} t{bit} 1k")
    if load:
        lines.append(f"CLOAD rfout 0 {load}")
    return "\n".join(lines)


# A run that starts with the bias alone steps coarsely; from start, a sine across an isolated
# 1 pF holds gear's step through the truncation error (20 GHz: near 2 ps at the header's
# tolerances). A pulse's corners as breakpoints did not: ngspice stepped over them, 13 ps on
# average.
def pacer(start, hz=20e9):
    """Three lines that keep the step fine from start on."""
    return "\n".join([f"VPACE pace 0 sin(0 1 {hz:.6g} {start:.6g} 0 0)", "RPACE pace pace1 1", "CPACE pace1 0 1p"])


def top_cell(text):
    """The .subckt rosds ... .ends block of a netlist's text."""
    body = re.search(r"(?ims)^\.subckt\s+rosds\b.*?^\.ends\b[^\n]*", text)
    if not body:
        raise BenchError("spice/rosds.spice holds no .subckt rosds")
    return body[0]


# --- Figures ---
def ports():
    """50 ohm ports for .sp: RFIN DC-coupled (Cb is inside rosds), RFOUT AC-coupled so the port
    does not load the follower's bias; the 150 fF stays inside the two-port."""
    return "\n".join([f"VP1 rfin 0 dc 0 ac 1 portnum 1 z0 {RS}", "CK2 rfout p2 1u",
                      f"VP2 p2 0 dc 0 ac 0 portnum 2 z0 {RS}"])


def gain_and_op(run, code, name, probes):
    """The settled circuit at code: 20 log |v(rfout)| from .ac at F0 with a 2 V EMF (the gain from
    half the EMF), and the operating point's values of probes."""
    body = f"""
{dut(code)}
VS src 0 dc 0 ac 2
RS src rfin {RS}
.control
op
print {' '.join(probes)}
ac lin 1 {F0} {F0}
write {name}.raw v(rfout)
.endc
"""
    log = run.ngspice(name, run.deck(f"{name}: gain and operating point at code {code}", body))
    gain = abs(raw.last_plot(run.dir / f"{name}.raw", "AC")["v(rfout)"][0])
    if not gain > 0:
        raise BenchError(f"{name}: no signal at RFOUT")
    return 20 * math.log10(gain), [measured(log, probe) for probe in probes]


# a -40 dBm tone's gain: RFOUT's tone over half the source EMF, a coherent DFT over the run's
# last periods
def tone_gain_db(plot, stop, emf, periods=20):
    """The tone's gain in a transient that ran to stop."""
    time, out = plot["time"], plot["v(rfout)"]
    if time[-1] < stop:
        raise BenchError(f"the run ended at {time[-1]:.6g} s, before {stop:.6g} s")
    tone = spectrum.coherent(time, out, stop - periods / F0, stop, 20 * periods * 8)
    gain = abs(tone.amplitude(F0)) / (emf / 2)
    if not gain > 0:
        raise BenchError("no tone at RFOUT")
    return 20 * math.log10(gain)


def measured(log, name):
    """Value of 'name = number' in an ngspice log; a failed or missing one raises."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not found or re.search(rf"(?im)^\s*\.?meas\w*\s+\w+\s+{re.escape(name)}\b.*failed", log):
        raise BenchError(f"ngspice gave no value for {name}")
    try:
        value = float(found[-1].rstrip(","))
    except ValueError:
        raise BenchError(f"{name} = {found[-1]} is no number") from None
    if value != value:
        raise BenchError(f"{name} is NaN")
    return value


def emit(name, value, note=""):
    """Print a figure the way signoff reads it."""
    print(f"{name} = {value:.6g}" + (f"    {note}" if note else ""))


def main(body):
    """Run a bench's body; a BenchError becomes a message and a non-zero exit."""
    try:
        body()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
