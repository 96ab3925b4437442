import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import mismatch as bench  # noqa: E402
from kayra import mismatch, spice  # noqa: E402
from kayra.spice import SimulationError  # noqa: E402

PS = 1e-12
VDD = 0.7
PERIOD = 500 * PS
EDGE = 40 * PS                   # synthetic node edges, 0 to VDD
# unequal spacings in ps, summing to one period, with the widest first and narrowest last
SPACINGS = np.array([62.0, 48.0, 51.0, 45.0, 53.0, 47.0, 55.0, 49.0, 52.0, 38.0]) * PS


# SYNTHETIC RING

def ring_waves(decisions, periods=4, first=300 * PS, step=0.25 * PS):
    """Five node waveforms whose mid-supply crossings fall at the given decision offsets each period.

    Decision j of a period belongs to node j % 5, rising for even (j % 5 + j // 5) and falling
    otherwise, as in a five-stage ring.
    """
    time = np.arange(0.0, first + (periods + 1) * PERIOD, step)
    nodes = []
    for k in range(5):
        edges = []
        for period in range(periods):
            for j, (node, direction) in enumerate(mismatch.decision_edges()):
                if node == k:
                    edges.append((first + period * PERIOD + decisions[j], direction))
        edges.sort()
        level = 0.0 if edges[0][1] == "rise" else VDD
        knots, values = [0.0], [level]
        for moment, direction in edges:
            target = VDD if direction == "rise" else 0.0
            knots += [moment - EDGE / 2, moment + EDGE / 2]
            values += [level, target]
            level = target
        knots.append(time[-1])
        values.append(level)
        nodes.append(np.interp(time, knots, values))
    return time, nodes


def offsets_from(spacings):
    return np.concatenate([[0.0], np.cumsum(spacings)[:-1]])


# DNL FROM DECISION TIMES

def test_dnl_of_known_spacings():
    times = np.concatenate([offsets_from(SPACINGS), [PERIOD]])
    dnl = mismatch.quantiser_dnl(times)
    assert dnl == pytest.approx(SPACINGS / (PERIOD / 10) - 1.0, abs=1e-12)
    assert dnl[0] == pytest.approx(0.24, abs=1e-12)
    assert dnl[-1] == pytest.approx(-0.24, abs=1e-12)


def test_even_spacing_has_no_dnl():
    assert mismatch.quantiser_dnl(np.arange(11) * 50 * PS) == pytest.approx(np.zeros(10), abs=1e-12)


def test_swapped_decisions_give_a_dnl_below_minus_one():
    times = np.arange(11) * 50 * PS
    times[[3, 4]] = times[[4, 3]]
    dnl = mismatch.quantiser_dnl(times)
    assert dnl[3] == pytest.approx(-2.0)
    assert dnl[2] == pytest.approx(1.0) and dnl[4] == pytest.approx(1.0)


@pytest.mark.parametrize("times", [
    np.arange(10) * 50 * PS,
    np.arange(12) * 50 * PS,
    np.where(np.arange(11) == 5, np.nan, np.arange(11) * 50 * PS),
    np.zeros(11),
    -np.arange(11) * 50 * PS,
])
def test_dnl_refuses_garbled_times(times):
    with pytest.raises(ValueError):
        mismatch.quantiser_dnl(times)


# DECISION TIMES FROM NODE WAVEFORMS

def test_decision_order_of_a_five_stage_ring():
    assert mismatch.decision_edges() == [(0, "rise"), (1, "fall"), (2, "rise"), (3, "fall"), (4, "rise"),
                                         (0, "fall"), (1, "rise"), (2, "fall"), (3, "rise"), (4, "fall")]


def test_decision_times_at_mid_supply():
    decisions = offsets_from(SPACINGS)
    time, nodes = ring_waves(decisions)
    times = mismatch.decision_times(time, nodes, [VDD / 2] * 5, 0.0, time[-1], skip=1)
    assert times[0] == pytest.approx(300 * PS + PERIOD, abs=1e-15)
    assert times - times[0] == pytest.approx(np.concatenate([decisions, [PERIOD]]), abs=1e-15)
    assert mismatch.quantiser_dnl(times) == pytest.approx(SPACINGS / (PERIOD / 10) - 1.0, abs=1e-9)


