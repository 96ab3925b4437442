import itertools
import re
from pathlib import Path

import numpy as np
import pytest

from kayra import osc
from kayra.spice import SimulationError

PS = 1e-12
VDD = 0.7
LINE = osc.OscFit(t0=120 * PS, a_band=18 * PS, a_fine=0.13 * PS)
OVERLAP = osc.OscFit(t0=120 * PS, a_band=10 * PS, a_fine=0.13 * PS)  # 77 fine codes a band


def trapezoid(edges, rise, fall, start_high=False, step=0.25 * PS, span=None):
    """Wave sampled on a grid, toggling with linear ramps centred on each edge time."""
    level = VDD if start_high else 0.0
    points_t, points_v = [0.0], [level]
    for edge in edges:
        ramp = fall if level else rise
        points_t += [edge - ramp / 2, edge + ramp / 2]
        points_v += [level, VDD - level]
        level = VDD - level
    span = span or edges[-1] + 100 * PS
    time = np.arange(0.0, span, step)
    return time, np.interp(time, points_t, points_v)


def square(period, cycles, rise=10 * PS, fall=10 * PS, first=50 * PS):
    edges = first + np.arange(2 * cycles) * period / 2
    return trapezoid(edges, rise, fall)


# CODE LINES

def test_line_levels_all_low_and_all_high():
    assert len(osc.LINES) == 17
    assert osc.line_levels(0, 0) == [False] * 17
    assert osc.line_levels(osc.BANDS, osc.FINE_MAX) == [True] * 17


@pytest.mark.parametrize("band, bits", [
    (5, [1, 0, 1, 0, 0]),
    (16, [0, 0, 0, 0, 1]),
    (15, [1, 1, 1, 1, 0]),
    (26, [0, 1, 0, 1, 1]),
])
def test_line_levels_binary_band(band, bits):
    levels = osc.line_levels(band, 0)
    assert levels[:5] == [bool(bit) for bit in bits]
    assert not any(levels[5:])


@pytest.mark.parametrize("fine, binary, thermometer", [
    (37, [1, 0, 1, 0, 0], 1),
    (200, [0, 0, 0, 1, 0], 6),
    (31, [1, 1, 1, 1, 1], 0),
    (32, [0, 0, 0, 0, 0], 1),
])
def test_line_levels_fine_binary_and_thermometer(fine, binary, thermometer):
    levels = osc.line_levels(0, fine)
    assert levels[5:10] == [bool(bit) for bit in binary]
    assert levels[10:] == [True] * thermometer + [False] * (7 - thermometer)


@pytest.mark.parametrize("band, fine", [
    (-1, 0), (32, 0), (0, -1), (0, 256), (2.0, 0), (0, 12.5), (None, 0), (0, "7"),
])
def test_line_levels_bad_code_raises(band, fine):
    with pytest.raises(ValueError):
        osc.line_levels(band, fine)


# PERIOD FIT

def grid_codes():
    return list(itertools.product([0, 8, 16, 24, 31], [0, 64, 128, 192, 255]))


def test_fit_recovers_linear_coefficients():
    codes = grid_codes()
    freqs = [LINE.frequency(b, f) for b, f in codes]
    result = osc.fit(codes, freqs)
    assert result.a_cross == 0.0
    assert result.t0 == pytest.approx(LINE.t0, rel=1e-9, abs=0)
    assert result.a_band == pytest.approx(LINE.a_band, rel=1e-9, abs=0)
    assert result.a_fine == pytest.approx(LINE.a_fine, rel=1e-9, abs=0)
    assert osc.fit_error(result, codes, freqs) < 1e-12


def test_fit_adds_cross_term_only_when_needed():
    codes = grid_codes()
    strong = osc.OscFit(LINE.t0, LINE.a_band, LINE.a_fine, a_cross=0.005 * PS)
    weak = osc.OscFit(LINE.t0, LINE.a_band, LINE.a_fine, a_cross=1e-5 * PS)

    with_cross = osc.fit(codes, [strong.frequency(b, f) for b, f in codes])
    assert with_cross.a_cross == pytest.approx(strong.a_cross, rel=1e-6, abs=0)
    assert with_cross.a_band == pytest.approx(strong.a_band, rel=1e-6, abs=0)

    without = osc.fit(codes, [weak.frequency(b, f) for b, f in codes])
    assert without.a_cross == 0.0


def convex_periods(codes, bow):
    """Periods of LINE with a bow over the band code, `bow` of the period at mid-range, none at the ends."""
    return [LINE.period(b, f) * (1 - bow * 4 * (b / 31) * (1 - b / 31)) for b, f in codes]


@pytest.mark.parametrize("bow", [0.02, -0.02])
def test_convex_periods_fail_the_fit(bow):
    codes = grid_codes()
    with pytest.raises(osc.FitError, match="past its tolerance of 0.50%"):
        osc.fit(codes, [1 / p for p in convex_periods(codes, bow)])


def test_fit_within_a_looser_tolerance_passes_and_misses_by_its_error():
    codes = grid_codes()
    freqs = [1 / p for p in convex_periods(codes, 0.02)]
    with pytest.raises(osc.FitError) as caught:
        osc.fit(codes, freqs, tolerance=0.002)
    worst = float(re.search(r"by ([0-9.]+)%", str(caught.value)).group(1)) / 100
    result = osc.fit(codes, freqs, tolerance=worst + 1e-4)
    assert osc.fit_error(result, codes, freqs) == pytest.approx(worst, abs=1e-4)
    with pytest.raises(ValueError):
        osc.fit(codes, freqs, tolerance=0.0)


def test_fit_rank_deficient_codes_raise():
    codes = [(10, fine) for fine in (0, 100, 200, 255)]
    with pytest.raises(ValueError):
        osc.fit(codes, [LINE.frequency(b, f) for b, f in codes])


@pytest.mark.parametrize("bad", [np.nan, -4e9, 0.0, np.inf])
def test_fit_bad_frequency_raises(bad):
    codes = grid_codes()
    freqs = [LINE.frequency(b, f) for b, f in codes]
    freqs[3] = bad
    with pytest.raises(ValueError):
        osc.fit(codes, freqs)


def test_fit_mismatched_lengths_raise():
    codes = grid_codes()
    with pytest.raises(ValueError):
        osc.fit(codes, [LINE.frequency(b, f) for b, f in codes[1:]])


# CODES FOR A FREQUENCY

def test_codes_for_exact_code():
    assert OVERLAP.codes_for(OVERLAP.frequency(10, 128)) == (10, 128)


@pytest.mark.parametrize("fine", [100, 150])
def test_codes_for_prefers_fine_nearest_mid_scale(fine):
    # at fine 100 the other candidate is band 9 (fine 177), at fine 150 it is band 11 (fine 73)
    assert OVERLAP.codes_for(OVERLAP.frequency(10, fine)) == (10, fine)


@pytest.mark.parametrize("shift, expected", [(-2, (12, 164)), (2, (13, 92))])
def test_codes_for_between_mid_scale_of_two_bands(shift, expected):
    # half way between bands 12 and 13 at mid-scale lies 38.5 fine codes from each
    period = 0.5 * (OVERLAP.period(12, 128) + OVERLAP.period(13, 128)) + shift * OVERLAP.a_fine
    band, fine = OVERLAP.codes_for(1 / period)
    assert (band, fine) == expected
    assert OVERLAP.period(band, fine) == pytest.approx(period, abs=OVERLAP.a_fine / 2)


@pytest.mark.parametrize("freq", [1e9, 9e9])
def test_codes_for_out_of_range_raises(freq):
    with pytest.raises(ValueError):
        LINE.codes_for(freq)


def test_codes_for_gap_between_bands_raises():
    gapped = osc.OscFit(t0=120 * PS, a_band=40 * PS, a_fine=0.13 * PS)
    period = gapped.period(5, osc.FINE_MAX) + 3 * PS
    with pytest.raises(ValueError):
        gapped.codes_for(1 / period)


