# ----------------------------------------------------------------------------
# model/noise.py    noise figure from per-device contributions
# ----------------------------------------------------------------------------
"""F = 1 + sum_k S_k |T_k|^2 / (4 k T0 Rs |H|^2): each source's density S_k through its network
function T_k, the source resistor noiseless at T0 = 290 K as in the small-signal bench."""

import math
from dataclasses import dataclass

from scipy.constants import k as BOLTZMANN, e as CHARGE

from benches import rf
from model import decks, volterra

T0          = 290.0
GAMMA       = 2 / 3          # channel noise, strong inversion (long channel)
DELTA       = 4 / 3          # induced gate noise
CORRELATION = 0.395j         # induced gate noise against channel noise


@dataclass(frozen=True)
class Contribution:
    name:    str
    density: float           # V^2/Hz at RFOUT


def kelvin(run):
    return run.temp + 273.15


def to_output(block, excitation):
    return volterra.output(block, excitation, decks.F0)


# --- Channels ---
def channel(block, run, device, gamma):
    """4 k T gamma gm of a device's channel, drain to source."""
    gm = block.g(device, 1)
    return 4 * BOLTZMANN * kelvin(run) * gamma * gm * abs(to_output(block, device)) ** 2


def weak_inversion_channel(block, run, device):
    """Shot noise 2 q I of a device below threshold (gamma = n / 2)."""
    return 2 * CHARGE * block.current[device] * abs(to_output(block, device)) ** 2


def main_device(block, run):
    """M1's channel and its induced gate noise, correlated: 4 k T delta w^2 Cgs^2 / (5 gm) into
    the gate, with c = 0.395 j against the channel."""
    t, gm = kelvin(run), block.g("M1", 1)
    w = 2 * math.pi * decks.F0
    s_d = 4 * BOLTZMANN * t * GAMMA * gm
    s_g = 4 * BOLTZMANN * t * DELTA * (w * block.cgate["M1"]) ** 2 / (5 * gm)
    # the induced gate noise flows from the gate into the channel: gate's injection less source's
    h_d, h_g = to_output(block, "M1"), to_output(block, "M1g") - to_output(block, "M1s")
    cross = 2 * (h_g * h_d.conjugate() * CORRELATION).real * math.sqrt(s_d * s_g)
    return s_d * abs(h_d) ** 2, s_g * abs(h_g) ** 2 + cross


# --- Passives ---
def passive(block, run, name):
    """A loss at temperature T: 4 k T Re(Z) / |Z|^2 across the part."""
    z = block.impedance[name]
    return 4 * BOLTZMANN * kelvin(run) * z.real / abs(z) ** 2 * abs(to_output(block, f"n{name.lower()}")) ** 2


def contributions(block, run):
    m1_channel, m1_gate = main_device(block, run)
    parts = [Contribution("M1 channel", m1_channel), Contribution("M1 induced gate", m1_gate),
             Contribution("M2 channel", channel(block, run, "M2", GAMMA)),
             Contribution("M3 channel", weak_inversion_channel(block, run, "M3")),
             Contribution("follower channel", channel(block, run, "MSF", GAMMA))]
    parts += [Contribution(name, passive(block, run, name)) for name, _, _ in decks.PASSIVES]
    return parts


def nf_db(block, run):
    """The model's noise figure at F0 and the contributions it sums."""
    parts = contributions(block, run)
    source = 4 * BOLTZMANN * T0 * rf.RS * abs(to_output(block, "in")) ** 2
    return 10 * math.log10(1 + sum(part.density for part in parts) / source), parts
