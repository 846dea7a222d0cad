# ----------------------------------------------------------------------------
# test_model.py    the model's own code, known answers
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from benches import rf
from measure import twotone
from model import decks, harmonic, noise, volterra

F_GRID = [round(k * decks.AC_STEP) for k in range(1, round(decks.AC_STOP / decks.AC_STEP) + 1)]
NETS = decks.AC_SAVED


# --- Fits ---
def test_fit_returns_a_known_polynomial_of_one_control():
    x = np.linspace(-0.06, 0.06, 41)[:, None] + 0.7
    u = x[:, 0] - 0.7
    current = 7e-3 + 0.045 * u + 0.05 * u ** 2 - 0.2 * u ** 3 + 0.4 * u ** 4 - 1.5 * u ** 5
    poly = decks.fit_polynomial(x, current, 5)
    assert poly[(0,)] == pytest.approx(0.045, rel=1e-6)
    assert poly[(0, 0)] == pytest.approx(0.05, rel=1e-6)
    assert poly[(0, 0, 0)] == pytest.approx(-0.2, rel=1e-6)     # a sign slip would show
    assert poly[(0, 0, 0, 0, 0)] == pytest.approx(-1.5, rel=1e-5)


def test_fit_returns_a_known_polynomial_of_two_controls():
    a, b = np.meshgrid(np.linspace(-0.06, 0.06, 13), np.linspace(-0.04, 0.04, 9), indexing="ij")
    x = np.column_stack([a.ravel(), b.ravel()])
    current = 0.01 * x[:, 0] + 0.002 * x[:, 1] + 0.1 * x[:, 0] ** 2 + 0.04 * x[:, 0] * x[:, 1] + 0.5 * x[:, 0] ** 2 * x[:, 1]
    poly = decks.fit_polynomial(x, current, 3)
    assert poly[(0, 1)] == pytest.approx(0.04, rel=1e-6)
    assert poly[(0, 0, 1)] == pytest.approx(0.5, rel=1e-6)
    assert poly[(1, 1, 1)] == pytest.approx(0.0, abs=1e-6)


def test_charge_fit_returns_a_known_polynomial_from_its_gradient():
    a, b = np.meshgrid(np.linspace(-0.05, 0.05, 7), np.linspace(-0.12, 0.12, 5), indexing="ij")
    x = np.column_stack([a.ravel(), b.ravel()]) + [0.01, -0.02]     # the grid off its center
    u, v = x[:, 0], x[:, 1]
    # Q = 5e-13 u - 2e-13 v + 3e-13 u^2 + 3e-14 u v - 6e-13 u^3 + 2e-15 v^3
    gradients = np.column_stack([5e-13 + 6e-13 * u + 3e-14 * v - 18e-13 * u ** 2,
                                 -2e-13 + 3e-14 * u + 6e-15 * v ** 2])
    poly = decks.fit_charge(x, gradients, 4)
    assert poly[(0,)] == pytest.approx(5e-13, rel=1e-6)
    assert poly[(1,)] == pytest.approx(-2e-13, rel=1e-6)
    assert poly[(0, 0)] == pytest.approx(3e-13, rel=1e-6)
    assert poly[(0, 1)] == pytest.approx(3e-14, rel=1e-6)
    assert poly[(0, 0, 0)] == pytest.approx(-6e-13, rel=1e-6)     # a sign slip would show
    assert poly[(1, 1, 1)] == pytest.approx(2e-15, rel=1e-5)
    assert poly[(0, 0, 1, 1)] == pytest.approx(0.0, abs=1e-18)


def test_charge_fit_leaves_out_what_the_grid_cannot_see():
    x = np.column_stack([np.linspace(-0.1, 0.1, 21), np.zeros(21)])
    gradients = np.column_stack([1e-13 + 4e-13 * x[:, 0], 2e-14 + 5e-14 * x[:, 0]])
    poly = decks.fit_charge(x, gradients, 3, lambda term: term.count(1) <= 1)
    assert (1, 1) not in poly and (0, 1, 1) not in poly
    assert poly[(0, 1)] == pytest.approx(5e-14, rel=1e-6)
    assert poly[(0, 0)] == pytest.approx(2e-13, rel=1e-6)


