import multiprocessing
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import closed_loop  # noqa: E402
import readout  # noqa: E402
import standins  # noqa: E402
from kayra import measure, osc, spice  # noqa: E402
from kayra import readout as rule  # noqa: E402
from kayra import cosim  # noqa: E402
from kayra.cosim import CYCLE_COLUMNS, STATES  # noqa: E402
from kayra.spice import SimulationError  # noqa: E402
from synthetic_waves import PS, RAMP, VDD, pulses, steps  # noqa: E402

BITS = [f"o{i}" for i in range(11)]


# SYNTHETIC WAVES

def grid(stop):
    return np.arange(0.0, stop, 1 * PS)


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

PLL = STATES.index("pll")


def row(e80=0, fine=100, N=0, F=0, time_ps=0, state=PLL, cycle=0):
    values = dict.fromkeys(CYCLE_COLUMNS, 0)
    values.update(e80=e80, fine=fine, N=N, F=F, time_ps=time_ps, state=state, cycle=cycle)
    return values


def table_of(e80s, fines=None, first_pll=0, step=None):
    """Rows with the reference phase advancing at FCW 16, and at 16.25 from row `step` on."""
    fines = fines or [100] * len(e80s)
    rows, r80 = [], 16
    for index, (e, f) in enumerate(zip(e80s, fines)):
        if index > first_pll:
            r80 += 1300 if step is not None and index >= step else 1280
        rows.append(row(e80=e, fine=f, state=PLL if index >= first_pll else 0, cycle=index))
        rows[-1]["R80"] = r80 if index >= first_pll else 0
    return rows


# ACTING CYCLES

def test_acting_starts_at_first_pll_row():
    table = table_of([33, 31, -32, 32, 5, 32], first_pll=3)
    assert closed_loop.acting(table) == table[3:]


def test_acting_without_pll_mode_raises():
    with pytest.raises(SimulationError):
        closed_loop.acting(table_of([0, 31, 33, -32], first_pll=4))


def test_step_index_counts_from_acting_cycles():
    table = table_of([0] * 30, first_pll=2, step=15)
    assert closed_loop.step_index(closed_loop.acting(table), 16) == 13
    with pytest.raises(SimulationError):
        closed_loop.step_index(closed_loop.acting(table_of([0] * 30, first_pll=2)), 16)
    with pytest.raises(SimulationError):
        closed_loop.step_index(closed_loop.acting(table), 17)


# LOCK

def settled(e80_last=0, where=-1):
    e80s = [0, 0, 32] + [0] * 31 + [0] * 12
    e80s[where] = e80_last
    return table_of(e80s, first_pll=2, step=15)


def test_lock_when_every_last_cycle_is_small():
    locked, errors = closed_loop.lock_figures(settled(), 16)
    assert locked == 1
    assert len(errors) == 44 and errors[0] == pytest.approx(0.4)


@pytest.mark.parametrize("where", [-20, -1])
@pytest.mark.parametrize("e80", [19, -19])
def test_lock_holds_just_inside_limit(e80, where):
    assert closed_loop.lock_figures(settled(e80, where), 16)[0] == 1


@pytest.mark.parametrize("where", [-20, -1])
@pytest.mark.parametrize("e80", [20, -20, 60])
def test_lock_lost_on_one_cycle_at_limit(e80, where):
    assert closed_loop.lock_figures(settled(e80, where), 16)[0] == 0


def test_lock_ignores_cycle_before_window():
    assert closed_loop.lock_figures(settled(60, -21), 16)[0] == 1


def test_lock_needs_the_window_after_the_step():
    with pytest.raises(SimulationError):
        closed_loop.lock_figures(table_of([32] * 33, first_pll=2, step=15), 16)


# CORRECTION SIGN FROM THE WAVEFORM

def test_correction_known_fall():
    errors = [0.2, 0.17, 0.12, 0.08, 0.05, 0.04, 0.02, 0.01, 0.0, 0.01]
    assert closed_loop.correction_figure(errors) == (1, pytest.approx(0.19))


def test_correction_growing_error_scores_zero():
    errors = [0.2, 0.24, 0.29, 0.33, 0.38, 0.42, 0.47, 0.5, 0.55, 0.6]
    correct, fall = closed_loop.correction_figure(errors)
    assert correct == 0 and fall == pytest.approx(-0.4)


def test_correction_follows_the_first_error_sign():
    assert closed_loop.correction_figure([-0.2, -0.15, -0.05]) == (1, pytest.approx(0.15))
    assert closed_loop.correction_figure([-0.2, -0.25, -0.35]) == (0, pytest.approx(-0.15))


@pytest.mark.parametrize("last, expected", [(0.11, 0), (0.09, 1)])
def test_correction_threshold(last, expected):
    assert closed_loop.correction_figure([0.2, 0.15, last])[0] == expected


@pytest.mark.parametrize("errors", [[0.2], [0.2, np.nan], [], [[0.2, 0.1]], [0.0, 0.1]])
def test_correction_refuses_garbled_errors(errors):
    with pytest.raises(ValueError):
        closed_loop.correction_figure(errors)


# COUNT ERRORS AND PHASE ERROR ON THE TRANSISTOR RUN

T_RING = 250 * PS
# uneven reference periods, so that answering the wrong edge shows
REF_FRACTIONS = [0.3, 0.85, 0.1, 0.55, 0.7, 0.2, 0.95, 0.4, 0.65, 0.15, 0.45]


def loop_run(cycles=len(REF_FRACTIONS), drift=0.0):
    """Rows whose R80 puts the true error at 0.2 UI on the first edge and moves it by drift a cycle."""
    refs = 1.5e-9 + np.cumsum([0.0] + [(16 + x) * T_RING for x in REF_FRACTIONS[:cycles - 1]])
    ckrs = refs + 600 * PS
    time = grid(ckrs[-1] + 3e-9)
    t0, rises = clock(time, 0.2e-9 + RAMP, T_RING)
    waves = {"time": time, "xtop.t0": t0, "xtop.ref": pulses(time, refs, 2e-9),
             "ckr": pulses(time, ckrs, 2e-9)}
    table = [row(e80=16, time_ps=round(ckrs[0] / PS) + 1)]
    truths = []
    for index in range(1, cycles):
        count, fraction = phase_at(rises, refs[index - 1])
        truth = count + 7 + fraction
        truths.append(truth)
        r80 = round((truth + 0.05 + 0.2 + drift * (index - 1)) * 80)
        table.append(row(N=count + 7, F=int(fraction * 10), time_ps=round(ckrs[index] / PS) + 1))
        table[-1]["R80"] = r80
    return table, waves


def edges(waves):
    return closed_loop.edges_of(waves, VDD, "xtop.t0", "xtop.ref", "ckr")


def test_count_errors_none_when_words_match():
    table, waves = loop_run()
    assert closed_loop.count_errors(table, *edges(waves)) == (0, len(table) - 1)


@pytest.mark.parametrize("slip", [1, -1])
def test_count_errors_finds_slipped_count(slip):
    table, waves = loop_run()
    table[4]["N"] += slip
    assert closed_loop.count_errors(table, *edges(waves)) == (1, len(table) - 1)


@pytest.mark.parametrize("slip", [1, -1])
def test_count_errors_passes_fraction_off_by_one_tenth(slip):
    table, waves = loop_run()
    index = next(i for i in range(1, len(table)) if 1 <= table[i]["F"] <= 8)
    table[index]["F"] += slip
    assert closed_loop.count_errors(table, *edges(waves))[0] == 0


def test_count_errors_needs_every_judged_cycle():
    table, waves = loop_run(cycles=10)
    with pytest.raises(SimulationError):
        closed_loop.count_errors(table, *edges(waves))


def test_count_errors_missing_ckr_raises():
    _, waves = loop_run()
    del waves["ckr"]
    with pytest.raises(KeyError):
        edges(waves)


def test_count_errors_garbled_t0_raises():
    _, waves = loop_run()
    waves["xtop.t0"][1000] = np.nan
    with pytest.raises(ValueError):
        edges(waves)


@pytest.mark.parametrize("drift", [0.0, -0.02, 0.03])
def test_waveform_errors_known_values(drift):
    table, waves = loop_run(drift=drift)
    errors = closed_loop.waveform_errors(table, *edges(waves))
    expected = 0.2 + drift * np.arange(len(table) - 1)
    np.testing.assert_allclose(errors, expected, atol=0.01)


