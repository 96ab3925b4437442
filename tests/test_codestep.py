import numpy as np
import pytest

from kayra import codestep
from kayra.codestep import StepFigure, StepWindow
from kayra.spice import SimulationError
from synthetic_waves import PS

PERIOD = 200 * PS


def edges_of(periods, first=30 * PS):
    return first + np.concatenate([[0.0], np.cumsum(periods)])


def step_periods(step_period, index=10, count=24):
    """Settled 200 ps periods with one different period at `index`, the one holding the step."""
    periods = np.full(count, PERIOD)
    periods[index] = step_period
    return periods


def figure_for(periods, index=10, ratio=0.0, fractions=None):
    window = StepWindow(index, 0.5)
    fractions = np.zeros(len(periods)) if fractions is None else fractions
    return codestep.short_pct(periods, fractions, window, ratio)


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
    assert figure.short_pct < 1e-6


def test_worst_period_after_the_step_is_found():
    periods = step_periods(PERIOD)
    periods[12] = 194 * PS
    figure = figure_for(periods)
    assert figure.worst == 2
    assert figure.short_pct == pytest.approx(3.0, abs=1e-9)


def test_judged_against_the_shorter_settled_period():
    # 200 ps before the step and 180 ps after it, so a 176.4 ps period is 2% short, not 11.8%
    periods = np.concatenate([np.full(10, PERIOD), [176.4 * PS], np.full(13, 180 * PS)])
    figure = figure_for(periods)
    assert figure.short_pct == pytest.approx(2.0, abs=1e-9)
    assert figure.before == pytest.approx(PERIOD)
    assert figure.after == pytest.approx(180 * PS)


def test_shorter_settled_period_in_both_orders():
    falling = np.concatenate([np.full(10, PERIOD), np.full(14, 180 * PS)])
    rising = np.concatenate([np.full(10, 180 * PS), np.full(14, PERIOD)])
    for periods in (falling, rising):
        assert figure_for(periods).short_pct == pytest.approx(0.0, abs=1e-9)


def test_ref_high_period_matches_its_own_state():
    ratio = 0.01
    fractions = np.zeros(24)
    fractions[11:14] = 1.0
    periods = np.full(24, PERIOD)
    periods[11:14] *= 1 + ratio
    assert figure_for(periods, ratio=ratio, fractions=fractions).short_pct == pytest.approx(0.0, abs=1e-9)
    # REF-high settled periods on both sides make REF-low judged ones read 1% short unless the load is taken out
    fractions = np.ones(24)
    fractions[10:13] = 0.0
    periods = np.full(24, PERIOD * (1 + ratio))
    periods[10:13] = PERIOD
    assert figure_for(periods, ratio=0.0, fractions=fractions).short_pct == pytest.approx(100 * ratio / (1 + ratio))
    assert figure_for(periods, ratio=ratio, fractions=fractions).short_pct == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bad", [np.nan, -PERIOD, 0.0])
def test_garbled_periods_fail(bad):
    periods = step_periods(190 * PS)
    periods[4] = bad
    with pytest.raises(ValueError):
        figure_for(periods)


def test_window_past_the_periods_fails():
    with pytest.raises(ValueError):
        figure_for(np.full(12, PERIOD))


# STEP WINDOW

def test_step_window_index_and_phase():
    edges = edges_of(np.full(30, PERIOD))
    step = edges[12] + 0.25 * PERIOD
    window = codestep.step_window(edges, step, previous=edges[2], following=edges[29], recovery=2)
    assert window.index == 12
    assert window.phase == pytest.approx(0.25)
    assert list(window.judged()) == [11, 12, 13, 14]
    assert list(window.before()) == [10, 11]
    assert list(window.after()) == [15, 16]


@pytest.mark.parametrize("step_at", [-1.0, 40.0])
def test_step_outside_the_record_fails(step_at):
    edges = edges_of(np.full(30, PERIOD))
    step = edges[0] + step_at * PERIOD
    with pytest.raises((ValueError, SimulationError)):
        codestep.step_window(edges, step, previous=step - 20 * PERIOD, following=step + 20 * PERIOD,
                             recovery=1)


def test_too_few_edges_fail():
    edges = edges_of(np.full(5, PERIOD))
    with pytest.raises(SimulationError):
        codestep.step_window(edges, edges[3] + PS, previous=0.0, following=edges[-1], recovery=1)


def test_step_too_close_to_the_previous_change_fails():
    edges = edges_of(np.full(30, PERIOD))
    with pytest.raises(SimulationError):
        codestep.step_window(edges, edges[12] + PS, previous=edges[9] + PS, following=edges[29], recovery=2)
    codestep.step_window(edges, edges[12] + PS, previous=edges[7] + PS, following=edges[29], recovery=2)


def test_step_too_close_to_the_next_change_fails():
    edges = edges_of(np.full(30, PERIOD))
    with pytest.raises(SimulationError):
        codestep.step_window(edges, edges[12] + PS, previous=edges[2], following=edges[16] + PS, recovery=2)
    codestep.step_window(edges, edges[12] + PS, previous=edges[2], following=edges[17] + PS, recovery=2)


def test_unsorted_or_nan_edges_fail():
    edges = edges_of(np.full(30, PERIOD))
    swapped = edges.copy()
    swapped[[5, 6]] = swapped[[6, 5]]
    broken = edges.copy()
    broken[8] = np.nan
    for bad in (swapped, broken):
        with pytest.raises(ValueError):
            codestep.step_window(bad, edges[12] + PS, previous=edges[2], following=edges[29], recovery=2)


