import os
import stat
import threading
from pathlib import Path

import numpy as np
import pytest

from kayra import measure, spice
from kayra.spice import SimulationError, figures, read_wrdata

CASES = Path(__file__).parent / "cases" / "measure"
PS = 1e-12


def square():
    return read_wrdata(CASES / "square.dat", ["clk", "data"])


def pulse_train(high_times, low_times, ramp=10 * PS, start_high=False, vdd=0.7):
    """Trapezoid wave from alternating plateau lengths, with linear ramps."""
    time, value = [0.0], [vdd if start_high else 0.0]
    plateaus = []
    for high, low in zip(high_times, low_times):
        plateaus += [(vdd, high), (0.0, low)] if start_high else [(0.0, low), (vdd, high)]
    for level, length in plateaus:
        if level != value[-1]:
            time.append(time[-1] + ramp)
            value.append(level)
        time.append(time[-1] + length)
        value.append(level)
    return np.array(time), np.array(value)


# CROSSINGS

def test_crossings_square_rise_and_fall():
    wave = square()
    rise = measure.crossings(wave["time"], wave["clk"], 0.35, "rise")
    fall = measure.crossings(wave["time"], wave["clk"], 0.35, "fall")
    np.testing.assert_allclose(rise / PS, [45, 245, 445], atol=1e-6)
    np.testing.assert_allclose(fall / PS, [145, 345, 545], atol=1e-6)


def test_crossings_interpolate_off_centre_level():
    wave = square()
    rise = measure.crossings(wave["time"], wave["clk"], 0.175, "rise")
    fall = measure.crossings(wave["time"], wave["clk"], 0.175, "fall")
    np.testing.assert_allclose(rise / PS, [42.5, 242.5, 442.5], atol=1e-6)
    np.testing.assert_allclose(fall / PS, [147.5, 347.5, 547.5], atol=1e-6)


def test_crossing_on_a_sample_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    np.testing.assert_allclose(measure.crossings(time, value, 0.5, "rise"), [1.0])
    np.testing.assert_allclose(measure.crossings(time, value, 0.5, "fall"), [3.0])


# PERIODS AND FREQUENCY

@pytest.mark.parametrize("start_high", [False, True])
@pytest.mark.parametrize("high, low", [(300, 100), (100, 300)])
def test_unequal_half_periods(start_high, high, low):
    time, value = pulse_train([high * PS] * 4, [low * PS] * 4, start_high=start_high)
    for edge in ("rise", "fall"):
        np.testing.assert_allclose(measure.periods(time, value, 0.35, edge) / PS, high + low + 20)
    rise = measure.crossings(time, value, 0.35, "rise")
    fall = measure.crossings(time, value, 0.35, "fall")
    after = fall[fall > rise[0]][: rise.size - 1]
    np.testing.assert_allclose((after - rise[: after.size]) / PS, high + 10)


@pytest.mark.parametrize("order", [(300, 500), (500, 300)])
def test_alternating_periods_keep_their_order(order):
    first, second = order
    highs = [first / 2 * PS, second / 2 * PS] * 3
    lows = [first / 2 * PS] + highs[:-1]
    time, value = pulse_train(highs, lows, ramp=5 * PS)
    expected = [first + 10, second + 10] * 3
    np.testing.assert_allclose(measure.periods(time, value, 0.35) / PS, expected[:5], atol=1e-6)


def chirp(f_start=4e9, f_stop=5e9, span=5e-9, step=0.25 * PS):
    slope = (f_stop - f_start) / span
    time = np.arange(0.0, span, step)
    value = np.sin(2 * np.pi * (f_start * time + 0.5 * slope * time**2))
    return time, value, f_start, slope


def chirp_time(cycles, f_start, slope):
    return (np.sqrt(f_start**2 + 2 * slope * cycles) - f_start) / slope


