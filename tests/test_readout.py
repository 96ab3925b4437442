import csv
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kayra import osc, readout

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import readout as bench  # noqa: E402
import standins  # noqa: E402
from synthetic_waves import PS, VDD, pulses, steps  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = Path(__file__).parent / "rtl" / "tb_readout_dump.sv"
CASES = Path(__file__).parent / "cases" / "rtl"
LOGIC = [RTL / name for name in ("kayra_logic.sv", "kayra_registers.sv", "kayra_loop.sv", "kayra_readout.sv",
                                  "kayra_codes.sv", "kayra_watchdog.sv")]


# RTL DUMPS

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not on PATH")
    folder = tmp_path_factory.mktemp("readout")
    binary = folder / "dump.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(BENCH), *map(str, LOGIC)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return binary


def dump(binary, fcw16):
    out = binary.parent / f"dump_{fcw16}.txt"
    done = subprocess.run(["vvp", "-n", str(binary), f"+out={out}", f"+fcw16={fcw16}"],
                          capture_output=True, text=True)
    assert done.returncode == 0 and "PASS tb_readout_dump" in done.stdout, done.stdout + done.stderr
    words, edges = [], []
    for line in out.read_text().splitlines():
        kind, *values = line.split()
        (words if kind == "word" else edges).append([int(value) for value in values])
    return words, edges


@pytest.mark.parametrize("fcw16", [160, 260, 320])
def test_python_copy_matches_rtl(compiled, fcw16):
    words, edges = dump(compiled, fcw16)
    assert len(words) == 4 * 3 * 2048
    for word, n_last, fcw_int, *answers in words:
        expected = []
        for M0 in (1, 2):
            reading = readout.read(word, n_last, fcw_int, M0)
            expected += [reading.F, reading.m, reading.c_ref, reading.N]
        assert answers == expected, f"word {word:03x}, N {n_last}, FCW {fcw_int}"

    # Edge 0 aligns R on the F = 1|2 boundary nearest V + 0.05 UI + preset, the loop runs from edge 1.
    assert len(edges) == 400
    n = r80 = 0
    for k, word, fcw, tenths, F, m, c_ref, rtl_n, rtl_r80, rtl_e80 in edges:
        assert fcw == fcw16
        reading = readout.read(word, n, fcw >> 4)
        assert (F, m, c_ref) == (reading.F, reading.m, reading.c_ref), f"edge {k}"
        if k == 0:
            n = reading.c_ref
            total = reading.F + tenths % 10
            steps = tenths // 10 + (2 if total >= 17 else 1 if total >= 7 else 0)
            r80 = (80 * (n + steps) + 16) % 2**32
        else:
            n = reading.N
            r80 = readout.accumulate(r80, fcw)
        assert (rtl_n, rtl_r80, rtl_e80) == (n, r80, readout.e80(r80, n, reading.F)), f"edge {k}"
    assert rtl_e80 != 0


# KNOWN ANSWERS

def johnson_cases():
    with open(CASES / "johnson_words.csv") as handle:
        return list(csv.DictReader(handle))


@pytest.mark.parametrize("case", johnson_cases(), ids=lambda case: case["x0_to_x4"])
def test_fraction_of_johnson_and_bubble_words(case):
    x = [int(bit) for bit in case["x0_to_x4"]]
    s = int(case["s4_to_s0"], 2)
    assert [((s >> k) & 1) ^ (k % 2) for k in range(5)] == x
    assert readout.fraction_from_samples(s) == int(case["F"])
    assert readout.decode_f((3 << 7) | (1 << 6) | (s << 1) | 1) == int(case["F"])


def test_fields_of_a_word():
    assert readout.fields(0b1010_1_10010_1) == (1, 0b10010, 1, 0b1010)
    assert readout.fields(0) == (0, 0, 0, 0)
    assert readout.fields(2047) == (1, 31, 1, 15)


def test_count_at_ckr():
    assert readout.count_c(5, 0) == 10
    assert readout.count_c(5, 1) == 9
    assert readout.count_c(0, 1) == 31
    assert readout.count_c(15, 0) == 30
    assert readout.count_c(0, 0) == 0


@pytest.mark.parametrize("F, P, m", [
    (3, 0, 1), (3, 1, 1), (4, 1, 1), (4, 0, 2),
    (5, 1, 1), (5, 0, 2), (8, 1, 1), (8, 0, 2), (9, 0, 2), (9, 1, 2), (0, 1, 1),
])
def test_retimer_delay_rule(F, P, m):
    # C = 10, so C - 1 is odd and agrees with P = 1
    assert readout.m_rule(F, 10, P, M0=1) == m


def test_retimer_delay_with_m0_two():
    assert readout.M0 == 2
    assert readout.m_rule(4, 10, 1) == readout.m_rule(4, 10, 1, M0=2)
    assert readout.m_rule(4, 10, 1, M0=2) == 3
    assert readout.m_rule(4, 10, 0, M0=2) == 2
    assert readout.m_rule(3, 10, 1, M0=2) == 2
    assert readout.m_rule(9, 10, 0, M0=2) == 3


def test_count_at_reference():
    assert readout.count_at_reference(10, 1) == 9
    assert readout.count_at_reference(0, 2) == 30


def test_unwrap_window_edges():
    assert readout.unwrap_step(100, 4, 16) == 100      # d = FCW - 16
    assert readout.unwrap_step(100, 3, 16) == 131      # d = FCW + 15
    assert readout.unwrap_step(1000, 2, 10) == 994     # d = FCW - 16 at FCW 10
    assert readout.unwrap_step(1000, 1, 10) == 1025    # d = FCW + 15 at FCW 10
    assert readout.unwrap_step(2**32 - 16, 4, 20) == 4
    assert readout.unwrap_step(2**32 - 16, 20, 20) == 2**32 - 12


def test_phase_error_offset_and_limits():
    n, F = 1234, 7
    on_v = readout.phase_v80(n, F)
    assert on_v == 80 * 1234 + 56
    assert readout.e80(on_v, n, F) == -4
    assert readout.e80(on_v + 4, n, F) == 0
    assert readout.e80(on_v + 4 + 10160, n, F) == 10160
    assert readout.e80(on_v + 4 + 10161, n, F) == 10160
    assert readout.e80(on_v + 4 - 10161, n, F) == -10160
    assert readout.e80((on_v + 4 + 2**31 - 1) % 2**32, n, F) == 10160
    # V just below the wrap and R just past it
    n = (2**32 - 80) // 80
    assert readout.phase_v80(n, 0) == 2**32 - 96
    assert readout.e80(100, n, 0) == 96 + 100 - 4
    assert readout.e80(readout.phase_v80(n, 0) + 84, n, 0) == 80
    assert readout.accumulate(2**32 - 1, 256) == 1279
    assert readout.aligned_r80(9, 2) == 736
    assert readout.aligned_r80(9, 7) == 816
    assert readout.e80(readout.aligned_r80(9, 0, 2, 5), 9, 0) == 172


