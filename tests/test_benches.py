import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import closed_loop  # noqa: E402
import readout  # noqa: E402
import standins  # noqa: E402
from kayra import measure, osc, spice  # noqa: E402
from kayra import readout as rule  # noqa: E402
from kayra.cosim import CYCLE_COLUMNS  # noqa: E402
from kayra.spice import SimulationError  # noqa: E402

PS = 1e-12
VDD = 0.7
RAMP = 10 * PS
BITS = [f"o{i}" for i in range(11)]


# SYNTHETIC WAVES

def grid(stop):
    return np.arange(0.0, stop, 1 * PS)


def steps(time, at, values, first=0.0):
    """Holds each value from its time on, with a linear ramp centred on that time."""
    knots, levels, level = [time[0]], [first], first
    for moment, value in zip(at, values):
        knots += [moment - RAMP / 2, moment + RAMP / 2]
        levels += [level, value]
        level = value
    knots.append(time[-1])
    levels.append(level)
    return np.interp(time, knots, levels)


def pulses(time, rises, width):
    at = np.sort(np.concatenate([rises, np.asarray(rises) + width]))
    return steps(time, at, [VDD, 0.0] * len(rises))


def clock(time, first_rise, period):
    rises = np.arange(first_rise, time[-1] - period, period)
    return pulses(time, rises, period / 2), rises


def word_bits(time, at, words, first=0, late=0.0):
    """Read-out bits o0..o10, with the count bits o7..o10 arriving late like the one-shot capture."""
    return {bit: steps(time, np.asarray(at) + (late if index >= 7 else 0.0),
                       [VDD * (word >> index & 1) for word in words], VDD * (first >> index & 1))
            for index, bit in enumerate(BITS)}


def phase_at(rises, edge):
    """Count of t0 rises up to edge and the fraction of a period since the last one."""
    count = int(np.sum(rises <= edge))
    return count, (edge - rises[count - 1]) / (rises[1] - rises[0])


# CYCLE TABLES

def row(e80=0, fine=100, N=0, F=0, time_ps=0):
    values = dict.fromkeys(CYCLE_COLUMNS, 0)
    values.update(e80=e80, fine=fine, N=N, F=F, time_ps=time_ps)
    return values


def table_of(e80s, fines=None):
    fines = fines or [100] * len(e80s)
    return [row(e80=e, fine=f) for e, f in zip(e80s, fines)]


# ACTING CYCLES

def test_acting_starts_at_first_preset_row():
    table = table_of([33, 31, -32, 32, 5, 32])
    assert closed_loop.acting(table) == table[3:]


def test_acting_without_preset_raises():
    with pytest.raises(SimulationError):
        closed_loop.acting(table_of([0, 31, 33, -32]))


# LOCK

def settled(e80_last=0, where=-1):
    e80s = [32] + [0] * 33
    e80s[where] = e80_last
    return table_of(e80s)


def test_lock_when_every_last_cycle_is_small():
    locked, errors = closed_loop.lock_figures(settled())
    assert locked == 1
    assert len(errors) == 34 and errors[0] == pytest.approx(0.4)


@pytest.mark.parametrize("where", [-20, -1])
@pytest.mark.parametrize("e80", [19, -19])
def test_lock_holds_just_inside_limit(e80, where):
    assert closed_loop.lock_figures(settled(e80, where))[0] == 1


@pytest.mark.parametrize("where", [-20, -1])
@pytest.mark.parametrize("e80", [20, -20, 60])
def test_lock_lost_on_one_cycle_at_limit(e80, where):
    assert closed_loop.lock_figures(settled(e80, where))[0] == 0


def test_lock_ignores_cycle_before_window():
    assert closed_loop.lock_figures(settled(60, -21))[0] == 1


def test_lock_with_too_few_cycles_raises():
    with pytest.raises(SimulationError):
        closed_loop.lock_figures(table_of([32] + [0] * 32))


# FIRST FINE CODE MOVE