def test_waveform_errors_see_a_growing_error_as_no_correction():
    table, waves = loop_run(drift=0.03)
    assert closed_loop.correction_figure(closed_loop.waveform_errors(table, *edges(waves)))[0] == 0
    table, waves = loop_run(drift=-0.02)
    assert closed_loop.correction_figure(closed_loop.waveform_errors(table, *edges(waves)))[0] == 1


# RING FROM ITS OWN WAVEFORM

def ring_with_codes(codes, slope=0.12 * PS, base=250 * PS, start_code=100):
    """t0 rises whose period follows the fine code held after each CKR edge."""
    ckrs = 2.5e-9 + 0.4e-9 + 4e-9 * np.arange(len(codes))
    rises, now = [], 0.2e-9
    while now < ckrs[-1] + 4e-9:
        held = [c for c, t in zip(codes, ckrs) if t + 30 * PS < now]
        period = base + slope * ((held[-1] if held else start_code) - start_code)
        rises.append(now)
        now += period
    rows = [row(fine=c, time_ps=round(t / PS) + 1) for c, t in zip(codes, ckrs)]
    for each in rows:
        each["band"] = 0
    return np.array(rises), np.append(ckrs, ckrs[-1] + 4e-9), rows


def test_fine_gain_known_slope():
    rises, ckrs, rows = ring_with_codes([96, 104, 99, 92, 101, 100, 97])
    periods, codes = closed_loop.code_periods(rises, ckrs, rows, 0)
    assert len(periods) == 7
    k = closed_loop.fine_gain(periods, codes)
    base = np.mean(periods)
    assert k == pytest.approx(0.12 * PS / base**2 / 250e6, rel=0.05)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_fine_gain_scales_with_slope(scale):
    rises, ckrs, rows = ring_with_codes([96, 104, 99, 92, 101], slope=0.12 * PS * scale)
    k = closed_loop.fine_gain(*closed_loop.code_periods(rises, ckrs, rows, 0))
    rises, ckrs, rows = ring_with_codes([96, 104, 99, 92, 101])
    assert k / closed_loop.fine_gain(*closed_loop.code_periods(rises, ckrs, rows, 0)) == pytest.approx(scale, rel=0.05)


def test_fine_gain_with_one_code_raises():
    with pytest.raises(SimulationError):
        closed_loop.fine_gain([250e-12, 250.1e-12], [100, 100])


@pytest.mark.parametrize("periods, codes", [([250e-12, np.nan], [1, 2]), ([250e-12], [1, 2]),
                                            ([-1e-12, 250e-12], [1, 2])])
def test_fine_gain_refuses_garbled_input(periods, codes):
    with pytest.raises(ValueError):
        closed_loop.fine_gain(periods, codes)


def train(first, count, period=4e-9):
    return first + period * np.arange(count)


def test_free_running_known_frequency():
    rises = 0.1e-9 + 251 * PS * np.arange(80)
    refs = train(2.6e-9, 4)
    assert closed_loop.free_running(rises, refs, 12e-9) == pytest.approx(1 / (251 * PS), rel=1e-9)


def test_free_running_uses_whole_periods_only():
    """A ring 1% slower while REF is high reads at the mean of both states, not of the edges seen."""
    refs = train(2.6e-9, 4)
    rises, now = [0.1e-9], 0.1e-9
    while now < 16e-9:
        high = any(r <= now < r + 2e-9 for r in refs)
        now += 252.5 * PS if high else 250 * PS
        rises.append(now)
    found = closed_loop.free_running(np.array(rises), refs, 12e-9)
    assert found == pytest.approx(0.5 / (252.5 * PS) + 0.5 / (250 * PS), rel=2e-4)


def test_free_running_skips_the_early_pulse():
    rises = 0.1e-9 + 251 * PS * np.arange(80)
    refs = np.concatenate([[0.8e-9], train(2.9e-9, 3)])
    assert closed_loop.free_running(rises, refs, 11e-9) == pytest.approx(1 / (251 * PS), rel=1e-9)


def test_free_running_without_a_whole_period_raises():
    rises = 0.1e-9 + 251 * PS * np.arange(80)
    with pytest.raises(SimulationError):
        closed_loop.free_running(rises, [0.8e-9, 2.9e-9], 11e-9)
    with pytest.raises(SimulationError):
        closed_loop.free_running(rises, train(2.6e-9, 4), 5e-9)


def test_free_running_refuses_garbled_edges():
    with pytest.raises(ValueError):
        closed_loop.free_running(0.1e-9 + 251 * PS * np.arange(80), [2.6e-9, np.nan, 10.6e-9], 12e-9)


def test_code_periods_leave_out_intervals_off_the_reference_period():
    rises, ckrs, rows = ring_with_codes([96, 104, 99, 92, 101, 100, 97])
    early = ckrs[0] - 1.9e-9
    rows = [row(fine=110, time_ps=round(early / PS) + 1)] + rows
    rows[0]["band"] = 0
    periods, codes = closed_loop.code_periods(rises, np.concatenate([[early], ckrs]), rows, 0)
    assert list(codes) == [96, 104, 99, 92, 101, 100, 97]


# WHOLE-TOP TUNING

def test_phase_at_interpolates_between_rises():
    rises = 1e-9 + 250 * PS * np.arange(10)
    np.testing.assert_allclose(closed_loop.phase_at(rises, [1e-9, 1.1e-9, 1.25e-9]), [0.0, 0.4, 1.0])


@pytest.mark.parametrize("times", [[0.5e-9], [4e-9], [np.nan]])
def test_phase_at_outside_the_edges_raises(times):
    with pytest.raises(SimulationError):
        closed_loop.phase_at(1e-9 + 250 * PS * np.arange(10), times)


@pytest.mark.parametrize("rises", [[1e-9], [1e-9, 1e-9, 1.2e-9], [1e-9, np.nan, 1.5e-9]])
def test_phase_at_refuses_garbled_rises(rises):
    with pytest.raises(SimulationError):
        closed_loop.phase_at(rises, [1.1e-9])


@pytest.mark.parametrize("period", [240 * PS, 260 * PS])
def test_window_frequency_counts_fractions_at_both_ends(period):
    rises = 0.13e-9 + period * np.arange(40)
    assert closed_loop.window_frequency(rises, 1.01e-9, 5.01e-9) == pytest.approx(1 / period, rel=1e-9)
    with pytest.raises(ValueError):
        closed_loop.window_frequency(rises, 5e-9, 1e-9)


@pytest.mark.parametrize("fcw", [10, 16, 20])
def test_top_windows_are_reference_periods_apart_from_code_changes(fcw):
    timing = closed_loop.Timing(fcw)
    windows = closed_loop.top_windows(3, timing)
    assert windows[0][:2] == (0.0, pytest.approx(closed_loop.TOP_FIRST_PERIODS / (fcw * 250e6)))
    for change, begin, end in windows:
        assert end - begin == pytest.approx(closed_loop.T_REF)
    for (_, _, end), (change, begin, _) in zip(windows, windows[1:]):
        assert change == pytest.approx(end + closed_loop.TOP_GAP_PERIODS * timing.period)
        assert begin == pytest.approx(change + closed_loop.TOP_SETTLE_PERIODS * timing.period)


@pytest.mark.parametrize("fine, span, count, fines", [(104, 32, 3, [72, 104, 136]), (10, 32, 3, [0, 32, 64]),
                                                     (250, 32, 3, [191, 223, 255]),
                                                     (3, 8, 3, [0, 8, 16]), (100, 32, 2, [68, 132])])
def test_local_codes_stay_in_range(fine, span, count, fines):
    assert [f for _, f in closed_loop.local_codes(7, fine, span, count)] == fines


@pytest.mark.parametrize("slope", [0.1 * PS, 0.2 * PS])
def test_local_line_finds_the_target_code(slope):
    codes = [(7, 72), (7, 104), (7, 136)]
    target_fine = 97
    periods = [250 * PS + slope * (f - target_fine) for _, f in codes]
    fine, period, found = closed_loop.local_line(codes, periods, 250 * PS)
    assert fine == target_fine and found == pytest.approx(slope, rel=1e-9)
    assert period == pytest.approx(250 * PS, rel=1e-9)


@pytest.mark.parametrize("period, code", [(250.07 * PS, 101), (249.6 * PS, 103), (250.5 * PS, 99)])
def test_anchored_code_moves_toward_the_target(period, code):
    fine, found = closed_loop.anchored_code(101, period, 0.2 * PS, 250 * PS)
    assert fine == code
    assert found == pytest.approx(period + 0.2 * PS * (code - 101), rel=1e-12)
    assert abs(found - 250 * PS) <= 0.1 * PS + 1e-18


