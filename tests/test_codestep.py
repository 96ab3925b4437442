from pathlib import Path

import numpy as np
import pytest

from kayra import codestep, osc
from kayra.codestep import Change, StepFigure, StepWindow, Walk
from kayra.spice import SimulationError
from synthetic_waves import PS

PERIOD = 200 * PS
NETLIST = "* netlist\n" + (Path(__file__).resolve().parent.parent / "spice" / "sampler.sp").read_text()


def figure_for(periods, index=10, before=PERIOD, after=PERIOD):
    return codestep.short_pct(periods, StepWindow(index, 0.5), before, after)


def step_periods(step_period, index=10, count=24):
    """Settled 200 ps periods with one different period at `index`, the one holding the step."""
    periods = np.full(count, PERIOD)
    periods[index] = step_period
    return periods


def ring_edges(codes, times, stop, period_of, first=3 * PS):
    """Rising edges of an ideal ring whose period follows the code held."""
    bounds = np.concatenate([times, [np.inf]])
    edges, now, phase = [first], first, 0.0
    while now < stop:
        code = codes[int(np.searchsorted(times, now, side="right"))]
        period = period_of(code)
        limit = bounds[np.searchsorted(bounds, now, side="right")]
        reach = now + (1.0 - phase) * period
        if reach <= limit:
            edges.append(reach)
            now, phase = reach, 0.0
        else:
            phase += (limit - now) / period
            now = limit
    return np.array(edges)


# Each tap's rising edges trail t0's by these fractions of a cycle in an ideal ring
TAP_OFFSETS = {"t0": 0.0, "t1": 0.6, "t2": 0.2, "t3": 0.8, "t4": 0.4}


def tap_edges(edges):
    """Rising edges of every tap of an ideal ring, at their own offsets through t0's cycles."""
    edges = np.asarray(edges, dtype=float)
    cycles = np.arange(edges.size, dtype=float)
    return {tap: np.interp(cycles[:-1] + offset, cycles, edges) for tap, offset in TAP_OFFSETS.items()}


def ideal_taps(codes, times, stop, period_of, first=3 * PS):
    """Rising edges of every tap of an ideal ring whose period follows the code held."""
    start = period_of(codes[0])
    return {tap: ring_edges(codes, times, stop, period_of, first + offset * start)
            for tap, offset in TAP_OFFSETS.items()}


def fine_walk():
    return codestep.PLANS[1].walks(100)[0]


def flat_period(band, fine):
    return PERIOD * (1 + 0.001 * (fine - 127)) * (1 + 0.1 * band)


# SHORTFALL

def test_short_period_known_answer():
    figure = figure_for(step_periods(190 * PS))
    assert figure.short_pct == pytest.approx(5.0, abs=1e-9)
    assert figure.worst == 0


def test_half_period_reads_fifty_percent():
    assert figure_for(step_periods(100 * PS)).short_pct == pytest.approx(50.0, abs=1e-9)


def test_longer_period_is_not_short():
    figure = figure_for(step_periods(260 * PS))
    assert figure.short_pct == pytest.approx(0.0, abs=1e-9)


def test_worst_period_after_the_step_is_found():
    periods = step_periods(PERIOD)
    periods[11] = 194 * PS
    figure = figure_for(periods)
    assert figure.worst == 1
    assert figure.short_pct == pytest.approx(3.0, abs=1e-9)


def test_period_before_the_step_is_judged_too():
    periods = step_periods(PERIOD)
    periods[9] = 196 * PS
    figure = figure_for(periods)
    assert figure.worst == -1
    assert figure.short_pct == pytest.approx(2.0, abs=1e-9)


def test_periods_outside_the_window_are_not_judged():
    periods = step_periods(PERIOD)
    periods[8] = 150 * PS
    periods[12] = 150 * PS
    assert figure_for(periods).short_pct == pytest.approx(0.0, abs=1e-9)


def test_judged_against_the_shorter_settled_period_in_both_orders():
    # a 176.4 ps period is 2% short of 180 ps, not 11.8% short of 200 ps
    periods = step_periods(176.4 * PS)
    for before, after in ((PERIOD, 180 * PS), (180 * PS, PERIOD)):
        figure = figure_for(periods, before=before, after=after)
        assert figure.short_pct == pytest.approx(2.0, abs=1e-9)
        assert (figure.before, figure.after) == (before, after)


@pytest.mark.parametrize("bad", [np.nan, -PERIOD, 0.0])
def test_garbled_periods_fail(bad):
    periods = step_periods(190 * PS)
    periods[4] = bad
    with pytest.raises(ValueError):
        figure_for(periods)


@pytest.mark.parametrize("before", [np.nan, 0.0, -PERIOD])
def test_garbled_settled_period_fails(before):
    with pytest.raises(ValueError):
        figure_for(step_periods(190 * PS), before=before)


def test_window_past_the_periods_fails():
    with pytest.raises(ValueError):
        figure_for(np.full(11, PERIOD))
    with pytest.raises(ValueError):
        codestep.short_pct(np.full(5, PERIOD), StepWindow(0, 0.5), PERIOD, PERIOD)
    with pytest.raises(ValueError):
        codestep.short_pct(np.full((2, 12), PERIOD), StepWindow(5, 0.5), PERIOD, PERIOD)


# WORST OF ELEVEN POINTS

def one_point(short):
    return StepFigure(short, 0, 0.0, PERIOD, PERIOD)


@pytest.mark.parametrize("where", [0, 10])
def test_worst_point_first_or_last(where):
    shorts = [0.5] * 11
    shorts[where] = 2.5
    found = [(point, one_point(short)) for point, short in enumerate(shorts)]
    point, figure = codestep.worst_of(found)
    assert point == where
    assert figure.short_pct == 2.5


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(ValueError):
        codestep.worst_of([])
    with pytest.raises(ValueError):
        codestep.worst_of([(0, one_point(1.0)), (1, one_point(np.nan))])


# SETTLED PERIODS

def test_settled_level_known_answer():
    periods = np.array([200.0, 202.0, 200.0, 199.0, 201.0]) * PS
    level, departure = codestep.settled_level(periods)
    assert level == pytest.approx(200 * PS)
    assert departure == pytest.approx(1.0)


def test_settled_level_garbled_fails():
    for bad in (np.array([]), np.array([PERIOD, np.nan]), np.array([PERIOD, -PERIOD])):
        with pytest.raises(ValueError):
            codestep.settled_level(bad)


def plate_periods(first, second, count=40, index=6, decay=0.5):
    """Settled 200 ps periods, a change in period `index`, then departures decaying by `decay` a period."""
    periods = np.full(count, PERIOD)
    periods[index + 1] = PERIOD * (1 + first / 100)
    periods[index + 2:] = PERIOD * (1 + second / 100 * decay ** np.arange(count - index - 2))
    return periods