def test_correction_down_is_right():
    table = table_of([10, 32, 30, 25, 20], [90, 100, 100, 99, 101])
    correct, first = closed_loop.correction_figure(table, 100)
    assert correct == 1 and first is table[3]


def test_correction_up_is_wrong():
    table = table_of([32, 30, 25, 20], [100, 100, 101, 99])
    correct, first = closed_loop.correction_figure(table, 100)
    assert correct == 0 and first is table[2]


def test_correction_without_move_raises():
    with pytest.raises(SimulationError):
        closed_loop.correction_figure(table_of([90, 32, 30, 25], [90, 100, 100, 100]), 100)


# COUNT ERRORS ON THE TRANSISTOR RUN

T_RING = 250 * PS
# uneven reference periods, so that answering the wrong edge shows
REF_FRACTIONS = [0.3, 0.85, 0.1, 0.55, 0.7, 0.2, 0.95, 0.4, 0.65]


def loop_run(cycles=len(REF_FRACTIONS)):
    refs = 1.5e-9 + np.cumsum([0.0] + [(16 + x) * T_RING for x in REF_FRACTIONS[:cycles - 1]])
    ckrs = refs + 600 * PS
    time = grid(ckrs[-1] + 3e-9)
    t0, rises = clock(time, 0.2e-9 + RAMP, T_RING)
    waves = {"time": time, "xtop.t0": t0, "xtop.ref": pulses(time, refs, 2e-9),
             "ckr": pulses(time, ckrs, 2e-9)}
    table = [row(e80=32, time_ps=round(ckrs[0] / PS) + 1)]
    for index in range(1, cycles):
        count, fraction = phase_at(rises, refs[index - 1])
        table.append(row(N=count + 7, F=int(fraction * 10), time_ps=round(ckrs[index] / PS) + 1))
    return table, waves


def test_count_errors_none_when_words_match():
    table, waves = loop_run()
    assert closed_loop.count_errors(table, waves, VDD) == (0, len(table) - 1)


@pytest.mark.parametrize("slip", [1, -1])
def test_count_errors_finds_slipped_count(slip):
    table, waves = loop_run()
    table[4]["N"] += slip
    assert closed_loop.count_errors(table, waves, VDD) == (1, len(table) - 1)


@pytest.mark.parametrize("slip", [1, -1])
def test_count_errors_passes_fraction_off_by_one_tenth(slip):
    table, waves = loop_run()
    index = next(i for i in range(1, len(table)) if 1 <= table[i]["F"] <= 8)
    table[index]["F"] += slip
    assert closed_loop.count_errors(table, waves, VDD)[0] == 0


def test_count_errors_with_too_few_cycles_raises():
    table, waves = loop_run(cycles=5)
    with pytest.raises(SimulationError):
        closed_loop.count_errors(table, waves, VDD)


def test_count_errors_missing_ckr_raises():
    table, waves = loop_run()
    del waves["ckr"]
    with pytest.raises(KeyError):
        closed_loop.count_errors(table, waves, VDD)


def test_count_errors_garbled_t0_raises():
    table, waves = loop_run()
    waves["xtop.t0"][1000] = np.nan
    with pytest.raises(ValueError):
        closed_loop.count_errors(table, waves, VDD)


# LOOP GAINS

SLOPE = 0.1156 * PS


def test_gains_from_known_fine_step():
    kp, ki, k, loop = closed_loop.gains(SLOPE, 4e9, 10e6)
    assert k == pytest.approx(0.0073984, rel=1e-9)
    assert kp * k * 80 == pytest.approx(loop.beta, rel=1e-9)
    assert ki * k * 80 == pytest.approx(loop.gamma, rel=1e-9)
    assert loop.bandwidth() == pytest.approx(10e6, rel=0.01)


@pytest.mark.parametrize("slope_scale, frequency_scale, k_scale", [(2, 1, 2), (1, 2, 4)])
def test_gains_scale_as_inverse_fine_step(slope_scale, frequency_scale, k_scale):
    kp, ki, k, _ = closed_loop.gains(SLOPE, 2.5e9, 10e6)
    kp2, ki2, k2, _ = closed_loop.gains(SLOPE * slope_scale, 2.5e9 * frequency_scale, 10e6)
    assert k2 == pytest.approx(k * k_scale, rel=1e-9)
    assert (kp2, ki2) == pytest.approx((kp / k_scale, ki / k_scale), rel=1e-9)