def test_chirp_crossings_and_periods():
    time, value, f_start, slope = chirp()
    rise = measure.crossings(time, value, 0.0, "rise")
    fall = measure.crossings(time, value, 0.0, "fall")
    cycles = np.arange(1, rise.size + 1)
    np.testing.assert_allclose(rise, chirp_time(cycles, f_start, slope), atol=1e-15)
    np.testing.assert_allclose(fall, chirp_time(np.arange(fall.size) + 0.5, f_start, slope), atol=1e-15)

    period = measure.periods(time, value, 0.0)
    np.testing.assert_allclose(period, np.diff(chirp_time(cycles, f_start, slope)), atol=2e-15)
    assert period[0] > period[-1]
    assert period[0] == pytest.approx(1 / 4.05e9, rel=0.01)
    assert period[-1] == pytest.approx(1 / 4.95e9, rel=0.01)


@pytest.mark.parametrize("skip", [0, 10])
def test_chirp_frequency_with_skip(skip):
    time, value, f_start, slope = chirp()
    rise = chirp_time(np.arange(1, 23), f_start, slope)
    expected = (rise.size - 1 - skip) / (rise[-1] - rise[skip])
    assert measure.frequency(time, value, 0.0, skip=skip) == pytest.approx(expected, rel=1e-9)


def test_frequency_of_square():
    wave = square()
    assert measure.frequency(wave["time"], wave["clk"], 0.35) == pytest.approx(5e9, rel=1e-9)
    assert measure.frequency(wave["time"], wave["clk"], 0.35, skip=1) == pytest.approx(5e9, rel=1e-9)


def test_too_few_crossings_raise():
    wave = square()
    with pytest.raises(ValueError):
        measure.frequency(wave["time"], wave["clk"], 0.35, skip=2)
    with pytest.raises(ValueError):
        measure.periods(wave["time"], wave["data"], 0.35, "rise")
    with pytest.raises(ValueError):
        measure.frequency(wave["time"], wave["clk"], 0.35, skip=-1)


# EDGE COUNT

def test_count_edges_half_open_interval():
    edges = np.array([1.0, 2.0, 3.0, 4.0])
    assert measure.count_edges(edges, 1.0, 3.0) == 2
    assert measure.count_edges(edges, 0.5, 4.0) == 4
    assert measure.count_edges(edges, 4.0, 9.0) == 0
    assert measure.count_edges([], 0.0, 1.0) == 0


def test_count_edges_on_waveform():
    wave = square()
    rise = measure.crossings(wave["time"], wave["clk"], 0.35, "rise")
    assert measure.count_edges(rise, 0.0, 300 * PS) == 2
    assert measure.count_edges(rise, 45 * PS, 445 * PS) == 2


def test_count_edges_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.count_edges([1.0, 2.0], 3.0, 1.0)
    with pytest.raises(ValueError):
        measure.count_edges([1.0, np.nan], 0.0, 3.0)


# LOGIC LEVELS

def test_levels_at_known_times():
    wave = square()
    at = np.array([20, 70, 200, 320]) * PS
    np.testing.assert_array_equal(measure.levels_at(wave["time"], wave["clk"], at, 0.35), [0, 1, 0, 1])
    np.testing.assert_array_equal(measure.levels_at(wave["time"], wave["data"], at, 0.35), [0, 0, 1, 0])


def test_levels_at_threshold_side():
    wave = square()
    assert measure.levels_at(wave["time"], wave["clk"], 45 * PS, 0.3)[0] == 1
    assert measure.levels_at(wave["time"], wave["clk"], 45 * PS, 0.4)[0] == 0


@pytest.mark.parametrize("at", [-1 * PS, 601 * PS, np.nan])
def test_levels_at_outside_waveform(at):
    wave = square()
    with pytest.raises(ValueError):
        measure.levels_at(wave["time"], wave["clk"], [100 * PS, at], 0.35)


def test_bits_at_word_order():
    wave = square()
    at = np.array([20, 70, 200, 320]) * PS
    np.testing.assert_array_equal(measure.bits_at(wave, ["clk", "data"], at, 0.35), [0, 1, 2, 1])
    np.testing.assert_array_equal(measure.bits_at(wave, ["data", "clk"], at, 0.35), [0, 2, 1, 2])