def test_settling_known_answer():
    # 2% on the first period after the change, 0.9% on the second, halving each period after it
    settled, departure, cycles = codestep.settling(plate_periods(2.0, 0.9), 6)
    assert settled == pytest.approx(PERIOD)
    assert departure[:5] == pytest.approx([2.0, 0.9, 0.45, 0.225, 0.1125], abs=1e-6)
    # 0.05625% on the sixth period after the change is the first inside 0.1% for good
    assert cycles == 6


@pytest.mark.parametrize("first, second", [(1.5, -0.3), (-0.3, 1.5)])
def test_settling_reads_either_sign_and_either_period(first, second):
    _, departure, cycles = codestep.settling(plate_periods(first, second), 6)
    assert departure[1] == pytest.approx(second, abs=1e-6)
    assert departure[0] == pytest.approx(first, abs=1e-6)
    assert cycles > 2


def test_settling_at_once_and_the_period_holding_the_change_not_judged():
    periods = np.full(40, PERIOD)
    periods[6] = 0.9 * PERIOD
    _, departure, cycles = codestep.settling(periods, 6)
    assert cycles == 1
    assert np.max(np.abs(departure)) == pytest.approx(0.0, abs=1e-9)


def test_settling_that_drifts_to_the_end_fails():
    periods = PERIOD * (1 + 0.001 * np.arange(40))
    with pytest.raises(SimulationError):
        codestep.settling(periods, 6)


def test_settling_garbled_or_short_record_fails():
    periods = plate_periods(2.0, 0.8)
    for bad in (np.nan, 0.0, -PERIOD):
        garbled = periods.copy()
        garbled[20] = bad
        with pytest.raises(ValueError):
            codestep.settling(garbled, 6)
    with pytest.raises(ValueError):
        codestep.settling(periods, -1)
    with pytest.raises(SimulationError):
        codestep.settling(periods[:12], 6)


def test_held_hop_is_the_one_releasing_the_most_band_units():
    # 16->15 releases the 16-unit cell, and 15->16 the four cells of 15 units on more lines
    before, after, direction = codestep.held_hop(codestep.Plan("middle", 16, 15), 95)
    assert (before, after, direction) == ((16, 15), (15, 110), "16->15")
    assert [line for line in osc.released(before, after) if line.startswith("b")] == ["b4"]
    assert codestep.released_units(before, after) == 16
    assert codestep.released_units((15, 240), (16, 145)) == 15
    assert codestep.held_hop(codestep.Plan("fastest", 0, 0), 95)[2] == "1->0"
    assert codestep.released_units((0, 240), (1, 145)) == 0


def test_hold_schedule_and_judge_on_an_ideal_ring():
    walk = codestep.hold_walk(codestep.PLANS[1], 100)
    line = codestep.Line(0, bottom=140 * PS, top=162.5 * PS, top_fast=150 * PS)
    times, stop = codestep.hold_schedule(walk, line.period)
    assert stop - times[0] == pytest.approx(codestep.HOLD_TIME)
    deck = codestep.Deck(codestep.PLANS[1], walk, times, stop)
    deck.edges = ring_edges(walk.codes, np.array(times) + osc.EDGE / 2, stop, lambda code: line.period(*code))
    # the second period after the hop runs 0.5% long, and the third 0.05%
    index = int(np.searchsorted(deck.edges, times[0] + osc.EDGE / 2)) - 1
    periods = np.diff(deck.edges)
    periods[index + 2] *= 1.005
    periods[index + 3] *= 1.0005
    deck.edges = tap_edges(np.concatenate([[deck.edges[0]], deck.edges[0] + np.cumsum(periods)]))
    hold = codestep.judge_hold(deck)
    assert hold.change == index
    assert hold.settled == pytest.approx(line.period(*walk.codes[1]), rel=1e-6)
    assert hold.second_pct() == pytest.approx(0.5, rel=1e-3)
    assert hold.departure[0] == pytest.approx(0.0, abs=1e-9)
    assert hold.cycles == 3
    deck.times = [deck.edges["t0"][-1] + PS]
    with pytest.raises(SimulationError):
        codestep.judge_hold(deck)


# PHASES

def test_largest_gap_even_and_clustered():
    assert codestep.largest_gap(np.arange(11) / 11 + 0.03) == pytest.approx(1 / 11)
    assert codestep.largest_gap(np.arange(11) * 0.02) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        codestep.largest_gap([0.1, np.nan])


# WALKS AND SCHEDULE

def test_walks_follow_the_hop_rule():
    fine, hop = codestep.Plan("middle", 16, 15).walks(120)
    assert fine.codes[:3] == [(16, 127), (16, 128), (16, 127)]
    assert len(fine.codes) == 1 + 2 * codestep.POINTS
    assert all(change is not None for change in fine.changes[1:])
    assert hop.codes[:5] == [(16, 15), (15, 135), (15, 240), (16, 120), (16, 15)]
    assert [change is None for change in hop.changes[:5]] == [True, False, True, False, True]
    assert hop.changes[1].direction == "16->15" and hop.changes[3].direction == "15->16"
    assert hop.codes[-1] == (16, 120)
    for walk in (fine, hop):
        judged = [change for change in walk.changes if change is not None]
        for key in {(change.kind, change.direction) for change in judged}:
            assert sorted(c.point for c in judged if (c.kind, c.direction) == key) == list(range(codestep.POINTS))
    with pytest.raises(ValueError):
        codestep.Plan("middle", 16, 15).walks(230)


def test_schedule_puts_each_step_at_its_point_within_a_fifth():
    walk = fine_walk()
    times, stop = codestep.schedule(walk, flat_period)
    edges = ring_edges(walk.codes, np.array(times) + osc.EDGE / 2, stop, lambda code: flat_period(*code), first=0.0)
    windows = codestep.walk_windows(edges, times, walk)
    # phases are fractions of the period holding the step, which ends at the new code
    for position, window in windows.steps.items():
        planned = (walk.changes[position].point + 0.5) / codestep.POINTS / 5
        assert window.phase % 0.2 == pytest.approx(planned, abs=2e-3)
    assert windows.short_segments == 0
    # step, one judged period and one settled period, the margin and the way to the next fifth
    indices = [windows.steps[position].index for position in sorted(windows.steps)]
    assert set(np.diff(indices)) <= {3, 4}
    assert edges[-1] < stop + flat_period(0, 128)