def test_gains_grow_with_bandwidth():
    kp_wide, ki_wide, k, _ = closed_loop.gains(SLOPE, 4e9, 10e6)
    kp_narrow, ki_narrow, _, _ = closed_loop.gains(SLOPE, 4e9, 3.5e6)
    assert kp_wide > 2 * kp_narrow
    # damping of one: gamma = beta^2 / 4
    assert ki_wide / ki_narrow == pytest.approx((kp_wide / kp_narrow) ** 2, rel=1e-6)
    assert ki_wide == pytest.approx((kp_wide * k * 80) ** 2 / 4 / k / 80, rel=1e-6)


# READ-OUT BENCH: CYCLES AND TRUE PHASE

@pytest.mark.parametrize("period, cycles", [(200e-12, 6), (299e-12, 6), (300e-12, 5), (400e-12, 5)])
def test_cycles_per_reference(period, cycles):
    assert readout.cycles_per_reference(period) == cycles


def t0_waves(period=200 * PS):
    time = grid(3e-9)
    t0, rises = clock(time, 100 * PS, period)
    return {"time": time, "t0": t0}, rises


@pytest.mark.parametrize("index, offset, count, fraction", [(5, -1 * PS, 5, 199 / 200), (5, 1 * PS, 6, 1 / 200),
                                                            (3, 74 * PS, 4, 0.37)])
def test_true_phase_around_t0_edge(index, offset, count, fraction):
    waves, rises = t0_waves()
    edge = rises[index] + offset
    assert readout.true_phase(waves, VDD, edge) == pytest.approx(count + fraction, abs=1e-4)


def test_true_phase_needs_two_t0_edges():
    waves, rises = t0_waves()
    assert readout.true_phase(waves, VDD, rises[1] + 1 * PS) == pytest.approx(2 + 1 / 200, abs=1e-4)
    with pytest.raises(SimulationError):
        readout.true_phase(waves, VDD, rises[1] - 1 * PS)


# READ-OUT BENCH: WORDS AGAINST REFERENCE EDGES

def readout_waves(words, ref_period, ckr_delay=300 * PS, ring_period=200 * PS):
    refs = 0.5e-9 + ref_period * np.arange(len(words))
    ckrs = np.concatenate([[100 * PS], refs + ckr_delay])
    time = grid(refs[-1] + ref_period + 0.2e-9)
    t0, rises = clock(time, 60 * PS, ring_period)
    waves = {"time": time, "t0": t0, "ref": pulses(time, refs, ref_period / 2),
             "ckr": pulses(time, ckrs, ref_period / 2)}
    waves.update(word_bits(time, ckrs + 40 * PS, [0x7FF] + list(words), late=700 * PS))
    return waves, refs, rises


def test_reference_cycles_read_word_before_second_ckr():
    words = [0x001, 0x402, 0x2A4, 0x155, 0x7F0]
    waves, refs, _ = readout_waves(words, 1.2e-9)
    cycles = readout.reference_cycles(waves, VDD)
    assert [(index, word) for index, _, word in cycles] == list(enumerate(words[:-1]))
    np.testing.assert_allclose([edge for _, edge, _ in cycles], refs[:-1], atol=0.01 * PS)


def test_reference_cycles_missing_bit_raises():
    waves, _, _ = readout_waves([1, 2, 3], 1.2e-9)
    del waves["o5"]
    with pytest.raises(ValueError):
        readout.reference_cycles(waves, VDD)


# READ-OUT BENCH: SLICE ERRORS

def encoder():
    table = {}
    for word in range(2**11):
        reading = rule.read(word, 0, 6)
        table.setdefault((reading.c_ref, reading.F), word)
    return table


ENCODE = encoder()