def test_bits_at_missing_signal():
    wave = square()
    with pytest.raises(ValueError):
        measure.bits_at(wave, ["clk", "q"], [100 * PS], 0.35)
    with pytest.raises(ValueError):
        measure.bits_at(wave, [], [100 * PS], 0.35)
    with pytest.raises(ValueError):
        measure.bits_at({"clk": wave["clk"]}, ["clk"], [100 * PS], 0.35)


# GARBLED ARRAYS

GOOD_TIME = np.array([0.0, 1.0, 2.0, 3.0])
GOOD_VALUE = np.array([0.0, 1.0, 0.0, 1.0])


@pytest.mark.parametrize("time, value", [
    (np.array([]), np.array([])),
    (GOOD_TIME, GOOD_VALUE[:3]),
    (GOOD_TIME, np.array([0.0, np.nan, 0.0, 1.0])),
    (np.array([0.0, 1.0, np.inf, 3.0]), GOOD_VALUE),
    (np.array([0.0, 2.0, 1.0, 3.0]), GOOD_VALUE),
    (np.array([0.0, 1.0, 1.0, 3.0]), GOOD_VALUE),
], ids=["empty", "lengths", "nan_value", "inf_time", "backwards", "repeated_time"])
def test_garbled_waveform_raises(time, value):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.5, "rise")
    with pytest.raises(ValueError):
        measure.levels_at(time, value, [0.5], 0.5)


@pytest.mark.parametrize("edge", ["rising", "Rise", "", None])
def test_unknown_edge_raises(edge):
    with pytest.raises(ValueError):
        measure.crossings(GOOD_TIME, GOOD_VALUE, 0.5, edge)


# WAVEFORM FILES

def test_missing_file_fails():
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "absent.dat", ["clk", "data"])


def test_empty_file_fails():
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "empty.dat", ["clk", "data"])


def test_file_with_row_cut_short_fails():
    with pytest.raises((SimulationError, ValueError)):
        read_wrdata(CASES / "cut_row.dat", ["clk", "data"])


def test_file_cut_inside_last_number_fails():
    with pytest.raises((SimulationError, ValueError)):
        read_wrdata(CASES / "cut_number.dat", ["clk", "data"])


def test_file_with_nan_sample_fails():
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "nan.dat", ["clk", "data"])


def test_file_with_text_fails():
    with pytest.raises((SimulationError, ValueError)):
        read_wrdata(CASES / "garbled.dat", ["clk", "data"])


def test_file_with_wrong_signal_count_fails():
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "square.dat", ["clk"])


def test_file_with_time_going_backwards_fails():
    wave = read_wrdata(CASES / "backwards.dat", ["clk", "data"])
    with pytest.raises(ValueError):
        measure.crossings(wave["time"], wave["clk"], 0.35, "rise")


# LOG FIGURES

def test_figures_known_log():
    found = figures("tran_end = 7.000000e-10\n  delay = -3.2e-11\nnot a figure\n")
    assert found == {"tran_end": 7e-10, "delay": -3.2e-11}


def test_figures_cut_log_fails():
    try:
        found = figures((CASES / "cut.log").read_text())
    except (SimulationError, ValueError):
        return
    assert "power" not in found


def test_figures_nan_fails():
    try:
        found = figures((CASES / "nan.log").read_text())
    except (SimulationError, ValueError):
        return
    assert "power" not in found


def test_figures_skip_garbled_value():
    found = figures("power = 2.7.9e-4\nskew = abc\n")
    assert "power" not in found and "skew" not in found


# NGSPICE SLOTS AND CPU TIME

FAKE_NGSPICE = """#!{python}
import os, sys, time
start = time.time()
time.sleep(0.3)
spent = time.process_time()
while time.process_time() - spent < 0.3:
    pass
with open(os.environ["FAKE_TIMES"], "a") as out:
    out.write(f"{{start}} {{time.time()}}\\n")
print("tran_end = 1.000000e-09")
"""


