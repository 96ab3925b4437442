import math

import numpy as np
import pytest

from kayra import metastability
from kayra.metastability import MetastabilityError

PS = 1e-12
TAU = 3 * PS
T0 = -40 * PS
DECISION = 3.7 * PS


def regeneration_sweep(resolution=1e-20, decision=DECISION):
    """Coarse offsets and a bisection onto the decision point, as the sweep takes them."""
    offsets = list(np.arange(-60, 40.1, 5) * PS)
    early = max(o for o in offsets if o < decision)
    late = min(o for o in offsets if o >= decision)
    while late - early > resolution:
        middle = early + 0.5 * (late - early)
        if middle in (early, late):
            break
        offsets.append(middle)
        if middle < decision:
            early = middle
        else:
            late = middle
    offsets = np.array(offsets)
    captured = offsets < decision
    delays = np.where(captured, T0 - TAU * np.log(np.abs(offsets - decision)), np.nan)
    return offsets, delays, captured


# REGENERATION FIT

def test_fit_recovers_tau_and_decision():
    offsets, delays, captured = regeneration_sweep()
    found = metastability.fit_regeneration(offsets, delays, captured)
    assert found["tau"] == pytest.approx(TAU, rel=0.03, abs=0)
    assert found["decision"] == pytest.approx(DECISION, abs=1e-18)
    assert found["aperture"] == pytest.approx(2 * math.exp(T0 / TAU), rel=0.3, abs=0)
    assert found["points"] >= 10


def test_fit_ignores_sample_order():
    offsets, delays, captured = regeneration_sweep()
    forward = metastability.fit_regeneration(offsets, delays, captured)
    order = np.random.default_rng(7).permutation(offsets.size)
    for index in (order, order[::-1]):
        shuffled = metastability.fit_regeneration(offsets[index], delays[index], captured[index])
        assert shuffled["tau"] == pytest.approx(forward["tau"], rel=1e-9, abs=0)
        assert shuffled["nominal"] == forward["nominal"]


def test_fit_captured_on_late_side_raises():
    offsets, delays, _ = regeneration_sweep()
    captured = offsets >= DECISION
    delays = np.where(captured, 20 * PS, np.nan)
    with pytest.raises(MetastabilityError):
        metastability.fit_regeneration(offsets, delays, captured)


def test_fit_too_few_grown_delays_raises():
    offsets, delays, captured = regeneration_sweep(resolution=10 * PS)
    with pytest.raises(MetastabilityError):
        metastability.fit_regeneration(offsets, delays, captured)


def test_fit_not_bracketed_raises():
    offsets, _, _ = regeneration_sweep()
    with pytest.raises(MetastabilityError):
        metastability.fit_regeneration(offsets, np.full(offsets.size, 20 * PS), np.ones(offsets.size, bool))


def test_fit_garbled_input_raises():
    offsets, delays, captured = regeneration_sweep()
    with pytest.raises(MetastabilityError):
        metastability.fit_regeneration(offsets[:-1], delays, captured)
    bad = offsets.copy()
    bad[4] = np.nan
    with pytest.raises(MetastabilityError):
        metastability.fit_regeneration(bad, delays, captured)
    lost = delays.copy()
    lost[np.flatnonzero(captured)[0]] = np.nan
    with pytest.raises(MetastabilityError):
        metastability.fit_regeneration(offsets, lost, captured)


# SETUP TIME

SETUP_OFFSETS = np.array([-30, -20, -10, -5, 0, 5]) * PS
SETUP_DELAYS = np.array([20, 20, 21, 23, 30, np.nan]) * PS
SETUP_CAPTURED = np.array([True, True, True, True, True, False])


@pytest.mark.parametrize("push, expected", [(0.1, 10 * PS), (0.2, 5 * PS)])
def test_setup_time_known_points(push, expected):
    found = metastability.setup_time(SETUP_OFFSETS, SETUP_DELAYS, SETUP_CAPTURED, push)
    assert found == pytest.approx(expected, rel=1e-12, abs=0)
    reverse = metastability.setup_time(SETUP_OFFSETS[::-1], SETUP_DELAYS[::-1], SETUP_CAPTURED[::-1], push)
    assert reverse == pytest.approx(expected, rel=1e-12, abs=0)