def slice_waves(cycles=12, slip_at=None):
    """Words that decode, by the read-out rule, to the count and tenth at each reference edge."""
    ring = 200 * PS
    ref_period = 6 * ring + 23 * PS
    _, refs, rises = readout_waves([0] * cycles, ref_period)
    words = []
    for index, edge in enumerate(refs):
        count, fraction = phase_at(rises, edge)
        count += 3 + (index == slip_at)
        words.append(ENCODE[(count % 32, int(fraction * 10))])
    return readout_waves(words, ref_period)[0]


def test_slice_errors_small_for_true_words():
    errors = readout.slice_errors(slice_waves(), VDD, 6)
    assert len(errors) == 12 - 3
    assert np.all(errors < 0.2)


def test_slice_errors_find_one_slipped_count():
    errors = readout.slice_errors(slice_waves(slip_at=6), VDD, 6)
    assert np.sum(errors > 0.5) == 1
    assert np.all(np.delete(errors, np.argmax(errors)) < 0.2)


def test_slice_errors_with_too_few_cycles_raises():
    with pytest.raises(SimulationError):
        readout.slice_errors(slice_waves(cycles=3), VDD, 6)


# STAND-IN RING: EDGE SHAPE

def edge_20_80(amplitude, period):
    time = np.linspace(-period / 4, period / 4, 20001)
    value = VDD / 2 * (1 + np.tanh(amplitude * np.sin(2 * np.pi * time / period)))
    return (measure.crossings(time, value, 0.8 * VDD, "rise")[0]
            - measure.crossings(time, value, 0.2 * VDD, "rise")[0])


@pytest.mark.parametrize("first, second", [(20.0, 25.0), (25.0, 20.0)])
def test_sharpness_gives_requested_edge(first, second):
    period = 250.0
    edges = [edge_20_80(standins.sharpness(edge, period), period) for edge in (first, second)]
    np.testing.assert_allclose(edges, [first, second], rtol=0.03)
    assert np.sign(edges[0] - edges[1]) == np.sign(first - second)


# STAND-IN RING: NODE EXPRESSIONS

SHAPE = standins.RingShape(rise_ps=25.0, tap_delay_ps=12.0, tap_rise_ps=15.0)


def sources(lines):
    pattern = re.compile(r"B(\w+) \S+ \S+ [VI] = (.*)")
    return {match[1]: match[2] for match in map(pattern.match, lines) if match}


def evaluate(expression, phi=0.0, **nodes):
    text = expression.replace("v(phi)", "phi")
    text = re.sub(r"v\((\w+)\)", lambda match: repr(nodes[match[1]]), text)
    return eval(text, {"tanh": np.tanh, "sin": np.sin, "phi": phi, "vdd": VDD})


def test_ring_phase_counts_cycles():
    lines, initial = standins.ring_lines(SHAPE, 250.0, 0.3)
    assert initial == {"phi": 0.3}
    assert evaluate(sources(lines)["phi"]) == pytest.approx(1 / (250 * PS), rel=1e-6)


def test_ring_phase_follows_period_expression():
    lines, _ = standins.ring_lines(SHAPE, 250.0, 0.0, period_expr="(2.0e-10+v(b0)*1e-12)")
    assert evaluate(sources(lines)["phi"], b0=VDD) == pytest.approx(1 / (200.7 * PS), rel=1e-9)


@pytest.mark.parametrize("k", range(5))
def test_ring_node_changes_at_its_tenth(k):
    lines, _ = standins.ring_lines(SHAPE, 250.0, 0.0)
    phi = np.linspace(-0.05, 0.95, 20001)
    value = evaluate(sources(lines)[f"p{k}"], phi)
    first, second = ("rise", "fall") if k % 2 == 0 else ("fall", "rise")
    np.testing.assert_allclose(measure.crossings(phi, value, VDD / 2, first), [k / 10],
                               atol=1e-4)
    np.testing.assert_allclose(measure.crossings(phi, value, VDD / 2, second), [k / 10 + 0.5],
                               atol=1e-4)
    assert value.min() < 0.05 * VDD and value.max() > 0.95 * VDD