@pytest.mark.parametrize("F", range(10))
def test_alignment_puts_lock_on_the_one_two_boundary(F):
    r80 = readout.aligned_r80(40, F)
    assert r80 % 80 == 16
    assert abs(readout.e80(r80, 40, F)) <= 40
    # the phase that reads F = 1 or 2 against that R gives +-0.05 UI, never 0
    n_lock = (r80 - 16) // 80
    assert readout.e80(r80, n_lock, 1) == 4
    assert readout.e80(r80, n_lock, 2) == -4


def test_alignment_rejects_a_preset_out_of_range():
    with pytest.raises(ValueError):
        readout.aligned_r80(9, 2, 0, 10)
    with pytest.raises(ValueError):
        readout.aligned_r80(9, 2, 128, 0)


GARBLED = [
    (readout.fields, (2048,), ValueError),
    (readout.fields, (-1,), ValueError),
    (readout.fields, (3.0,), TypeError),
    (readout.fields, ("5",), TypeError),
    (readout.fields, (True,), TypeError),
    (readout.fields, (None,), TypeError),
    (readout.decode_f, (4096,), ValueError),
    (readout.fraction_from_samples, (32,), ValueError),
    (readout.count_c, (16, 0), ValueError),
    (readout.count_c, (3, 2), ValueError),
    (readout.m_rule, (10, 0, 0), ValueError),
    (readout.m_rule, (4, 32, 0), ValueError),
    (readout.m_rule, (4, 3, 2), ValueError),
    (readout.unwrap_step, (2**32, 0, 16), ValueError),
    (readout.unwrap_step, (0, 32, 16), ValueError),
    (readout.accumulate, (0, 512), ValueError),
    (readout.e80, (0.5, 0, 0), TypeError),
    (readout.read, ([1, 0], 0, 16), TypeError),
]


@pytest.mark.parametrize("function, arguments, error", GARBLED,
                         ids=[f"{function.__name__}{arguments}" for function, arguments, _ in GARBLED])
def test_garbled_input_is_refused(function, arguments, error):
    with pytest.raises(error):
        function(*arguments)


# ENCODER

@pytest.mark.parametrize("F", range(10))
def test_sampler_word_reads_back(F):
    assert readout.fraction_from_samples(readout.samples_for_fraction(F)) == F


def test_sampler_words_are_johnson_codes():
    words = [readout.samples_for_fraction(F) ^ 0b01010 for F in range(10)]
    assert len(set(words)) == 10
    # neighbouring tenths differ in exactly one node
    for a, b in zip(words, words[1:] + words[:1]):
        assert bin(a ^ b).count("1") == 1


@pytest.mark.parametrize("M0", [1, 2])
def test_encode_reads_back_every_phase(M0):
    for count in range(0, 200, 7):
        for F in range(10):
            for pick in (None, 0, 1):
                late = readout.retimer_late(F, pick)
                word = readout.encode(count, F, late, M0)
                reading = readout.read(word, 0, 0, M0)
                assert reading.F == F
                assert reading.m == M0 + int(late)
                assert reading.c_ref == count % 32


def test_encode_known_word():
    # count 5 at the edge, F = 2, early retimer with M0 = 1: C = 6, q = 0, r = 3, P = 1
    word = readout.encode(5, 2, False, 1)
    assert readout.fields(word) == readout.Fields(q=0, s=readout.samples_for_fraction(2), P=1, r=3)


def test_retimer_follows_fraction_outside_its_window():
    assert [readout.retimer_late(F) for F in range(10)] == [False] * 5 + [True] * 5
    assert readout.retimer_late(2, 1) is False and readout.retimer_late(9, 0) is True
    assert readout.retimer_late(6, 0) is False and readout.retimer_late(4, 1) is True


@pytest.mark.parametrize("bad", [(-1, 0), (0, 10), (0, -1), (1.5, 2)])
def test_encode_rejects_bad_input(bad):
    with pytest.raises((ValueError, TypeError)):
        readout.encode(bad[0], bad[1], False)


# READ-OUT BENCH: WALK GRID

RING = standins.RingShape(rise_ps=40.0, tap_delay_ps=14.0, tap_rise_ps=14.0)


def test_points_of_a_ring_period():
    assert bench.walk_points(400e-12) == 200
    assert bench.walk_points(200e-12) == 100


def test_walk_step_closes_on_the_period():
    """At 3.3 GHz the period is not a whole number of 2 ps steps, so the step is the period over the count."""
    period = 1 / 3.3e9
    assert bench.walk_points(period) == 152
    assert bench.walk_step(period) == pytest.approx(period / 152, rel=1e-12)
    assert bench.walk_step(400e-12) == pytest.approx(2e-12, rel=1e-12)


@pytest.mark.parametrize("period", [0.0, -400e-12, float("nan")])
def test_walk_points_refuse_a_garbled_period(period):
    with pytest.raises(ValueError):
        bench.walk_points(period)


def test_walk_selection_known_windows():
    """Two phases half a cycle apart at 2.5 GHz: 11 points around each and one in each gap."""
    selection = bench.walk_selection(400e-12, {"first": 0.0, "second": 0.5})
    places = [round(place * 200) for place, _ in selection]
    labels = dict(zip(places, (label for _, label in selection)))
    assert places == list(range(0, 6)) + [50] + list(range(95, 106)) + [150] + list(range(195, 200))
    assert labels[0] == labels[195] == "first" and labels[100] == "second"
    assert labels[50] == labels[150] == "gap"


@pytest.mark.parametrize("phases", [{"near": 0.1, "far": 0.73}, {"far": 0.73, "near": 0.1}])
def test_walk_selection_covers_every_window_in_either_order(phases):
    period = 400e-12
    selection = bench.walk_selection(period, phases)
    places = {round(place * 200) for place, _ in selection}
    for place in phases.values():
        near = {index for index in range(200) if bench.circular_distance(index / 200, place) * period <= 10e-12 + 1e-18}
        assert near <= places and len(near) >= 10
    assert sum(1 for _, label in selection if label == "gap") == 2
    assert len(selection) == 22 + 2