def install_ngspice(tmp_path, monkeypatch, script):
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(script.format(python=os.sys.executable))
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(spice, "write_spiceinit", lambda folder: None)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    install_ngspice(tmp_path, monkeypatch, FAKE_NGSPICE)
    monkeypatch.setenv("FAKE_TIMES", str(tmp_path / "times.txt"))
    return tmp_path


def test_one_slot_runs_two_decks_one_after_the_other(fake_ngspice):
    slots_folder = fake_ngspice / "slots"
    slots_folder.mkdir()
    slots = spice.Slots(slots_folder, 1)
    before = spice.cpu_seconds()
    threads = [threading.Thread(target=spice.run, args=("* deck\n", fake_ngspice / f"run{index}"),
                                kwargs={"name": "deck", "stop_ns": 1.0, "slots": slots})
               for index in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    spans = sorted(tuple(map(float, line.split()))
                   for line in (fake_ngspice / "times.txt").read_text().splitlines())
    assert len(spans) == 2
    assert spans[1][0] >= spans[0][1]
    # CPU from the process: 0.3 s busy in each run, the 0.3 s asleep not counted
    assert spice.cpu_seconds() - before == pytest.approx(0.6, abs=0.15)


def test_two_slots_run_two_decks_together(fake_ngspice):
    slots_folder = fake_ngspice / "slots"
    slots_folder.mkdir()
    slots = spice.Slots(slots_folder, 2)
    threads = [threading.Thread(target=spice.run, args=("* deck\n", fake_ngspice / f"run{index}"),
                                kwargs={"slots": slots})
               for index in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    spans = sorted(tuple(map(float, line.split()))
                   for line in (fake_ngspice / "times.txt").read_text().splitlines())
    assert spans[1][0] < spans[0][1]


def test_run_log_ends_with_process_cpu(fake_ngspice):
    slots_folder = fake_ngspice / "slots"
    slots_folder.mkdir()
    spice.run("* deck\n", fake_ngspice / "run", "deck", slots=spice.Slots(slots_folder, 1))
    last = (fake_ngspice / "run" / "deck.log").read_text().splitlines()[-1]
    assert last.startswith("cpu_seconds_of_process = ")
    assert float(last.split("=")[1]) == pytest.approx(0.3, abs=0.1)


def test_short_run_takes_the_slot_before_a_waiting_long_run(tmp_path):
    slots = spice.Slots(tmp_path, 1)
    order = []
    held = threading.Event()

    def job(priority, label):
        with slots.take(priority):
            order.append(label)
            held.wait(5)

    with slots.take("long"):
        long = threading.Thread(target=job, args=("long", "long"))
        long.start()
        threading.Event().wait(spice.POLL)
        short = threading.Thread(target=job, args=("short", "short"))
        short.start()
        threading.Event().wait(2 * spice.POLL)
    held.set()
    short.join()
    long.join()
    assert order == ["short", "long"]


def test_runs_take_the_slot_in_the_order_of_their_priorities(tmp_path):
    slots = spice.Slots(tmp_path, 1)
    order = []
    held = threading.Event()

    def job(priority):
        with slots.take(priority):
            order.append(priority)
            held.wait(5)

    threads = []
    with slots.take("short"):
        for priority in ("last", "long", "short", "first"):
            threads.append(threading.Thread(target=job, args=(priority,)))
            threads[-1].start()
            threading.Event().wait(spice.POLL)
        threading.Event().wait(2 * spice.POLL)
    held.set()
    for thread in threads:
        thread.join()
    assert order == ["first", "short", "long", "last"]


def test_missing_slot_folder_fails(tmp_path):
    with pytest.raises(SimulationError, match="slot folder missing"):
        spice.Slots(tmp_path / "absent", 2)


def test_slot_folder_that_is_a_file_fails(tmp_path):
    path = tmp_path / "slots"
    path.write_text("")
    with pytest.raises(SimulationError, match="slot folder missing"):
        spice.Slots(path, 2)


def test_unwritable_slot_file_fails(tmp_path):
    (tmp_path / "slot1").mkdir()
    with pytest.raises(SimulationError, match="cannot be written"):
        spice.Slots(tmp_path, 2)


@pytest.mark.parametrize("count", [0, -1, 1.5, True])
def test_bad_slot_count_fails(tmp_path, count):
    with pytest.raises(SimulationError):
        spice.Slots(tmp_path, count)


def test_unknown_priority_fails(tmp_path):
    with pytest.raises(ValueError):
        with spice.Slots(tmp_path, 1).take("urgent"):
            pass


def test_default_slots_from_the_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("KAYRA_SLOTS", "3")
    monkeypatch.setenv("KAYRA_SLOT_FOLDER", str(tmp_path / "mine"))
    slots = spice.default_slots()
    assert slots.folder == tmp_path / "mine" and len(slots.paths) == 3


@pytest.mark.parametrize("count", ["three", "2.5"])
def test_default_slots_refuse_a_garbled_count(monkeypatch, count):
    monkeypatch.setenv("KAYRA_SLOTS", count)
    with pytest.raises(SimulationError):
        spice.default_slots()


def test_default_slots_folder_that_cannot_be_made(tmp_path, monkeypatch):
    (tmp_path / "file").write_text("")
    monkeypatch.setenv("KAYRA_SLOT_FOLDER", str(tmp_path / "file" / "slots"))
    with pytest.raises(SimulationError, match="cannot be made"):
        spice.default_slots()


def test_repeated_time_points_keep_the_last(tmp_path):
    path = tmp_path / "repeated.dat"
    rows = [(0.0, 0.0), (1e-12, 0.1), (2e-12, 0.2), (2e-12, 0.3), (2e-12, 0.35), (3e-12, 0.4)]
    path.write_text("".join(f" {t:.8e}  {v:.8e} \n" for t, v in rows))
    wave = read_wrdata(path, ["v"])
    np.testing.assert_allclose(wave["time"], [0.0, 1e-12, 2e-12, 3e-12])
    np.testing.assert_allclose(wave["v"], [0.0, 0.1, 0.35, 0.4])


def test_edge_times_accepts_increasing_times_and_refuses_garbled_ones():
    assert list(measure.edge_times([1e-9, 2e-9])) == [1e-9, 2e-9]
    for bad in ([2e-9, 1e-9], [1e-9, 1e-9], [1e-9, float("nan")], [[1e-9, 2e-9]]):
        with pytest.raises(ValueError):
            measure.edge_times(bad)


OP_FAILING_NGSPICE = """#!{python}
import sys
deck = open(sys.argv[-1]).read()
if " klu" in deck:
    print("Error: Transient op failed, timestep too small")
    print("Error: The operating point could not be simulated successfully.")
    sys.exit(1)
print("tran_end = 1.0e-09")
"""


@pytest.fixture
def op_failing_ngspice(tmp_path, monkeypatch):
    install_ngspice(tmp_path, monkeypatch, OP_FAILING_NGSPICE)
    (tmp_path / "slots").mkdir()
    return tmp_path


def test_operating_point_failure_under_klu_reruns_without_it(op_failing_ngspice):
    slots = spice.Slots(op_failing_ngspice / "slots", 1)
    deck = "* deck\n.options method=trap klu rshunt=1e12\n.end\n"
    log = spice.run(deck, op_failing_ngspice / "run", "deck", stop_ns=1.0, slots=slots)
    assert "tran_end" in log
    assert (op_failing_ngspice / "run" / "deck.log").read_text().count("operating point") == 1
    assert " klu" not in (op_failing_ngspice / "run" / "deck_sparse.sp").read_text()


def test_operating_point_failure_without_klu_still_fails(op_failing_ngspice):
    slots = spice.Slots(op_failing_ngspice / "slots", 1)
    with pytest.raises(SimulationError, match="ngspice failed"):
        spice.run("* deck klu\n.end\n", op_failing_ngspice / "run", "deck", stop_ns=1.0, slots=slots)