def test_band_step():
    assert LINE.band_step() == pytest.approx(18 / 0.13, rel=1e-12)
    crossed = osc.OscFit(LINE.t0, 18 * PS, 0.13 * PS, a_cross=0.001 * PS)
    assert crossed.band_step() == pytest.approx((18 + 0.128) / (0.13 + 0.016), rel=1e-12)
    assert crossed.band_step(band=0, fine=0) == pytest.approx(18 / 0.13, rel=1e-12)


# PERIOD AND EDGES

@pytest.mark.parametrize("period", [200 * PS, 400 * PS])
def test_mean_period_square(period):
    time, volts = square(period, 8)
    found = osc.mean_period(time, volts, VDD / 2, 0.0, time[-1], 4)
    assert found == pytest.approx(period, rel=1e-9, abs=0)


def test_mean_period_window_excludes_other_edges():
    time, volts = trapezoid(50 * PS + np.cumsum([100, 100, 100, 100, 200, 200, 200, 200, 200, 200]) * PS,
                            10 * PS, 10 * PS)
    found = osc.mean_period(time, volts, VDD / 2, 500 * PS, time[-1], 2)
    assert found == pytest.approx(400 * PS, rel=1e-9, abs=0)


def test_mean_period_too_few_crossings_raises():
    time, volts = square(200 * PS, 8)
    with pytest.raises(SimulationError):
        osc.mean_period(time, volts, VDD / 2, 0.0, 700 * PS, 4)


def test_mean_period_garbled_wave_raises():
    time, volts = square(200 * PS, 8)
    volts[100] = np.nan
    with pytest.raises(ValueError):
        osc.mean_period(time, volts, VDD / 2, 0.0, time[-1], 4)
    with pytest.raises(ValueError):
        osc.mean_period(time[:-1], volts, VDD / 2, 0.0, time[-1], 4)


@pytest.mark.parametrize("rise, fall", [(20 * PS, 40 * PS), (40 * PS, 20 * PS)])
def test_transition_times_unequal_edges(rise, fall):
    time, volts = square(200 * PS, 6, rise=rise, fall=fall)
    found = osc.transition_times(time, volts, 0.2 * VDD, 0.8 * VDD, 0.0, time[-1])
    assert found == pytest.approx((0.6 * rise, 0.6 * fall), rel=1e-6, abs=0)


def test_transition_times_without_edges_raises():
    time = np.arange(0.0, 1e-9, PS)
    with pytest.raises(SimulationError):
        osc.transition_times(time, np.full(time.size, VDD), 0.2 * VDD, 0.8 * VDD, 0.0, time[-1])


# RING PHASES

STAGE_DELAYS = np.array([15, 22, 19, 21, 18, 24, 17, 20, 23, 21]) * PS  # p0 rise to p1 fall, ...
RING_PERIOD = STAGE_DELAYS.sum()


def ring_nodes(origin=300 * PS, cycles=4):
    """p0..p4 of a ring whose ten edges follow STAGE_DELAYS; p0 rises at origin."""
    edge_times = origin + np.concatenate([[0.0], np.cumsum(STAGE_DELAYS)[:-1]])
    nodes = []
    for k in range(5):
        first_half, second_half = edge_times[k], edge_times[k + 5]
        edges = np.sort(np.concatenate([first_half + RING_PERIOD * np.arange(cycles),
                                        second_half + RING_PERIOD * np.arange(cycles)]))
        time, volts = trapezoid(edges, 4 * PS, 4 * PS, start_high=k % 2 == 1,
                                span=origin + (cycles + 0.5) * RING_PERIOD)
        nodes.append(volts)
    return time, nodes


def test_edge_phases_of_uneven_ring():
    time, nodes = ring_nodes()
    phases, period = osc.edge_phases(time, nodes, VDD / 2, 0.0, time[-1])
    expected = np.concatenate([[0.0], np.cumsum(STAGE_DELAYS)[:-1]]) / RING_PERIOD
    assert period == pytest.approx(RING_PERIOD, rel=1e-9, abs=0)
    np.testing.assert_allclose(phases, expected, atol=1e-9)


def test_phase_spacing_of_uneven_ring():
    time, nodes = ring_nodes()
    phases, _ = osc.edge_phases(time, nodes, VDD / 2, 0.0, time[-1])
    np.testing.assert_allclose(osc.phase_spacing(phases), STAGE_DELAYS / RING_PERIOD, atol=1e-9)


def test_phase_spacing_wraps_and_sorts():
    phases = np.array([0.1, -0.2, 0.45, 1.3])
    np.testing.assert_allclose(osc.phase_spacing(phases), [0.2, 0.15, 0.35, 0.3], atol=1e-12)


def test_edge_phases_single_reference_edge_raises():
    time, nodes = ring_nodes()
    with pytest.raises(SimulationError):
        osc.edge_phases(time, nodes, VDD / 2, 0.0, 400 * PS)


# HEADER AND SCHEDULE

def test_supply_of_header():
    header = "* corner ss\n.include models.pm\n.temp 105\n.param vdd=0.665 cap_scale=1.15 wire_c=0.15f\n"
    assert osc.supply_of(header) == pytest.approx(0.665)
    assert osc.supply_of(".PARAM cap_scale=1 VDD = 0.735") == pytest.approx(0.735)


@pytest.mark.parametrize("header", [
    ".include models.pm\n.param cap_scale=1.0 wire_c=0.15f\n",
    "* .param vdd=0.7\n.param vdd_io=1.2\n",
    "",
])
def test_supply_of_without_vdd_raises(header):
    with pytest.raises(SimulationError):
        osc.supply_of(header)


def test_schedule_windows_sized_by_estimate():
    estimate = osc.OscFit(t0=200 * PS, a_band=100 * PS, a_fine=0.0)
    windows = osc.schedule([(0, 0), (2, 0)], estimate, settle=2, measure=2, margin=1.5)
    first, second = 300 * PS, 600 * PS
    lead = 2 + osc.START_CYCLES
    edge = (lead + 2) * first
    np.testing.assert_allclose(windows[0], [0.0, edge, edge + 2.5 * first + osc.EDGE_GUARD], rtol=1e-12)
    start = windows[0][2]
    # the edge half a reference period on comes before four slow cycles fit, so the code waits
    np.testing.assert_allclose(windows[1], [start, edge + osc.REF_PERIOD,
                                            edge + osc.REF_PERIOD + 2.5 * second + osc.EDGE_GUARD],
                               rtol=1e-12)


def test_schedule_skips_edges_too_early_for_a_slow_code():
    estimate = osc.OscFit(t0=900 * PS, a_band=0.0, a_fine=0.0)
    windows = osc.schedule([(0, 0), (0, 0)], estimate, settle=2, measure=2, margin=1.0)
    gap = (windows[1][1] - windows[0][1]) / (osc.REF_PERIOD / 2)
    assert gap == pytest.approx(round(gap), abs=1e-9)
    assert windows[1][1] - windows[1][0] >= 4 * 900 * PS
    assert round(gap) == 3


def test_schedule_windows_ordered():
    codes = [(31, 255), (0, 0), (16, 128), (5, 40)]
    windows = osc.schedule(codes, LINE)
    flat = np.array(windows).ravel()
    assert np.all(np.diff(flat) >= 0)
    assert all(begin < end for _, begin, end in windows)
    assert all(before[2] == after[0] for before, after in zip(windows, windows[1:]))
    edges = np.array([edge for _, edge, _ in windows])
    halves = np.diff(edges) / (osc.REF_PERIOD / 2)
    np.testing.assert_allclose(halves, np.round(halves), atol=1e-9)


def test_step_for_shortest_period():
    assert osc.step_for([(31, 255), (0, 0), (16, 128)], LINE) == pytest.approx(120 * PS / 60, rel=1e-12)
    assert osc.step_for([(31, 255)], LINE) == pytest.approx(LINE.period(31, 255) / 60, rel=1e-12)


def test_step_for_takes_its_count():
    assert osc.step_for([(31, 255), (0, 0)], LINE, 50) == pytest.approx(120 * PS / 50, rel=1e-12)
    assert osc.step_for([(0, 0)], LINE, 25) == pytest.approx(2 * osc.step_for([(0, 0)], LINE, 50), rel=1e-12)
    for bad in (0, -50, np.nan):
        with pytest.raises(ValueError):
            osc.step_for([(0, 0)], LINE, bad)