def test_schedule_keeps_whole_segments_on_every_tap():
    plan = codestep.PLANS[0]
    for walk in plan.walks(100, range(6)):
        times, stop = codestep.schedule(walk, flat_period)
        edges = ring_edges(walk.codes, np.array(times) + osc.EDGE / 2, stop, lambda code: flat_period(*code), first=0.0)
        for tap, found in tap_edges(edges).items():
            windows = codestep.walk_windows(found, times, walk)
            assert windows.short_segments == 0, tap
            holding = np.searchsorted(found, np.array(times) + osc.EDGE / 2, side="right") - 1
            assert np.min(np.diff(holding)) >= 3, tap


def test_schedule_at_a_whole_spacing_lands_on_the_phase_itself():
    walk = fine_walk()
    phases = {(change.kind, change.direction, change.point): 0.05 + 0.09 * change.point % 0.9
              for change in walk.changes if change is not None}
    times, stop = codestep.schedule(walk, flat_period, phases=phases, spacing=1.0)
    edges = ring_edges(walk.codes, np.array(times) + osc.EDGE / 2, stop, lambda code: flat_period(*code), first=0.0)
    windows = codestep.walk_windows(edges, times, walk)
    for position, window in windows.steps.items():
        change = walk.changes[position]
        assert window.phase == pytest.approx(phases[change.kind, change.direction, change.point], abs=2e-3)
    for bad in (0.0, 1.5):
        with pytest.raises(ValueError):
            codestep.schedule(walk, flat_period, spacing=bad)


def test_ring_phase_known_answer_and_outside_fails():
    edges = np.array([0.0, 100.0, 220.0, 320.0]) * PS
    # the share of the period under way is taken in the period before it
    assert codestep.ring_phase(edges, 160 * PS) == pytest.approx(1.6)
    assert codestep.ring_phase(edges, 250 * PS) == pytest.approx(2.25)
    for time in (-5 * PS, 50 * PS, 330 * PS):
        with pytest.raises(SimulationError):
            codestep.ring_phase(edges, time)


def test_corrections_measure_what_the_ring_ran_beyond_the_plan():
    walk = Walk("test", [(0, 1), (0, 2), (0, 1)], [None, Change("fine", "up", 0), Change("fine", "down", 0)])
    deck = codestep.Deck(None, walk, [4.5 * PERIOD, 8.25 * PERIOD], 12 * PERIOD)
    # the period after the first change runs 10% short, so that segment runs 0.1 cycle more than planned
    periods = np.full(12, PERIOD)
    periods[5] = 0.9 * PERIOD
    deck.edges = tap_edges(np.concatenate([[0.0], np.cumsum(periods)]))
    found = codestep.corrections_of([deck], lambda band, fine: PERIOD)
    assert found[("start", (0, 1))] == pytest.approx(0.0)
    assert found[((0, 1), (0, 2))] == pytest.approx(0.1)
    slower = codestep.corrections_of([deck], lambda band, fine: 1.1 * PERIOD)
    assert slower[("start", (0, 1))] == pytest.approx(4.5 - 4.5 / 1.1)


def test_schedule_spare_adds_settled_periods_at_the_same_phases():
    walk = fine_walk()
    plain, _ = codestep.schedule(walk, flat_period)
    times, stop = codestep.schedule(walk, flat_period, spare=1)
    edges = ring_edges(walk.codes, np.array(times) + osc.EDGE / 2, stop, lambda code: flat_period(*code), first=0.0)
    windows = codestep.walk_windows(edges, times, walk)
    for position, window in windows.steps.items():
        planned = (walk.changes[position].point + 0.5) / codestep.POINTS / 5
        assert window.phase % 0.2 == pytest.approx(planned, abs=2e-3)
    indices = [windows.steps[position].index for position in sorted(windows.steps)]
    assert set(np.diff(indices)) <= {4, 5}
    assert times[-1] - plain[-1] == pytest.approx(len(times) * flat_period(0, 128), rel=0.01)
    for bad in (-1, 0.5):
        with pytest.raises(ValueError):
            codestep.schedule(walk, flat_period, spare=bad)


def lagging_ring(walk, times, stop, lag):
    """Edges of an ideal ring whose period holding each change runs `lag` of a period long."""
    edges = ring_edges(walk.codes, np.array(times) + osc.EDGE / 2, stop, lambda code: flat_period(*code), first=0.0)
    for time in np.array(times) + osc.EDGE / 2:
        index = int(np.searchsorted(edges, time, side="right")) - 1
        edges[index + 1:] += lag * (edges[index + 1] - edges[index])
    return edges


def test_pilot_spare_keeps_a_settled_period_when_the_ring_lags_its_plan():
    walk = codestep.Plan("fastest", 0, 0).walks(100, range(2))[0]
    plain, stop = codestep.schedule(walk, flat_period)
    edges = lagging_ring(walk, plain, stop, 0.35)
    assert codestep.walk_windows(edges, plain, walk).short_segments > 0
    spared, stop = codestep.schedule(walk, flat_period, spare=codestep.PILOT_SPARE)
    edges = lagging_ring(walk, spared, stop, 0.35)
    assert codestep.walk_windows(edges, spared, walk).short_segments == 0


def test_schedule_applies_corrections():
    walk = fine_walk()
    plain, _ = codestep.schedule(walk, flat_period)
    key = codestep.segment_keys(walk)[1]
    moved, _ = codestep.schedule(walk, flat_period, corrections={key: 0.2})
    assert moved[0] == pytest.approx(plain[0])
    assert moved[1] == pytest.approx(plain[1] - 0.2 * flat_period(0, 128))


def test_walk_windows_pools_and_phases():
    walk = Walk("test", [(0, 1), (0, 2), (0, 1)], [None, Change("fine", "up", 0), Change("fine", "down", 0)])
    edges = np.arange(20) * PERIOD
    times = np.array([5.25, 9.5]) * PERIOD - osc.EDGE / 2
    windows = codestep.walk_windows(edges, times, walk)
    assert windows.steps[1] == StepWindow(5, pytest.approx(0.25))
    assert windows.steps[2] == StepWindow(9, pytest.approx(0.5))
    assert windows.pools[(0, 1)] == [2, 3, 4] + list(range(11, 19))
    assert windows.pools[(0, 2)] == [7, 8]
    assert windows.short_segments == 0


def test_walk_windows_counts_a_lost_settled_period():
    walk = Walk("test", [(0, 1), (0, 2), (0, 1)], [None, Change("fine", "up", 0), Change("fine", "down", 0)])
    edges = np.arange(20) * PERIOD
    windows = codestep.walk_windows(edges, np.array([5.25, 7.5]) * PERIOD, walk)
    assert windows.pools[(0, 2)] == []
    assert windows.short_segments == 1