@pytest.mark.parametrize("period, slope", [(np.nan, 0.2 * PS), (250 * PS, 0.0), (-1.0, 0.2 * PS)])
def test_anchored_code_refuses_garbled_input(period, slope):
    with pytest.raises(ValueError):
        closed_loop.anchored_code(101, period, slope, 250 * PS)


def test_local_line_refuses_a_falling_period():
    with pytest.raises(SimulationError):
        closed_loop.local_line([(7, 72), (7, 104), (7, 136)], [251 * PS, 250 * PS, 249 * PS], 250 * PS)


@pytest.mark.parametrize("codes, periods", [([(7, 72), (8, 104)], [250 * PS, 251 * PS]),
                                            ([(7, 72), (7, 72)], [250 * PS, 251 * PS]),
                                            ([(7, 72), (7, 104)], [250 * PS, np.nan]),
                                            ([(7, 72), (7, 104)], [250 * PS])])
def test_local_line_refuses_garbled_input(codes, periods):
    with pytest.raises(ValueError):
        closed_loop.local_line(codes, periods, 250 * PS)


TOP = (closed_loop.ROOT / "spice" / "kayra.sp").read_text()
LINES = closed_loop.LINES_B + closed_loop.LINES_F


def buffer_inputs(deck):
    instances = [fields[:fields.index("$")] if "$" in fields else fields for fields in element_lines(deck, "X")]
    return {fields[3] for fields in instances if len(fields) == 6 and "ASAP7" in fields[5]}


def test_top_ring_deck_sets_codes_at_the_logic_pins():
    codes = [(7, 72), (7, 104), (7, 136)]
    timing = closed_loop.Timing(16)
    windows = closed_loop.top_windows(3, timing)
    deck, stop, saved = closed_loop.top_ring_deck("* header", "* cells", TOP, codes, windows, timing,
                                                  closed_loop.FORMER)
    sources = {fields[0]: fields for fields in element_lines(deck, "V")}
    resistors = {fields[1]: fields[2] for fields in element_lines(deck, "R")}
    levels = [closed_loop.code_levels(*code) for code in codes]
    for line in LINES:
        assert sources[f"V{line}"][1] == f"{line}_q" and resistors[f"{line}_q"] == line
        if len({level[line] for level in levels}) == 1:
            assert sources[f"V{line}"][3] == ("{vdd}" if levels[0][line] else "{0}")
        else:
            assert "PWL" in " ".join(sources[f"V{line}"])
    assert buffer_inputs(deck) == set(LINES)
    assert not any(line.startswith("a") for line in deck.splitlines())
    assert "Cclock clk_out 0 100f" in deck and "xtop.t0" in saved
    assert stop == pytest.approx(windows[-1][2] + closed_loop.TOP_GAP_PERIODS * timing.period)
    assert "3.00e-12 uic" in deck


def test_top_ring_deck_holds_lines_at_the_top_pins():
    codes = [(7, 72), (7, 104)]
    timing = closed_loop.Timing(12)
    deck, _, _ = closed_loop.top_ring_deck("* header", "* cells", TOP, codes, closed_loop.top_windows(2, timing),
                                           timing, closed_loop.SHORTCUTS)
    sources = {fields[0]: fields for fields in element_lines(deck, "V")}
    resistors = {fields[0]: fields[1:] for fields in element_lines(deck, "R")}
    assert buffer_inputs(deck) == set()
    for line in LINES:
        assert sources[f"V{line}"][1:3] == [line, "0"]
        (name,) = [name for name, fields in resistors.items() if fields[0] == line and name.endswith("_held")]
        assert float(resistors[name][2]) == osc.BUFFER_OUTPUT
    assert "3.50e-12 uic" in deck     # below FCW 16 the step stays at 3.5 ps


def test_tuning_step_follows_the_period():
    for fcw, step in ((16, "3.50e-12"), (20, "2.80e-12"), (18, "3.11e-12"), (10, "3.50e-12")):
        timing = closed_loop.Timing(fcw)
        deck, _, _ = closed_loop.top_ring_deck("* header", "* cells", TOP, [(7, 72)], closed_loop.top_windows(1, timing),
                                               timing, closed_loop.SHORTCUTS)
        assert f"0 {step} uic" in deck


# RING START

def ic_values(deck):
    values = {}
    for line in deck.splitlines():
        if line.startswith(".ic "):
            for entry in line.split()[1:]:
                name, value = entry.split("=")
                values[name[2:-1]] = value
    return values


def test_start_ic_starts_every_off_plate_at_its_node():
    values = ic_values("\n".join(closed_loop.start_ic(3, 131)))     # b0 b1 on, f0 f1 and f5..f8 on
    off = ["b2", "b3", "b4", "f2", "f3", "f4", "f9", "f10", "f11"]
    for stage in range(5):
        node = "{vdd}" if stage % 2 else "0"
        assert values[f"xtop.p{stage}"] == node
        for line in off:
            assert values[f"xtop.xring.x{stage}.x{line}.xu.plate"] == node
        assert not any(name.startswith(f"xtop.xring.x{stage}.x{line}.") for name in values
                       for line in ("b0", "b1", "f0", "f1", "f5", "f8"))
    assert len(values) == 5 * (1 + len(off))


def test_start_ic_follows_the_code():
    low = ic_values("\n".join(closed_loop.start_ic(0, 0)))
    high = ic_values("\n".join(closed_loop.start_ic(31, 255)))
    assert len(low) == 5 * 18 and len(high) == 5
    assert "xtop.xring.x1.xb4.xu.plate" in low and "xtop.xring.x1.xb4.xu.plate" not in high


def test_whole_top_decks_start_from_the_code_they_run(tmp_path):
    timing = closed_loop.Timing(16)
    codes = [(7, 72), (7, 104)]
    deck, _, _ = closed_loop.top_ring_deck("* header", "* cells", TOP, codes, closed_loop.top_windows(2, timing),
                                           timing, closed_loop.SHORTCUTS)
    assert ic_values(deck) == ic_values("\n".join(closed_loop.start_ic(7, 72)))
    vvp = tmp_path / "kayra.vvp"
    vvp.write_text("")
    deck, _, _ = closed_loop.transistor_deck("* header", "* cells", TOP, vvp, tmp_path, 10, 3.1e-9, timing, {},
                                             2e-12, (6, 210))
    assert ic_values(deck) == ic_values("\n".join(closed_loop.start_ic(6, 210)))


def test_plates_of_the_ring_netlist_are_found():
    closed_loop.check_plates(spice.netlist_text(["ring"]))


@pytest.mark.parametrize("old, new", [("Xf3 out f3 window", "Xf3 out f4 window"),
                                      ("Xb4 out b4 window", "Xb5 out b4 window"),
                                      ("Xu out on window window_b vss vdd bank_cell n={n} pass",
                                       "Xunit out on window window_b vss vdd bank_cell n={n} pass"),
                                      ("Xu out on window window_b vss vdd bank_cell n={n}\n",
                                       "Xunit out on window window_b vss vdd bank_cell n={n}\n")])
def test_plates_of_a_changed_ring_are_refused(old, new):
    netlist = spice.netlist_text(["ring"])
    assert old in netlist
    with pytest.raises(spice.SimulationError):
        closed_loop.check_plates(netlist.replace(old, new))


# HELD LINES

def test_moving_lines_are_the_lines_a_nearby_code_changes():
    moving = closed_loop.moving_lines(7, 100, span=3)
    near = [closed_loop.code_levels(7, fine) for fine in range(97, 104)]
    assert moving == [line for line in LINES if len({level[line] for level in near}) > 1]
    assert set(moving) == {"f0", "f1", "f2"}
    assert set(closed_loop.moving_lines(7, 128, span=3)) == {"f0", "f1", "f2", "f3", "f4", "f8"}
    assert not set(closed_loop.moving_lines(7, 100)) & set(closed_loop.LINES_B)


def test_held_levels_leave_out_the_moving_lines():
    moving = closed_loop.moving_lines(7, 100)
    held = closed_loop.held_levels(7, 100, moving)
    assert set(held) == set(LINES) - set(moving)
    assert all(held[line] == level for line, level in closed_loop.code_levels(7, 100).items() if line in held)


def test_check_held_passes_codes_the_buffers_follow():
    held = closed_loop.held_levels(7, 100, closed_loop.moving_lines(7, 100))
    closed_loop.check_held([row(fine=fine) | {"band": 7} for fine in (95, 100, 110)], held)