def test_the_local_fit_gives_the_terms_to_third_order():
    u = np.linspace(-0.12, 0.12, 41)
    x = u[:, None] + 0.4
    # a cubic, and below -60 mV a tail of its own that bends a wide fit's third order
    current = 0.01 * u + 0.1 * u ** 2 + 0.5 * u ** 3 + np.where(u < -0.06, 50 * (u + 0.06) ** 4, 0)
    device = decks.Device("X", "d", "s", (("vgs", "g", "s"),), (("vx", 0.12, 0.006),), 8, (0.06, 3))
    poly = decks.fit_device(device, x, current, np.array([0.4]))
    assert poly[(0, 0, 0)] == pytest.approx(0.5, rel=1e-6)
    assert poly[(0,)] == pytest.approx(0.01, rel=1e-6)
    wide = decks.fit_polynomial(x, current, 8, np.array([0.4]))
    assert poly[(0, 0, 0, 0)] == wide[(0, 0, 0, 0)] and abs(wide[(0, 0, 0)] - 0.5) > 1e-3
    assert decks.joined({(0,): 1.0, (0, 0, 0, 0): 9.0}, {(0,): 2.0, (0, 0, 0, 0): 4.0}) == {(0,): 1.0, (0, 0, 0, 0): 4.0}


def test_charge_grids_hold_the_operating_point_and_a_drive_a_control():
    for charges in decks.CHARGES:
        points = decks.charge_points(charges)
        assert (0.0,) * len(charges.knobs) in points and len(set(points)) == len(points)
        assert len(charges.drives) == len(charges.controls)
        steps = np.abs(np.diff(np.array(points), axis=0)).max(axis=1)
        assert steps.max() <= max(step for _, _, step in charges.knobs) + 1e-12   # one step at a time
    assert [terminal.element for terminal in decks.M3Q.terminals] == ["M3g", "M3s", "M3d"]


# --- The model's top cell ---
def test_model_top_has_its_sources_probes_and_injections():
    text = decks.top_for_model(rf.TOP.read_text())
    assert ".subckt rosds_model" in text
    for line in ("VSWM1 g1_sw g1 dc 0 ac 0", "VPRM1 s1_pr s1 dc 0 ac 0", "VPRM2 d d_pr dc 0", "VSWM3 g3_sw g3 dc 0 ac 0",
                 "IINJm1 mid s1_pr dc 0 ac 0", "IINJm3g g3_sw vss dc 0 ac 0", "IINJnxlg a g1 dc 0 ac 0",
                 "VPRM3D mid3_pr mid dc 0 ac 0", "IINJm3s sn_pr vss dc 0 ac 0", "IINJm3d mid3_pr vss dc 0 ac 0",
                 "IINJmsfg d_sw rfout dc 0 ac 0", "IINJm2d d_pr vss dc 0 ac 0"):
        assert line in text
    main = next(line for line in text.split("\n") if line.upper().startswith("XMAIN"))
    assert main.split()[1:5] == ["g1_sw", "s1_pr", "d_pr", "cas_sw"]


def test_follower_sweeps_its_gate_and_a_current_into_rfout():
    assert "IOUTMSF vss rfout dc 0 ac 0" in decks.top_for_model(rf.TOP.read_text())
    suffix, words, outer = decks.half_sweeps(decks.MSF)[1]
    assert words == "v.xdut.vswmsf 0 0.12 0.006 i.xdut.ioutmsf 0 -0.0025 -0.00025"
    assert outer is None
    assert decks.points(decks.MSF) == 21 * 11


def test_model_top_fails_without_the_auxiliary_device():
    text = "\n".join(line for line in rf.TOP.read_text().split("\n") if not line.upper().startswith("XAUX"))
    with pytest.raises(rf.BenchError, match="XAUX"):
        decks.top_for_model(text)


def test_passive_line_refuses_a_missing_part(monkeypatch, tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "rosds.spice").write_text("XRB1 a b vss rppd w=1u l=2u\nXRB1 c d vss rppd w=1u l=2u\n")
    monkeypatch.setattr(rf, "ROOT", tmp_path)
    with pytest.raises(rf.BenchError, match="2 lines"):
        decks.passive_line("XRB1", "rosds")
    with pytest.raises(rf.BenchError, match="0 lines"):
        decks.passive_line("XLG", "rosds")


