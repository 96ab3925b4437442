import importlib
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from kayra import droop, osc  # noqa: E402
from kayra.spice import SimulationError  # noqa: E402
from tests.synthetic_waves import steps  # noqa: E402

bench = importlib.import_module("droop")

PS = 1e-12
NS = 1e-9
ALWAYS_HIGH = ([-10 * NS], [])   # REF rose long before the run and stays high


def edges(periods, first=50 * PS):
    return first + np.concatenate([[0.0], np.cumsum(np.asarray(periods) * PS)])


def drop_inside(rises, index, fraction=0.3):
    """A drop time inside the period that ends at rises[index]."""
    return rises[index - 1] + fraction * (rises[index] - rises[index - 1])


# KNOWN ANSWERS

def test_stretch_of_the_longest_period_within_two_cycles():
    rises = edges([430, 400, 400, 400, 410, 420, 420])
    found = droop.stretch(rises, drop_inside(rises, 5), *ALWAYS_HIGH)
    assert found.periods == pytest.approx((410 * PS, 420 * PS), rel=1e-9)
    assert found.references == pytest.approx((400 * PS, 400 * PS), rel=1e-9)
    assert found.pct == pytest.approx(5.0, abs=1e-6)


def test_first_period_counts_when_it_is_the_longest():
    rises = edges([430, 400, 400, 400, 425, 420, 420])
    assert droop.stretch(rises, drop_inside(rises, 5), *ALWAYS_HIGH).pct == pytest.approx(6.25, abs=1e-6)


def test_start_up_periods_are_left_out():
    rises = edges([430, 400, 400, 400, 410, 420, 420])
    found = droop.stretch(rises, drop_inside(rises, 5), *ALWAYS_HIGH)
    assert [period for period, _, _ in found.before] == pytest.approx([400 * PS] * 3, rel=1e-9)


def test_a_later_longer_period_does_not_count():
    rises = edges([430, 400, 400, 400, 410, 420, 480, 500])
    assert droop.stretch(rises, drop_inside(rises, 5), *ALWAYS_HIGH).pct == pytest.approx(5.0, abs=1e-6)


def test_a_drop_just_after_an_edge_starts_the_count_there():
    rises = edges([430, 400, 400, 400, 410, 420, 440])
    drop = rises[4] + 1 * PS
    assert droop.stretch(rises, drop, *ALWAYS_HIGH).pct == pytest.approx(5.0, abs=1e-6)
    assert droop.stretch(rises, rises[4] - 1 * PS, *ALWAYS_HIGH).pct == pytest.approx(2.5, abs=1e-6)


def test_shorter_periods_give_a_negative_stretch():
    rises = edges([430, 400, 400, 400, 390, 388, 400])
    assert droop.stretch(rises, drop_inside(rises, 5), *ALWAYS_HIGH).pct == pytest.approx(-2.5, abs=1e-6)


# REF STATE

def state_run(after_drop):
    """Settled periods of 404 ps with REF high, then 402.75 ps with REF low, then the drop.

    REF falls 200 ps before the first low period starts, clear of the sampler's decision time.
    """
    high = [430, 404, 404, 404]
    low = [402.75, 402.75, 402.75]
    rises = edges(high + low + after_drop)
    fall = rises[len(high)] - 200 * PS
    return rises, [-10 * NS], [fall], len(high) + len(low)


def test_period_in_ref_low_compares_with_settled_ref_low():
    rises, ref_rises, ref_falls, last = state_run([410, 436.23, 434.8])
    found = droop.stretch(rises, drop_inside(rises, last + 1), ref_rises, ref_falls)
    assert found.fractions == (0.0, 0.0)
    assert found.references == pytest.approx((402.75 * PS, 402.75 * PS), rel=1e-9)
    assert found.pct == pytest.approx(100 * (436.23 / 402.75 - 1), abs=1e-6)


def test_period_in_ref_high_compares_with_settled_ref_high():
    rises = edges([430, 402.75, 402.75, 404, 404, 404, 410, 436.23])
    ref_rises, ref_falls = [rises[3] - 200 * PS], [-5 * NS]
    found = droop.stretch(rises, drop_inside(rises, 7), ref_rises, ref_falls)
    assert found.references[1] == pytest.approx(404 * PS, rel=1e-9)
    assert found.pct == pytest.approx(100 * (436.23 / 404 - 1), abs=1e-6)