def test_trip_offsets_move_rising_crossings_late_and_falling_early():
    decisions = np.arange(10) * 50 * PS
    time, nodes = ring_waves(decisions)
    trips = VDD / 2 + np.array([0.0, 35e-3, -35e-3, 70e-3, 0.0])
    times = mismatch.decision_times(time, nodes, trips, 0.0, time[-1], skip=1)
    # a ramp of EDGE over VDD moves a crossing by EDGE / VDD per volt of trip offset
    move = EDGE / VDD * (trips - VDD / 2)
    expected = []
    for node, direction in mismatch.decision_edges():
        expected.append(move[node] if direction == "rise" else -move[node])
    expected = decisions + np.array(expected)
    assert times[:10] - times[0] == pytest.approx(expected - expected[0], abs=1e-15)
    assert times[10] - times[0] == pytest.approx(PERIOD, abs=1e-15)
    # node 1 falls at decision 1 and rises at decision 6, 2 ps early and 2 ps late
    assert times[1] - times[0] == pytest.approx(48 * PS, abs=1e-15)
    assert times[6] - times[0] == pytest.approx(302 * PS, abs=1e-15)


def test_a_window_without_a_whole_period_fails():
    time, nodes = ring_waves(np.arange(10) * 50 * PS, periods=2)
    with pytest.raises(SimulationError):
        mismatch.decision_times(time, nodes, [VDD / 2] * 5, 0.0, time[-1], skip=3)
    with pytest.raises(SimulationError):
        mismatch.decision_times(time, nodes, [VDD / 2] * 5, 0.0, 600 * PS)


def test_a_node_that_never_crosses_its_trip_level_fails():
    time, nodes = ring_waves(np.arange(10) * 50 * PS)
    with pytest.raises(SimulationError):
        mismatch.decision_times(time, nodes, [VDD / 2, VDD / 2, VDD + 0.1, VDD / 2, VDD / 2], 0.0, time[-1])


def test_garbled_node_waveforms_fail():
    time, nodes = ring_waves(np.arange(10) * 50 * PS)
    broken = [wave.copy() for wave in nodes]
    broken[3][500] = np.nan
    with pytest.raises(ValueError):
        mismatch.decision_times(time, broken, [VDD / 2] * 5, 0.0, time[-1])
    with pytest.raises(ValueError):
        mismatch.decision_times(time, nodes[:4], [VDD / 2] * 4, 0.0, time[-1])
    with pytest.raises(ValueError):
        mismatch.decision_times(time, nodes, [VDD / 2] * 4 + [np.nan], 0.0, time[-1])


# WORST PICK

@pytest.mark.parametrize("position", [0, 9])
def test_worst_spacing_first_or_last(position):
    values = np.full(10, 0.05)
    values[position] = -0.31
    assert mismatch.worst({7: values}) == (7, position, pytest.approx(-0.31))


def test_worst_seed_first_or_last():
    small, large = np.full(10, 0.1), np.full(10, 0.1)
    large[4] = 0.4
    assert mismatch.worst({1: large, 2: small, 3: small})[:2] == (1, 4)
    assert mismatch.worst({1: small, 2: small, 3: large})[:2] == (3, 4)


def test_worst_compares_magnitudes():
    assert mismatch.worst({1: [0.2, -0.1], 2: [-0.25, 0.0]}) == (2, 0, pytest.approx(-0.25))
    assert mismatch.worst({1: [-0.25, 0.0], 2: [0.2, -0.1]}) == (1, 0, pytest.approx(-0.25))


@pytest.mark.parametrize("results", [{}, {1: []}, {1: [0.1, np.nan]}])
def test_worst_refuses_empty_or_garbled(results):
    with pytest.raises(ValueError):
        mismatch.worst(results)


# SEEDED DRAWS

def test_same_seed_same_draws():
    first = mismatch.threshold_shifts(3, 2, 50)
    assert np.array_equal(first, mismatch.threshold_shifts(3, 2, 50))
    assert not np.allclose(first, mismatch.threshold_shifts(4, 2, 50))
    assert not np.allclose(first, mismatch.threshold_shifts(3, 1, 50))