@pytest.mark.parametrize("band, fine", [(8, 100), (7, 127), (7, 0)])
def test_check_held_refuses_a_code_a_held_line_misses(band, fine):
    held = closed_loop.held_levels(7, 100, closed_loop.moving_lines(7, 100, span=8))
    with pytest.raises(SimulationError):
        closed_loop.check_held([row(fine=100) | {"band": 7}, row(fine=fine) | {"band": band}], held)


def test_check_held_refuses_an_empty_log():
    with pytest.raises(SimulationError):
        closed_loop.check_held([], {"b0": True})


def test_held_top_replaces_only_the_named_buffers():
    top = closed_loop.held_top(TOP, ["b1", "f7"])
    assert buffer_inputs(top) == set(LINES) - {"b1", "f7"}
    held = [fields for fields in element_lines(top, "R") if fields[0].endswith("_held")]
    assert sorted(fields[1] for fields in held) == ["b1", "f7"]
    assert all(fields[2] == "bl1" or fields[2] == "fl7" for fields in held)


@pytest.mark.parametrize("lines", [["b99"], ["f7", "f7"]])
def test_held_top_refuses_a_line_without_one_buffer(lines):
    with pytest.raises(SimulationError):
        closed_loop.held_top(TOP, lines)


# WINDOWS IN RING PERIODS

@pytest.mark.parametrize("fcw", [10, 12, 16, 20])
@pytest.mark.parametrize("phase", [0.0, 0.3, 0.77])
def test_start_windows_hold_enough_edges_at_every_command_word(fcw, phase):
    timing = closed_loop.Timing(fcw)
    for slow in (1.0, 1.15):
        period = timing.period * slow
        rises = phase * period + period * np.arange(200)
        for begin, end in ((timing.ring_start, timing.pre_stop),
                           (timing.transistor_ring_start, timing.transistor_pre_stop)):
            assert np.count_nonzero((rises >= begin) & (rises <= end)) >= closed_loop.START_EDGES
    assert timing.early_release < timing.early_ref < timing.early_end < timing.transistor_ring_start
    assert timing.pre_stop < timing.earliest and timing.transistor_pre_stop < timing.transistor_earliest


def test_windows_scale_with_the_ring_period():
    fast, slow = closed_loop.Timing(20), closed_loop.Timing(10)
    assert slow.earliest == pytest.approx(2 * fast.earliest)
    assert slow.early_high == pytest.approx(2 * fast.early_high)
    assert closed_loop.Timing(16).earliest == pytest.approx(2.35e-9)
    assert closed_loop.Timing(16).fcw_step == 16.25 and closed_loop.Timing(16).target == 4e9


@pytest.mark.parametrize("fcw", [9, 21, 16.0, True, "16"])
def test_timing_refuses_a_command_word_outside_the_range(fcw):
    with pytest.raises(ValueError):
        closed_loop.Timing(fcw)


@pytest.mark.parametrize("environ, fcw", [({}, 16), ({"KAYRA_LOOP_FCW": "10"}, 10), ({"KAYRA_LOOP_FCW": " 20\n"}, 20)])
def test_timing_from_the_environment(environ, fcw):
    assert closed_loop.timing_from(environ).fcw == fcw


@pytest.mark.parametrize("text", ["", "ten", "16.5", "25"])
def test_timing_from_a_garbled_environment_raises(text):
    with pytest.raises(ValueError):
        closed_loop.timing_from({"KAYRA_LOOP_FCW": text})


@pytest.mark.parametrize("fine, distance", [(104, 9), (96, 1), (95, 1), (111, 16), (5, 27), (250, 27)])
def test_carry_distance(fine, distance):
    assert closed_loop.carry_distance(fine) == distance


def test_carry_distance_refuses_a_code_outside_the_range():
    with pytest.raises(ValueError):
        closed_loop.carry_distance(256)


# DIVIDER AND FLOP DELAYS

def test_delays_after_latest_cause():
    causes = [0.0, 100.0, 200.0]
    effects = [30.0, 112.0, 260.0, 350.0]
    np.testing.assert_allclose(closed_loop.delays_after(causes, effects, 70.0), [30.0, 12.0, 60.0])


def test_delays_after_none_in_limit_raises():
    with pytest.raises(SimulationError):
        closed_loop.delays_after([0.0], [-5.0, 90.0], 50.0)


def divider_waves(q_delay=27 * PS, ripple=21 * PS, flop=18 * PS, parity=16 * PS, shot=33 * PS):
    period = T_RING
    time = grid(20e-9)
    t0, t0_rises = clock(time, 0.1e-9, period)
    t0_falls = t0_rises + period / 2
    q_edges = t0_rises + q_delay
    q_level = np.arange(1, len(q_edges) + 1) % 2
    waves = {"time": time, "t0": t0, "q": steps(time, q_edges, VDD * q_level)}
    bits, clock_edges = [], q_edges[q_level == 0]
    for index in range(4):
        toggles = clock_edges + ripple
        level = np.arange(1, len(toggles) + 1) % 2
        waves[f"xcounter.r{index}"] = steps(time, toggles, VDD * level)
        bits.append(toggles)
        clock_edges = toggles[level == 0]
    refs = 1e-9 + 4e-9 * np.arange(4)
    ckrs = refs + 1.5 * period + 60 * PS
    waves["ref"] = pulses(time, refs, 2e-9)
    waves["ckr"] = pulses(time, ckrs, 2e-9)
    waves["p"] = steps(time, refs + parity, [VDD, 0.0, VDD, 0.0])
    for index in range(7):
        waves[f"o{index}"] = steps(time, ckrs + flop, [VDD * ((k + index) % 2) for k in range(4)])
    shots = np.array([t0_falls[t0_falls > c][1] for c in ckrs])
    for index in range(7, 11):
        waves[f"o{index}"] = steps(time, shots + shot, [VDD * ((k + index) % 2) for k in range(4)])
    return waves


def test_divider_delays_known_values():
    found = closed_loop.divider_delays(divider_waves(), VDD, T_RING)
    assert found == {"Q_DELAY": 27, "RIPPLE_DELAY": 21, "FLOP_DELAY": 18, "PARITY_DELAY": 16, "SHOT_DELAY": 33}


def test_divider_delays_unequal_in_both_orders():
    first = closed_loop.divider_delays(divider_waves(q_delay=20 * PS, ripple=30 * PS), VDD, T_RING)
    second = closed_loop.divider_delays(divider_waves(q_delay=30 * PS, ripple=20 * PS), VDD, T_RING)
    assert (first["Q_DELAY"], first["RIPPLE_DELAY"]) == (20, 30)
    assert (second["Q_DELAY"], second["RIPPLE_DELAY"]) == (30, 20)


def test_divider_delays_missing_node_raises():
    waves = divider_waves()
    del waves["xcounter.r2"]
    with pytest.raises(KeyError):
        closed_loop.divider_delays(waves, VDD, T_RING)


def test_divider_delays_flat_output_raises():
    waves = divider_waves()
    waves["p"] = np.zeros_like(waves["time"])
    with pytest.raises(SimulationError):
        closed_loop.divider_delays(waves, VDD, T_RING)


def test_delay_defines_written_and_complete(tmp_path):
    delays = {"Q_DELAY": 27, "RIPPLE_DELAY": 21, "FLOP_DELAY": 18, "PARITY_DELAY": 16, "SHOT_DELAY": 33}
    path = closed_loop.delay_defines(delays, tmp_path / "delays.svh")
    assert path.read_text().splitlines()[0] == "`define Q_DELAY 27"
    assert path.read_text().splitlines()[-1] == f"`define BAND_LINES {len(closed_loop.LINES_B)}"
    del delays["SHOT_DELAY"]
    with pytest.raises(ValueError):
        closed_loop.delay_defines(delays, tmp_path / "delays.svh")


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

@pytest.mark.parametrize("period", [200e-12, 400e-12])
def test_cycles_per_reference(period):
    assert readout.cycles_per_reference(period) == readout.CYCLES_PER_REFERENCE


@pytest.mark.parametrize("period", [0.0, -200e-12])
def test_cycles_per_reference_refuses_a_bad_period(period):
    with pytest.raises(ValueError):
        readout.cycles_per_reference(period)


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

def readout_waves(words, ref_period, ckr_delay=300 * PS, ring_period=200 * PS, start=0.5e-9):
    refs = start + ref_period * np.arange(len(words))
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