def test_step_before_previous_change_fails():
    edges = edges_of(np.full(30, PERIOD))
    with pytest.raises(ValueError):
        codestep.step_window(edges, edges[12], previous=edges[14], following=edges[29], recovery=2)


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


# REF STATE

def test_high_fractions_known_answer():
    edges = np.array([0.0, 100.0, 200.0, 300.0, 400.0]) * PS
    rises, falls = np.array([150.0]) * PS, np.array([325.0]) * PS
    assert codestep.high_fractions(edges, rises, falls) == pytest.approx([0.0, 0.5, 1.0, 0.25])
    assert codestep.high_fractions(edges, [], np.array([50.0]) * PS, high_at_start=True) == pytest.approx(
        [0.5, 0.0, 0.0, 0.0])


def test_high_fractions_garbled_ref_fails():
    edges = np.arange(5) * 100 * PS
    with pytest.raises(ValueError):
        codestep.high_fractions(edges, np.array([50.0, 150.0]) * PS, np.array([300.0]) * PS)
    with pytest.raises(ValueError):
        codestep.high_fractions(edges, np.array([np.nan]) * PS, np.array([300.0]) * PS)


def test_swapped_ref_edges_fail():
    edges = np.arange(5) * 100 * PS
    with pytest.raises(ValueError):
        codestep.high_fractions(edges, np.array([325.0]) * PS, np.array([150.0]) * PS)


def spans_with_ratio(ratio):
    fractions = [np.array([0.0, 0.0, 0.4, 1.0]), np.array([1.0, 1.0, 0.0]), np.array([0.2, 0.9, 1.0, 0.0])]
    base = [150 * PS, 230 * PS, 410 * PS]
    return [(level * (1 + ratio * share), share) for level, share in zip(base, fractions)]


@pytest.mark.parametrize("ratio", [0.009, -0.004])
def test_fit_ratio_known_answer(ratio):
    assert codestep.fit_ratio(spans_with_ratio(ratio)) == pytest.approx(ratio, rel=1e-3)


def test_fit_ratio_without_spread_fails():
    spans = [(np.full(4, PERIOD), np.zeros(4)), (np.full(3, PERIOD), np.ones(3))]
    with pytest.raises(SimulationError):
        codestep.fit_ratio(spans)


def test_fit_ratio_garbled_input_fails():
    spans = spans_with_ratio(0.01)
    spans[1] = (np.array([PERIOD, np.nan, PERIOD]), spans[1][1])
    with pytest.raises(ValueError):
        codestep.fit_ratio(spans)
    with pytest.raises(ValueError):
        codestep.fit_ratio([(np.full(3, PERIOD), np.zeros(2))])


def test_fit_ratio_out_of_belief_fails():
    with pytest.raises(SimulationError):
        codestep.fit_ratio(spans_with_ratio(0.2))


# PHASES AND SCHEDULE

def test_largest_gap_even_and_clustered():
    assert codestep.largest_gap(np.arange(11) / 11 + 0.03) == pytest.approx(1 / 11)
    assert codestep.largest_gap(np.arange(11) * 0.02) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        codestep.largest_gap([0.1, np.nan])


def test_shifts_put_each_step_a_point_later():
    changes = [None, ("fine", "up"), ("fine", "down"), None, ("hop", "x")]
    periods = [PERIOD] * 5
    delays = codestep.shifts(changes, periods, 3)
    assert delays == pytest.approx([3 / 11 * PERIOD, 3 / 11 * PERIOD, 0.0, 3 / 11 * PERIOD])


def test_shifts_make_up_for_the_phase_of_earlier_delays():
    changes = [None, ("fine", "up"), ("fine", "down")]
    periods = [PERIOD, 0.8 * PERIOD, PERIOD]
    first, second = codestep.shifts(changes, periods, 1)
    assert first == pytest.approx(PERIOD / 11)
    # the first delay leaves the ring (1/11)(1 - 1/0.8) of a cycle behind in the second code
    lag = first * (1 / PERIOD - 1 / (0.8 * PERIOD))
    assert second == pytest.approx(0.8 * PERIOD * ((1 / 11 - lag) % 1.0))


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


def test_plan_codes_follow_the_hop_rule():
    codes, changes = codestep.Plan("middle", 16, 15).codes(120)
    assert codes[3:] == [(16, 15), (15, 135), (15, 240), (16, 120)]
    assert [change is None for change in changes] == [True, False, False, True, False, True, False]
    with pytest.raises(ValueError):
        codestep.Plan("middle", 16, 15).codes(230)


# DECK

def test_deck_loads_every_line_and_guides_every_change():
    plan = codestep.PLANS[1]
    codes, changes = plan.codes(120)
    times = [1e-9 * (index + 1) for index in range(len(codes) - 1)]
    deck = codestep.Deck(plan, 0, codes, changes, times, 8e-9)
    text = codestep.deck_text(deck, "* header", "* netlist", 3e-12)
    assert text.count("\nCl") == 43
    assert text.index("* CODE LINE LOADS") < text.index("\nXring ")
    guide = next(line for line in text.splitlines() if line.startswith("Vchange"))
    corners = [float(value) for value in guide[guide.index("(") + 1:-1].split()[0::2]]
    for time in times:
        assert any(abs(corner - time) < 0.6e-12 for corner in corners)
        assert any(abs(corner - time - 50e-12) < 0.6e-12 for corner in corners)