def test_draws_have_the_stated_sigma():
    draws = mismatch.threshold_shifts(1, 0, 20000)
    # the standard error of a sample sigma from 20000 draws is 0.5%
    assert np.std(draws) == pytest.approx(15e-3, rel=0.02)
    assert abs(np.mean(draws)) < 0.5e-3


@pytest.mark.parametrize("seed, stream, count, sigma", [
    (-1, 0, 5, 15e-3), (1, -1, 5, 15e-3), (1, 0, 2.5, 15e-3), (True, 0, 5, 15e-3), (1, 0, 5, 0.0),
    (1, 0, 5, np.nan),
])
def test_draws_refuse_bad_arguments(seed, stream, count, sigma):
    with pytest.raises(ValueError):
        mismatch.threshold_shifts(seed, stream, count, sigma)


# PER-INSTANCE COPIES

NETLIST = """* two levels
.subckt leaf a b vss w=1
N1 a b vss vss nmos_lvt l=20n nfin={w*2} $ sized per instance
N2 b a vss vss pmos_lvt l=20n
+ nfin=3
.ends leaf

.subckt top x y vss
Xl0 x y vss leaf w=2
Xl1 y x vss leaf w = {1 + 1}
Cw x vss 1f
.ends top
"""


def test_device_paths_follow_the_hierarchy():
    library = mismatch.subcircuits(NETLIST)
    assert mismatch.device_paths(library, "top") == ["xl0.n1", "xl0.n2", "xl1.n1", "xl1.n2"]


def test_copies_give_each_instance_its_own_negated_shift():
    library = mismatch.subcircuits(NETLIST)
    shifts = {"xl0.n1": 0.011, "xl0.n2": -0.012, "xl1.n1": 0.013, "xl1.n2": -0.014}
    name, definitions = mismatch.shifted_copies(library, "top", "s1", shifts)
    assert name == "top_s1"
    text = "\n".join(definitions)
    copies = mismatch.subcircuits(text)
    assert sorted(copies) == ["leaf_s1_xl0", "leaf_s1_xl1", "top_s1"]
    assert copies["top_s1"].body[0] == "Xl0 x y vss leaf_s1_xl0 w=2"
    assert copies["top_s1"].body[1] == "Xl1 y x vss leaf_s1_xl1 w={1 + 1}"
    # BSIM-CMG lowers the threshold by delvtrand, so a positive shift is written negated
    assert copies["leaf_s1_xl0"].body[0].endswith("nfin={w*2} delvtrand=-1.100000e-02")
    assert copies["leaf_s1_xl1"].body[1].endswith("nfin=3 delvtrand=1.400000e-02")
    assert copies["leaf_s1_xl1"].header == ".subckt leaf_s1_xl1 a b vss w=1"
    # the shared cells are left as they were
    assert "delvtrand" not in "".join(library["leaf"].body)


def test_instance_shifts_repeat_for_one_seed_and_stream():
    library = mismatch.subcircuits(NETLIST)
    first = mismatch.instance_shifts(library, "top", 5, 1)
    assert first == mismatch.instance_shifts(library, "top", 5, 1)
    assert list(first.values()) == pytest.approx(list(mismatch.threshold_shifts(5, 1, 4)))
    assert first != mismatch.instance_shifts(library, "top", 5, 2)


@pytest.mark.parametrize("netlist", [
    ".subckt a x\nN1 x x 0 0 nmos_lvt\n",
    ".subckt a x\n.subckt b y\n.ends b\n.ends a\n",
    "N1 x x 0 0 nmos_lvt\n.ends\n",
    "+ nfin=2\n",
])
def test_garbled_netlists_fail(netlist):
    with pytest.raises(SimulationError):
        mismatch.subcircuits(netlist)


def test_missing_cell_or_preset_delvtrand_fails():
    library = mismatch.subcircuits(NETLIST)
    with pytest.raises(SimulationError):
        mismatch.device_paths(library, "sampler")
    preset = mismatch.subcircuits(".subckt c a\nN1 a a 0 0 nmos_lvt delvtrand=0.01\n.ends c\n")
    with pytest.raises(SimulationError):
        mismatch.shifted_copies(preset, "c", "s1", {"n1": 0.0})
    plain = mismatch.subcircuits(".subckt d a\nM1 a a 0 0 nmos_lvt\n.ends d\n")
    with pytest.raises(SimulationError):
        mismatch.device_paths(plain, "d")