@pytest.mark.parametrize("corner, temp, factor", [("tt", 25.0, 1.0), ("tt", 105.0, 1.08), ("ss", 0.0, 0.895),
                                                   ("ff", 105.0, 1.105), ("nokit", 0.0, 0.975)])
def test_estimate_at_temperature(corner, temp, factor):
    rough = osc.estimate_for(corner)
    assert osc.estimate_at(corner, temp).period(20, 100) == pytest.approx(factor * rough.period(20, 100), rel=1e-12)


def test_estimate_for_corner():
    assert osc.estimate_for("ff").period(0, 0) < osc.estimate_for("tt").period(0, 0)
    assert osc.estimate_for("ss").period(31, 255) > osc.estimate_for("tt").period(31, 255)
    assert osc.estimate_for("nokit") is osc.NOMINAL


def test_reference_edge_at_its_delay():
    lines = osc.reference_lines(2e-9)
    pulse = next(line for line in lines if "PULSE" in line)
    fields = pulse[pulse.index("(") + 1:pulse.index(")")].split()
    delay, rise = float(fields[2]), float(fields[3])
    assert delay + rise / 2 == pytest.approx(2e-9, rel=1e-9)
    assert float(fields[6]) == pytest.approx(osc.REF_PERIOD)
    assert any(line.startswith("Xrefrx") for line in lines)


# PERIOD AROUND A REF EDGE

def two_state_wave(before, after, edge, glitch=0.0, cycles=8):
    """Rising edges every `before` up to the REF edge and every `after` from it on.

    The cycle that holds the REF edge is stretched by the glitch.
    """
    rises = [50 * PS]
    while rises[-1] + before <= edge:
        rises.append(rises[-1] + before)
    rises.append(rises[-1] + after + glitch)
    for _ in range(cycles):
        rises.append(rises[-1] + after)
    rises = np.array(rises)
    edges = np.sort(np.concatenate([rises, rises[:-1] + np.diff(rises) / 2]))
    return trapezoid(edges, 10 * PS, 10 * PS)


@pytest.mark.parametrize("before, after", [(200 * PS, 260 * PS), (260 * PS, 200 * PS)])
def test_straddling_period_averages_both_states(before, after):
    edge = 2.0e-9
    time, volts = two_state_wave(before, after, edge, glitch=37 * PS)
    found = osc.straddling_period(time, volts, VDD / 2, 0.0, edge, time[-1], 2, 1)
    assert found == pytest.approx(0.5 * (before + after), rel=1e-6, abs=0)
    found = osc.straddling_period(time, volts, VDD / 2, 0.0, edge, time[-1], 2, 2)
    assert found == pytest.approx(0.5 * (before + after), rel=1e-6, abs=0)


def test_straddling_period_too_few_cycles_raises():
    edge = 2.0e-9
    time, volts = two_state_wave(200 * PS, 200 * PS, edge, cycles=1)
    with pytest.raises(SimulationError):
        osc.straddling_period(time, volts, VDD / 2, 0.0, edge, time[-1], 2, 2)
    with pytest.raises(SimulationError):
        osc.straddling_period(time, volts, VDD / 2, 1.5e-9, edge, time[-1], 4, 1)


def test_straddling_period_garbled_wave_raises():
    edge = 2.0e-9
    time, volts = two_state_wave(200 * PS, 260 * PS, edge)
    volts[500] = np.nan
    with pytest.raises(ValueError):
        osc.straddling_period(time, volts, VDD / 2, 0.0, edge, time[-1], 2, 1)


# CARRY STEPS

def fine_periods(weights, unit=0.1 * PS, base=100 * PS):
    """Period at every fine code for cells of the given weights, binary f0..f4 then seven of 32."""
    periods = {}
    for fine in range(osc.FINE_MAX + 1):
        levels = osc.line_levels(0, fine)[osc.BAND_BITS:]
        periods[fine] = base + unit * sum(w for w, on in zip(weights, levels) if on)
    return periods


EXACT = [1, 2, 4, 8, 16] + [32] * 7


def test_carry_codes_cover_ends_and_both_sides():
    codes = osc.carry_codes()
    assert codes[0] == 0 and codes[-1] == osc.FINE_MAX
    for low, high in osc.CARRIES:
        assert low in codes and high in codes
    assert codes == sorted(set(codes))


@pytest.mark.parametrize("carries", [((32, 31),), ((5, 5),), ((-1, 0),), ((255, 256),), ((3.0, 4),)])
def test_carry_codes_bad_pair_raises(carries):
    with pytest.raises(ValueError):
        osc.carry_codes(carries)


def measured_pairs(periods, carries=osc.CARRIES):
    pairs = [(0, osc.FINE_MAX)] + list(carries)
    return pairs, [periods[code] for pair in pairs for code in pair]


def test_pair_ratios_exact_weights_are_one():
    mean, steps = osc.pair_ratios(*measured_pairs(fine_periods(EXACT)))
    assert mean == pytest.approx(0.1 * PS, rel=1e-9)
    for _, _, step in steps:
        assert step == pytest.approx(1.0, abs=1e-6)


def test_pair_ratios_heavy_thermometer_cell():
    # thermometer cells at 33 units: the mean step is 262/255 units and each of them carries 2 units
    mean, steps = osc.pair_ratios(*measured_pairs(fine_periods([1, 2, 4, 8, 16] + [33] * 7)))
    found = {(low, high): step for low, high, step in steps}
    assert mean == pytest.approx(0.1 * PS * 262 / 255, rel=1e-9)
    assert found[(127, 128)] == pytest.approx(2 * 255 / 262, rel=1e-9)
    assert found[(15, 16)] == pytest.approx(255 / 262, rel=1e-9)


def test_pair_ratios_light_sixteen_cell():
    mean, steps = osc.pair_ratios(*measured_pairs(fine_periods([1, 2, 4, 8, 14.5] + [32] * 7)))
    found = {(low, high): step for low, high, step in steps}
    assert mean == pytest.approx(0.1 * PS * 252.5 / 255, rel=1e-9)
    assert found[(15, 16)] == pytest.approx(-0.5 * 0.1 * PS / mean, rel=1e-9)
    assert found[(31, 32)] == pytest.approx(2.5 * 0.1 * PS / mean, rel=1e-9)


def test_pair_ratios_swapped_pair_of_codes_goes_negative():
    pairs, values = measured_pairs(fine_periods(EXACT))
    index = 2 * pairs.index((31, 32))
    values[index], values[index + 1] = values[index + 1], values[index]
    _, steps = osc.pair_ratios(pairs, values)
    found = {(a, b): step for a, b, step in steps}
    assert found[(31, 32)] == pytest.approx(-1.0, abs=1e-6)
    assert found[(127, 128)] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("garble", ["nan", "negative", "missing", "no ends", "duplicate", "short", "reversed"])
def test_pair_ratios_garbled_input_raises(garble):
    pairs, values = measured_pairs(fine_periods(EXACT))
    if garble == "nan":
        values[4] = np.nan
    elif garble == "negative":
        values[4] = -values[4]
    elif garble == "missing":
        pairs, values = pairs[:-1], values[:-2]
    elif garble == "no ends":
        pairs, values = pairs[1:], values[2:]
    elif garble == "duplicate":
        pairs[3] = pairs[2]
    elif garble == "short":
        values = values[:-1]
    elif garble == "reversed":
        values = values[::-1]
    with pytest.raises(ValueError):
        osc.pair_ratios(pairs, values)


@pytest.mark.parametrize("order", [1, -1])
def test_carry_worst_picks_farthest_from_one(order):
    steps = ((7, 8, 0.7), (31, 32, 1.42), (127, 128, 1.1))[::order]
    result = osc.CarrySteps(band=0, mean=0.1 * PS, steps=steps)
    assert result.worst() == (31, 32, 1.42)
    low = osc.CarrySteps(band=0, mean=0.1 * PS, steps=((7, 8, 0.45), (31, 32, 1.42))[::order])
    assert low.worst() == (7, 8, 0.45)