def test_step_too_close_to_the_next_change_fails():
    walk = Walk("test", [(0, 1), (0, 2), (0, 1)], [None, Change("fine", "up", 0), Change("fine", "down", 0)])
    edges = np.arange(20) * PERIOD
    with pytest.raises(SimulationError):
        codestep.walk_windows(edges, np.array([5.25, 6.5]) * PERIOD, walk)


@pytest.mark.parametrize("times", [[1.5, 9.5], [5.25, 18.5], [5.25, 40.0]])
def test_change_outside_the_record_fails(times):
    walk = Walk("test", [(0, 1), (0, 2), (0, 1)], [None, Change("fine", "up", 0), Change("fine", "down", 0)])
    with pytest.raises(SimulationError):
        codestep.walk_windows(np.arange(20) * PERIOD, np.array(times) * PERIOD, walk)


def test_garbled_change_times_or_edges_fail():
    walk = Walk("test", [(0, 1), (0, 2), (0, 1)], [None, Change("fine", "up", 0), Change("fine", "down", 0)])
    edges = np.arange(20) * PERIOD
    for times in ([9.5, 5.25], [5.25, np.nan], [5.25]):
        with pytest.raises(ValueError):
            codestep.walk_windows(edges, np.array(times) * PERIOD, walk)
    swapped = edges.copy()
    swapped[[5, 6]] = swapped[[6, 5]]
    with pytest.raises(ValueError):
        codestep.walk_windows(swapped, np.array([5.25, 9.5]) * PERIOD, walk)


def test_rest_phases_spread_over_the_fifth_from_the_first_pilot_point():
    walk = codestep.Plan("fastest", 0, 0).walks(100, range(2))[0]
    edges = np.arange(40) * PERIOD
    rest = codestep.POINTS - 2
    # the first up step lands at 0.5 of a fifth, once in the first fifth and once in the third
    for first in (0.1, 0.5):
        times = [(4 + first) * PERIOD, 7.3 * PERIOD, 10.95 * PERIOD, 13.7 * PERIOD]
        phases = codestep.rest_phases(walk, times, edges, range(2))
        up = [phases["fine", "127->128", point] for point in range(2, codestep.POINTS)]
        assert up == pytest.approx([0.2 * ((0.5 + (k + 0.5) / rest) % 1.0) for k in range(rest)])
        assert all(0 <= phase < 0.2 for phase in up)
        down = [phases["fine", "128->127", point] for point in range(2, codestep.POINTS)]
        assert down == pytest.approx([0.2 * ((0.5 + (k + 0.5) / rest) % 1.0) for k in range(rest)])


def test_rest_phases_leave_no_hole_wherever_the_pilot_lands():
    walk = codestep.Plan("fastest", 0, 0).walks(100, range(2))[0]
    edges = np.arange(40) * PERIOD
    for second in (4.23, 4.9, 10.01):
        times = [4.184 * PERIOD, 7.3 * PERIOD, (second + 6) * PERIOD, 13.7 * PERIOD]
        phases = codestep.rest_phases(walk, times, edges, range(2))
        up = [phases["fine", "127->128", point] for point in range(2, codestep.POINTS)]
        pilot = [0.184, (second + 6) % 0.2]
        assert codestep.largest_gap(5 * np.array(up + pilot)) <= 1 / (codestep.POINTS - 2) + 1e-9


def test_rest_phases_without_the_pilot_points_fail():
    walk = codestep.Plan("fastest", 0, 0).walks(100, range(2))[0]
    times = [(4 + k * 3 + 0.5) * PERIOD for k in range(4)]
    with pytest.raises(ValueError):
        codestep.rest_phases(walk, times, np.arange(40) * PERIOD, range(3))
    with pytest.raises(SimulationError):
        codestep.rest_phases(walk, times, np.arange(10) * PERIOD, range(2))


# CALIBRATION AND RE-CENTRE

def test_line_gives_band_step_in_fine_codes():
    line = codestep.Line(0, bottom=140 * PS, top=162.5 * PS, top_fast=150 * PS)
    assert line.slope() == pytest.approx(0.1 * PS)
    assert line.hop() == 125
    assert line.period(1, 240 - 125) == pytest.approx(line.period(0, 240))
    with pytest.raises(ValueError):
        line.period(2, 100)


def test_line_that_does_not_grow_fails():
    with pytest.raises(SimulationError):
        codestep.Line(0, bottom=150 * PS, top=140 * PS, top_fast=130 * PS).hop()


def test_hop_error_known_answer_and_sign():
    plan = codestep.Plan("fastest", 0, 0)
    start, faster, top, slower = plan.hop_codes(100)
    # 0.1 ps a fine code on the faster band, from 115 to 240
    levels = {faster: 150 * PS, top: 162.5 * PS, start: 149.7 * PS, slower: 162.7 * PS}
    into_slower, into_faster = codestep.hop_error(plan, 100, levels)
    assert into_slower == pytest.approx(2.0)
    assert into_faster == pytest.approx(3.0)
    levels[start], levels[slower] = 150.3 * PS, 162.3 * PS
    assert codestep.hop_error(plan, 100, levels) == pytest.approx((-2.0, -3.0))


def test_hop_error_missing_code_or_falling_slope_fails():
    plan = codestep.Plan("fastest", 0, 0)
    start, faster, top, slower = plan.hop_codes(100)
    with pytest.raises(ValueError):
        codestep.hop_error(plan, 100, {faster: 150 * PS, top: 162.5 * PS, start: 150 * PS})
    with pytest.raises(SimulationError):
        codestep.hop_error(plan, 100, {faster: 162.5 * PS, top: 150 * PS, start: 150 * PS, slower: 160 * PS})


# DECK

def guide_corners(text):
    guide = next(line for line in text.splitlines() if line.startswith("Vguide"))
    return np.array([float(value) for value in guide[guide.index("(") + 1:-1].split()[0::2]])


def test_deck_loads_every_line_guides_every_change_and_keeps_switching_buffers():
    plan = codestep.PLANS[1]
    walk = plan.walks(120)[1]
    times = [1e-9 * (index + 1) for index in range(len(walk.codes) - 1)]
    deck = codestep.Deck(plan, walk, times, times[-1] + 1e-9)
    text = codestep.deck_text(deck, "* header", NETLIST, 3e-12)
    assert text.count("\nCl") == len(osc.LINES)
    assert text.index("* CODE LINE LOADS") < text.index("\nXring ")
    corners = guide_corners(text)
    for time in times:
        near = corners[(corners > time - 6e-12) & (corners < time + codestep.GUIDE_SPAN)]
        assert near.size >= 12
        assert np.max(np.diff(near)) <= codestep.DENSE_SPACING * 1.01
    # band 0 and the fine lines that move keep their kit buffer; the other bands are held
    assert "Xb0 0 vdd b0_in b0 BUFx2_ASAP7_75t_R\n" in text
    assert "Xf5 0 vdd f5_in f5 BUFx2_ASAP7_75t_R\n" in text
    assert f"Xb1 0 vdd" not in text and "Rb1hold b1_in b1 2000" in text
    assert sum(text.count(f" {cell}\n") for cell in osc.BUFFERS) == 17 - len(codestep.static_lines(walk.codes))