def ring_waves():
    lines, _ = standins.ring_lines(SHAPE, 250.0, 0.0)
    phi = np.linspace(-0.25, 1.75, 40001)
    expressions = sources(lines)
    return {"time": phi * 250 * PS, "p0": evaluate(expressions["p0"], phi), "t0": evaluate(expressions["t0"], phi)}


def test_ring_tap_rises_after_p0_falls():
    assert standins.tap_delay(ring_waves(), VDD, -1.0) == pytest.approx(12 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("node, edge_ps", [("p0", 25.0), ("t0", 15.0)])
def test_ring_edges_follow_shape(node, edge_ps):
    waves = ring_waves()
    rise = (measure.crossings(waves["time"], waves[node], 0.8 * VDD, "rise")
            - measure.crossings(waves["time"], waves[node], 0.2 * VDD, "rise"))
    np.testing.assert_allclose(rise / PS, edge_ps, rtol=0.03)


# STAND-IN RING: PERIOD FROM THE CODE LINES

@pytest.mark.parametrize("band, fine", [(0, 0), (8, 77), (31, 255), (3, 160)])
def test_code_period_matches_fit(band, fine):
    fit = osc.OscFit(t0=180 * PS, a_band=4 * PS, a_fine=0.12 * PS, a_cross=-1e-15)
    band_nodes, fine_nodes = [f"b{i}" for i in range(31)], [f"f{i}" for i in range(12)]
    levels = osc.line_levels(band, fine)
    nodes = {name: VDD * level for name, level in zip(band_nodes + fine_nodes, levels)}
    period = evaluate(standins.code_period_expr(fit, band_nodes, fine_nodes), **nodes)
    assert period == pytest.approx(fit.period(band, fine), rel=2e-6)


# TAP DELAY

def tap_waves(delays, period=250 * PS):
    time = grid(3e-9)
    p0, rises = clock(time, 100 * PS, period)
    falls = rises + period / 2
    t0_rises = [fall + delay for fall, delay in zip(falls, delays)]
    return {"time": time, "p0": p0, "t0": pulses(time, t0_rises, period / 2)}, falls


def test_tap_delay_known_after_start():
    waves, falls = tap_waves([30 * PS] * 2 + [12 * PS] * 20)
    assert standins.tap_delay(waves, VDD, falls[1] + 1 * PS) == pytest.approx(12 * PS, abs=0.01 * PS)


def test_tap_delay_without_t0_rise_raises():
    time = grid(3e-9)
    waves = {"time": time, "p0": clock(time, 100 * PS, 250 * PS)[0], "t0": pulses(time, [50 * PS], 20 * PS)}
    with pytest.raises(SimulationError):
        standins.tap_delay(waves, VDD, 0.0)


# SHARED PHASE COMPARISON

def test_oscillator_phase_counts_edges_and_fraction():
    rises = np.arange(10) * 200e-12
    assert standins.oscillator_phase(rises, 850e-12) == pytest.approx(5.25)
    assert standins.oscillator_phase(rises, 800e-12) == pytest.approx(5.0)
    with pytest.raises(spice.SimulationError):
        standins.oscillator_phase(rises, 100e-12)


def test_phase_errors_remove_the_common_offset_and_show_a_slip():
    truth = np.array([3.0, 8.1, 13.2, 18.3, 23.4])
    decoded = truth + 7 + np.array([0.05, -0.05, 0.0, 1.0, 0.05])
    errors = standins.phase_errors(decoded, truth)
    assert errors == pytest.approx([0.05, 0.05, 0.0, 1.0, 0.05])
    assert standins.phase_errors(truth - 2, truth) == pytest.approx(np.zeros(5))


@pytest.mark.parametrize("decoded", [[], [1.0, np.nan]])
def test_phase_errors_refuse_garbled_input(decoded):
    with pytest.raises(ValueError):
        standins.phase_errors(decoded, [1.0, 2.0][:len(decoded)])