def test_walk_selection_at_the_rule_phases_keeps_about_a_third():
    timing = {"receiver": 20e-12, "t0_rise": 0.5 + 15 / 400, "q_delay": 30e-12, "t0_high": 200e-12}
    selection = bench.walk_selection(400e-12, bench.rule_phases(timing, 400e-12, 8e-12))
    assert 55 <= len(selection) <= 64
    assert sum(1 for _, label in selection if label == "gap") == 5


@pytest.mark.parametrize("phases", [{}, {"bad": float("nan")}])
def test_walk_selection_refuses_garbled_phases(phases):
    with pytest.raises(ValueError):
        bench.walk_selection(400e-12, phases)


# READ-OUT BENCH: WALK ORDER AND REFERENCE EDGES

def test_walk_order_known_case():
    order, advances = bench.walk_order([0.6, 0.0, 0.3, 0.1])
    assert order == [0.0, 0.3, 0.6, 0.1]
    assert advances == pytest.approx([0.25, 0.3, 0.3, 0.5])


def test_walk_order_visits_every_point_once_with_room():
    places = [place for place, _ in bench.walk_selection(200e-12, {"a": 0.0, "b": 0.15, "c": 0.45, "d": 0.9})]
    order, advances = bench.walk_order(places)
    assert sorted(order) == sorted(places)
    assert all(0.25 - 1e-12 <= advance < 1.25 for advance in advances)
    for before, after, advance in zip(order, order[1:], advances[1:]):
        assert (before + advance - after) % 1.0 == pytest.approx(0.0, abs=1e-9) or \
            (before + advance - after) % 1.0 == pytest.approx(1.0, abs=1e-9)


def test_walk_order_refuses_an_empty_walk():
    with pytest.raises(ValueError):
        bench.walk_order([])


def test_reference_edges_known_values():
    edges = bench.reference_edges(400e-12, [0.25, 0.25, 0.5])
    assert edges == pytest.approx([bench.START, bench.START + 1700e-12, bench.START + 3500e-12], abs=1e-18)


@pytest.mark.parametrize("advance", [0.1, 1.3, float("nan")])
def test_reference_edges_refuse_an_advance_out_of_range(advance):
    with pytest.raises(ValueError):
        bench.reference_edges(400e-12, [0.25, advance])


def pwl_points(wave):
    fields = wave[len("PWL("):-1].split()
    return [(float(time), level) for time, level in zip(fields[::2], fields[1::2])]


@pytest.mark.parametrize("period", [200e-12, 400e-12])
def test_reference_high_and_low_each_hold_two_cycles_with_room(period):
    edges = bench.reference_edges(period, [0.25, 0.25, 0.7, 1.2])
    points = pwl_points(bench.reference_wave(edges, period))
    mids = [0.5 * (first[0] + second[0]) for first, second in zip(points[1::2], points[2::2])]
    rises, falls = mids[0::2], mids[1::2]
    assert [level for _, level in points[1:]] == ["0", "{vdd}", "{vdd}", "0"] * 4
    np.testing.assert_allclose(np.array(falls) - np.array(rises), 2.125 * period, rtol=1e-6)
    lows = np.array(rises[1:]) - np.array(falls[:-1])
    assert lows.min() >= 2.125 * period * (1 - 1e-6)
    np.testing.assert_allclose(rises, edges, rtol=1e-6)


def test_reference_wave_refuses_overlapping_edges():
    with pytest.raises(ValueError):
        bench.reference_wave([1e-9, 1.5e-9], 400e-12)


# READ-OUT BENCH: WHERE THE RULE CAN CHANGE

def stand_in_fraction(phi):
    """F the samplers read from the stand-in's nodes at phase phi."""
    lines, _ = standins.ring_lines(RING, 400.0, 0.0)
    word = 0
    for k in range(5):
        expression = next(line for line in lines if line.startswith(f"Bp{k} "))
        expression = expression.split("V = ", 1)[1].replace("v(phi)", repr(phi)).replace("vdd", "0.7")
        value = eval(expression, {"tanh": np.tanh, "sin": np.sin})
        word |= int(value > 0.35) << k
    return readout.fraction_from_samples(word)


@pytest.mark.parametrize("low", [3, 8, 9, 0])
def test_sampler_boundary_on_the_stand_in(low):
    place = bench.sampler_boundary(low)
    assert stand_in_fraction(place - 0.002) == low
    assert stand_in_fraction(place + 0.002) == (low + 1) % 10


def test_sampler_boundary_known_values():
    assert bench.sampler_boundary(3) == pytest.approx(0.9)
    assert bench.sampler_boundary(8) == pytest.approx(0.4)


@pytest.mark.parametrize("low", [10, -1, 3.5])
def test_sampler_boundary_refuses_garbled_input(low):
    with pytest.raises(ValueError):
        bench.sampler_boundary(low)


TIMING = {"receiver": 20e-12, "t0_rise": 0.5 + 15 / 400, "q_delay": 30e-12, "t0_high": 200e-12}


def test_rule_phases_known_values():
    phases = bench.rule_phases(TIMING, 400e-12, 8e-12)
    assert phases == pytest.approx({"t0 rise": 0.0, "q rise": 0.075, "q fall": 0.075, "retimer": 0.48,
                                    "3|4": 0.3625, "8|9": 0.8625})
    split = bench.rule_phases({**TIMING, "q_rise_delay": 26e-12, "q_fall_delay": 34e-12}, 400e-12, 8e-12)
    assert split["q rise"] == pytest.approx(26 / 400) and split["q fall"] == pytest.approx(34 / 400)
    later = bench.rule_phases({**TIMING, "t0_rise": 0.5 + 25 / 400}, 400e-12, 8e-12)
    assert later["3|4"] == pytest.approx(phases["3|4"] - 10 / 400)


def test_rule_phases_centre_on_the_decisions():
    decisions = {"q rise": 22e-12, "q fall": 38e-12, "3|4": -2e-12, "8|9": -6e-12}
    phases = bench.rule_phases(TIMING, 400e-12, 8e-12, decisions)
    plain = bench.rule_phases(TIMING, 400e-12, 8e-12)
    assert phases["q rise"] == pytest.approx(22 / 400) and phases["q fall"] == pytest.approx(38 / 400)
    assert phases["3|4"] == pytest.approx(plain["3|4"] - 2 / 400)
    assert phases["8|9"] == pytest.approx(plain["8|9"] - 6 / 400)
    assert phases["retimer"] == plain["retimer"] and phases["t0 rise"] == 0.0