# DECK

def test_bench_deck_loads_every_node_with_a_clocked_sampler():
    codes = [(4, 200), (5, 10)]
    windows = osc.schedule(codes, LINE)
    deck = osc.bench_deck(codes, windows, "* header", "* netlist", max_step=3e-12)
    lines = deck.splitlines()
    for k in range(5):
        assert f"Xs{k} ref p{k} s{k} vdd 0 sampler" in lines
        assert any(line.startswith(f"Ct{k} t{k} 0 ") for line in lines)
    assert not any(line.startswith("Ns") for line in lines)
    assert "Xrefrx ref_in ref vdd 0 refrx" in lines
    for line in osc.LINES:
        assert f"X{line} 0 vdd {line}_in {line} {osc.LINE_BUFFERS[line]}" in lines
    tran = next(line for line in lines if line.startswith("tran "))
    assert float(tran.split()[4]) == pytest.approx(3e-12)
    assert "uic" not in tran


def test_guide_points_cover_each_ref_edge():
    lines = osc.guide_lines(2e-9, 7e-9)
    pwl = lines[1][lines[1].index("(") + 1:lines[1].rindex(")")].split()
    times = np.array([float(value) for value in pwl[0::2]])
    for edge in (2e-9, 4e-9, 6e-9):
        near = times[(times >= edge - 20e-12) & (times <= edge + osc.EDGE_GUARD)]
        assert len(near) >= (20e-12 + osc.EDGE_GUARD) / osc.GUIDE_STEP - 1
        assert np.max(np.diff(near)) <= osc.GUIDE_STEP * 1.001
    assert np.all(np.diff(times) > 0)
    assert osc.guide_lines(5e-9, 5e-9) == []

    # rising edges at 2 and 6 ns are followed through the decision span, the falling one at 4 ns not
    late = times[(times > 2e-9 + 300e-12) & (times < 2e-9 + osc.DECISION_SPAN)]
    assert len(late) > 0 and np.max(np.diff(late)) <= 2.5 * osc.GUIDE_STEP * 1.001
    assert not np.any((times > 4e-9 + 300e-12) & (times < 4e-9 + osc.DECISION_SPAN))
    assert np.any((times > 6e-9 + 300e-12) & (times < 6e-9 + osc.DECISION_SPAN))


def test_coarse_guide_spacing():
    times = guide_times(osc.guide_lines(2e-9, 7e-9, switches=[1e-9], step=osc.GUIDE_SPACING,
                                        decision_step=osc.GUIDE_SPACING, core_step=osc.GUIDE_STEP))
    for edge in (2e-9, 4e-9, 6e-9):
        core = times[(times >= edge - 20e-12) & (times <= edge + osc.CORE_SPAN)]
        assert np.max(np.diff(core)) == pytest.approx(osc.GUIDE_STEP, rel=1e-3)
        assert len(core) >= (20e-12 + osc.CORE_SPAN) / osc.GUIDE_STEP
        after = times[(times >= edge + osc.CORE_SPAN) & (times <= edge + osc.EDGE_GUARD)]
        assert np.min(np.diff(after)) == pytest.approx(osc.GUIDE_SPACING, rel=1e-3)
    late = times[(times > 2e-9 + 300e-12) & (times < 2e-9 + osc.DECISION_SPAN)]
    assert np.max(np.diff(late)) == pytest.approx(osc.GUIDE_SPACING, rel=1e-3)
    switch = times[(times > 1e-9) & (times < 1e-9 + osc.EDGE + osc.SWITCH_SPAN)]
    assert np.max(np.diff(switch)) == pytest.approx(osc.GUIDE_SPACING, rel=1e-3)
    assert len(times) < 0.7 * len(guide_times(osc.guide_lines(2e-9, 7e-9, switches=[1e-9])))


def test_bench_deck_takes_the_coarse_guide():
    codes = [(4, 200), (5, 10)]
    windows = osc.schedule(codes, LINE)
    coarse = guide_times(osc.bench_deck(codes, windows, "* header", "* netlist", max_step=3e-12,
                                        **osc.COARSE_GUIDE).splitlines())
    fine = guide_times(osc.bench_deck(codes, windows, "* header", "* netlist", max_step=3e-12).splitlines())
    assert 0.3 * len(fine) < len(coarse) < 0.7 * len(fine)


# WHOLE CYCLES OF ANY NODE

@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_cycle_period_of_uneven_ring(scale):
    time, nodes = ring_nodes(cycles=4)
    time = time * scale
    found = osc.cycle_period(time, nodes, VDD / 2, 0.0, time[-1])
    assert found == pytest.approx(scale * RING_PERIOD, rel=1e-9, abs=0)


@pytest.mark.parametrize("offset", [0.0, 0.37, 0.81])
def test_cycle_period_window_just_over_one_period(offset):
    time, nodes = ring_nodes(cycles=4)
    start = 300 * PS + (1 + offset) * RING_PERIOD
    found = osc.cycle_period(time, nodes, VDD / 2, start, start + 1.15 * RING_PERIOD)
    assert found == pytest.approx(RING_PERIOD, rel=1e-9, abs=0)


def test_cycle_period_ignores_edges_outside_window():
    time, nodes = ring_nodes(cycles=4)
    stretched = [np.where(time > 300 * PS + 2.5 * RING_PERIOD, VDD - volts, volts) for volts in nodes]
    start = 300 * PS + 0.5 * RING_PERIOD
    found = osc.cycle_period(time, stretched, VDD / 2, start, start + 1.5 * RING_PERIOD)
    assert found == pytest.approx(RING_PERIOD, rel=1e-9, abs=0)


def test_cycle_period_short_window_raises():
    time, nodes = ring_nodes(cycles=4)
    start = 300 * PS + 1.3 * RING_PERIOD
    with pytest.raises(SimulationError):
        osc.cycle_period(time, nodes, VDD / 2, start, start + 0.95 * RING_PERIOD)
    with pytest.raises(SimulationError):
        osc.cycle_period(time, nodes, VDD / 2, start, start + 1.5 * RING_PERIOD, cycles=2)


def test_cycle_period_garbled_wave_raises():
    time, nodes = ring_nodes(cycles=4)
    nodes[2] = nodes[2].copy()
    nodes[2][40] = np.nan
    with pytest.raises(ValueError):
        osc.cycle_period(time, nodes, VDD / 2, 0.0, time[-1])
    with pytest.raises(ValueError):
        osc.cycle_period(time[:-1], nodes, VDD / 2, 0.0, time[-1])


# HELD REFERENCE

def test_held_schedule_measures_each_code_in_the_state_of_the_moment():
    codes = [(band, fine) for band in range(4) for fine in (0, osc.FINE_MAX)]
    windows, spans, toggles = osc.held_schedule(codes, LINE, 1.15, both=[codes[0], codes[-1]])
    assert [[span.high for span in group] for group in spans] == [[False, True]] + [[True]] * 6 + [[True, False]]
    assert toggles == [spans[0][0].end, spans[-1][0].end]
    assert spans[0][1].begin == pytest.approx(toggles[0] + osc.RISE_GUARD)
    assert spans[-1][1].begin == pytest.approx(toggles[1] + osc.EDGE_GUARD)
    assert windows[0][0] == 0.0
    assert all(before[2] == after[0] for before, after in zip(windows, windows[1:]))
    for index, ((start, begin, end), group, code) in enumerate(zip(windows, spans, codes)):
        period = LINE.period(*code)
        lead = osc.HELD_SETTLE + (osc.START_CYCLES if index == 0 else 0)
        assert begin == group[0].begin and end == group[-1].end
        assert group[0].begin - start == pytest.approx(lead * period)
        for span in group:
            assert span.end - span.begin == pytest.approx((1 + osc.SPAN_CYCLES) * 1.15 * period)


def test_held_schedule_waits_after_a_release():
    codes = [(0, 0), (0, osc.FINE_MAX), (1, 0), (1, osc.FINE_MAX)]
    plain, _, _ = osc.held_schedule(codes, LINE, release=0.0)
    waiting, _, _ = osc.held_schedule(codes, LINE, release=400 * PS)
    leads = [[begin - start for start, begin, _ in windows] for windows in (plain, waiting)]
    # only fine 255 to fine 0 of the next band releases lines
    assert np.subtract(leads[1], leads[0]) == pytest.approx([0.0, 0.0, 400 * PS, 0.0])