def test_deck_drives_the_switching_band_lines_through_their_sized_buffers():
    plan = codestep.PLANS[0]
    walk = plan.walks(120)[1]
    times = [1e-9 * (index + 1) for index in range(len(walk.codes) - 1)]
    text = codestep.deck_text(codestep.Deck(plan, walk, times, times[-1] + 1e-9), "* header", NETLIST, 3e-12)
    # the hop 15<->16 switches every band line
    for line, cell in [("b0", "BUFx2"), ("b1", "BUFx3"), ("b2", "BUFx6f"), ("b3", "BUFx12"), ("b4", "BUFx24")]:
        assert f"X{line} 0 vdd {line}_in {line} {cell}_ASAP7_75t_R\n" in text
        assert f"R{line}hold" not in text


def test_deck_without_buffers_holds_every_line_through_the_buffer_resistance():
    plan = codestep.PLANS[0]
    walk = codestep.Walk("line", [(15, 240), (16, 240), (16, 15)], [None] * 3)
    deck = codestep.Deck(plan, walk, [1e-9, 2e-9], 3e-9)
    text = codestep.deck_text(deck, "* header", NETLIST, 3e-12, buffers=False)
    assert not any(f" {cell}\n" in text for cell in osc.BUFFERS)
    assert all(f"R{line}hold {line}_in {line} 2000\n" in text for line in osc.LINES)
    buffered = codestep.deck_text(deck, "* header", NETLIST, 3e-12)
    assert "Xb4 0 vdd b4_in b4 BUFx24_ASAP7_75t_R\n" in buffered and "Rb4hold" not in buffered


def test_calibration_drives_its_lines_without_buffers(monkeypatch, tmp_path):
    seen = []

    def fake(deck, folder, corner, max_step, options, held=True, buffers=True):
        seen.append(buffers)
        return fake_run_deck(deck, folder, corner, max_step, options)

    monkeypatch.setattr(codestep, "run_deck", fake)
    estimate = osc.OscFit(t0=150e-12, a_band=14e-12, a_fine=0.11e-12)
    line = codestep.calibrate(codestep.PLANS[1], tmp_path, "tt", estimate, {})
    assert seen == [False]
    assert line.hop() == round((bowed_period(1, 240) - bowed_period(0, 240)) /
                               ((bowed_period(1, 240) - bowed_period(1, 15)) / 225))


def test_static_lines_known_answer():
    assert codestep.static_lines([(3, 127), (3, 128)]) == [f"b{i}" for i in range(5)] + [
        "f5", "f6", "f7", "f9", "f10", "f11"]
    with pytest.raises(ValueError):
        codestep.static_lines([(3, 300)])


@pytest.mark.parametrize("max_step, spacing", [(6e-12, codestep.DENSE_SPACING), (2.4e-12, codestep.GUIDE_SPACING)])
def test_guide_times_cover_each_change_only(max_step, spacing):
    changes = [1.0e-9, 2.3e-9]
    corners = np.array(codestep.guide_times(changes, 5e-9, max_step))
    for change in changes:
        near = corners[(corners > change - 6e-12) & (corners < change + codestep.GUIDE_SPAN)]
        assert near[0] < change and near[-1] > change + codestep.GUIDE_SPAN - spacing - 1e-15
        assert np.max(np.diff(near)) == pytest.approx(spacing, rel=0.01)
    owned = [np.any([(change - 6e-12 < t < change + codestep.GUIDE_SPAN + 1e-12) for change in changes])
             for t in corners]
    assert all(owned)


def test_deck_holds_ref_low():
    plan = codestep.PLANS[1]
    walk = plan.walks(120)[0]
    times = [1e-9 * (index + 1) for index in range(len(walk.codes) - 1)]
    text = codestep.deck_text(codestep.Deck(plan, walk, times, times[-1] + 1e-9), "* header", NETLIST, 3e-12)
    assert "Vref ref_src 0 0" in text
    assert "PULSE" not in text


# CUTS

def test_step_is_a_sixtieth_of_the_shortest_period():
    line = codestep.Line(0, bottom=140 * PS, top=162.5 * PS, top_fast=150 * PS)
    codes = [(1, 15), (0, 240)]
    assert codestep.step_for(codes, line) == pytest.approx(140 * PS / 60, rel=1e-9)
    assert codestep.step_for(list(reversed(codes)), line) == pytest.approx(140 * PS / 60, rel=1e-9)
    assert codestep.step_for([(0, 240)], line) == pytest.approx(line.period(0, 240) / 60, rel=1e-9)


def test_held_sampler_drops_the_latch_only():
    held = codestep.held_sampler(NETLIST)
    devices = [line.split() for line in held.splitlines() if line.startswith("N")]
    full = [line.split() for line in NETLIST.splitlines() if line[:1] == "N"]
    assert held.splitlines()[0].startswith(".subckt sampler_held ref in out vdd vss")
    assert len(full) - len(devices) == 15
    names = {fields[0] for fields in devices}
    assert {"Nia", "Nib", "Ntail", "Nla", "Npb", "Nra", "Nrb", "Nrxa", "Nrxb", "Nvp1", "Nvn2"} <= names
    assert not names & {"Nian", "Nibp", "Nbn1", "Nqp2", "Nop", "Non", "Nof"}
    assert held.rstrip().endswith(".ends sampler")


def test_deck_uses_the_held_sampler_on_every_node():
    plan = codestep.PLANS[1]
    walk = plan.walks(120)[0]
    times = [1e-9 * (index + 1) for index in range(len(walk.codes) - 1)]
    deck = codestep.Deck(plan, walk, times, times[-1] + 1e-9)
    text = codestep.deck_text(deck, "* header", NETLIST, 3e-12)
    assert all(f"Xs{k} ref p{k} s{k} vdd 0 sampler_held\n" in text for k in range(5))
    assert text.count(".subckt sampler_held") == 1
    whole = codestep.deck_text(deck, "* header", NETLIST, 3e-12, held=False)
    assert "sampler_held" not in whole and "Xs4 ref p4 s4 vdd 0 sampler\n" in whole
    # the rest of the deck is the same
    assert text.replace("\n" + codestep.held_sampler(NETLIST), "").replace(" sampler_held\n", " sampler\n") == whole