@pytest.mark.parametrize("low, node, direction", [(8, "p4", "rise"), (3, "p4", "fall"), (9, "p0", "fall"),
                                                   (0, "p1", "rise"), (4, "p0", "rise")])
def test_boundary_node_known_values(low, node, direction):
    assert bench.boundary_node(low) == (node, direction)


@pytest.mark.parametrize("low", [0, 3, 4, 8, 9])
def test_boundary_node_crosses_on_the_stand_in(low):
    node, direction = bench.boundary_node(low)
    place = bench.sampler_boundary(low)
    lines, _ = standins.ring_lines(RING, 400.0, 0.0)
    expression = next(line for line in lines if line.startswith(f"B{node} ")).split("V = ", 1)[1]

    def level(phi):
        return eval(expression.replace("v(phi)", repr(phi)).replace("vdd", "0.7"), {"tanh": np.tanh, "sin": np.sin})
    assert (level(place + 0.002) > level(place - 0.002)) == (direction == "rise")
    assert level(place - 0.002) < 0.35 < level(place + 0.002) or level(place + 0.002) < 0.35 < level(place - 0.002)


def test_source_phase_leads_by_the_receiver():
    assert bench.source_phase(0.0, TIMING, 400e-12) == pytest.approx(0.5 + 15 / 400 - 20 / 400)
    assert bench.source_phase(0.9, TIMING, 400e-12) == pytest.approx((1.4 + 15 / 400 - 20 / 400) % 1.0)


def pilot_waves(period=400 * PS, receiver=20 * PS, q_delay=30 * PS, phase0=0.0, rise_place=0.55, q_fall=None):
    time = np.arange(0.0, 8e-9, 0.5 * PS)
    first = ((rise_place - phase0) % 1.0) * period
    rises = first + period * np.arange(int(8e-9 / period))
    edges = np.array([0.25e-9 + 1700 * PS * index for index in range(4)])
    fall = q_delay if q_fall is None else q_fall
    toggles = rises + np.where(np.arange(len(rises)) % 2 == 0, q_delay, fall)
    q = steps(time, toggles, [VDD * (index % 2) for index in range(1, len(toggles) + 1)])
    return {"time": time, "t0": pulses(time, rises, period / 2), "q": q,
            "ref": pulses(time, edges + receiver, 850 * PS)}, edges


@pytest.mark.parametrize("receiver, rise, fall", [(20 * PS, 30 * PS, 30 * PS), (30 * PS, 20 * PS, 20 * PS),
                                                  (20 * PS, 18 * PS, 24 * PS), (20 * PS, 24 * PS, 18 * PS)])
def test_pilot_timing_known_values(receiver, rise, fall):
    waves, edges = pilot_waves(receiver=receiver, q_delay=rise, q_fall=fall)
    found = bench.pilot_timing(waves, VDD, edges, 400 * PS, 0.0)
    assert found["receiver"] == pytest.approx(receiver, abs=0.1 * PS)
    assert found["q_rise_delay"] == pytest.approx(rise, abs=0.1 * PS)
    assert found["q_fall_delay"] == pytest.approx(fall, abs=0.1 * PS)
    assert min(rise, fall) - 0.1 * PS <= found["q_delay"] <= max(rise, fall) + 0.1 * PS
    assert found["t0_rise"] == pytest.approx(0.55, abs=0.001)
    assert found["t0_high"] == pytest.approx(200 * PS, abs=0.1 * PS)
    # t0 rises every 400 ps from 220 ps, and q rises after the even ones
    assert found["q_rise_after"] == pytest.approx(1020 * PS, abs=0.5 * PS)
    assert found["q_fall_after"] == pytest.approx(620 * PS, abs=0.5 * PS)


def test_pilot_timing_refuses_a_missing_reference():
    waves, edges = pilot_waves()
    waves["ref"] = np.zeros_like(waves["time"])
    with pytest.raises(bench.spice.SimulationError):
        bench.pilot_timing(waves, VDD, edges, 400 * PS, 0.0)


# READ-OUT BENCH: DECISION PROBES

PROBE_TIMING = {**TIMING, "q_rise_delay": 18e-12, "q_fall_delay": 24e-12, "q_rise_after": 1015e-12}


@pytest.mark.parametrize("period", [400 * PS, 200 * PS])
def test_probe_plan_lands_each_probe_on_its_offset(period):
    offsets = {name: bench.probe_offsets(centre) for name, centre in bench.PROBE_CENTRES.items()}
    plan = bench.probe_plan(PROBE_TIMING, period, offsets)
    assert len(plan) == len(bench.DECISIONS) * bench.PROBE_COUNT
    edges = np.array([edge for edge, _, _ in plan])
    assert edges[0] >= bench.START and np.all(np.diff(edges) >= bench.PROBE_SPACING - 1e-15)
    receiver = PROBE_TIMING["receiver"]
    for edge, name, offset in plan:
        crossing = edge + receiver
        if name.startswith("q "):
            # rise after t0 rises at 1015 ps plus whole pairs of cycles, fall one cycle later
            first = 1015e-12 + (period if name == "q fall" else 0.0)
            delay = PROBE_TIMING["q_rise_delay" if name == "q rise" else "q_fall_delay"]
            since = (crossing - first - delay - offset) % (2 * period)
            assert min(since, 2 * period - since) < 1e-15
        else:
            low = int(name.split("|")[0])
            since = (crossing / period - bench.sampler_boundary(low) - offset / period) % 1.0
            assert min(since, 1.0 - since) < 1e-9
    assert sorted({offset for _, name, offset in plan if name == "8|9"}) == pytest.approx(offsets["8|9"])


def test_probe_plan_refuses_no_offsets():
    with pytest.raises(ValueError):
        bench.probe_plan(PROBE_TIMING, 400 * PS, {})
    with pytest.raises(ValueError):
        bench.probe_plan(PROBE_TIMING, 400 * PS, {"8|9": []})