def slice_waves(cycles=12, slip_at=None, start=0.5e-9):
    """Words that decode, by the read-out rule, to the count and tenth at each reference edge."""
    ring = 200 * PS
    ref_period = 6 * ring + 23 * PS
    _, refs, rises = readout_waves([0] * cycles, ref_period, start=start)
    words = []
    for index, edge in enumerate(refs):
        count, fraction = phase_at(rises, edge) if edge > rises[1] else (int(np.sum(rises <= edge)), 0.5)
        count += 3 + (index == slip_at)
        words.append(ENCODE[(count % 32, int(fraction * 10))])
    return readout_waves(words, ref_period, start=start)[0]


@pytest.mark.parametrize("warmup", [1, 2])
def test_slice_errors_small_for_true_words(warmup):
    # the last edge lacks its second CKR edge, and the first after the warm-up starts the unwrap
    errors = readout.slice_errors(slice_waves(), VDD, 6, warmup)
    assert len(errors) == 12 - 1 - warmup
    assert np.all(errors < 0.2)


def test_slice_errors_start_from_an_edge_before_two_t0_rises():
    """The cycle that only starts the unwrap needs no phase from the waveform."""
    errors = readout.slice_errors(slice_waves(start=0.15e-9), VDD, 6, 1)
    assert len(errors) == 10 and np.all(errors < 0.2)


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
    band_nodes, fine_nodes = closed_loop.LINES_B, closed_loop.LINES_F
    levels = osc.line_levels(band, fine)
    nodes = {name: VDD * level for name, level in zip(band_nodes + fine_nodes, levels)}
    period = evaluate(standins.code_period_expr(fit, band_nodes, fine_nodes), **nodes)
    assert period == pytest.approx(fit.period(band, fine), rel=2e-6)


def thermometer(code):
    return [index < code for index in range(31)]


def binary(code):
    return [bool(code >> index & 1) for index in range(5)]


@pytest.mark.parametrize("levels_of, count, weights", [(thermometer, 31, [1.0] * 31),
                                                       (binary, 5, [1.0, 2.0, 4.0, 8.0, 16.0])])
def test_line_weights_of_thermometer_and_binary_codes(levels_of, count, weights):
    assert standins.line_weights(levels_of, range(32), count) == weights


def test_line_weights_refuse_a_code_that_is_not_a_weighted_sum():
    with pytest.raises(ValueError):
        standins.line_weights(lambda code: [code >= 1, code >= 3], range(4), 2)
    with pytest.raises(ValueError):
        standins.line_weights(binary, range(32), 31)


def test_code_weights_follow_the_ring_code():
    band, fine = standins.code_weights(len(closed_loop.LINES_B), len(closed_loop.LINES_F))
    for code in (0, 5, 16, 31):
        levels = osc.line_levels(code, 0)[:len(band)]
        assert sum(w for w, level in zip(band, levels) if level) == code
    assert fine == [1.0, 2.0, 4.0, 8.0, 16.0] + [32.0] * 7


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


# STIMULI THROUGH A SOURCE IMPEDANCE

def element_lines(deck, kind):
    return [line.split() for line in deck.splitlines() if line[:1].upper() == kind]


def test_reference_pin_has_pad_capacitance():
    lines = standins.reference_pin(2.5e-9, 4e-9)
    deck = "\n".join(lines)
    (source,) = element_lines(deck, "V")
    (resistor,) = element_lines(deck, "R")
    (capacitor,) = element_lines(deck, "C")
    assert resistor[1:] == [source[1], "ref_in", "50"]
    assert capacitor[1:3] == ["ref_in", "0"] and float(capacitor[3]) == pytest.approx(50e-15)
    assert "3.0e-11 3.0e-11" in deck


@pytest.mark.parametrize("resistance, load", [(0.0, 1e-15), (50.0, 0.0), (50.0, np.nan)])
def test_driven_pin_refuses_a_bare_gate(resistance, load):
    with pytest.raises(ValueError):
        spice.driven_pin("x", "node", "DC 0", resistance, load)


def test_transistor_deck_reaches_code_lines_through_pins(tmp_path):
    vvp = tmp_path / "kayra.vvp"
    vvp.write_text("")
    timing = closed_loop.Timing(16)
    deck, stop, saved = closed_loop.transistor_deck("* header", "* cells", TOP, vvp, tmp_path, 10, 2.6e-9, timing,
                                                    {}, 2e-12, (7, 100))
    bridge = next(line for line in deck.splitlines() if line.startswith("alogic_out "))
    driven = bridge.split("] [")[1].rstrip("] logic_dac").split()
    assert len(driven) == 17 and all(node.endswith("_q") for node in driven)
    resistors = {fields[1]: fields[2] for fields in element_lines(deck, "R")}
    capacitors = {fields[1] for fields in element_lines(deck, "C")}
    for node in driven:
        assert resistors[node] == node[:-2] and node[:-2] in capacitors
    top = next(line for line in deck.splitlines() if line.startswith("Xtop "))
    assert " b0 " in top and " f11 " in top and "ref_in" in top
    assert "ref_in" in capacitors
    assert "wdclk" in next(line for line in deck.splitlines() if line.startswith("alogic_in "))
    assert stop == pytest.approx(2.6e-9 + 44e-9 + closed_loop.LAST_CKR_PERIODS * timing.period)
    assert "xtrtol" not in deck and buffer_inputs(deck) == set(LINES)


def test_transistor_deck_holds_the_lines_the_loop_cannot_move(tmp_path):
    vvp = tmp_path / "kayra.vvp"
    vvp.write_text("")
    moving = closed_loop.moving_lines(7, 100)
    held = closed_loop.held_levels(7, 100, moving)
    deck, _, _ = closed_loop.transistor_deck("* header", "* cells", TOP, vvp, tmp_path, 10, 3.1e-9,
                                             closed_loop.Timing(16), held, 3.5e-12, (7, 100))
    assert buffer_inputs(deck) == set(moving)
    sources = {fields[0]: fields for fields in element_lines(deck, "V")}
    resistors = {fields[1]: fields[2] for fields in element_lines(deck, "R")}
    for line, level in held.items():
        assert sources[f"V{line}_held"][1:] == [line, "0", "{vdd}" if level else "{0}"]
        assert resistors[f"{line}_q"] == f"{line}_open"
    for line in moving:
        assert resistors[f"{line}_q"] == line
    assert "3.50e-12 uic" in deck


def pulse_fields(fields):
    return [float(value) for value in " ".join(fields[3:]).replace("PULSE(", "").replace(")", "").split()[2:]]


def test_early_reference_puts_a_short_pulse_before_the_train():
    timing = closed_loop.Timing(16)
    lines = closed_loop.early_reference(2.9e-9, 11e-9, timing)
    sources = {fields[0]: fields for fields in element_lines("\n".join(lines), "V")}
    early, train = sources["Vearly"], sources["Vref"]
    assert train[2] == early[1] and early[2] == "0"
    delay, rise, fall, high, period = pulse_fields(early)
    assert (delay, high) == (pytest.approx(0.8e-9), pytest.approx(0.7e-9)) and period > 11e-9
    delay, rise, fall, high, period = pulse_fields(train)
    assert delay == pytest.approx(2.9e-9) and period == pytest.approx(closed_loop.T_REF)
    assert rise == fall == standins.REF_EDGE
    resistors = {fields[0]: fields for fields in element_lines("\n".join(lines), "R")}
    assert resistors["Rref"][1:] == [train[1], "ref_in", "50"]
    (capacitor,) = element_lines("\n".join(lines), "C")
    assert capacitor[1:3] == ["ref_in", "0"] and float(capacitor[3]) == pytest.approx(50e-15)
    assert any(line.startswith("Vrst") and f"{timing.early_release:.4e}" in line for line in lines)


def test_early_reference_refuses_a_train_inside_the_pulse():
    with pytest.raises(ValueError):
        closed_loop.early_reference(1.8e-9, 11e-9, closed_loop.Timing(16))


# STARTING PHASE

@pytest.mark.parametrize("preset, phase", [(0.2, 0.95), (0.4, 0.75), (-0.2, 0.35), (0.0, 0.15)])
def test_target_phase(preset, phase):
    assert closed_loop.target_phase(preset) == pytest.approx(phase)


@pytest.mark.parametrize("phase", [0.05, 0.34, 0.75, 0.95])
def test_target_phase_gives_preset_through_alignment(phase):
    """The RTL's rule: R on the F = 1|2 boundary nearest V + 0.05 UI + preset, from F and the preset tenths."""
    preset = (0.15 - phase) % 1.0
    preset = round(preset - 1.0, 1) if preset > 0.5 else round(preset, 1)
    F = int(closed_loop.target_phase(preset) * 10)
    tenths = round(preset * 10) % 10
    whole = (round(preset * 10) - tenths) // 10
    total = F + tenths
    steps = whole + (2 if total >= 17 else 1 if total >= 7 else 0)
    error = steps + 0.2 - closed_loop.target_phase(preset) - 0.05
    assert error == pytest.approx(preset, abs=1e-9)