@pytest.mark.parametrize("netlist", ["* no sampler here\n",
                                     NETLIST + "\n" + NETLIST,
                                     NETLIST.replace("Nrb sb ref vdd", "Nrb q ref vdd"),
                                     NETLIST.replace("Nrxa xa ref vdd", "Nrxa xa ref q"),
                                     NETLIST.replace("Nla sa sb xa", "Nla ia sb xa").replace("Nian ia sa", "Nian xa sa")])
def test_held_sampler_that_cannot_stand_apart_fails(netlist):
    with pytest.raises(SimulationError):
        codestep.held_sampler(netlist)


# WHOLE PLAN ON AN IDEAL RING

def ideal_plan(plant=None, stretch=1.0):
    """Both walks of the fastest plan on an ideal ring, with one period shortened where asked.

    The ring runs `stretch` times the periods the walks were placed for."""
    plan = codestep.PLANS[1]
    line = codestep.Line(0, bottom=140 * PS, top=162.5 * PS, top_fast=150 * PS)
    hop = line.hop()
    decks = []
    for walk in plan.walks(hop):
        times, stop = codestep.schedule(walk, line.period)
        # the ring takes each code at the source's mid-swing, and a planted short period is on t0 alone
        edges = ideal_taps(walk.codes, np.array(times) + osc.EDGE / 2, stop,
                           lambda code: stretch * line.period(*code))
        if plant and plant[0] == walk.name:
            clock = edges["t0"]
            index = int(np.searchsorted(clock, times[plant[1] - 1] + osc.EDGE / 2)) - 1 + plant[2]
            clock[index + 1:] -= plant[3] * (clock[index + 1] - clock[index])
        deck = codestep.Deck(plan, walk, times, stop)
        deck.edges = edges
        decks.append(deck)
    return codestep.judge(plan, decks, hop)


def test_ideal_ring_gives_no_shortfall_and_even_phases():
    result = ideal_plan()
    assert result.residual < 0.02
    assert result.short_segments == 0
    assert set(result.figures) == {("fine", "127->128"), ("fine", "128->127"), ("hop", "1->0"), ("hop", "0->1")}
    for found in result.figures.values():
        assert max(figure.short_pct for _, figure in found) < 0.02
    codestep.check_phases(result)
    assert abs(result.recentre[0]) < 0.6 and abs(result.recentre[1]) < 0.6


def test_ring_drifting_from_its_plan_leaves_phases_untried():
    # a ring 0.4% slower than its plan moves every step later, and the steps bunch up
    result = ideal_plan(stretch=1.004)
    with pytest.raises(SimulationError):
        codestep.check_phases(result)


@pytest.mark.parametrize("plant", [("fine", 1, 0, 0.03), ("fine", 22, 1, 0.03), ("hop", 1, 0, 0.06),
                                   ("hop", 43, 1, 0.015)])
def test_planted_short_period_is_found_at_its_step(plant):
    result = ideal_plan(plant)
    walk = codestep.PLANS[1].walks(result.hop)[0 if plant[0] == "fine" else 1]
    change = walk.changes[plant[1]]
    point, figure = codestep.worst_of(result.figures[change.kind, change.direction])
    assert point == (change.point, "t0")
    assert figure.worst == plant[2]
    # judged against the shorter settled period, so a little below the planted share
    assert figure.short_pct == pytest.approx(100 * plant[3], rel=0.12)


def bowed_period(band, fine):
    """A ring whose fine bank bows 0.7 ps above its straight line at mid-code."""
    return (140 + 13 * band + 0.1 * (fine - 15) + 0.7 * (fine - 15) * (240 - fine) / 112.5 ** 2) * PS


def fake_run_deck(deck, folder, corner, max_step, options, held=True, buffers=True):
    deck.edges = ideal_taps(deck.walk.codes, np.array(deck.times) + osc.EDGE / 2, deck.stop,
                            lambda code: bowed_period(*code))
    return deck


def test_pilot_walks_place_the_rest_on_a_bowed_fine_bank(monkeypatch, tmp_path):
    monkeypatch.setattr(codestep, "run_deck", fake_run_deck)
    estimate = osc.OscFit(t0=150e-12, a_band=14e-12, a_fine=0.11e-12)
    result = codestep.run_plan(codestep.PLANS[1], tmp_path, "tt", estimate, {})
    codestep.check_phases(result)
    for found in result.figures.values():
        assert {point for (point, _), _ in found} >= set(range(codestep.POINTS))
        assert max(figure.short_pct for _, figure in found) < 0.02
        # the pilot points drift with the straight line's error, and the rest fill the cycle evenly
        assert codestep.largest_gap([figure.phase for _, figure in found]) <= codestep.GAP_LIMIT
    # an ideal ring settles at once after the held hop
    assert result.hold.cycles == 1 and result.hold.second_pct() < 1e-6


def slow_former_run_deck(deck, folder, corner, max_step, options, held=True, buffers=True):
    """The bowed ring, 1% slower with the whole samplers."""
    scale = 1.0 if held else 1.01
    deck.edges = ideal_taps(deck.walk.codes, np.array(deck.times) + osc.EDGE / 2, deck.stop,
                            lambda code: scale * bowed_period(*code))
    return deck


def test_replay_scales_the_walks_so_each_step_keeps_its_phase(monkeypatch, tmp_path):
    monkeypatch.setattr(codestep, "run_deck", slow_former_run_deck)
    estimate = osc.OscFit(t0=150e-12, a_band=14e-12, a_fine=0.11e-12)
    result = codestep.run_plan(codestep.PLANS[1], tmp_path, "tt", estimate, {})
    names = [deck.walk.name for deck in result.decks]
    assert names[:2] == ["fine", "hop"] and names[-1] == "hold"
    assert names[2:10] == ["fine"] * 4 + ["hop"] * 4
    former, = codestep.replay([result], tmp_path / "former", "tt")
    assert former.hold.settled / result.hold.settled == pytest.approx(1.01, rel=1e-4)
    for key, found in result.figures.items():
        phases = dict((point, figure.phase) for point, figure in former.figures[key])
        assert all(abs(figure.phase - phases[point]) < 0.01 for point, figure in found)
    codestep.check_phases(former)