def probe_waves(plan, period=400 * PS, receiver=20 * PS, rise=18 * PS, fall=24 * PS, setup=3 * PS, sample=-6 * PS):
    """Probe readings from a parity flop that needs q's toggle `setup` before REF crosses and
    samplers that sample p4 `sample` after REF crosses."""
    time = np.arange(0.0, plan[-1][0] + 600 * PS, 0.5 * PS)
    t0_rises = 15 * PS + period * np.arange(int(time[-1] / period) + 1)
    toggles = t0_rises + np.where(np.arange(len(t0_rises)) % 2 == 0, rise, fall)
    q_levels = [VDD * ((index + 1) % 2) for index in range(len(toggles))]
    crossings = np.array([edge + receiver for edge, _, _ in plan])
    node_rises = (0.4 + np.arange(int(time[-1] / period) + 1)) * period
    node_falls = node_rises + period / 2
    parity, words = [], []
    for crossing in crossings:
        seen = toggles[toggles < crossing - setup]
        parity.append(VDD * (len(seen) % 2))
        since_rise = crossing + sample - node_rises[node_rises < crossing + sample][-1]
        words.append(readout.samples_for_fraction(9 if since_rise < period / 4 else 8 if since_rise > 3 * period / 4
                                                  else 4 if since_rise >= period / 2 else 3))
    waves = {"time": time, "t0": pulses(time, t0_rises, period / 2), "q": steps(time, toggles, q_levels),
             "ref": pulses(time, crossings, 150 * PS), "p": steps(time, crossings + 10 * PS, parity),
             "p4": steps(time, np.sort(np.concatenate([node_rises, node_falls])),
                         [VDD * (index % 2 == 0) for index in range(2 * len(node_rises))])}
    for k in range(5):
        waves[f"s{k}"] = steps(time, crossings + 10 * PS, [VDD * (word >> k & 1) for word in words])
    return waves


WIDE = {name: [offset * PS for offset in range(-12, 13, 4)] for name in bench.DECISIONS}


def test_probe_offsets_known_values():
    assert bench.probe_offsets(-6 * PS) == pytest.approx([-14 * PS, -10 * PS, -6 * PS, -2 * PS, 2 * PS])


def test_probe_readings_and_decisions_known_answer():
    timing = {**PROBE_TIMING, "receiver": 20 * PS, "q_rise_after": 15 * PS}
    plan = bench.probe_plan(timing, 400 * PS, WIDE)
    readings = bench.probe_readings(probe_waves(plan), VDD, plan)
    assert {name for name, _, _ in readings} == set(bench.DECISIONS)
    found = bench.decision_offsets(readings)
    # probes 4 ps apart straddle each flip, so the midpoint lies within 2 ps of it
    assert found["q rise"] == pytest.approx(21 * PS, abs=2.1 * PS)
    assert found["q fall"] == pytest.approx(27 * PS, abs=2.1 * PS)
    assert found["8|9"] == pytest.approx(6 * PS, abs=2.1 * PS)
    assert found["3|4"] == pytest.approx(6 * PS, abs=2.1 * PS)


def test_probe_readings_see_a_sign_swap():
    timing = {**PROBE_TIMING, "receiver": 20 * PS, "q_rise_after": 15 * PS}
    plan = bench.probe_plan(timing, 400 * PS, WIDE)
    found = bench.decision_offsets(bench.probe_readings(probe_waves(plan, setup=-3 * PS, sample=6 * PS), VDD, plan))
    assert found["q rise"] == pytest.approx(15 * PS, abs=2.1 * PS)
    assert found["8|9"] == pytest.approx(-6 * PS, abs=2.1 * PS)


def test_probe_readings_refuse_a_missing_reference():
    timing = {**PROBE_TIMING, "receiver": 20 * PS, "q_rise_after": 15 * PS}
    plan = bench.probe_plan(timing, 400 * PS, WIDE)
    waves = probe_waves(plan)
    waves["ref"] = np.zeros_like(waves["time"])
    with pytest.raises(bench.spice.SimulationError):
        bench.probe_readings(waves, VDD, plan)


@pytest.mark.parametrize("reverse", [False, True])
def test_decision_offsets_take_the_midpoint_either_order(reverse):
    readings = [(name, offset * PS, offset >= turn) for name, turn in (("q rise", 20), ("q fall", 27), ("3|4", -1),
                                                                        ("8|9", -7)) for offset in range(-30, 31, 4)]
    found = bench.decision_offsets(readings[::-1] if reverse else readings)
    assert found == pytest.approx({"q rise": 20 * PS, "q fall": 28 * PS, "3|4": 0.0, "8|9": -8 * PS})


def test_decision_offsets_leave_out_an_unstraddled_decision():
    readings = [(name, offset * PS, offset > 0 or name == "3|4")
                for name in bench.DECISIONS for offset in (-8, -4, 4, 8)]
    found = bench.decision_offsets(readings)
    assert "3|4" not in found and found["8|9"] == pytest.approx(0.0)


def test_decision_offsets_refuse_crossed_probes():
    readings = [(name, offset * PS, offset > 0) for name in bench.DECISIONS for offset in (-8, -4, 4, 8)]
    readings.append(("8|9", -6 * PS, True))
    with pytest.raises(bench.spice.SimulationError):
        bench.decision_offsets(readings)


@pytest.mark.parametrize("taken, expected", [(True, [-14, -18, -22, -26, -30]), (False, [10, 14, 18, 22, 26])])
def test_next_offsets_continue_on_the_far_side(taken, expected):
    readings = [("8|9", offset * PS, taken) for offset in (-10, -6, -2, 2, 6)]
    assert bench.next_offsets(readings, ["8|9"]) == {"8|9": pytest.approx([value * PS for value in expected])}


def test_next_offsets_refuse_a_decision_never_met():
    with pytest.raises(bench.spice.SimulationError):
        bench.next_offsets([("8|9", 0.0, True)], ["3|4"])


def test_probe_runs_again_for_an_unstraddled_decision(monkeypatch, tmp_path):
    runs = []

    def fake_walk(deck_for, folder, max_step, priority="long"):
        deck_for(max_step)
        return {}, max_step

    def fake_readings(waves, vdd, plan):
        runs.append(plan)
        # every decision turns at 0 except 8|9, which turns at -20 ps, below the first run's probes
        return [(name, offset, offset > (-20 * PS if name == "8|9" else 0.0)) for _, name, offset in plan]

    monkeypatch.setattr(bench, "run_walk", fake_walk)
    monkeypatch.setattr(bench, "probe_readings", fake_readings)
    found = bench.probe("* header\n.param vdd=0.7", "* cells", RING, 400 * PS, PROBE_TIMING, tmp_path, 3e-12)
    assert len(runs) == 2 and {name for _, name, _ in runs[1]} == {"8|9"}
    assert found["8|9"] == pytest.approx(-20 * PS, abs=2.1 * PS)
    assert found["q rise"] == pytest.approx(0.0, abs=2.1 * PS)