def test_held_schedule_garbled_raises():
    with pytest.raises(ValueError):
        osc.held_schedule([], LINE)
    with pytest.raises(ValueError):
        osc.held_schedule([(0, 0)], LINE, settle=-1)
    with pytest.raises(ValueError):
        osc.held_schedule([(0, 300)], LINE)
    for bad in ({"start": -1}, {"span": 0.0}, {"span": -0.1}):
        with pytest.raises(ValueError):
            osc.held_schedule([(0, 0), (0, 1)], LINE, **bad)


def test_released_lines_known_answer():
    assert osc.released((0, osc.FINE_MAX), (1, 0)) == [f"f{i}" for i in range(12)]
    assert osc.released((1, 0), (0, 0)) == ["b0"]
    assert osc.released((0, 0), (1, 0)) == []
    assert osc.released((0, 31), (0, 32)) == [f"f{i}" for i in range(5)]


def test_held_reference_lines_toggle_at_the_times_given():
    source = osc.held_reference_lines([1e-9, 2.5e-9])[1]
    values = source[source.index("(") + 1:-1].split()
    times = [float(value) for value in values[0::2]]
    assert times == pytest.approx([0.0, 1e-9 - 15 * PS, 1e-9 + 15 * PS, 2.5e-9 - 15 * PS, 2.5e-9 + 15 * PS])
    assert values[1::2] == ["0", "{0}", "{vdd}", "{vdd}", "{0}"]
    assert osc.held_reference_lines([])[1] == "Vref ref_src 0 0"
    for bad in ([2e-9, 1e-9], [1e-9, 1.01e-9], [0.0]):
        with pytest.raises(ValueError):
            osc.held_reference_lines(bad)


@pytest.mark.parametrize("spread", [1.2, 1.5, 3.0])
def test_band_parts_cover_every_band_within_their_spread(spread):
    parts = osc.band_parts(LINE, spread)
    assert [band for first, last in parts for band in range(first, last + 1)] == list(range(osc.BANDS + 1))
    for first, last in parts:
        assert first == last or LINE.period(last, osc.FINE_MAX) <= spread * LINE.period(first, 0)
    with pytest.raises(ValueError):
        osc.band_parts(LINE, 1.0)


def test_walk_cost_orders_slow_and_long_walks_first():
    fast = [(0, 0), (0, osc.FINE_MAX)]
    slow = [(20, 0), (20, osc.FINE_MAX)]
    assert osc.walk_cost(fast + fast, LINE) == pytest.approx(2 * osc.walk_cost(fast, LINE), rel=0.25)
    # the fastest code sets the step, so a slow code in a fast walk costs several times its own walk
    assert osc.walk_cost(fast + slow, LINE) > 3 * osc.walk_cost(slow, LINE)
    with pytest.raises(ValueError):
        osc.walk_cost([], LINE)


# STATE STEP

STEP = 3 * PS   # period in REF high less period in REF low, three times the ring's


def states_of(period, high, step=STEP):
    """A code seen in one state, or both with None, on a ring whose samplers add `step` while REF is high."""
    both = {False: 1 / period, True: 1 / (period + step)}
    return both if high is None else {high: both[high]}


def test_state_steps_from_codes_in_both_states():
    found = [states_of(400 * PS, None), states_of(300 * PS, True), states_of(200 * PS, None, 2 * PS)]
    steps = osc.state_steps(found)
    assert [mean for mean, _ in steps] == pytest.approx([201 * PS, 401.5 * PS])
    assert [step for _, step in steps] == pytest.approx([2 * PS, 3 * PS])


@pytest.mark.parametrize("found", [[], [{True: 4e9}], [{False: 4e9, True: np.nan}], [{False: 4e9, True: -4e9}]])
def test_state_steps_missing_or_garbled_raises(found):
    with pytest.raises(ValueError):
        osc.state_steps(found)