def test_replay_without_the_former_scale_loses_the_phases(monkeypatch, tmp_path):
    # a 1% slower ring placed from the run's own times drifts through the cycle
    monkeypatch.setattr(codestep, "run_deck", slow_former_run_deck)
    estimate = osc.OscFit(t0=150e-12, a_band=14e-12, a_fine=0.11e-12)
    result = codestep.run_plan(codestep.PLANS[1], tmp_path, "tt", estimate, {})
    unscaled = codestep.replace(result, hold=codestep.replace(result.hold, settled=result.hold.settled * 1.01))
    former, = codestep.replay([unscaled], tmp_path / "former", "tt")
    drift = [abs(figure.phase - dict(former.figures[key])[point].phase)
             for key, found in result.figures.items() for point, figure in found]
    assert max(drift) > 0.05


def test_deck_that_stops_runs_again_with_closer_corners(monkeypatch, tmp_path):
    decks = []

    def run(text, folder, name, stop_ns=None):
        decks.append((name, text))
        if len(decks) == 1:
            raise SimulationError("codestep: ngspice failed (exit 1): doAnalyses: TRAN:  Timestep too small")
        times, volts = np.arange(0, 3e-9, 1e-12), np.sin(2 * np.pi * np.arange(0, 3e-9, 1e-12) / 200e-12)
        np.savetxt(tmp_path / "codestep.txt", np.column_stack([times, 0.35 + 0.35 * volts] * 5))
        return ""

    monkeypatch.setattr(codestep.spice, "run", run)
    monkeypatch.setattr(codestep.spice, "corner_header", lambda corner, **options: "* tt\n.param vdd=0.7\n")
    monkeypatch.setattr(codestep.spice, "netlist_text", lambda cells: NETLIST)
    plan = codestep.PLANS[0]
    walk = codestep.Walk("hold", [(16, 15), (15, 140)], [None, Change("settle", "16->15", 0)])
    deck = codestep.run_deck(codestep.Deck(plan, walk, [1e-9], 3e-9), tmp_path, "tt", 6e-12, {})
    assert [name for name, _ in decks] == ["codestep", "codestep_closer"]
    assert deck.closer == 2 and deck.edges["t0"].size == 14
    first, second = (guide_corners(text) for _, text in decks)
    assert np.max(np.diff(second[second > 0])) == pytest.approx(codestep.DENSE_SPACING / 2, rel=0.01)
    assert second.size > 1.8 * first.size


def test_deck_that_fails_otherwise_is_not_run_again(monkeypatch, tmp_path):
    calls = []

    def run(text, folder, name, stop_ns=None):
        calls.append(name)
        raise SimulationError("codestep: transient stopped at 1.2 ns, wanted 3.0 ns")

    monkeypatch.setattr(codestep.spice, "run", run)
    monkeypatch.setattr(codestep.spice, "corner_header", lambda corner, **options: "* tt\n.param vdd=0.7\n")
    monkeypatch.setattr(codestep.spice, "netlist_text", lambda cells: NETLIST)
    walk = codestep.Walk("hold", [(16, 15), (15, 140)], [None, Change("settle", "16->15", 0)])
    with pytest.raises(SimulationError):
        codestep.run_deck(codestep.Deck(codestep.PLANS[0], walk, [1e-9], 3e-9), tmp_path, "tt", 6e-12, {})
    assert calls == ["codestep"]


# TAPS AND HOLES

def test_quarter_plan_hops_across_the_four_bit_carry_only():
    walks = codestep.PLANS[2].walks(108)
    assert [walk.name for walk in walks] == ["hop"]
    assert walks[0].codes[:4] == [(8, 15), (7, 123), (7, 240), (8, 132)]
    assert walks[0].changes[1].direction == "8->7" and walks[0].changes[3].direction == "7->8"


def test_planted_short_period_on_one_tap_is_found_on_that_tap():
    line = codestep.Line(0, bottom=140 * PS, top=162.5 * PS, top_fast=150 * PS)
    plan = codestep.PLANS[1]
    decks = []
    for walk in plan.walks(line.hop(), range(4)):
        times, stop = codestep.schedule(walk, line.period)
        decks.append(codestep.Deck(plan, walk, times, stop))
    fine = decks[0]
    # the period after the second up step of the fine walk is cut on t3 and on t1, in both orders
    for cuts in ({"t3": 0.05, "t1": 0.02}, {"t3": 0.02, "t1": 0.05}):
        for deck in decks:
            deck.edges = ideal_taps(deck.walk.codes, np.array(deck.times) + osc.EDGE / 2, deck.stop,
                                    lambda code: line.period(*code))
        for tap, cut in cuts.items():
            clock = fine.edges[tap]
            index = int(np.searchsorted(clock, fine.times[2] + osc.EDGE / 2))
            clock[index + 1:] -= cut * (clock[index + 1] - clock[index])
        result = codestep.judge(plan, decks, line.hop())
        found = result.figures["fine", "127->128"]
        point, figure = codestep.worst_of(found)
        deeper, shallower = sorted(cuts, key=cuts.get, reverse=True)
        assert point == (1, deeper)
        assert figure.short_pct == pytest.approx(5, rel=0.05)
        assert dict(found)[(1, shallower)].short_pct == pytest.approx(2, rel=0.1)


def test_judge_fails_on_a_deck_without_every_tap():
    line = codestep.Line(0, bottom=140 * PS, top=162.5 * PS, top_fast=150 * PS)
    plan = codestep.PLANS[1]
    walk = plan.walks(line.hop(), range(2))[0]
    times, stop = codestep.schedule(walk, line.period)
    deck = codestep.Deck(plan, walk, times, stop)
    deck.edges = ideal_taps(walk.codes, np.array(times) + osc.EDGE / 2, stop, lambda code: line.period(*code))
    del deck.edges["t4"]
    with pytest.raises(SimulationError):
        codestep.judge(plan, [deck], line.hop())


def test_hole_phases_split_only_the_holes_too_wide():
    limit = 0.01
    found = list(np.arange(0, 0.5, 0.008)) + [0.525, 0.55] + list(np.arange(0.55, 1.0, 0.009))
    phases = codestep.hole_phases(found, limit)
    # the holes 0.496..0.525 and 0.525..0.55 take two points each
    assert phases == pytest.approx([0.496 + 0.029 / 3, 0.496 + 0.058 / 3, 0.525 + 0.025 / 3, 0.525 + 0.05 / 3],
                                   abs=1e-9)
    assert codestep.largest_gap(found + phases) <= limit
    assert codestep.hole_phases(np.arange(100) / 100, 0.0101) == []
    # a hole across the end of the cycle
    assert codestep.hole_phases([0.5, 0.6, 0.7], 0.5) == pytest.approx([0.1])
    for bad in ([], [0.1, np.nan]):
        with pytest.raises(ValueError):
            codestep.hole_phases(bad, limit)


