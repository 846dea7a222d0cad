# ----------------------------------------------------------------------------
# model/volterra.py    IIP3 by the MDS Volterra expression
# ----------------------------------------------------------------------------
"""Section 5 of "Linearization of a cascode low-noise amplifier by derivative superposition" on
the circuit's own network: equations 11 and 12 are this sum for M1 and M3 alone, ideal inductors
and a matched input. Kernels by the method of nonlinear currents; IM3 at 2 fa - fb is
H3(fa, fa, -fb)."""

import itertools
import math
from dataclasses import dataclass

from benches import rf
from model import decks


# --- The nonlinear elements ---
@dataclass(frozen=True)
class Element:
    name:     str       # key of its polynomial and of its injection
    controls: tuple     # (name, plus, minus)
    charge:   bool      # a charge (its current is j w q) or a current


ELEMENTS = (tuple(Element(device.name, device.controls, False) for device in decks.DEVICES)
            + tuple(Element(terminal.element, charges.controls, True)
                    for charges in decks.CHARGES for terminal in charges.terminals))


def network(block, excitation, plus, minus, f):
    """Voltage plus - minus per unit excitation at f (f < 0: the conjugate)."""
    def node(name):
        name = decks.AC_NODE[name]
        return 0 if name == "gnd" else block.ac[(excitation, name)][round(abs(f))]
    value = node(plus) - node(minus)
    return value if f > 0 else value.conjugate()


def output(block, excitation, f):
    value = block.ac[(excitation, "rfout")][round(abs(f))]
    return value if f > 0 else value.conjugate()


def weight(element, f):
    """A charge's current at f is j 2 pi f times the charge."""
    return 2j * math.pi * f if element.charge else 1.0


def monomial(term, factors):
    """A monomial (tuple of control indices) of vectors taken at distinct frequencies,
    symmetrized over which factor meets which control."""
    orders = set(itertools.permutations(range(len(term))))
    return sum(math.prod(factors[k][term[p[k]]] for k in range(len(term))) for p in orders) / len(orders)


def terms(block, element, order):
    return ((term, value) for term, value in block.poly[element.name].items() if len(term) == order)


# --- First order ---
def first_order(block, element, f):
    """H1: each controlling voltage per volt of source EMF."""
    return [network(block, "in", plus, minus, f) for _, plus, minus in element.controls]


# --- Second order: the products at the difference and the sum frequency ---
def second_order_current(block, element, fa, fb):
    """k2 v(fa) v(fb): what an element's square law makes at fa + fb."""
    factors = [first_order(block, element, fa), first_order(block, element, fb)]
    return weight(element, fa + fb) * sum(value * monomial(term, factors) for term, value in terms(block, element, 2))


def second_order(block, element, fa, fb):
    """H2: each controlling voltage at fa + fb from every element's square-law current through
    the network (at f1 - f2 the difference term, at 2 f1 the sum term)."""
    currents = [(source, second_order_current(block, source, fa, fb)) for source in ELEMENTS]
    return [sum(network(block, source.name, plus, minus, fa + fb) * current for source, current in currents)
            for _, plus, minus in element.controls]


# --- Third order ---
def cubic_term(block, element, fa, fb, fc):
    """k3 v(fa) v(fb) v(fc): the element's own third order (g3 of equation 12)."""
    factors = [first_order(block, element, f) for f in (fa, fb, fc)]
    return sum(value * monomial(term, factors) for term, value in terms(block, element, 3))


def g2_feedback_term(block, element, fa, fb, fc):
    """(2/3) k2 [v1 v2]: the square law mixing the tone with the second-order voltages at the
    difference and the sum frequency, which the source network builds back (the last term of
    equation 12)."""
    total = 0
    for f, fx, fy in ((fa, fb, fc), (fb, fa, fc), (fc, fa, fb)):
        factors = [first_order(block, element, f), second_order(block, element, fx, fy)]
        total += sum(value * monomial(term, factors) for term, value in terms(block, element, 2))
    return (2 / 3) * total


def third_order_current(block, element, fa, fb, fc):
    return weight(element, fa + fb + fc) * (cubic_term(block, element, fa, fb, fc) + g2_feedback_term(block, element, fa, fb, fc))


def third_order_output(block, fa, fb, fc):
    """H3 at RFOUT: every element's third-order current through the network."""
    return sum(output(block, element.name, fa + fb + fc) * third_order_current(block, element, fa, fb, fc)
               for element in ELEMENTS)


# --- IIP3 ---
@dataclass(frozen=True)
class IIP3:
    low_dbm:   float     # product at 2 f1 - f2
    high_dbm:  float     # product at 2 f2 - f1
    worst_dbm: float


def side_iip3_dbm(block, f_near, f_far):
    """Input IP3 of one side as two_tone reads it: the available power per tone at which
    (3/4) A^3 |H3| equals A |H1|, A the peak EMF of each tone."""
    h1 = abs(output(block, "in", f_near))
    h3 = abs(third_order_output(block, f_near, f_near, -f_far))
    if not h1 > 0 or not h3 > 0:
        raise rf.BenchError(f"code {block.code}: no fundamental or no third order at RFOUT")
    emf_squared = 4 * h1 / (3 * h3)
    return 10 * math.log10(emf_squared / (8 * rf.RS) / 1e-3)


def iip3(block):
    low = side_iip3_dbm(block, decks.F1, decks.F2)
    high = side_iip3_dbm(block, decks.F2, decks.F1)
    return IIP3(low, high, min(low, high))