# SAMPLER TRIP POINT

REF_EDGES = 100 * PS + np.arange(6) * 4000 * PS
RESOLVE = 45 * PS


def sampler_record(levels, trip, edges=REF_EDGES, step=1 * PS):
    """Output of a sampler that decides level > trip 45 ps after each REF edge, from a low start."""
    time = np.arange(0.0, edges[len(levels) - 1] + 400 * PS, step)
    knots, values, level = [0.0], [0.0], 0.0
    for edge, applied in zip(edges, levels):
        target = VDD if applied > trip else 0.0
        knots += [edge + RESOLVE - 5 * PS, edge + RESOLVE + 5 * PS]
        values += [level, target]
        level = target
    knots.append(time[-1])
    values.append(level)
    return time, np.interp(time, knots, values)


def test_decisions_from_a_stepped_record():
    levels = [0.30, 0.33, 0.31, 0.36, 0.3249, 0.3251]
    time, output = sampler_record(levels, trip=0.325)
    bits = mismatch.decisions(time, output, REF_EDGES, 150 * PS, VDD)
    assert bits.tolist() == [0, 1, 0, 1, 0, 1]


def test_decisions_read_before_the_sampler_resolves_fail():
    time, output = sampler_record([0.36, 0.30], trip=0.325)
    with pytest.raises(ValueError):
        mismatch.decisions(time, output, REF_EDGES[:2], RESOLVE, VDD)