def figures_at(phases):
    return [((number, "t0"), StepFigure(0.1, 0, phase, PERIOD, PERIOD)) for number, phase in enumerate(phases)]


def test_fill_walks_put_a_single_step_in_every_hole_of_each_direction():
    plan = codestep.PLANS[0]
    even = np.arange(200) / 200
    up = figures_at(np.delete(even, [20, 21, 150]))
    figures = {("hop", "16->15"): figures_at(even), ("hop", "15->16"): up}
    found = codestep.fill_walks(plan, 100, "hop", figures, 40)
    assert [walk.codes for walk, _ in found] == [[(15, 240), (16, 140)]] * 2
    assert [walk.changes[1] for walk, _ in found] == [Change("hop", "15->16", 40), Change("hop", "15->16", 41)]
    assert [phases["hop", "15->16", point] for (_, phases), point in zip(found, (40, 41))] == \
        pytest.approx([0.1025, 0.75])
    down = figures_at(np.delete(even, [199]))
    found = codestep.fill_walks(plan, 100, "hop", {("hop", "16->15"): down, ("hop", "15->16"): up}, 40)
    assert [walk.codes[0] for walk, _ in found] == [(16, 15), (15, 240), (15, 240)]
    assert found[0][1] == {("hop", "16->15", 40): pytest.approx(0.995)}
    assert codestep.fill_walks(plan, 100, "fine", {("fine", "127->128"): figures_at(even),
                                                   ("fine", "128->127"): figures_at(even)}, 40) == []


def test_fill_walks_with_too_many_holes_fail():
    plan = codestep.PLANS[0]
    sparse = figures_at(np.arange(codestep.FILL_MOST // 2 + 1) / (codestep.FILL_MOST // 2 + 1))
    with pytest.raises(SimulationError):
        codestep.fill_walks(plan, 100, "fine", {("fine", "127->128"): sparse, ("fine", "128->127"): sparse}, 40)


def test_start_corrections_take_the_mean_start_where_unmeasured():
    walks = [Walk("hop", [(15, 240), (16, 140)], [None, Change("hop", "15->16", 40)]),
             Walk("hop", [(16, 15), (15, 115)], [None, Change("hop", "16->15", 41)])]
    measured = {("start", (16, 15)): -0.59, ("start", (16, 127)): -0.57, ((16, 15), (15, 115)): 0.2}
    filled = codestep.start_corrections(measured, walks)
    assert filled[("start", (15, 240))] == pytest.approx(-0.58)
    assert filled[("start", (16, 15))] == -0.59 and filled[((16, 15), (15, 115))] == 0.2
    assert ("start", (15, 240)) not in measured
    with pytest.raises(ValueError):
        codestep.start_corrections({((16, 15), (15, 115)): 0.2}, walks)


def test_check_phases_wants_every_point_on_every_tap_and_no_wide_hole():
    plan = codestep.PLANS[1]
    labels = [(point, tap) for point in range(codestep.POINTS) for tap in codestep.TAPS]
    phases = (np.arange(len(labels)) + 0.5) / len(labels)
    found = [(label, StepFigure(0.1, 0, phase, PERIOD, PERIOD)) for label, phase in zip(labels, phases)]
    result = codestep.PlanResult(plan, 100, {("fine", "127->128"): found}, (0, 0), 0, 0)
    codestep.check_phases(result)
    for broken in (found[:-1], found + found[:1], found[:40] + found[48:]):
        with pytest.raises(SimulationError):
            codestep.check_phases(codestep.PlanResult(plan, 100, {("fine", "127->128"): broken}, (0, 0), 0, 0))


def test_planned_points_on_five_taps_meet_the_hole_limit():
    # 32 points a fifth apart on the taps leave holes of 1/160 of the cycle, inside 1/128
    result = ideal_plan()
    for found in result.figures.values():
        assert len(found) == codestep.POINTS * len(codestep.TAPS)
        assert codestep.largest_gap([figure.phase for _, figure in found]) == pytest.approx(1 / 160, rel=0.2)


def transient_run_deck(deck, folder, corner, max_step, options, held=True, buffers=True):
    """The bowed ring, whose every step lengthens the ring's time by a share of a period set by its phase."""
    edges = ideal_taps(deck.walk.codes, np.array(deck.times) + osc.EDGE / 2, deck.stop,
                       lambda code: bowed_period(*code))
    clock = edges["t0"]
    for position, time in enumerate(np.array(deck.times) + osc.EDGE / 2, start=1):
        change = deck.walk.changes[position]
        if change is None or change.kind not in ("fine", "hop") or time >= clock[-2]:
            continue
        index = int(np.searchsorted(clock, time)) - 1
        phase = (time - clock[index]) / (clock[index + 1] - clock[index])
        delay = 0.01 * np.sin(2 * np.pi * phase) * (clock[index + 1] - clock[index])
        for tap in edges:
            edges[tap][edges[tap] > time + 50 * PS] += delay
    deck.edges = edges
    return deck


def test_single_hop_steps_and_fills_cover_the_cycle_when_steps_move_the_ring(monkeypatch, tmp_path):
    monkeypatch.setattr(codestep, "run_deck", transient_run_deck)
    estimate = osc.OscFit(t0=150e-12, a_band=14e-12, a_fine=0.11e-12)
    result = codestep.run_plan(codestep.PLANS[1], tmp_path, "tt", estimate, {})
    single = [deck for deck in result.decks if len(deck.walk.codes) == 2 and deck.walk.name != "hold"]
    hops = [deck for deck in single if deck.walk.name == "hop"]
    assert len(hops) >= 2 * (codestep.POINTS - 2)
    assert all(deck.walk.changes[1].point < codestep.POINTS for deck in hops)
    # the fine decks drift with their steps, and single fine steps fill the holes they leave
    fills = [deck for deck in single if deck.walk.name == "fine"]
    assert fills and all(deck.walk.changes[1].point >= codestep.POINTS for deck in fills)
    codestep.check_phases(result)


def test_every_move_lands_at_one_phase_of_the_fifth():
    walk = codestep.PLANS[0].walks(100, range(5))[1]
    times, stop = codestep.schedule(walk, flat_period)
    edges = ring_edges(walk.codes, np.array(times) + osc.EDGE / 2, stop, lambda code: flat_period(*code), first=0.0)
    moves = [position for position in range(1, len(walk.codes)) if walk.changes[position] is None]
    phases = [codestep.ring_phase(edges, times[position - 1] + osc.EDGE / 2) % 0.2 for position in moves]
    assert phases == pytest.approx([codestep.MOVE_PHASE * 0.2] * len(moves), abs=2e-3)