@pytest.mark.parametrize("period", [248e-12, 251.3e-12])
@pytest.mark.parametrize("preset", [0.2, 0.4])
def test_aligned_start_puts_aligning_edge_on_target(period, preset):
    rises = 0.137e-9 + period * np.arange(12)
    start = closed_loop.aligned_start(rises, preset, 2.5e-9, 1e-9)
    assert 2.5e-9 <= start < 2.5e-9 + period
    edge = start + closed_loop.ALIGN_EDGE * closed_loop.T_REF + closed_loop.REF_DELAY
    phase = ((edge - rises[0]) / period) % 1.0
    assert phase == pytest.approx(closed_loop.target_phase(preset), abs=1e-6)


@pytest.mark.parametrize("period", [248e-12, 251.3e-12])
def test_aligned_start_on_the_first_train_edge(period):
    rises = 0.137e-9 + period * np.arange(12)
    start = closed_loop.aligned_start(rises, 0.2, 2.9e-9, 1.6e-9, align_edge=0)
    assert 2.9e-9 <= start < 2.9e-9 + period
    phase = ((start + closed_loop.REF_DELAY - rises[0]) / period) % 1.0
    assert phase == pytest.approx(closed_loop.target_phase(0.2), abs=1e-6)


def test_aligned_start_needs_ring_edges():
    with pytest.raises(SimulationError):
        closed_loop.aligned_start(np.array([0.1e-9, 1.1e-9, 1.35e-9, 1.6e-9, 1.85e-9]), 0.2, 2.5e-9, 1.2e-9)


# LOGIC SETTINGS

def setting():
    from kayra.model import zdomain
    return closed_loop.Setting(band=14, fine=137, k=0.0074, h=150.2, fast=zdomain.setting(10e6),
                               normal=zdomain.setting(3.5e6))


@pytest.mark.parametrize("preset", [0.2, 0.4, -0.3])
def test_logic_defines_are_accepted_by_the_wrapper(preset):
    defines = closed_loop.logic_defines(setting(), preset, 16, 16.25, 14)
    for name, value in defines.items():
        cosim.define_text(name, value)
    assert defines["PRESET_PHASE"] == round(preset * 80)
    assert defines["START_MODE"] == 1 and defines["GAIN_SELECT"] == 1 and defines["M0"] == closed_loop.M0
    assert (defines["FCW_START"], defines["FCW_STEP"], defines["STEP_CYCLE"]) == (16, 16.25, 14)
    assert defines["KP_10MHZ"] * 0.0074 * 80 == pytest.approx(defines["ALPHA_10MHZ"])


def test_first_move_finds_the_first_new_code():
    rows = [row(fine=137, time_ps=1000), row(fine=137, time_ps=5000), row(fine=133, time_ps=9000)]
    assert closed_loop.first_move(rows, 137) == pytest.approx(9e-9)
    with pytest.raises(SimulationError):
        closed_loop.first_move(rows[:2], 137)


# MODEL FROM THE SETTLING RUN'S START

def test_registers_follow_the_wrapper():
    defines = closed_loop.logic_defines(setting(), 0.4, 16, 16.25, 14)
    values = closed_loop.registers(defines)
    assert values["fcw"] == 256 and values["mode"] == 2 and values["start"] == 1 and values["M0"] == closed_loop.M0
    assert closed_loop.registers(closed_loop.logic_defines(setting(), 0.4, 12))["fcw"] == 192
    assert values["preset_phase"] == 4
    assert values["preset_band"] == 14 and values["preset_fine"] == 137
    assert values["k"] == round(0.0074 * 327680) and values["h"] == round(150.2 * 16)
    assert values["kp_fast"] == round(defines["KP_10MHZ"] * 2**24)
    assert closed_loop.registers(closed_loop.logic_defines(setting(), -0.3, 16))["preset_phase"] == 0xFF7


def test_reference_steps_finds_the_faster_advance():
    r80s = [0, 0] + [16 + 1280 * k for k in range(6)] + [16 + 1280 * 5 + 1300 * k for k in range(1, 5)]
    assert closed_loop.reference_steps(r80s, 16) == 8
    with pytest.raises(SimulationError):
        closed_loop.reference_steps(r80s[:8], 16)
    slower = [0, 0] + [16 + 800 * k for k in range(6)] + [16 + 800 * 5 + 820 * k for k in range(1, 5)]
    assert closed_loop.reference_steps(slower, 10) == 8
    with pytest.raises(SimulationError):
        closed_loop.reference_steps(slower, 16)


def test_model_aligns_at_the_preset_and_corrects():
    values = setting()
    # 250 ps at the preset code, with a fine step of 0.0074 UI at FCW 16
    fit = osc.OscFit(t0=108.245e-12, a_band=9e-12, a_fine=0.115e-12, a_cross=0.0)
    frequency = 1 / fit.period(values.band, values.fine)
    table = closed_loop.model_table(fit, frequency, values, 0.7, "tt", "test table")
    period = 1 / frequency
    rises = 0.1e-9 + period * np.arange(int(2.3e-9 / period) + 1)
    start = closed_loop.aligned_start(rises, 0.4, 2.5e-9, 1e-9, delay=0.0)
    rises = 0.1e-9 + period * np.arange(int(start / period) + 2)
    phase = standins.oscillator_phase(rises, start)
    defines = closed_loop.logic_defines(values, 0.4, 16, 16.25, 30)
    rows = closed_loop.model_response(table, defines, values, phase, 60, 0.7)
    errors = [row["e80"] / 80 for row in rows]
    assert errors[closed_loop.ALIGN_EDGE + 1] == pytest.approx(0.45)
    assert max(abs(e) for e in errors[20:27]) < 0.15
    assert closed_loop.reference_steps([row["R80"] for row in rows], 16) == 30
    assert max(errors[30:]) > 0.5
    true = closed_loop.model_errors(rows)
    assert true[0] == pytest.approx(0.4, abs=0.01)
    # the logic's V is the phase rounded down to a tenth, so its e sits up to a tenth above the true error
    above = np.array(errors[closed_loop.ALIGN_EDGE + 1:]) - true
    assert np.all(above > -1e-9) and np.all(above < 0.1)


def test_true_errors_known_values():
    decoded = [40.1, 56.3, 72.4]
    truth = [8.15, 24.32, 40.47]
    errors = closed_loop.true_errors(decoded, truth, [int(80 * 40.5), int(80 * 56.6), int(80 * 72.6)])
    np.testing.assert_allclose(errors, [0.3, 0.23, 0.08], atol=1e-9)


@pytest.mark.parametrize("decoded, truth, r80s", [([], [], []), ([1.0, 2.0], [1.0], [80, 160]),
                                                  ([1.0, np.nan], [1.0, 2.0], [80, 160])])
def test_true_errors_refuse_garbled_input(decoded, truth, r80s):
    with pytest.raises(ValueError):
        closed_loop.true_errors(decoded, truth, r80s)


def test_train_start_skips_the_early_pulse():
    refs = [0.8e-9] + list(3.01e-9 + 4e-9 * np.arange(12))
    assert closed_loop.train_start(refs) == pytest.approx(3.01e-9)
    assert closed_loop.train_start(refs[::-1]) == pytest.approx(3.01e-9)
    with pytest.raises(SimulationError):
        closed_loop.train_start([0.8e-9, 3.01e-9])
    with pytest.raises(ValueError):
        closed_loop.train_start([0.8e-9, np.nan, 7.01e-9])


def transistor_case(scale=1.0, frequency_scale=1.0, lead=0.0):
    """A transistor run made from the model itself: the model's own errors, from the same start.

    With a lead the samplers' ring runs that many UI ahead of t0, where the run's errors are measured.
    """
    values = setting()
    fit = osc.OscFit(t0=108.245e-12, a_band=9e-12, a_fine=0.115e-12, a_cross=0.0)
    frequency = 1 / fit.period(values.band, values.fine)
    table = closed_loop.model_table(fit, frequency, values, 0.7, "tt", "test table")
    defines = closed_loop.logic_defines(values, 0.2, 16)
    rises = 0.1e-9 + np.arange(200) / frequency
    first = closed_loop.aligned_start(rises, 0.2, 3e-9, 1e-9, delay=0.0, align_edge=0)
    phase = standins.oscillator_phase(rises, first) - frequency * closed_loop.T_REF + 32 + lead
    model = closed_loop.model_response(table, defines, values, phase, 13, 0.7)
    errors = scale * (closed_loop.model_errors(model) + lead)
    refs = np.concatenate([[0.8e-9], first + closed_loop.T_REF * np.arange(12)])
    # CKR edges: one at power-up, the early pulse's, then one after each train edge
    times = [1.3e-9] + list(first + 0.6e-9 + closed_loop.T_REF * np.arange(12))
    model = [row(state=0, time_ps=44)] + [dict(entry, time_ps=round(time / PS)) for entry, time in zip(model, times)]
    found = {"frequency": frequency * frequency_scale}
    return (model, rises, refs, errors, found), values, fit, defines