@pytest.mark.parametrize("case", ["nan", "no edge", "past the end", "zero delay"])
def test_garbled_sampler_records_fail(case):
    time, output = sampler_record([0.36, 0.30], trip=0.325)
    edges, delay = REF_EDGES[:2], 150 * PS
    if case == "nan":
        output[len(output) // 2] = np.nan
    elif case == "no edge":
        edges = []
    elif case == "past the end":
        edges = REF_EDGES[:3]
    else:
        delay = 0.0
    with pytest.raises(ValueError):
        mismatch.decisions(time, output, edges, delay, VDD)


def record_search(trips):
    """A decide() that reads each level's decision from a synthetic one-edge record for each sampler."""
    calls = []

    def decide(levels):
        calls.append(np.array(levels))
        bits = []
        for level, trip in zip(levels, trips):
            time, output = sampler_record([level], trip)
            bits.append(mismatch.decisions(time, output, REF_EDGES[:1], 150 * PS, VDD)[0])
        return np.array(bits)

    return decide, calls


def test_bisection_finds_known_trip_points():
    trips = np.array([0.3123, 0.2871, 0.35, 0.4302, 0.2650])
    decide, calls = record_search(trips)
    found = mismatch.bisect_trips(decide, 0.35 - 0.128, 0.35 + 0.128, 8, 5)
    assert len(calls) == 8
    # a 1 mV bracket, so the midpoint lies within half a millivolt
    assert found == pytest.approx(trips, abs=0.5e-3 + 1e-12)
    assert found[0] > trips[1] and found[3] > found[2]


@pytest.mark.parametrize("trip", [0.20, 0.50])
def test_trip_outside_the_span_fails(trip):
    decide, _ = record_search([0.33, trip])
    with pytest.raises(ValueError):
        mismatch.bisect_trips(decide, 0.35 - 0.128, 0.35 + 0.128, 8, 2)


@pytest.mark.parametrize("answer", [[0, 1, 1], [0, 2], [0, np.nan], [[0, 1]]])
def test_bisection_refuses_garbled_decisions(answer):
    with pytest.raises(ValueError):
        mismatch.bisect_trips(lambda levels: np.array(answer), 0.2, 0.5, 3, 2)


def test_a_sampler_that_never_decides_fails():
    # an output that stays low reads as every level below the trip point
    with pytest.raises(ValueError):
        mismatch.bisect_trips(lambda levels: np.zeros(len(levels), int), 0.2, 0.5, 8, 5)


def test_the_bench_search_brackets_each_trip_within_two_millivolts():
    trips = np.array([0.2621, 0.3232, 0.35, 0.3691, 0.4410])
    decide, calls = record_search(trips)
    found = mismatch.bisect_trips(decide, 0.35 - bench.SPAN, 0.35 + bench.SPAN, bench.STEPS, 5)
    assert len(calls) == bench.STEPS
    assert found == pytest.approx(trips, abs=bench.SPAN / 2 ** bench.STEPS + 1e-12)
    assert bench.SPAN / 2 ** bench.STEPS < 2e-3


# BENCH DECKS

def test_search_deck_ends_just_after_its_read():
    deck, edges, stop = bench.search_deck("* header", "", ["sampler"] * 5, [[0.3]] * 5, bench.SEARCH_EDGE)
    assert edges.tolist() == [bench.SEARCH_EDGE]
    assert stop == pytest.approx(bench.SEARCH_EDGE + bench.READ_DELAY + bench.READ_TAIL, rel=1e-12)
    assert f"tran 1p {stop:.4e}" in deck
    pulse = next(line for line in deck.splitlines() if line.startswith("Vref"))
    assert float(pulse.split()[5]) == pytest.approx(bench.SEARCH_EDGE - 15 * PS, rel=1e-9)
    _, _, former = bench.search_deck("* header", "", ["sampler"] * 5, [[0.3]] * 5, bench.FORMER.search_edge,
                                     bench.FORMER.read_tail)
    assert former == pytest.approx(0.3e-9, rel=1e-9)


def test_ring_decisions_run_the_settling_cycles_and_one_period(monkeypatch, tmp_path):
    ran = {}
    monkeypatch.setattr(bench.spice, "run", lambda deck, folder, name, stop_ns: ran.update(stop_ns=stop_ns))
    monkeypatch.setattr(bench.spice, "read_wrdata", lambda *args: (_ for _ in ()).throw(SimulationError("no data")))
    with pytest.raises(SimulationError):
        bench.ring_decisions("* header", "", "ring", ["sampler"] * 5, [0.35] * 5, 400 * PS, 1.05, 6 * PS,
                             tmp_path, settle=2)
    assert ran["stop_ns"] == pytest.approx(4 * 1.05 * 0.4, rel=1e-9)

def test_ring_deck_puts_the_seeded_cells_in_place():
    samplers = [f"sampler_s4_{k}" for k in range(5)]
    deck = bench.ring_deck(".param vdd=0.7", "", "ring_s4", samplers, 4e-9, 10 * PS)
    lines = deck.splitlines()
    assert sum(line.startswith("Xring ") and line.endswith(" ring_s4") for line in lines) == 1
    for k in range(5):
        assert f"Xs{k} ref p{k} s{k} vdd 0 sampler_s4_{k}" in lines
    assert not any(line.endswith(" sampler") or line.endswith(" ring") for line in lines)


def fake_check_log(n_move, p_move):
    """Log of the delvtrand check deck for a model moving each threshold by the given factor of delvtrand."""
    lines = []
    for label, shift in (("zero", 0.0), ("plus", 0.03), ("minus", -0.03)):
        lines.append(f"vn_{label} = {0.176 + n_move * shift:.6e}")
        lines.append(f"vp_{label} = {0.525 - p_move * shift:.6e}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("n_move, p_move, passes", [
    (-1.0, -1.0, True),      # the kit's model: the threshold falls by delvtrand
    (1.0, 1.0, False),       # a model whose threshold rises with delvtrand
    (-1.0, 1.0, False),
    (-2.0, -2.0, False),
    (0.0, 0.0, False),       # a model that ignores the instance parameter
])
def test_delvtrand_check(monkeypatch, tmp_path, n_move, p_move, passes):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: fake_check_log(n_move, p_move))
    if passes:
        moves = bench.check_delvtrand("* header", tmp_path)
        assert moves["n_plus"] == pytest.approx(-0.03) and moves["p_minus"] == pytest.approx(0.03)
    else:
        with pytest.raises(SimulationError):
            bench.check_delvtrand("* header", tmp_path)


def test_delvtrand_check_without_its_measures_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "vn_zero = 0.176\n")
    with pytest.raises(SimulationError):
        bench.check_delvtrand("* header", tmp_path)