def test_probe_fails_when_no_run_straddles(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "run_walk", lambda deck_for, folder, max_step, priority="long": ({}, max_step))
    monkeypatch.setattr(bench, "probe_readings",
                        lambda waves, vdd, plan: [(name, offset, True) for _, name, offset in plan])
    with pytest.raises(bench.spice.SimulationError):
        bench.probe("* header\n.param vdd=0.7", "* cells", RING, 400 * PS, PROBE_TIMING, tmp_path, 3e-12)


# READ-OUT BENCH: CHANGES INSIDE THE WINDOWS

def change_rows(places, centre, change_at, period=400 * PS):
    """Readings whose CKR delay steps by one period at change_at (in ring cycles)."""
    rows = [{"F": 5, "P": 0, "truth": 10.5, "ckr_delay": (2.5 + (place >= change_at)) * period} for place in places]
    return rows, [(place, "retimer") for place in places]


@pytest.mark.parametrize("reverse", [False, True])
def test_window_changes_find_the_retimer_step(reverse):
    places = [0.48 + (index - 5) * 0.005 for index in range(11)]
    rows, labels = change_rows(places, 0.48, 0.4925)
    if reverse:
        rows, labels = rows[::-1], labels[::-1]
    phases = {"t0 rise": 0.0, "q rise": 0.06, "q fall": 0.09, "retimer": 0.48, "3|4": 0.36, "8|9": 0.86}
    found = bench.window_changes(rows, labels, phases, 400 * PS)
    assert found["retimer"] == pytest.approx(0.0125 * 400 * PS, abs=1e-15)
    assert found["3|4"] is None and found["t0 rise"] is None


def test_window_changes_none_when_the_step_lies_outside():
    places = [0.48 + (index - 5) * 0.005 for index in range(11)]
    rows, labels = change_rows(places, 0.48, 0.6)
    phases = {"t0 rise": 0.0, "q rise": 0.06, "q fall": 0.09, "retimer": 0.48, "3|4": 0.36, "8|9": 0.86}
    assert bench.window_changes(rows, labels, phases, 400 * PS)["retimer"] is None


def test_window_changes_see_a_change_among_a_neighbour_window_points():
    """3|4 and retimer windows 8 ps apart: the 3|4 change lies past their midpoint, among the points
    labelled for the retimer."""
    places = [0.30 + index * 0.005 for index in range(9)]
    rows = [{"F": 4 if place > 0.3125 else 3, "P": 0, "truth": 10.3, "ckr_delay": 2.5 * 400 * PS} for place in places]
    labels = [(place, "3|4" if place < 0.31 else "retimer") for place in places]
    phases = {"t0 rise": 0.0, "q rise": 0.06, "q fall": 0.09, "retimer": 0.32, "3|4": 0.30, "8|9": 0.86}
    found = bench.window_changes(rows, labels, phases, 400 * PS)
    assert found["3|4"] == pytest.approx(0.0125 * 400 * PS, abs=1e-15)
    assert found["retimer"] is None


def parity_rows(rise_flip, fall_flip, period=400 * PS):
    """Points over both q windows on alternate counts; q rises after odd counts and P takes the new
    value past the flip of that direction (in ring cycles after the t0 rise)."""
    rows, labels = [], []
    for index in range(30):
        place = 0.02 + index * 0.0025
        count = 10 + index
        rising = count % 2 == 1
        flip = rise_flip if rising else fall_flip
        new = 1 if rising else 0
        P = new if place > flip else 1 - new
        rows.append({"F": 5, "P": P, "truth": count + place, "ckr_delay": 2.5 * period})
        labels.append((place, "q rise" if place < 0.075 else "q fall"))
    return rows, labels


@pytest.mark.parametrize("reverse", [False, True])
def test_window_changes_find_both_parity_flips(reverse):
    rows, labels = parity_rows(0.0525, 0.0875)
    if reverse:
        rows, labels = rows[::-1], labels[::-1]
    phases = {"t0 rise": 0.0, "q rise": 0.06, "q fall": 0.09, "retimer": 0.48, "3|4": 0.36, "8|9": 0.86}
    found = bench.window_changes(rows, labels, phases, 400 * PS)
    # the flips fall between points 0.005 apart on each parity
    assert found["q rise"] == pytest.approx((0.0525 - 0.06) * 400 * PS, abs=0.0026 * 400 * PS)
    assert found["q fall"] == pytest.approx((0.0875 - 0.09) * 400 * PS, abs=0.0026 * 400 * PS)


def test_window_changes_one_parity_flip_goes_to_the_nearer_window():
    rows, labels = parity_rows(0.0525, 0.2)
    phases = {"t0 rise": 0.0, "q rise": 0.06, "q fall": 0.09, "retimer": 0.48, "3|4": 0.36, "8|9": 0.86}
    found = bench.window_changes(rows, labels, phases, 400 * PS)
    assert found["q fall"] is None and found["q rise"] == pytest.approx(-3 * PS, abs=1.1 * PS)


# READ-OUT BENCH: DECK

def deck_edges(period=400 * PS):
    return bench.reference_edges(period, [0.25, 0.25, 0.5])


def test_walk_deck_starts_the_ring_and_ends_after_the_trailing_edge():
    edges = deck_edges()
    deck, saved, stop = bench.walk_deck("* header", "* cells", RING, 400 * PS, edges, 0.37, "walk title")
    assert deck.splitlines()[0] == "walk title"
    assert float(re.findall(r"^\.ic v\(phi\)=([-0-9.eE+]+)", deck, re.M)[0]) == pytest.approx(0.37)
    wave = next(line for line in deck.splitlines() if line.startswith("Vref "))
    rises = pwl_points(wave[wave.index("PWL("):])[1::4]
    assert len(rises) == len(edges) + 1
    trailing = edges[-1] + 4.25 * 400 * PS
    assert stop == pytest.approx(trailing + 4.5 * 400 * PS)
    assert saved[:3] == ["t0", "ref", "ckr"]


@pytest.mark.parametrize("max_step", [3e-12, 3.5e-12, 2.8e-12])
def test_walk_runs_at_the_given_step(max_step):
    deck, _, stop = bench.walk_deck("* header", "* cells", RING, 400 * PS, deck_edges(), 0.0, "t", max_step=max_step)
    found = re.findall(r"^tran 1p (\S+) 0 (\S+) uic$", deck, re.M)
    assert len(found) == 1
    assert float(found[0][0]) == pytest.approx(stop, rel=1e-4)
    assert float(found[0][1]) == pytest.approx(max_step, rel=1e-6)