def test_transistor_agreement_of_the_model_with_itself():
    run, values, fit, defines = transistor_case()
    record = {}
    figure = closed_loop.transistor_agreement(run, values, fit, 0.7, "tt", record, defines, 0.0)
    assert figure == pytest.approx(0.0, abs=1e-6)
    assert len(record["transistor_model_e_ui"]) == 11
    assert record["transistor_model_e_ui"][0] == pytest.approx(0.2, abs=0.01)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_transistor_agreement_sees_a_response_of_another_size(scale):
    run, values, fit, defines = transistor_case(scale)
    figure = closed_loop.transistor_agreement(run, values, fit, 0.7, "tt", {}, defines, 0.0)
    assert figure == pytest.approx(100 * abs(1 - 1 / scale), rel=1e-6)


def test_transistor_agreement_sees_a_ring_off_its_tuning():
    run, values, fit, defines = transistor_case(frequency_scale=1.003)
    assert closed_loop.transistor_agreement(run, values, fit, 0.7, "tt", {}, defines, 0.0) > 20


def test_transistor_agreement_runs_the_model_on_the_samplers_phase():
    run, values, fit, defines = transistor_case(lead=0.05)
    frequency = run[4]["frequency"]
    assert closed_loop.transistor_agreement(run, values, fit, 0.7, "tt", {}, defines,
                                            0.05 / frequency) == pytest.approx(0.0, abs=1e-6)
    assert closed_loop.transistor_agreement(run, values, fit, 0.7, "tt", {}, defines, 0.0) > 5


def test_transistor_agreement_without_a_measured_frequency_raises():
    (rows, rises, refs, errors, _), values, fit, defines = transistor_case()
    with pytest.raises(SimulationError):
        closed_loop.transistor_agreement((rows, rises, refs, errors, {}), values, fit, 0.7, "tt", {}, defines, 0.0)


# BEHAVIOURAL RING FIT

@pytest.mark.parametrize("codes", [(8, 138), (20, 40)])
def test_local_fit_passes_through_the_measured_period(codes):
    coarse = osc.OscFit(t0=107.4e-12, a_band=15.9e-12, a_fine=0.1124e-12, a_cross=0.42e-15)
    slope = 0.1157e-12 * 1.2
    local = closed_loop.local_fit(coarse, codes, slope, 250.02e-12)
    assert local.period(*codes) == pytest.approx(250.02e-12, rel=1e-12)
    assert local.fine_step(codes[0]) == pytest.approx(slope, rel=1e-12)
    assert local.period(codes[0], codes[1] + 10) - local.period(*codes) == pytest.approx(10 * slope, rel=1e-9)


def test_code_periods_leave_out_other_bands():
    rises, ckrs, rows = ring_with_codes([96, 104, 99, 92, 101, 100, 97])
    rows[2]["band"] = rows[5]["band"] = 1
    periods, codes = closed_loop.code_periods(rises, ckrs, rows, 0)
    assert list(codes) == [96, 104, 92, 101, 97]


# RUN CPU

def test_run_cpu_reads_the_last_figure_of_each_log(tmp_path):
    (tmp_path / "ring" / "aim").mkdir(parents=True)
    (tmp_path / "ring" / "aim" / "top.log").write_text("x\ncpu_seconds_of_process = 12.5\ncpu_seconds_of_process = 40.25\n")
    (tmp_path / "settle").mkdir()
    (tmp_path / "settle" / "settle.log").write_text("cpu_seconds_of_process = 900.000\n")
    (tmp_path / "settle" / "broken.log").write_text("cpu_seconds_of_process = \n")
    assert closed_loop.run_cpu(tmp_path) == {"ring/aim/top": 40.25, "settle/settle": 900.0}


# SLOTS

def read_spans(path):
    return sorted(tuple(map(float, line.split())) for line in Path(path).read_text().splitlines())


@pytest.fixture
def no_slot_setting(monkeypatch):
    monkeypatch.delenv("KAYRA_SLOTS", raising=False)


@pytest.mark.parametrize("affinity, count", [({0, 1}, 2), (range(8), 8), ({5}, 1)])
def test_slot_count_follows_the_affinity(no_slot_setting, affinity, count):
    assert spice.slot_count(affinity) == count


def test_default_slots_take_the_process_affinity(no_slot_setting, tmp_path, monkeypatch):
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {2, 6})
    monkeypatch.setenv("KAYRA_SLOT_FOLDER", str(tmp_path / "two"))
    assert len(spice.default_slots().paths) == 2
    assert len(spice.Slots(tmp_path).paths) == 2


def test_slot_count_with_no_core_fails(no_slot_setting):
    with pytest.raises(SimulationError, match="no core"):
        spice.slot_count(set())


def test_kayra_slots_overrides_the_affinity(monkeypatch):
    monkeypatch.setenv("KAYRA_SLOTS", "3")
    assert spice.slot_count({0, 1}) == 3


@pytest.mark.parametrize("text", ["0", "-2", "", "eight", "2.5"])
def test_bad_kayra_slots_fails(tmp_path, monkeypatch, text):
    monkeypatch.setenv("KAYRA_SLOTS", text)
    monkeypatch.setenv("KAYRA_SLOT_FOLDER", str(tmp_path))
    with pytest.raises(SimulationError, match="KAYRA_SLOTS"):
        spice.slot_count({0, 1})
    with pytest.raises(SimulationError, match="KAYRA_SLOTS"):
        spice.default_slots()


def hold_worker_slot(folder, spans, taken):
    with spice.worker_slot("long", spice.Slots(folder, 1)):
        start = time.time()
        taken.set()
        time.sleep(0.6)
        Path(spans).write_text(f"{start} {time.time()}\n")


def test_worker_in_the_only_slot_holds_back_a_simulation(tmp_path, monkeypatch):
    from test_measure import FAKE_NGSPICE, install_ngspice

    install_ngspice(tmp_path, monkeypatch, FAKE_NGSPICE)
    monkeypatch.setenv("FAKE_TIMES", str(tmp_path / "ngspice.txt"))
    folder = tmp_path / "slots"
    folder.mkdir()
    context = multiprocessing.get_context("fork")
    taken = context.Event()
    worker = context.Process(target=hold_worker_slot, args=(folder, tmp_path / "worker.txt", taken))
    worker.start()
    assert taken.wait(10)
    spice.run("* deck\n", tmp_path / "run", "deck", stop_ns=1.0, priority="first", slots=spice.Slots(folder, 1))
    worker.join(10)
    assert worker.exitcode == 0
    (worker_start, worker_end), = read_spans(tmp_path / "worker.txt")
    (run_start, run_end), = read_spans(tmp_path / "ngspice.txt")
    assert run_start >= worker_end > worker_start


def test_two_slots_let_a_simulation_run_beside_a_worker(tmp_path, monkeypatch):
    from test_measure import FAKE_NGSPICE, install_ngspice

    install_ngspice(tmp_path, monkeypatch, FAKE_NGSPICE)
    monkeypatch.setenv("FAKE_TIMES", str(tmp_path / "ngspice.txt"))
    folder = tmp_path / "slots"
    folder.mkdir()
    slots = spice.Slots(folder, 2)
    started = threading.Event()
    ended = []

    def worker():
        with spice.worker_slot("long", slots):
            started.set()
            time.sleep(2.0)
            ended.append(time.time())

    thread = threading.Thread(target=worker)
    thread.start()
    assert started.wait(10)
    spice.run("* deck\n", tmp_path / "run", "deck", stop_ns=1.0, slots=slots)
    thread.join()
    (run_start, run_end), = read_spans(tmp_path / "ngspice.txt")
    assert run_start < ended[0]


def timed_case(spans, value):
    start = time.time()
    time.sleep(0.4)
    with open(spans, "a") as out:
        out.write(f"{start} {time.time()}\n")
    return 2 * value