def test_setup_time_nothing_captured_raises():
    with pytest.raises(MetastabilityError):
        metastability.setup_time(SETUP_OFFSETS, SETUP_DELAYS, np.zeros(6, bool))


def test_setup_time_nan_offset_raises():
    offsets = SETUP_OFFSETS.copy()
    offsets[2] = np.nan
    with pytest.raises((MetastabilityError, ValueError)):
        metastability.setup_time(offsets, SETUP_DELAYS, SETUP_CAPTURED)


# MTBF

APERTURE = 10 * PS
RATE = APERTURE * 5e9 * 250e6   # aperture x f_clk x f_ref
ONE_YEAR = TAU * math.log(RATE * metastability.SECONDS_PER_YEAR)


def test_mtbf_known_value():
    assert metastability.mtbf_years(TAU, APERTURE, ONE_YEAR, 5e9, 250e6, 2) == pytest.approx(1.0, rel=1e-9)
    longer = ONE_YEAR + TAU * math.log(10)
    assert metastability.mtbf_years(TAU, APERTURE, longer, 5e9, 250e6, 2) == pytest.approx(10.0, rel=1e-9)


def test_mtbf_of_three_flops_known_value():
    # the third flop multiplies the rate by (A/tau) exp(-t_res/tau)
    t_res = 150 * PS
    two = metastability.mtbf_years(TAU, APERTURE, t_res, 5e9, 250e6, 2)
    three = metastability.mtbf_years(TAU, APERTURE, t_res, 5e9, 250e6, 3)
    assert three == pytest.approx(two * TAU / APERTURE * math.exp(t_res / TAU), rel=1e-9)
    expected = TAU * math.exp(2 * t_res / TAU) / (APERTURE**2 * 5e9 * 250e6) / metastability.SECONDS_PER_YEAR
    assert three == pytest.approx(expected, rel=1e-9)
    assert metastability.mtbf_years(TAU, APERTURE, t_res) == three


def test_mtbf_directions():
    for flops in (2, 3):
        base = metastability.mtbf_years(TAU, APERTURE, 150 * PS, flops=flops)
        assert metastability.mtbf_years(TAU, APERTURE, 160 * PS, flops=flops) > base
        assert metastability.mtbf_years(1.1 * TAU, APERTURE, 150 * PS, flops=flops) < base
        assert metastability.mtbf_years(TAU, APERTURE, 150 * PS, f_ref=500e6, flops=flops) == pytest.approx(
            base / 2, rel=1e-12)
    two = metastability.mtbf_years(TAU, APERTURE, 150 * PS, flops=2)
    assert metastability.mtbf_years(TAU, 2 * APERTURE, 150 * PS, flops=2) == pytest.approx(two / 2, rel=1e-12)
    three = metastability.mtbf_years(TAU, APERTURE, 150 * PS, flops=3)
    assert metastability.mtbf_years(TAU, 2 * APERTURE, 150 * PS, flops=3) == pytest.approx(three / 4, rel=1e-12)
    assert three > 1e6 * two


def test_mtbf_huge_exponent_is_infinite():
    assert metastability.mtbf_years(TAU, APERTURE, 3000 * TAU) == math.inf
    assert metastability.mtbf_years(TAU, APERTURE, 3000 * TAU, flops=2) == math.inf


@pytest.mark.parametrize("tau, aperture", [(0.0, APERTURE), (-TAU, APERTURE), (TAU, 0.0)])
def test_mtbf_non_positive_raises(tau, aperture):
    with pytest.raises(MetastabilityError):
        metastability.mtbf_years(tau, aperture, 150 * PS)


@pytest.mark.parametrize("tau, t_res", [(np.nan, 150 * PS), (TAU, np.nan)])
def test_mtbf_nan_raises(tau, t_res):
    with pytest.raises((MetastabilityError, ValueError)):
        metastability.mtbf_years(tau, APERTURE, t_res)