def test_period_across_a_ref_edge_takes_the_line_between_states():
    rises = edges([430, 400, 400, 400, 404, 404, 404, 420, 430])
    ref_rises = [rises[4]]
    fall = rises[8] + 0.5 * 430 * PS                     # REF falls halfway through the last period
    found = droop.stretch(rises, drop_inside(rises, 8), ref_rises, [fall])
    assert found.fractions[1] == pytest.approx(0.5, abs=1e-9)
    assert found.references[1] == pytest.approx(402 * PS, rel=1e-6)
    assert found.stretches[1] == pytest.approx(100 * (430 / 402 - 1), abs=1e-4)


def test_ref_state_never_measured_before_the_drop_fails():
    rises = edges([430, 404, 404, 404, 410, 436])
    fall = rises[4]
    with pytest.raises(SimulationError):
        droop.stretch(rises, drop_inside(rises, 5), [-10 * NS], [fall])


@pytest.mark.parametrize("begin, end, share", [
    (0.0, 2.0, 0.5), (2.0, 6.0, 0.5), (3.5, 4.5, 0.0), (1.5, 2.5, 1.0), (6.0, 7.0, 1.0),
])
def test_high_fraction(begin, end, share):
    assert droop.high_fraction(begin * NS, end * NS, [1 * NS, 5 * NS], [3 * NS]) == pytest.approx(share, abs=1e-12)


def test_high_fraction_starting_high():
    assert droop.high_fraction(0.0, 2 * NS, [], [1 * NS]) == pytest.approx(0.5, abs=1e-12)


# WAVEFORMS