# --- A synthetic block: M1 alone, constant network functions ---
def block_of(g2=0.0, g3=-0.2, h=0.5, to_out=-100.0, gain=-10.0, feedback=0.0):
    """vgs1 = h per volt of EMF, RFOUT = gain per volt and to_out per amp of M1's current;
    M1's current back onto its own vgs through `feedback` ohm; every other element silent."""
    block = decks.Block(code=0)
    for element in volterra.ELEMENTS:
        block.poly[element.name] = {}
    block.poly["M1"] = {(0,): 0.05, (0, 0): g2, (0, 0, 0): g3}
    for excitation in decks.excitations() + decks.noise_sources():
        for net in NETS:
            block.ac[(excitation, net)] = {f: 0j for f in F_GRID}
    for f in F_GRID:
        block.ac[("in", "g1")][f] = complex(h)
        block.ac[("in", "rfout")][f] = complex(gain)
        block.ac[("M1", "rfout")][f] = complex(to_out)
        block.ac[("M1", "g1")][f] = complex(feedback)
    return block


def analytic_iip3_dbm(gain, to_out, h, g3_effective):
    emf_squared = 4 * abs(gain) / (3 * abs(to_out * g3_effective * h ** 3))
    return 10 * math.log10(emf_squared / (8 * rf.RS) / 1e-3)


def test_volterra_gives_the_analytic_iip3_of_a_cubic():
    block = block_of()
    result = volterra.iip3(block)
    assert result.worst_dbm == pytest.approx(analytic_iip3_dbm(-10.0, -100.0, 0.5, -0.2), abs=1e-9)
    # a factor of 2 in g3 moves it by 3 dB
    doubled = volterra.iip3(block_of(g3=-0.4))
    assert result.worst_dbm - doubled.worst_dbm == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_volterra_builds_the_g2_feedback_term_back():
    # with feedback Z onto its own vgs, the third order is g3 + 2 Z g2^2 (the last term of
    # equation 12 in its frequency-flat form)
    g2, g3, z = 0.1, -0.2, 30.0
    result = volterra.iip3(block_of(g2=g2, g3=g3, feedback=z))
    assert result.worst_dbm == pytest.approx(analytic_iip3_dbm(-10.0, -100.0, 0.5, g3 + 2 * z * g2 ** 2), abs=1e-6)
    # the two sides agree in a flat network, whichever tone is named first
    assert result.low_dbm == pytest.approx(result.high_dbm, abs=1e-9)


def test_harmonic_meets_the_volterra_result_at_low_power():
    block = block_of(g2=0.1, g3=-0.2, feedback=30.0)
    point = harmonic.two_tone(block, -60.0)
    assert point.iip3.worst_dbm == pytest.approx(volterra.iip3(block).worst_dbm, abs=0.01)


def test_harmonic_fails_when_the_currents_do_not_settle():
    with pytest.raises(rf.BenchError, match="did not settle"):
        harmonic.two_tone(block_of(g2=50.0, g3=-80.0, feedback=3000.0), 0.0)


# --- Noise ---
class Corner:
    temp = 16.85      # 290 K


def test_noise_figure_of_one_resistor():
    block = block_of()
    block.current.update({"M1": 0.0, "M2": 0.0, "M3": 0.0, "MSF": 0.0})
    block.poly.update({"M2": {(0,): 0.0}, "MSF": {(0,): 0.0}})
    block.cgate["M1"] = 200e-15
    block.impedance = {name: complex(1e12) for name, _, _ in decks.PASSIVES}
    block.impedance["XRB1"] = complex(1000.0)
    for f in F_GRID:
        block.ac[("M1", "rfout")][f] = 0j          # M1's noise reaches nothing here
        block.ac[("nxrb1", "rfout")][f] = complex(-500.0)
    nf_db, parts = noise.nf_db(block, Corner())
    added = 4 * BOLTZMANN * 290.0 / 1000.0 * 500.0 ** 2
    source = 4 * BOLTZMANN * 290.0 * rf.RS * 10.0 ** 2
    assert nf_db == pytest.approx(10 * math.log10(1 + added / source), rel=1e-3)
    assert max(parts, key=lambda part: part.density).name == "XRB1"
