# ----------------------------------------------------------------------------
# model/harmonic.py    the Volterra series summed at a tone power
# ----------------------------------------------------------------------------
"""The elements of model/volterra.py driven by two tones of a given power, their nonlinear
currents recomputed until they settle: every order of the fits, for the predicted IM3 slope."""

import math
from dataclasses import dataclass

import numpy as np

from benches import rf
from measure import twotone
from model import decks, volterra

BASE      = 20e6                                    # the two tones' common period: 50 ns
K1, K2    = round(decks.F1 / BASE), round(decks.F2 / BASE)
K_TOP     = round(decks.AC_STOP / BASE)             # lines with network functions
SAMPLES   = 2048                                    # no product to the fifth order aliases below K_TOP
ITERATIONS = 60
TOLERANCE = 1e-10                                   # relative change of the currents


def table(block, excitation, plus, minus):
    """Network function plus - minus at lines 1..K_TOP (index 0, DC, left at zero)."""
    values = np.zeros(K_TOP + 1, complex)
    for k in range(1, K_TOP + 1):
        values[k] = volterra.network(block, excitation, plus, minus, k * BASE)
    return values


def waveform(spectrum):
    """Time samples over one period of the line amplitudes (peak phasors at k * BASE)."""
    full = np.zeros(SAMPLES // 2 + 1, complex)
    full[:len(spectrum)] = spectrum
    return np.fft.irfft(full * SAMPLES / 2, SAMPLES)


def lines(samples):
    return (2 / SAMPLES) * np.fft.rfft(samples)[:K_TOP + 1]


def nonlinear(block, element, controls):
    """The element's current (or charge) less its linear part, from its controls' waveforms."""
    total = np.zeros(SAMPLES)
    for term, value in block.poly[element.name].items():
        if len(term) >= 2:
            total += value * np.prod([controls[c] for c in term], axis=0)
    return total


@dataclass(frozen=True)
class TwoTone:
    pin_dbm:   float
    iip3:      twotone.IIP3
    im3_dbv:   tuple      # low, high at RFOUT
    iterations: int
    im3:       dict       # {'low', 'high'}: IM3 phasors turned by the tones' phases (twotone.turned_im3)


def two_tone(block, pin_dbm):
    emf = twotone.available_power_emf(pin_dbm, rf.RS)
    k = np.arange(K_TOP + 1)
    drive = np.zeros(K_TOP + 1, complex)
    drive[[K1, K2]] = emf
    elements = volterra.ELEMENTS
    network = {(e.name, c, s.name): table(block, s.name, plus, minus)
               for e in elements for c, (_, plus, minus) in enumerate(e.controls) for s in elements}
    linear = {(e.name, c): drive * table(block, "in", plus, minus) for e in elements for c, (_, plus, minus) in enumerate(e.controls)}
    to_out = {s.name: np.array([0] + [volterra.output(block, s.name, n * BASE) for n in range(1, K_TOP + 1)]) for s in elements}
    currents = {e.name: np.zeros(K_TOP + 1, complex) for e in elements}
    for iteration in range(1, ITERATIONS + 1):
        new = {}
        for e in elements:
            controls = [waveform(linear[(e.name, c)] + sum(network[(e.name, c, s.name)] * currents[s.name] for s in elements))
                        for c in range(len(e.controls))]
            with np.errstate(over="ignore", invalid="ignore"):
                spectrum = lines(nonlinear(block, e, controls))
            if not np.all(np.isfinite(spectrum)):
                raise rf.BenchError(f"code {block.code}: the two-tone currents at {pin_dbm} dBm did not settle (they grew without bound)")
            spectrum[0] = 0
            new[e.name] = spectrum * (2j * math.pi * k * BASE if e.charge else 1)
        change = max(np.max(np.abs(new[n] - currents[n])) / max(np.max(np.abs(new[n])), 1e-30) for n in new)
        currents = new
        if change < TOLERANCE:
            break
    else:
        raise rf.BenchError(f"code {block.code}: the two-tone currents at {pin_dbm} dBm did not settle in {ITERATIONS} iterations")
    out = drive * np.array([0] + [volterra.output(block, "in", n * BASE) for n in range(1, K_TOP + 1)])
    out = out + sum(to_out[s.name] * currents[s.name] for s in elements)
    db = lambda n: 20 * math.log10(abs(out[n]))
    low = pin_dbm + (db(K1) - db(2 * K1 - K2)) / 2
    high = pin_dbm + (db(K2) - db(2 * K2 - K1)) / 2
    return TwoTone(pin_dbm, twotone.IIP3(low, high, min(low, high), "low" if low <= high else "high"),
                   (db(2 * K1 - K2), db(2 * K2 - K1)), iteration,
                   twotone.turned_im3(out[K1], out[K2], out[2 * K1 - K2], out[2 * K2 - K1]))