def test_ring_rises_at_mid_swing_of_a_dropping_supply():
    time = np.arange(0.0, 4 * NS, 0.5 * PS)
    supply = steps(time, [2 * NS], [0.665], first=0.7)
    toggles = np.arange(100 * PS, 3.9 * NS, 200 * PS)
    square = steps(time, toggles, [1.0, 0.0] * (len(toggles) // 2 + 1))
    rises = droop.ring_rises(time, supply * square, supply)
    assert rises == pytest.approx(toggles[0::2], abs=0.01 * PS)


def test_reference_edges_split_rises_and_falls():
    time = np.arange(0.0, 10 * NS, 1 * PS)
    ref = 0.7 * steps(time, [1 * NS, 3 * NS, 5 * NS], [1.0, 0.0, 1.0])
    rises, falls = droop.reference_edges(time, ref, np.full_like(time, 0.7))
    assert rises == pytest.approx([1 * NS, 5 * NS], abs=0.01 * PS)
    assert falls == pytest.approx([3 * NS], abs=0.01 * PS)


# LEAST OF THE CODES

@pytest.mark.parametrize("values", [
    {"slow": 4.4, "mid": 5.1, "fast": 6.0},
    {"slow": 6.0, "mid": 5.1, "fast": 4.4},
    {"slow": 5.1, "mid": 4.4, "fast": 6.0},
])
def test_least_picks_the_smallest_stretch(values):
    code, value = droop.least(values)
    assert value == 4.4
    assert values[code] == 4.4


def test_least_keeps_a_negative_stretch():
    assert droop.least({"slow": 4.4, "fast": -0.5}) == ("fast", -0.5)


# BENCH TIMING

def test_held_ref_puts_the_drop_after_start_up_and_one_settled_period():
    period = 700 * PS
    longest = bench.LATE * period + bench.SLACK
    plan = bench.plan_for(period)
    assert plan.ref_held and plan.one_phase
    assert plan.drop == pytest.approx(bench.HELD_FIRST_RISE + 3 * longest, rel=1e-12)
    assert plan.first_rise > plan.ref_rise + 2 * bench.standins.REF_EDGE
    assert plan.stop - plan.drop >= bench.DROP_EDGE + 2 * 1.1 * period
    assert plan.max_step == bench.MAX_STEP


def test_held_ref_steps_a_fast_ring_at_a_sixtieth_of_its_period():
    assert bench.plan_for(100 * PS).max_step == pytest.approx(100 * PS / 60, rel=1e-9)


def test_running_ref_keeps_a_fast_ring_in_one_ref_high_phase():
    period = 130 * PS
    plan = bench.plan_for(period, bench.FORMER)
    assert plan.one_phase and not plan.ref_held
    assert plan.drop - plan.ref_rise >= osc.EDGE_GUARD + 2 * period
    assert plan.stop - plan.drop >= 2 * 1.1 * period
    assert plan.stop <= plan.ref_rise + osc.REF_PERIOD / 2
    assert plan.max_step == pytest.approx(period / 60, rel=1e-9)


def test_running_ref_gives_a_slow_ring_a_ref_edge_among_its_settled_periods():
    period = 700 * PS
    plan = bench.plan_for(period, bench.FORMER)
    assert not plan.one_phase
    assert bench.FIRST_RISE + 2 * period < plan.ref_rise < plan.drop - period
    assert plan.stop - plan.drop >= 2 * 1.1 * period
    assert plan.max_step == bench.FALLBACK_STEP


def test_held_ref_is_shorter_than_running_ref():
    for period in (100 * PS, 400 * PS, 1100 * PS):
        assert bench.plan_for(period).stop < bench.plan_for(period, bench.FORMER).stop


# START AND LINES

def test_start_levels_put_off_plates_at_their_node_and_on_plates_at_ground():
    start = bench.start_levels((16, 128))          # band line b4 and fine lines f5..f8 on
    assert [start[f"xtop.p{k}"] for k in range(5)] == [0, 1, 0, 1, 0]
    assert start["xtop.xring.x1.xb0.xu.plate"] == 1
    assert start["xtop.xring.x1.xb4.xu.plate"] == 0
    assert start["xtop.xring.x2.xb0.xu.plate"] == 0
    assert start["xtop.xring.x1.xb4.xu.gate"] and not start["xtop.xring.x1.xb3.xu.gate"]
    assert start["xtop.xring.x1.xf8.xu.gate"] and not start["xtop.xring.x1.xf9.xu.gate"]
    assert start["xtop.xring.x3.xf5.xu.plate"] == 0
    assert start["xtop.xring.x3.xf4.xu.plate"] == 1
    assert start["xtop.xring.x3.xf9.xu.plate"] == 1
    assert start["xtop.bl4"] and start["xtop.fl8"] and not start["xtop.fl9"] and not start["xtop.bl0"]
    assert len(start) == 17 + 5 * (1 + 2 * 17)


def test_held_lines_tie_each_pin_to_the_pin_supply_or_ground():
    lines = bench.held_lines((16, 128))
    assert "Vb4_held b4 vdd 0" in lines and "Vb3_held b3 0 0" in lines
    assert "Vf5_held f5 vdd 0" in lines and "Vf4_held f4 0 0" in lines and "Vf9_held f9 0 0" in lines
    assert len(lines) == 1 + 17


def test_deck_with_the_shortcuts_has_no_kit_buffer_and_no_running_ref():
    top = (Path(__file__).resolve().parent.parent / "spice" / "kayra.sp").read_text()
    plan = bench.plan_for(400 * PS)
    deck = bench.droop_deck("* header", "* netlist", top, (31, 255), plan)
    assert "ASAP7" not in deck
    assert "PULSE" not in deck
    assert "Vb0_held b0 vdd 0" in deck
    assert "v(xtop.xring.x1.xb0.xu.plate)={0}" in deck and "v(xtop.xring.x1.xf11.xu.plate)={0}" in deck
    former = bench.droop_deck("* header", "* netlist", top, (31, 255), bench.plan_for(400 * PS, bench.FORMER),
                              bench.FORMER)
    assert former.count("ASAP7") == 17
    assert "xb0.xu.plate" not in former


# REF HELD

def test_held_high_gives_one_rise_at_the_start():
    time = np.arange(0.0, 2 * NS, 1 * PS)
    supply = steps(time, [1 * NS], [0.665], first=0.7)
    rises, falls = droop.held_high(time, 0.98 * supply, supply)
    assert rises.tolist() == [0.0] and falls.size == 0
    stretched = droop.stretch(edges([430, 400, 400, 410, 420]), drop_inside(edges([430, 400, 400, 410, 420]), 3),
                              rises + 10 * PS, falls)
    assert stretched.fractions == (1.0, 1.0)


def test_held_high_refuses_a_ref_that_falls():
    time = np.arange(0.0, 2 * NS, 1 * PS)
    supply = np.full_like(time, 0.7)
    with pytest.raises(SimulationError):
        droop.held_high(time, 0.7 * steps(time, [1.5 * NS], [0.0], first=1.0), supply)
    with pytest.raises(SimulationError):
        droop.held_high(time, np.zeros_like(time), supply)


@pytest.mark.parametrize("trim, bad", [(1, None), (0, "nan")])
def test_held_high_refuses_garbled_records(trim, bad):
    time = np.arange(0.0, 1 * NS, 1 * PS)
    ref = np.full_like(time, 0.7)
    if bad:
        ref[10] = np.nan
    with pytest.raises(ValueError):
        droop.held_high(time, ref[trim:], np.full_like(time, 0.7))


def test_time_points_pass_through_the_end_of_each_ref_edge():
    lines = bench.edge_points(1 * NS, 5.5 * NS)
    values = [float(word) for word in lines[1].split("PWL(")[1].rstrip(")").split()]
    times = np.array(values[0::2])
    assert np.all(np.diff(times) > 0)
    assert times[-1] < 5.5 * NS
    for edge in (1 * NS, 3 * NS, 5 * NS):
        assert np.min(np.abs(times - (edge + 30 * PS))) < 0.01 * PS
    assert np.min(np.abs(times - 2 * NS)) > 100 * PS


@pytest.mark.parametrize("period", [0.0, -1 * PS, float("nan")])
def test_plan_refuses_a_bad_period(period):
    with pytest.raises(ValueError):
        bench.plan_for(period)


# GARBLED INPUT

@pytest.mark.parametrize("values", [{}, {"slow": float("nan"), "fast": 4.0}])
def test_least_refuses_bad_input(values):
    with pytest.raises(ValueError):
        droop.least(values)


def good_run():
    rises = edges([430, 400, 400, 400, 410, 420, 420])
    return rises, drop_inside(rises, 5)


def test_unsorted_rises_fail():
    rises, drop = good_run()
    rises[[2, 3]] = rises[[3, 2]]
    with pytest.raises(ValueError):
        droop.stretch(rises, drop, *ALWAYS_HIGH)


def test_missing_rise_value_fails():
    rises, drop = good_run()
    rises[3] = np.nan
    with pytest.raises(ValueError):
        droop.stretch(rises, drop, *ALWAYS_HIGH)


def test_drop_time_not_finite_fails():
    rises, _ = good_run()
    with pytest.raises(ValueError):
        droop.stretch(rises, float("nan"), *ALWAYS_HIGH)


def test_too_few_edges_after_the_drop_fail():
    rises, _ = good_run()
    with pytest.raises(SimulationError):
        droop.stretch(rises, rises[-1] - 1 * PS, *ALWAYS_HIGH)


def test_no_settled_period_before_the_drop_fails():
    rises, _ = good_run()
    with pytest.raises(SimulationError):
        droop.stretch(rises, drop_inside(rises, 1), *ALWAYS_HIGH)


def test_empty_rises_fail():
    with pytest.raises(SimulationError):
        droop.stretch([], 1 * NS, *ALWAYS_HIGH)


def test_ref_edges_that_do_not_alternate_fail():
    rises, drop = good_run()
    with pytest.raises(ValueError):
        droop.stretch(rises, drop, [0.1 * NS, 0.2 * NS], [])


def test_supply_of_another_length_fails():
    time = np.arange(0.0, 1 * NS, 1 * PS)
    with pytest.raises(ValueError):
        droop.ring_rises(time, np.zeros_like(time), np.full(time.size - 1, 0.7))


def test_supply_at_zero_fails():
    time = np.arange(0.0, 1 * NS, 1 * PS)
    with pytest.raises(ValueError):
        droop.ring_rises(time, np.zeros_like(time), np.zeros_like(time))