def test_walk_keeps_the_former_step_by_default():
    deck, _, _ = bench.walk_deck("* header", "* cells", RING, 400 * PS, deck_edges(), 0.0, "t")
    assert float(re.findall(r"^tran 1p \S+ 0 (\S+) uic$", deck, re.M)[0]) == pytest.approx(3e-12)


# READ-OUT BENCH: TUNING

ESTIMATE = osc.OscFit(t0=113e-12, a_band=18.2e-12, a_fine=0.137e-12, a_cross=0.75e-15)


def test_scaled_line_scales_every_period():
    wider = bench.scaled(ESTIMATE, 1.05)
    for band, fine in [(0, 0), (15, 94), (31, 255)]:
        assert wider.period(band, fine) == pytest.approx(1.05 * ESTIMATE.period(band, fine), rel=1e-12)


def test_nearest_code_outside_the_range_takes_an_end():
    assert bench.nearest_code(ESTIMATE, 20e9) == ((0, 0), False)
    assert bench.nearest_code(ESTIMATE, 1e9) == ((osc.BANDS, osc.FINE_MAX), False)
    code, reached = bench.nearest_code(ESTIMATE, 2.5e9)
    assert reached and ESTIMATE.frequency(*code) == pytest.approx(2.5e9, rel=0.003)


def fake_rings(misses, calls):
    """A ring whose periods are misses[code] times the estimate's, measured a transient at a time."""
    def measured_shape(code, estimate, folder, corner):
        calls.append((code, Path(folder).name))
        return misses(code) * ESTIMATE.period(*code), RING
    return measured_shape


@pytest.mark.parametrize("miss", [1.01, 0.99])
def test_rings_near_their_targets_are_measured_once_each(monkeypatch, tmp_path, miss):
    calls = []
    monkeypatch.setattr(bench, "measured_shape", fake_rings(lambda code: miss, calls))
    found = bench.ring_shapes((2.5e9, 5.0e9), tmp_path, "tt", ESTIMATE)
    assert len(calls) == 2 and all(name == "first" for _, name in calls)
    for target in (2.5e9, 5.0e9):
        _, frequency, reached, _ = found[target]
        assert reached and frequency == pytest.approx(target / miss, rel=0.005)


@pytest.mark.parametrize("miss", [1.08, 0.92])
def test_ring_far_from_its_target_gets_one_correction(monkeypatch, tmp_path, miss):
    calls = []
    monkeypatch.setattr(bench, "measured_shape", fake_rings(lambda code: miss, calls))
    code, frequency, reached, _ = bench.ring_shape(5.0e9, tmp_path, "tt", ESTIMATE)
    assert [name for _, name in calls] == ["first", "corrected"]
    assert calls[1][0] == code and reached
    assert frequency == pytest.approx(5.0e9, rel=0.005)


def test_shape_window_known_value():
    start, _, end = bench.shape_window((16, 128), ESTIMATE)
    skip = osc.START_CYCLES + osc.SETTLE_CYCLES
    assert start == 0.0
    assert end == pytest.approx((skip + bench.SHAPE_CYCLES + 1) * bench.SHAPE_MARGIN * ESTIMATE.period(16, 128))


def test_shape_run_holds_the_lines_and_ref(monkeypatch, tmp_path):
    seen = {}

    def fake_run_codes(codes, folder, corner, **options):
        seen.update(options, codes=codes)
        return {"time": np.zeros(1)}, options["windows"], VDD, ""

    monkeypatch.setattr(bench.osc, "run_codes", fake_run_codes)
    monkeypatch.setattr(bench, "window_shape", lambda waves, window, skip, vdd: (window[2], skip))
    end, skip = bench.measured_shape((16, 128), ESTIMATE, tmp_path, "tt")
    assert seen["codes"] == [(16, 128)] and seen["drive"] == "source" and seen["toggles"] == []
    assert seen["windows"] == [bench.shape_window((16, 128), ESTIMATE)] and end == seen["windows"][0][2]
    assert skip == osc.START_CYCLES + osc.SETTLE_CYCLES


def test_shape_deck_has_no_buffer_and_no_ref_edge():
    window = bench.shape_window((16, 128), ESTIMATE)
    deck = osc.bench_deck([(16, 128)], [window], "* header", "* cells", drive="source", toggles=[])
    assert "BUFx" not in deck and "Vref ref_src 0 0" in deck and "Vguide" not in deck


def test_ring_shapes_pass_a_failed_run_on(monkeypatch, tmp_path):
    def broken(*_):
        raise bench.spice.SimulationError("shape: transient stopped")
    monkeypatch.setattr(bench, "measured_shape", broken)
    with pytest.raises(bench.spice.SimulationError):
        bench.ring_shapes((2.5e9, 5.0e9), tmp_path, "tt", ESTIMATE)


# READ-OUT SHORTCUT CHECK

import readout_check  # noqa: E402



def point_waves(ckr_delay=310 * PS, ring=200 * PS, cycles=5, ref_period=800 * PS, phase=0.37):
    """A ring, REF edges and read-out words that encode the true count and tenth at each edge."""
    time = np.arange(0.0, 0.5e-9 + (cycles + 1) * ref_period, 1 * PS)
    rises = 60 * PS + ring * np.arange(int(time[-1] / ring) + 1)
    refs = rises[2] + phase * ring + ref_period * np.arange(cycles)
    ckrs = refs + ckr_delay
    words = []
    for edge in refs:
        count = int(np.sum(rises <= edge))
        fraction = int((edge - rises[count - 1]) / ring * 10)
        words.append(readout.encode(count, fraction, readout.retimer_late(fraction)))
    waves = {"time": time, "t0": pulses(time, rises, ring / 2),
             "ref": pulses(time, refs, ref_period / 2), "ckr": pulses(time, ckrs, ref_period / 2)}
    for index, bit in enumerate(bench.BITS):
        waves[bit] = steps(time, ckrs + 40 * PS, [VDD * (word >> index & 1) for word in words])
    return waves


@pytest.mark.parametrize("delay", [310 * PS, 350 * PS])
def test_tested_cycle_known_point(delay):
    found = readout_check.tested_cycle(point_waves(ckr_delay=delay), VDD, 4)
    assert found["F"] == 3 and found["m"] == 2
    assert found["ckr_delay"] == pytest.approx(delay, abs=0.5 * PS)
    assert found["error"] < 0.1