@pytest.mark.parametrize("flops", [1, 0, 2.0, True, "3"])
def test_mtbf_refuses_a_garbled_flop_count(flops):
    with pytest.raises(MetastabilityError):
        metastability.mtbf_years(TAU, APERTURE, 150 * PS, flops=flops)


# STIMULUS

def gate_inputs(deck):
    """Nodes driven by an independent source, and nodes with a resistor and a capacitor on them."""
    sources, resistors, capacitors = {}, set(), set()
    for line in deck.splitlines():
        fields = line.split()
        if not fields:
            continue
        kind = fields[0][0].upper()
        if kind == "V":
            sources[fields[0]] = fields[1]
        elif kind == "R":
            resistors.update(fields[1:3])
        elif kind == "C":
            capacitors.add(fields[1])
    return sources, resistors, capacitors


def test_deck_drives_no_bare_gate(monkeypatch):
    monkeypatch.setattr(metastability.spice, "corner_header", lambda corner: "* header")
    monkeypatch.setattr(metastability.spice, "netlist_text", lambda cells: "* retimer")
    _, _, deck = metastability._deck("tt", 0.0, "rise", 5e9, 0.25e-12)
    sources, resistors, capacitors = gate_inputs(deck)
    assert set(sources) == {"Vdd", "Vclk", "Vref"}
    for name in ("Vclk", "Vref"):
        node = sources[name]
        assert node in resistors
        driven = next(line.split()[2] for line in deck.splitlines() if line.startswith(f"R{name[1:]} "))
        assert driven in capacitors
        assert f" {driven} " in next(line for line in deck.splitlines()
                                     if line.startswith(f"X{name[1:]} ")) + " "


# DECK

def top_level_names(deck):
    names, depth = [], 0
    for line in deck.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word == ".control":
            break
        elif depth == 0 and word and word[0].isalpha():
            names.append(word)
    return names


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_deck_names_each_element_once(edge):
    _, _, deck = metastability._deck("tt", 1e-12, edge, metastability.F_CLK, 0.25e-12)
    names = top_level_names(deck)
    assert names and len(names) == len(set(names)), sorted(n for n in names if names.count(n) > 1)


def test_name_check_sees_a_repeated_element():
    deck = "title\nCclk a 0 1f\n.subckt x a\nC1 a 0 1f\n.ends x\nCclk b 0 1f\n.control\n"
    names = top_level_names(deck)
    assert names.count("cclk") == 2


# WARM-UP AND COARSE GRID

@pytest.mark.parametrize("warmup, test_ns, fall", [(1, 0.3, 2), (2, 0.5, 3)])
def test_deck_tests_the_clock_edge_after_the_warm_up(monkeypatch, warmup, test_ns, fall):
    monkeypatch.setattr(metastability.spice, "corner_header", lambda corner: "* header")
    monkeypatch.setattr(metastability.spice, "netlist_text", lambda cells: "* retimer")
    stop, test, deck = metastability._deck("tt", 0.0, "rise", 5e9, 0.25e-12, warmup)
    assert test == pytest.approx(test_ns * 1e-9)
    assert stop == pytest.approx(test + 0.9 * 200e-12)
    assert f"when v(clk)=half fall={fall}" in deck


@pytest.mark.parametrize("warmup", [0, -1, 1.0, True])
def test_simulate_offset_refuses_a_garbled_warm_up(tmp_path, warmup):
    with pytest.raises(metastability.MetastabilityError):
        metastability.simulate_offset("tt", 0.0, tmp_path, warmup=warmup)


def test_coarse_grid_spans_the_former_range_at_half_the_points():
    assert metastability.COARSE[0] == pytest.approx(-60e-12)
    assert metastability.COARSE[-1] == pytest.approx(40e-12)
    assert len(metastability.COARSE) == 11 and np.allclose(np.diff(metastability.COARSE), 10e-12)