@pytest.mark.parametrize("high", [False, True])
def test_state_mean_of_one_state_matches_both(high):
    steps = osc.state_steps([states_of(200 * PS, None), states_of(700 * PS, None)])
    truth = osc.both_states(states_of(450 * PS, None))
    assert osc.state_mean(states_of(450 * PS, high), steps) == pytest.approx(truth, rel=1e-12)
    assert osc.state_mean(states_of(450 * PS, None), steps) == pytest.approx(truth, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_state_mean_interpolates_the_step_in_period(order):
    # steps of 1 and 3 ps at 200 and 600 ps give 2 ps at 400 ps, whichever comes first
    found = [states_of(200 * PS, None, 1 * PS), states_of(600 * PS, None, 3 * PS)][::order]
    steps = osc.state_steps(found)
    truth = osc.both_states(states_of(400 * PS, None, 2 * PS))
    assert osc.state_mean(states_of(400 * PS, False, 2 * PS), steps) == pytest.approx(truth, rel=1e-7)
    flat = osc.both_states(states_of(900 * PS, None, 3 * PS))
    assert osc.state_mean(states_of(900 * PS, True, 3 * PS), steps) == pytest.approx(flat, rel=1e-12)


def test_state_mean_swapped_state_is_off_by_the_step():
    steps = osc.state_steps([states_of(300 * PS, None)])
    truth = osc.both_states(states_of(300 * PS, None))
    swapped = {True: states_of(300 * PS, False)[False]}
    assert osc.state_mean(swapped, steps) == pytest.approx(truth * (1 + STEP / (300 * PS)), rel=0.02)


@pytest.mark.parametrize("states", [{}, {None: 4e9}, {True: np.nan}, {False: 0.0}])
def test_state_mean_garbled_raises(states):
    steps = osc.state_steps([states_of(300 * PS, None)])
    with pytest.raises(ValueError):
        osc.state_mean(states, steps)


# STATES, RANGE AND OVERLAP

def test_state_frequencies_per_span():
    time, nodes = ring_nodes(cycles=6)
    waves = {"time": time, **{name: volts for name, volts in zip(osc.NODES, nodes)}}
    spans = [[osc.Span(400 * PS, 400 * PS + 1.3 * RING_PERIOD, False),
              osc.Span(400 * PS + 2 * RING_PERIOD, 400 * PS + 3.3 * RING_PERIOD, True)]]
    found = osc.state_frequencies(waves, spans, VDD)
    assert found[0][False] == pytest.approx(1 / RING_PERIOD, rel=1e-9)
    assert found[0][True] == pytest.approx(1 / RING_PERIOD, rel=1e-9)
    with pytest.raises(ValueError):
        osc.state_frequencies(waves, [[spans[0][0], spans[0][0]]], VDD)
    with pytest.raises(KeyError):
        osc.state_frequencies({"time": time, "p0": nodes[0]}, spans, VDD)


@pytest.mark.parametrize("low, high", [(4.00e9, 4.04e9), (4.04e9, 4.00e9)])
def test_both_states_is_the_mean(low, high):
    assert osc.both_states({False: low, True: high}) == pytest.approx(4.02e9, rel=1e-12)


@pytest.mark.parametrize("states", [{False: 4e9}, {True: 4e9}, {}, {False: np.nan, True: 4e9},
                                    {False: -4e9, True: 4e9}])
def test_both_states_missing_or_garbled_raises(states):
    with pytest.raises(ValueError):
        osc.both_states(states)


def band_table(step=0.1e9, width=None, top=8.0e9):
    """f at fine 0 and 255 of every band, bands `step` apart and each `width` wide."""
    widths = np.full(osc.BANDS + 1, 1.7 * step) if width is None else np.asarray(width, dtype=float)
    fast = top - step * np.arange(osc.BANDS + 1)
    ranges = np.column_stack([fast, fast - widths])
    gaps = np.column_stack([ranges[:-1, 1], ranges[1:, 0]])
    return ranges, gaps


def test_band_overlaps_nominal():
    ranges, gaps = band_table()
    found = osc.band_overlaps(ranges, gaps)
    assert found.shape == (osc.BANDS,)
    np.testing.assert_allclose(found, 100 * 0.7 / 1.7, rtol=1e-9)


@pytest.mark.parametrize("scale_ranges, scale_gaps", [(0.95, 1.0), (1.0, 0.95)])
def test_band_overlaps_states_scaling_all_frequencies_drop_out(scale_ranges, scale_gaps):
    ranges, gaps = band_table()
    ranges[1::2] *= scale_ranges
    gaps[::3] *= scale_gaps
    np.testing.assert_allclose(osc.band_overlaps(ranges, gaps), 100 * 0.7 / 1.7, rtol=1e-9)


def test_band_overlaps_take_the_wider_band():
    widths = np.full(osc.BANDS + 1, 0.17e9)
    widths[5] = 0.34e9
    ranges, gaps = band_table(width=widths)
    found = osc.band_overlaps(ranges, gaps)
    # pair 4-5 meets band 5's wide range at its top, pair 5-6 at its bottom
    assert found[4] == pytest.approx(100 * (0.17 - 0.1) / 0.34, rel=1e-9)
    assert found[5] == pytest.approx(100 * (0.34 - 0.1) / 0.34, rel=1e-9)
    assert found[3] == pytest.approx(100 * 0.07 / 0.17, rel=1e-9)


def test_band_overlaps_gap_is_negative():
    widths = np.full(osc.BANDS + 1, 0.17e9)
    widths[9] = 0.08e9
    ranges, gaps = band_table(width=widths)
    assert osc.band_overlaps(ranges, gaps)[9] == pytest.approx(100 * (0.08 - 0.1) / 0.17, rel=1e-9)


def test_band_overlaps_swapped_pair_flips_sign():
    ranges, gaps = band_table()
    swapped = gaps[:, ::-1]
    # each gap is then taken relative to the other code, a few percent of its size apart
    np.testing.assert_allclose(osc.band_overlaps(ranges, swapped), -100 * 0.7 / 1.7, rtol=0.05)


@pytest.mark.parametrize("garble", ["swapped ranges", "missing band", "missing pair", "nan", "negative", "flat"])
def test_band_overlaps_garbled_input_raises(garble):
    ranges, gaps = band_table()
    if garble == "swapped ranges":
        ranges = ranges[:, ::-1]
    elif garble == "missing band":
        ranges = ranges[:-1]
    elif garble == "missing pair":
        gaps = gaps[1:]
    elif garble == "nan":
        gaps[7, 0] = np.nan
    elif garble == "negative":
        ranges[3] = -ranges[3]
    elif garble == "flat":
        ranges[12, 1] = ranges[12, 0]
    with pytest.raises(ValueError):
        osc.band_overlaps(ranges, gaps)


def test_band_steps_even_bands_read_one():
    ranges, gaps = band_table()
    # bands 0.1 GHz apart are not evenly spaced in period, so compare with the periods themselves
    periods = 1 / ranges[:, 0]
    expected = np.diff(periods) / np.mean(np.diff(periods))
    np.testing.assert_allclose(osc.band_steps(ranges, gaps), expected, rtol=1e-9)


@pytest.mark.parametrize("band", [0, osc.BANDS - 1])
def test_band_steps_find_a_doubled_step_at_either_end(band):
    periods = 100 * PS + 10 * PS * np.arange(osc.BANDS + 1)
    periods[band + 1:] += 10 * PS
    ranges = np.column_stack([1 / periods, 1 / (periods + 17 * PS)])
    gaps = np.column_stack([ranges[:-1, 1], ranges[1:, 0]])
    steps = osc.band_steps(ranges, gaps)
    assert int(np.argmax(steps)) == band
    assert steps[band] == pytest.approx(2 * steps[(band + 1) % osc.BANDS], rel=1e-9)


def test_band_steps_garbled_or_falling_raises():
    ranges, gaps = band_table()
    for bad in (ranges[:-1], np.where(ranges == ranges[3, 0], np.nan, ranges)):
        with pytest.raises(ValueError):
            osc.band_steps(bad, gaps)
    with pytest.raises(ValueError):
        osc.band_steps(ranges[::-1, ::-1], gaps[::-1, ::-1])


@pytest.mark.parametrize("worst", [0, osc.BANDS - 1])
def test_least_overlap_at_either_end(worst):
    overlaps = np.full(osc.BANDS, 41.0)
    overlaps[worst] = 33.5
    overlaps[osc.BANDS - 1 - worst] = 35.0
    assert osc.least_overlap(overlaps) == (33.5, worst)


@pytest.mark.parametrize("overlaps", [[], [41.0, np.nan], [[41.0, 40.0]]])
def test_least_overlap_garbled_raises(overlaps):
    with pytest.raises(ValueError):
        osc.least_overlap(overlaps)


# DECK DRIVE

def test_bench_deck_source_drive_has_no_buffers():
    codes = [(4, 200), (5, 10)]
    windows = osc.schedule(codes, LINE)
    lines = osc.bench_deck(codes, windows, "* header", "* netlist", max_step=3e-12, drive="source").splitlines()
    assert not any(line.endswith(osc.BUFFER) for line in lines)
    for line in osc.LINES:
        assert f"R{line} {line}_src {line} {osc.BUFFER_OUTPUT:g}" in lines
        assert f"Cw{line} {line} 0 {{wire_c}}" in lines
    with pytest.raises(ValueError):
        osc.bench_deck(codes, windows, "* header", "* netlist", drive="nokit")


# BENCH ASSEMBLY

def load_script(name):
    import importlib.util

    path = Path(__file__).resolve().parent.parent / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"{name}_script", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_bench():
    return load_script("osc")


HIGH_STATE = 0.95   # a REF state offset far larger than the ring's, so mixing states shows


def true_overlaps(ranges, step):
    mean = np.vectorize(lambda value: osc.both_states({False: value, True: 1 / (1 / value + step)}))
    ranges = mean(ranges)
    return osc.band_overlaps(ranges, np.column_stack([ranges[:-1, 1], ranges[1:, 0]]))


def fake_parts(ranges, widths_estimate=OVERLAP, step=None, swap=False, scale=HIGH_STATE):
    """measure_part stand-in: each code's frequency in the REF states the real schedule gives it.

    REF high scales the frequency by `scale`, or adds `step` to the period where given.
    """
    def measure_part(index, codes, folder, corner, estimate, options, middle=False, walk=None):
        bench = load_bench()
        settings = dict(walk or bench.WALK)
        both = ([codes[0]] if middle and settings["middle"] else []) + [
            code for code in settings["toggled"] if code in codes]
        _, spans, _ = osc.held_schedule(codes, widths_estimate, settings["margin"], both=both,
                                        start=settings["start"], span=settings["span"])
        found = {}
        for (band, fine), group in zip(codes, spans):
            value = ranges[band][0 if fine == 0 else 1]
            high = 1 / (1 / value + step) if step else value * scale
            found[(band, fine)] = {span.high != (swap and len(group) == 1): high if span.high else value
                                   for span in group}
        return found, estimate
    return measure_part


def test_bench_part_codes_lead_with_the_band_below():
    bench = load_bench()
    assert bench.part_codes(0, 1) == [(0, 0), (0, 255), (1, 0), (1, 255)]
    assert bench.part_codes(8, 9) == [(7, 255), (8, 0), (8, 255), (9, 0), (9, 255)]
    assert len(osc.band_parts(OVERLAP, bench.PART_SPREAD)) > 1


@pytest.mark.parametrize("narrow", [0, 7, osc.BANDS - 1])
def test_bench_overlap_finds_the_narrow_pair(monkeypatch, narrow):
    bench = load_bench()
    widths = np.full(osc.BANDS + 1, 0.17e9)
    widths[narrow] = 0.13e9
    ranges, _ = band_table(width=widths)
    monkeypatch.setattr(bench, "measure_part", fake_parts(ranges, step=1 * PS))
    high, low, overlaps, _, _, _, _ = bench.measure_bands("unused", "tt", OVERLAP, {}, 1)
    np.testing.assert_allclose(overlaps, true_overlaps(ranges, 1 * PS), rtol=1e-9)
    assert osc.least_overlap(overlaps) == (pytest.approx(100 * 0.03 / 0.17, rel=0.01), narrow)
    assert np.delete(overlaps, narrow) == pytest.approx(100 * 0.07 / 0.17, rel=0.01)
    assert high == pytest.approx(osc.both_states({False: ranges[0][0], True: 1 / (1 / ranges[0][0] + PS)}))
    assert low == pytest.approx(osc.both_states({False: ranges[-1][1], True: 1 / (1 / ranges[-1][1] + PS)}))


@pytest.mark.parametrize("scale", [HIGH_STATE, 1 / HIGH_STATE])
def test_bench_overlap_with_a_step_growing_with_the_period(monkeypatch, scale):
    # REF high scaling the frequency: steps grow with the period and are interpolated between parts
    bench = load_bench()
    ranges, _ = band_table()
    monkeypatch.setattr(bench, "measure_part", fake_parts(ranges, scale=scale))
    high, low, overlaps, _, _, _, _ = bench.measure_bands("unused", "tt", OVERLAP, {}, 1)
    # a 5% state, thirty times the ring's at the slow bands, leaves 0.4% of the overlap
    np.testing.assert_allclose(overlaps, 100 * 0.07 / 0.17, rtol=5e-3)
    assert high == pytest.approx(ranges[0][0] * (1 + scale) / 2, rel=1e-12)
    assert low == pytest.approx(ranges[osc.BANDS][1] * (1 + scale) / 2, rel=1e-12)


def test_bench_overlap_corrects_each_state_by_the_period_step(monkeypatch):
    bench = load_bench()
    ranges, _ = band_table()
    step = 20 * PS   # twenty times the ring's, so a code left in its state shows
    monkeypatch.setattr(bench, "measure_part", fake_parts(ranges, step=step))
    high, low, overlaps, _, _, steps, parts = bench.measure_bands("unused", "tt", OVERLAP, {}, 1)
    np.testing.assert_allclose(overlaps, true_overlaps(ranges, step), rtol=1e-9)
    assert all(found == pytest.approx(step) for _, found in steps)
    assert len(steps) == 2 and parts > 3
    assert high == pytest.approx(osc.both_states({False: ranges[0][0], True: 1 / (1 / ranges[0][0] + step)}))

    # a 0.5 ps step with the state of each one-state code swapped
    monkeypatch.setattr(bench, "measure_part", fake_parts(ranges, step=0.5 * PS, swap=True))
    _, _, swapped, _, _, _, _ = bench.measure_bands("unused", "tt", OVERLAP, {}, 1)
    assert np.max(np.abs(swapped - true_overlaps(ranges, 0.5 * PS))) > 5.0


def test_bench_missing_state_of_an_end_code_fails(monkeypatch):
    bench = load_bench()
    ranges, _ = band_table()
    real = fake_parts(ranges)

    def one_state(*args):
        found, estimate = real(*args)
        if (0, 0) in found:
            found[(0, 0)] = {False: found[(0, 0)][False]}
        return found, estimate
    monkeypatch.setattr(bench, "measure_part", one_state)
    with pytest.raises(ValueError):
        bench.measure_bands("unused", "tt", OVERLAP, {}, 1)


def test_oscfit_scaled():
    stretched = LINE.scaled(1.5)
    assert stretched.period(7, 100) == pytest.approx(1.5 * LINE.period(7, 100), rel=1e-12)
    for bad in (0.0, -1.0, np.nan):
        with pytest.raises(ValueError):
            LINE.scaled(bad)


# RUN WITH REF HELD

def fake_run(period, calls):
    """run_codes stand-in: every node of the uneven ring, at one period, over the whole run."""
    def run_codes(codes, folder, corner, estimate, name, save_nodes, windows, drive, toggles, **options):
        calls.append((estimate, toggles))
        cycles = int(np.ceil(windows[-1][2] / period)) + 2
        time, nodes = ring_nodes(origin=0.3 * RING_PERIOD, cycles=cycles)
        waves = {"time": time * period / RING_PERIOD}
        waves.update(zip(osc.NODES, nodes))
        return waves, windows, VDD, ""
    return run_codes


@pytest.mark.parametrize("slow", [1.0, 1.6])
def test_held_frequencies_rerun_on_a_slow_ring(monkeypatch, slow):
    calls = []
    period = 300 * PS
    estimate = osc.OscFit(t0=period / slow, a_band=0.0, a_fine=0.0)
    monkeypatch.setattr(osc, "run_codes", fake_run(period, calls))
    codes = [(0, 0), (0, 9), (0, 10)]
    found, used = osc.held_frequencies(codes, "unused", estimate=estimate, both=[(0, 0)])
    assert len(calls) == (1 if slow == 1.0 else 2)
    assert all(len(toggles) == 1 for _, toggles in calls)
    assert used.t0 == pytest.approx(estimate.t0 if slow == 1.0 else 1.1 * period, rel=1e-6)
    assert set(found[0]) == {False, True} and [set(states) for states in found[1:]] == [{True}, {True}]
    for states in found:
        for value in states.values():
            assert value == pytest.approx(1 / period, rel=1e-9)


@pytest.mark.parametrize("steps, bare_step, guided", [(60, 0.0, True), (50, 2.9 * PS, True), (50, 3 * PS, False),
                                                      (25, 6 * PS, False)])
def test_held_frequencies_step_and_switch_guide(monkeypatch, steps, bare_step, guided):
    calls = []
    period = 150 * PS
    estimate = osc.OscFit(t0=period, a_band=0.0, a_fine=0.0)
    fake = fake_run(period, calls)

    def run_codes(*args, max_step, guide_switches, **options):
        calls.append((max_step, guide_switches))
        return fake(*args, **options)
    monkeypatch.setattr(osc, "run_codes", run_codes)
    osc.held_frequencies([(0, 0), (0, 9)], "unused", estimate=estimate, steps=steps, bare_step=bare_step)
    assert calls[0][0] == pytest.approx(period / steps, rel=1e-9)
    assert calls[0][1] is guided


def test_held_frequencies_given_step_overrides_the_line(monkeypatch):
    calls = []
    period = 150 * PS
    estimate = osc.OscFit(t0=period, a_band=0.0, a_fine=0.0)
    fake = fake_run(period, calls)

    def run_codes(*args, max_step, guide_switches, **options):
        calls.append(max_step)
        return fake(*args, **options)
    monkeypatch.setattr(osc, "run_codes", run_codes)
    osc.held_frequencies([(0, 0), (0, 9)], "unused", estimate=estimate, max_step=1.7 * PS)
    assert calls[0] == pytest.approx(1.7 * PS, rel=1e-12)
    calls.clear()
    osc.held_frequencies([(0, 0), (0, 9)], "unused", estimate=estimate)
    assert calls[0] == pytest.approx(period / osc.STEPS_PER_PERIOD, rel=1e-9)


def test_held_frequencies_still_ring_fails(monkeypatch):
    def flat(codes, folder, corner, estimate, name, save_nodes, windows, drive, toggles, **options):
        time = np.arange(0.0, windows[-1][2], PS)
        return {"time": time, **{node: np.zeros(time.size) for node in osc.NODES}}, windows, VDD, ""
    monkeypatch.setattr(osc, "run_codes", flat)
    with pytest.raises(SimulationError):
        osc.held_frequencies([(0, 0), (0, 1)], "unused", estimate=LINE)


def test_bench_deck_held_ref_has_no_pulse_and_guides_its_toggles():
    codes = [(0, 0), (0, 255)]
    windows = [(0.0, 0.3e-9, 1e-9), (1e-9, 1.3e-9, 2e-9)]
    text = osc.bench_deck(codes, windows, "* header", "* netlist", toggles=[0.6e-9], drive="source")
    assert "PULSE" not in text and "Vref ref_src 0 PWL(" in text
    corners = guide_times(text.splitlines())
    assert np.any(np.abs(corners - 0.6e-9) < 3 * PS)
    assert corners.max() < 0.6e-9 + osc.DECISION_SPAN + 1e-12 or np.any(np.abs(corners - 1e-9) < 10 * PS)
    assert not np.any((corners > 0.6e-9 + osc.DECISION_SPAN + 1e-12) & (corners < 1e-9 - 10 * PS))


def test_bench_deck_without_switch_guide():
    codes = [(4, 200), (5, 10), (6, 0)]
    windows = osc.schedule(codes, LINE)
    lines = osc.bench_deck(codes, windows, "* header", "* netlist", max_step=3e-12, drive="source",
                           toggles=[], guide_switches=False).splitlines()
    assert not any(line.startswith("Vguide") for line in lines)


def guide_times(lines):
    line = next(line for line in lines if line.startswith("Vguide"))
    pwl = line[line.index("(") + 1:line.rindex(")")].split()
    return np.array([float(value) for value in pwl[0::2]])


def test_guide_points_cover_code_switches():
    times = guide_times(osc.guide_lines(2e-9, 7e-9, switches=[1.0e-9, 2.01e-9, 5.5e-9]))
    assert np.all(np.diff(times) > 0)
    for switch in (1.0e-9, 2.01e-9, 5.5e-9):
        near = times[(times >= switch) & (times <= switch + osc.EDGE + osc.SWITCH_SPAN)]
        assert len(near) >= (osc.EDGE + osc.SWITCH_SPAN) / osc.GUIDE_STEP - 1
        assert np.max(np.diff(near)) <= osc.GUIDE_STEP * 1.001
    assert not np.any((times > 1.1e-9) & (times < 1.9e-9))


@pytest.mark.parametrize("drive", ["source", "buffer"])
def test_bench_deck_guides_every_code_switch(drive):
    codes = [(4, 200), (5, 10), (6, 0)]
    windows = osc.schedule(codes, LINE)
    lines = osc.bench_deck(codes, windows, "* header", "* netlist", max_step=3e-12, drive=drive).splitlines()
    times = guide_times(lines)
    for start, _, _ in windows[1:]:
        near = times[(times >= start) & (times <= start + osc.EDGE)]
        assert len(near) >= osc.EDGE / osc.GUIDE_STEP


def test_line_buffers_follow_the_top_level_drivers():
    top = (Path(__file__).resolve().parent.parent / "spice" / "kayra.sp").read_text()
    drivers = {}
    for found in re.finditer(r"^X\S+\s+vss\s+vdd\s+(\S+)\s+\S+\s+(\S+)", top, re.M | re.I):
        if found.group(1) in osc.LINES:
            drivers[found.group(1)] = found.group(2)
    assert drivers == osc.LINE_BUFFERS
    assert osc.LINE_BUFFERS["b4"] == "BUFx24_ASAP7_75t_R" and osc.LINE_BUFFERS["f11"] == "BUFx2_ASAP7_75t_R"
    assert osc.BUFFERS == sorted(set(drivers.values())) and len(osc.BUFFERS) == 5



# WALK SETTINGS

def test_held_schedule_start_and_span_known_answer():
    codes = [(0, 0), (0, osc.FINE_MAX)]
    windows, spans, _ = osc.held_schedule(codes, LINE, 1.05, start=2, span=0.15)
    assert [begin - start for start, begin, _ in windows] == pytest.approx(
        [3 * LINE.period(0, 0), LINE.period(0, osc.FINE_MAX)])
    for code, group in zip(codes, spans):
        assert group[0].end - group[0].begin == pytest.approx(1.15 * 1.05 * LINE.period(*code))


def capture_both(monkeypatch, bench):
    """held_frequencies stand-in that records the codes toggled in each part."""
    toggled = {}

    def held(codes, folder, corner, estimate, both, **settings):
        assert "toggled" not in settings and "middle" not in settings
        toggled[codes[0]] = list(both)
        return [{False: 1e9, True: 1e9} if code in both else {False: 1e9} for code in codes], estimate
    monkeypatch.setattr(bench.osc, "held_frequencies", held)
    return toggled


@pytest.mark.parametrize("former", [False, True])
def test_bench_toggles_the_range_ends_and_the_middle_part_only_in_the_former_walk(monkeypatch, former):
    bench = load_bench()
    toggled = capture_both(monkeypatch, bench)
    walk = bench.FORMER_WALK if former else bench.WALK
    middle = [(7, osc.FINE_MAX), (8, 0)]
    bench.measure_part(0, [(0, 0), (0, osc.FINE_MAX)], "unused", "tt", LINE, {}, False, walk)
    bench.measure_part(1, middle, "unused", "tt", LINE, {}, True, walk)
    bench.measure_part(2, [(30, osc.FINE_MAX), (31, 0), (31, osc.FINE_MAX)], "unused", "tt", LINE, {}, False, walk)
    assert toggled[(0, 0)] == [(0, 0)]
    assert toggled[(30, osc.FINE_MAX)] == [(31, osc.FINE_MAX)]
    assert toggled[middle[0]] == ([middle[0]] if former else [])


def test_bench_walk_differs_from_the_former_only_in_its_cuts():
    bench = load_bench()
    assert set(bench.WALK) == set(bench.FORMER_WALK)
    assert bench.WALK["steps"] == 50 and bench.FORMER_WALK["steps"] == osc.STEPS_PER_PERIOD
    assert bench.WALK["toggled"] == bench.ENDS == bench.FORMER_WALK["toggled"]


def test_ring_check_largest_change_known_answer_in_both_orders():
    check = load_script("ring_check")
    ranges, _ = band_table()
    ranges = np.asarray(ranges)
    gaps = np.column_stack([ranges[:-1, 1], ranges[1:, 0]])
    moved_range, moved_gap = ranges.copy(), gaps.copy()
    moved_range[5, 1] *= 1.002
    moved_gap[20, 0] *= 0.997
    assert check.code_differences(moved_range, moved_gap, (ranges, gaps)) == (pytest.approx(-0.3), "gap 20 fine 0")
    moved_gap[20, 0] = gaps[20, 0] * 0.999
    assert check.code_differences(moved_range, moved_gap, (ranges, gaps)) == (pytest.approx(0.2), "range 5 top")
    assert check.code_differences(ranges, gaps, (ranges, gaps)) == (0.0, None)
    with pytest.raises(ValueError):
        check.code_differences(ranges[:-1], gaps, (ranges, gaps))


def test_ring_check_walk_figures_known_answer():
    check = load_script("ring_check")
    ranges, _ = band_table()
    ranges = np.asarray(ranges)
    gaps = np.column_stack([ranges[:-1, 1], ranges[1:, 0]])
    figures = check.walk_figures(ranges, gaps)
    assert figures["f_high_ghz"] == pytest.approx(ranges[0, 0] / 1e9)
    assert figures["f_low_ghz"] == pytest.approx(ranges[-1, 1] / 1e9)
    assert figures["overlap_min_pct"] == pytest.approx(osc.band_overlaps(ranges, gaps).min())


@pytest.mark.parametrize("error, reruns", [("doAnalyses: TRAN:  Timestep too small; time = 1.8e-11", True),
                                           ("windows failed on a ring 0.80 times its rough period", False)])
def test_bench_part_stopped_on_its_step_runs_at_half_the_step(monkeypatch, tmp_path, error, reruns):
    bench = load_bench()
    calls = []

    def held(codes, folder, corner, estimate, both=(), max_step=None, **options):
        calls.append((Path(folder).name, max_step))
        if len(calls) == 1:
            raise SimulationError(f"osc: ngspice failed (exit 1): {error}")
        return [{False: 1e9} for _ in codes], estimate
    monkeypatch.setattr(osc, "held_frequencies", held)
    codes = bench.part_codes(3, 4)
    if not reruns:
        with pytest.raises(SimulationError, match="windows failed"):
            bench.measure_part(0, codes, tmp_path, "tt", OVERLAP, {})
        assert len(calls) == 1
        return
    found, _ = bench.measure_part(0, codes, tmp_path, "tt", OVERLAP, {})
    assert set(found) == set(codes)
    assert calls == [("part0", None), ("part0_half_step", pytest.approx(
        osc.step_for(codes, OVERLAP, bench.WALK["steps"]) / 2))]