def test_tested_cycle_sees_a_late_retimer():
    found = readout_check.tested_cycle(point_waves(phase=0.72), VDD, 4)
    assert found["F"] == 7 and found["m"] == 3


def test_tested_cycle_refuses_a_short_run():
    with pytest.raises(bench.spice.SimulationError):
        readout_check.tested_cycle(point_waves(cycles=3), VDD, 4)


def test_tested_cycle_refuses_a_missing_bit():
    waves = point_waves()
    del waves["o9"]
    with pytest.raises((KeyError, ValueError)):
        readout_check.tested_cycle(waves, VDD, 4)


def test_former_slice_differs_from_the_walk_only_in_its_reference():
    edges = bench.reference_edges(400 * PS, [0.25, 0.25, 0.25])
    walk, _, _ = bench.walk_deck("* header", "* cells", RING, 400 * PS, edges, 0.3, "t", max_step=3e-12)
    former, _, _ = readout_check.previous_deck("* header", "* cells", RING, 400 * PS, 2002 * PS, 5, 2, max_step=3e-12)
    differing = [pair for pair in zip(walk.splitlines(), former.splitlines()) if pair[0] != pair[1]]
    assert [line.split()[0] for line, _ in differing] == ["t", "Vref", ".ic", "tran"]
    assert "PULSE(" in differing[1][1] and "PWL(" in differing[1][0]


@pytest.mark.parametrize("target, period_ps", [(2.5e9, 2002), (5.0e9, 1202)])
def test_previous_reference_period(target, period_ps):
    assert readout_check.previous_reference_period(1 / target) == pytest.approx(period_ps * PS, abs=1e-16)


@pytest.mark.parametrize("warmup, F, m", [(1, 6, 3), (2, 9, 3)])
def test_tested_cycle_is_the_first_after_the_warm_up(warmup, F, m):
    """REF moves 0.27 of a ring cycle each reference cycle from F = 3, so the second edge reads F = 6
    and the third F = 9."""
    found = readout_check.tested_cycle(point_waves(ref_period=854 * PS), VDD, 4, warmup)
    assert found["F"] == F and found["m"] == m


# READ-OUT BENCH: MAXIMUM STEP

@pytest.mark.parametrize("tau_ps, step_ps", [(2.0, 3.5), (1.607, 3.0), (1.5, 2.8), (1.7, 3.1), (2.82, 3.5),
                                              (10.0, 3.5)])
def test_walk_step_follows_the_retimer_tau(tau_ps, step_ps):
    assert bench.walk_max_step(tau_ps * PS) == pytest.approx(step_ps * PS, abs=1e-16)


@pytest.mark.parametrize("tau", [0.0, -2e-12, float("nan"), float("inf")])
def test_walk_step_refuses_a_garbled_tau(tau):
    with pytest.raises(ValueError):
        bench.walk_max_step(tau)


# READ-OUT SHORTCUT CHECK: PAIRS

def paired(values):
    return {(point, name): {"F": F, "m": m, "error": error, "ckr_delay": delay * PS, "cpu": 10.0}
            for point, name, F, m, error, delay in values}


@pytest.mark.parametrize("names", [("present", "bench"), ("bench", "present")])
def test_pairs_report_the_worst_difference_either_way(capsys, names):
    found = paired([(5, "present", 3, 1, 0.02, 300.0), (5, "bench", 3, 1, 0.05, 300.5),
                    (9, "present", 7, 2, 0.04, 310.0), (9, "bench", 8, 2, 0.04, 308.0)])
    readout_check.report_pairs("tt", 2.5e9, [5, 9], found, names, "step", "2g5")
    figures = bench.spice.figures(capsys.readouterr().out)
    assert figures["step_tt_2g5_points_differing"] == 1
    assert figures["step_tt_2g5_phase_error_ui"] == pytest.approx(0.03)
    assert figures["step_tt_2g5_ckr_delay_ps"] == pytest.approx(2.0)
    assert figures["cpu_tt_2g5_step_bench_s"] == pytest.approx(20.0)


def test_pairs_refuse_a_missing_run():
    found = paired([(5, "present", 3, 1, 0.02, 300.0)])
    with pytest.raises(KeyError):
        readout_check.report_pairs("tt", 2.5e9, [5], found, ("present", "bench"), "step", "2g5")


# WALK RETRY

@pytest.mark.parametrize("step, retry", [(3.5e-12, 2.9e-12), (3.0e-12, 2.5e-12), (1.0e-12, 0.8e-12)])
def test_retry_step_known_values(step, retry):
    assert bench.retry_step(step) == pytest.approx(retry, abs=1e-16)


@pytest.mark.parametrize("step", [0.0, -3.5e-12, float("nan"), 5e-13])
def test_retry_step_refuses_garbled_input(step):
    with pytest.raises(ValueError):
        bench.retry_step(step)


def fake_deck(step):
    return f"deck at {step}", ["t0"], 1e-9


def test_walk_stopped_too_small_runs_once_more_at_a_smaller_step(monkeypatch, tmp_path):
    steps_run = []

    def fake_run(deck, folder, name, stop_ns=None, priority=None):
        steps_run.append(float(deck.split()[-1]))
        if len(steps_run) == 1:
            raise bench.spice.SimulationError("walk: ngspice failed (exit 1): doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(bench.spice, "run", fake_run)
    monkeypatch.setattr(bench.spice, "read_wrdata", lambda path, names: {"time": [0.0]})
    waves, step = bench.run_walk(fake_deck, tmp_path, 3.5e-12)
    assert steps_run == [3.5e-12, pytest.approx(2.9e-12)] and step == pytest.approx(2.9e-12)


@pytest.mark.parametrize("message, failures", [("doAnalyses: TRAN:  Timestep too small", 2),
                                               ("operating point failed", 1)])
def test_walk_failing_otherwise_or_twice_fails(monkeypatch, tmp_path, message, failures):
    calls = []

    def fake_run(deck, folder, name, stop_ns=None, priority=None):
        calls.append(deck)
        raise bench.spice.SimulationError(f"walk: ngspice failed (exit 1): {message}")

    monkeypatch.setattr(bench.spice, "run", fake_run)
    with pytest.raises(bench.spice.SimulationError):
        bench.run_walk(fake_deck, tmp_path, 3.5e-12)
    assert len(calls) == failures