def test_model_cases_take_slots_in_turn(tmp_path, monkeypatch):
    from test_model_bench import load_bench

    monkeypatch.setenv("KAYRA_SLOTS", "1")
    monkeypatch.setenv("KAYRA_SLOT_FOLDER", str(tmp_path / "slots"))
    bench = load_bench()
    pool = bench.Pool(workers=2)
    try:
        results = [pool.submit(timed_case, tmp_path / "cases.txt", value) for value in (3, 5)]
        assert [job.result(timeout=20) for job in results] == [6, 10]
    finally:
        pool.close()
    first, second = read_spans(tmp_path / "cases.txt")
    assert second[0] >= first[1]


# RUN AGAIN AT THE FORMER STEP

def stub_runs(monkeypatch, failures):
    calls = []

    def run(deck, folder, name, stop_ns=None, priority=None):
        calls.append((deck, name))
        if failures:
            raise SimulationError(failures.pop(0))
        return ""

    monkeypatch.setattr(closed_loop.spice, "run", run)
    return calls


def test_run_stepped_reruns_a_stopped_deck_at_the_fallback(monkeypatch, tmp_path, capsys):
    calls = stub_runs(monkeypatch, ["top: ngspice failed (exit 1): doAnalyses: TRAN:  Timestep too small"])
    (tmp_path / "top.log").write_text("doAnalyses: TRAN:  Timestep too small\ntran_end = 4.71746e-08\n")
    stop, saved = closed_loop.run_stepped(lambda step: (f"step {step}", 1e-9, ["t0"]), tmp_path, "top", 3.5e-12, 2e-12)
    assert calls == [("step 3.5e-12", "top"), ("step 2e-12", "top_retry")]
    assert (stop, saved) == (1e-9, ["t0"])
    printed = capsys.readouterr().out
    assert "47.175 ns" in printed and "imestep" not in printed and "rror" not in printed


@pytest.mark.parametrize("message, step", [("top: ngspice failed (exit 1): singular matrix", 3.5e-12),
                                           ("top: transient stopped at 12.0 ns, wanted 40 ns", 2e-12)])
def test_run_stepped_passes_other_failures_on(monkeypatch, tmp_path, message, step):
    calls = stub_runs(monkeypatch, [message])
    with pytest.raises(SimulationError):
        closed_loop.run_stepped(lambda s: (f"step {s}", 1e-9, []), tmp_path, "top", step, 2e-12)
    assert len(calls) == 1


def test_run_stepped_fails_when_the_rerun_stops_too(monkeypatch, tmp_path):
    stub_runs(monkeypatch, ["top: transient stopped at 12.0 ns, wanted 40 ns"] * 2)
    with pytest.raises(SimulationError):
        closed_loop.run_stepped(lambda s: (f"step {s}", 1e-9, []), tmp_path, "top", 3.5e-12, 2e-12)


def step_check_folder(tmp_path, corner="ss", tran="tran 1p 4.8e-08 0 2.50e-12 uic", run="transistor", codes=None):
    """A finished bench's folder: the summary of the ss bench run at FCW 16 (with the tap delay it
    printed) and one deck."""
    import json
    (tmp_path / run).mkdir()
    (tmp_path / run / f"{run}.sp").write_text(f"loop\n.control\n{tran}\n.endc\n")
    (tmp_path / run / "kayra.vvp").write_text("")
    summary = json.loads((Path(__file__).parent / "cases" / "loop_summary_ss.json").read_text())
    summary["corner"] = corner
    summary["codes"] = codes or summary["codes"]
    (tmp_path / "summary.json").write_text(json.dumps(summary))
    return tmp_path


@pytest.mark.parametrize("corner, tran, error", [
    ("tt", "tran 1p 4.8e-08 0 2.50e-12 uic", ValueError),              # another corner's bench
    ("ss", "tran 1p 4.8e-08 0 3.00e-12 uic", ValueError),              # at neither step it compares
    ("ss", "tran 1p 4.8e-08 0 2.50e-12", SimulationError),              # garbled transient line
])
def test_step_check_refuses_a_bench_it_cannot_compare(monkeypatch, tmp_path, corner, tran, error):
    monkeypatch.setattr(closed_loop, "bench_inputs", lambda corner: ("* header", "* cells", TOP, 0.665))
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: pytest.fail("no run expected"))
    with pytest.raises(error):
        closed_loop.check_step(step_check_folder(tmp_path, corner, tran), "ss", closed_loop.Timing(16))


def test_step_check_refuses_a_summary_whose_codes_it_cannot_rebuild(monkeypatch, tmp_path):
    monkeypatch.setattr(closed_loop, "bench_inputs", lambda corner: ("* header", "* cells", TOP, 0.665))
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: pytest.fail("no run expected"))
    with pytest.raises(ValueError):
        closed_loop.check_step(step_check_folder(tmp_path, codes=[3, 130]), "ss", closed_loop.Timing(16))


def test_bench_setting_rebuilds_the_bench_gains(tmp_path):
    setting, local, frequency = closed_loop.bench_setting(step_check_folder(tmp_path), "ss", closed_loop.Timing(16))
    assert (setting.band, setting.fine) == (3, 131)
    assert setting.k == pytest.approx(0.019109853308279145, rel=1e-9)
    assert frequency == pytest.approx(3998272388.6263604, rel=1e-9)
    assert local.period(3, 131) == pytest.approx(1 / frequency, rel=1e-9)


def test_step_check_reruns_a_2_ps_deck_at_the_trial_step(monkeypatch, tmp_path):
    monkeypatch.setattr(closed_loop, "bench_inputs", lambda corner: ("* header", "* cells", TOP, 0.665))
    decks = []

    def run(deck, folder, name, stop_ns=None, priority=None):
        decks.append(deck)
        raise SimulationError("stopped here")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(SimulationError):
        closed_loop.check_step(step_check_folder(tmp_path, tran="tran 1p 4.8e-08 0 2.00e-12 uic"), "ss",
                               closed_loop.Timing(16))
    assert len(decks) == 1 and "tran 1p 4.8e-08 0 2.50e-12 uic" in decks[0]


def test_settle_check_reruns_the_deck_at_the_trial_step(monkeypatch, tmp_path):
    monkeypatch.setattr(closed_loop, "bench_inputs", lambda corner: ("* header", "* cells", TOP, 0.665))
    decks = []

    def run(deck, folder, name, stop_ns=None, priority=None):
        decks.append((deck, Path(folder), name))
        raise SimulationError("stopped here")

    monkeypatch.setattr(spice, "run", run)
    folder = step_check_folder(tmp_path, tran="tran 1p 3.6e-07 0 3e-12 uic", run="settle")
    with pytest.raises(SimulationError):
        closed_loop.check_settle(folder, "ss", closed_loop.Timing(16))
    ((deck, where, name),) = decks
    assert "tran 1p 3.6e-07 0 4.00e-12 uic" in deck and where == folder / "check_settle" and name == "settle"


def test_step_check_reruns_the_deck_at_the_former_step(monkeypatch, tmp_path):
    monkeypatch.setattr(closed_loop, "bench_inputs", lambda corner: ("* header", "* cells", TOP, 0.665))
    decks = []

    def run(deck, folder, name, stop_ns=None, priority=None):
        decks.append((deck, Path(folder), stop_ns))
        raise SimulationError("stopped here")

    monkeypatch.setattr(spice, "run", run)
    folder = step_check_folder(tmp_path)
    with pytest.raises(SimulationError):
        closed_loop.check_step(folder, "ss", closed_loop.Timing(16))
    ((deck, where, stop_ns),) = decks
    assert "tran 1p 4.8e-08 0 2.00e-12 uic" in deck and "2.50e-12" not in deck
    assert where == folder / "check_step" and (where / "kayra.vvp").is_file()
    assert stop_ns == pytest.approx(48.0)


def test_delay_deck_steps_reference_a_quarter_past_whole_periods():
    period = 250e-12
    edges = closed_loop.delay_edges(period)
    assert len(edges) == readout.WARMUP + closed_loop.DELAY_CYCLES + 1
    assert edges[0] == pytest.approx(readout.START)
    cycles = np.diff(edges) / period
    assert cycles == pytest.approx(np.full(len(cycles), 7.25))
    ring = standins.RingShape(rise_ps=40.0, tap_delay_ps=14.0, tap_rise_ps=14.0)
    deck, saved, stop = readout.walk_deck("* header", "* cells", ring, period, edges, 0.0, "delays",
                                          extra_saved=("q", "p"))
    assert "q" in saved and "p" in saved and stop > edges[-1]
