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


# READ-OUT BENCH: WALK ORDER

@pytest.mark.parametrize("points, stride", [(200, 51), (100, 27), (7, 2), (1, 1)])
def test_walk_stride_known_values(points, stride):
    assert bench.walk_stride(points) == stride
    assert math.gcd(bench.walk_stride(points), points) == 1


@pytest.mark.parametrize("points", [200, 100, 64, 7, 1])
def test_walk_visits_every_point_once(points):
    assert sorted(bench.walk_order(points)) == list(range(points))


def test_walk_with_a_common_factor_misses_points():
    """The order a stride of 50 would give at 200 points revisits four points only."""
    order = {(index * 50) % 200 for index in range(200)}
    assert len(order) == 4


@pytest.mark.parametrize("points", [0, -3])
def test_walk_stride_refuses_an_empty_walk(points):
    with pytest.raises(ValueError):
        bench.walk_stride(points)


@pytest.mark.parametrize("target, period_ps", [(2.5e9, 1702), (5.0e9, 854)])
def test_reference_period_known_values(target, period_ps):
    assert bench.reference_period(1 / target) == pytest.approx(period_ps * 1e-12, abs=1e-16)


@pytest.mark.parametrize("target", [2.5e9, 5.0e9])
def test_reference_halves_hold_two_ring_cycles_with_room(target):
    """REF high and low each span more than two ring cycles by at least a tenth of a cycle."""
    period = 1 / target
    half = bench.reference_period(period) / 2
    assert 2.1 * period <= half <= 2.5 * period


def test_points_of_a_ring_period():
    assert bench.walk_points(400e-12) == 200
    assert bench.walk_points(200e-12) == 100


# READ-OUT BENCH: SLICES

@pytest.mark.parametrize("points, ref_period, shares", [
    (200, 1.702e-9, [(0, 29), (29, 29), (58, 29), (87, 29), (116, 29), (145, 29), (174, 26)]),
    (100, 0.854e-9, [(0, 50), (50, 50)]),
    (10, 30e-9, [(0, 2), (2, 2), (4, 2), (6, 2), (8, 2)]),
])
def test_slice_starts_known_shares(points, ref_period, shares):
    assert bench.slice_starts(points, ref_period) == shares


@pytest.mark.parametrize("points, ref_period", [(0, 1e-9), (10, float("nan"))])
def test_slice_starts_refuses_garbled_input(points, ref_period):
    with pytest.raises(ValueError):
        bench.slice_starts(points, ref_period)


RING = standins.RingShape(rise_ps=40.0, tap_delay_ps=14.0, tap_rise_ps=14.0)


def start_phase(first, period, ref_period):
    deck, _, _ = bench.slice_deck("* header", "* cells", RING, period, ref_period, first, 5)
    found = re.findall(r"^\.ic v\(phi\)=([-0-9.eE+]+)", deck, re.M)
    assert len(found) == 1
    return float(found[0])


@pytest.mark.parametrize("target", [2.5e9, 5.0e9])
@pytest.mark.parametrize("first", [1, 50, 77])
def test_slice_continues_the_walk(target, first):
    """The first decoded edge of a slice sees the ring where cycle `first` of one long run does."""
    period = 1 / target
    ref_period = bench.reference_period(period)
    start = 0.5e-9 + bench.WARMUP * ref_period
    alone = start_phase(first, period, ref_period) + start / period
    whole = start_phase(0, period, ref_period) + start / period + first * ref_period / period
    assert (alone - whole + 0.5) % 1.0 - 0.5 == pytest.approx(0.0, abs=1e-6)
    assert first * bench.walk_stride(bench.walk_points(period)) % bench.walk_points(period) != 0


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


def fake_ring(miss, calls):
    """A ring whose every period is `miss` times the estimate's."""
    def measured_shape(band, fine, estimate, folder, corner):
        calls.append((band, fine, Path(folder).name))
        period = miss * ESTIMATE.period(band, fine)
        return standins.MeasuredRing(period=period, rise=20e-12, fall=20e-12), RING
    return measured_shape


@pytest.mark.parametrize("miss", [1.01, 0.99])
def test_ring_near_the_target_is_measured_once(monkeypatch, tmp_path, miss):
    calls = []
    monkeypatch.setattr(standins, "measured_shape", fake_ring(miss, calls))
    code, frequency, reached, _ = bench.ring_shape(2.5e9, tmp_path, "tt", ESTIMATE)
    assert len(calls) == 1 and reached
    assert frequency == pytest.approx(2.5e9 / miss, rel=0.005)


@pytest.mark.parametrize("miss", [1.08, 0.92])
def test_ring_far_from_the_target_gets_one_correction(monkeypatch, tmp_path, miss):
    calls = []
    monkeypatch.setattr(standins, "measured_shape", fake_ring(miss, calls))
    code, frequency, reached, _ = bench.ring_shape(5.0e9, tmp_path, "tt", ESTIMATE)
    assert [name for _, _, name in calls] == ["first", "corrected"]
    assert code == calls[1][:2] and reached
    assert frequency == pytest.approx(5.0e9, rel=0.005)


def test_ring_shape_passes_a_failed_run_on(monkeypatch, tmp_path):
    def broken(*_):
        raise bench.spice.SimulationError("shape: transient stopped")
    monkeypatch.setattr(standins, "measured_shape", broken)
    with pytest.raises(bench.spice.SimulationError):
        bench.ring_shape(2.5e9, tmp_path, "tt", ESTIMATE)


# READ-OUT SHORTCUT CHECK

import readout_check  # noqa: E402

from synthetic_waves import PS, VDD, pulses, steps  # noqa: E402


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


@pytest.mark.parametrize("target, period_ps", [(2.5e9, 2002), (5.0e9, 1202)])
def test_previous_reference_period(target, period_ps):
    assert readout_check.previous_reference_period(1 / target) == pytest.approx(period_ps * PS, abs=1e-16)


def test_tested_cycle_is_the_first_after_the_warm_up():
    """REF moves 0.27 of a ring cycle each reference cycle, so only the third edge reads F = 9."""
    found = readout_check.tested_cycle(point_waves(ref_period=854 * PS), VDD, 4)
    assert found["F"] == 9 and found["m"] == 3


# READ-OUT BENCH: MAXIMUM STEP

@pytest.mark.parametrize("tau_ps, step_ps", [(2.0, 3.5), (1.607, 3.0), (1.5, 2.8), (1.7, 3.1), (2.82, 3.5),
                                              (10.0, 3.5)])
def test_walk_step_follows_the_retimer_tau(tau_ps, step_ps):
    assert bench.walk_max_step(tau_ps * PS) == pytest.approx(step_ps * PS, abs=1e-16)


@pytest.mark.parametrize("tau", [0.0, -2e-12, float("nan"), float("inf")])
def test_walk_step_refuses_a_garbled_tau(tau):
    with pytest.raises(ValueError):
        bench.walk_max_step(tau)


@pytest.mark.parametrize("max_step", [3e-12, 3.5e-12, 2.8e-12])
def test_slice_runs_at_the_given_step(max_step):
    deck, _, stop = bench.slice_deck("* header", "* cells", RING, 400 * PS, 1702 * PS, 3, 2, max_step=max_step)
    found = re.findall(r"^tran 1p (\S+) 0 (\S+) uic$", deck, re.M)
    assert len(found) == 1
    assert float(found[0][0]) == pytest.approx(stop, rel=1e-4)
    assert float(found[0][1]) == pytest.approx(max_step, rel=1e-6)


def test_slice_keeps_the_former_step_by_default():
    deck, _, _ = bench.slice_deck("* header", "* cells", RING, 400 * PS, 1702 * PS, 3, 2)
    assert float(re.findall(r"^tran 1p \S+ 0 (\S+) uic$", deck, re.M)[0]) == pytest.approx(3e-12)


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


# SLICE RETRY

@pytest.mark.parametrize("step, retry", [(3.5e-12, 2.9e-12), (3.0e-12, 2.5e-12), (1.0e-12, 0.8e-12)])
def test_retry_step_known_values(step, retry):
    assert bench.retry_step(step) == pytest.approx(retry, abs=1e-16)


@pytest.mark.parametrize("step", [0.0, -3.5e-12, float("nan"), 5e-13])
def test_retry_step_refuses_garbled_input(step):
    with pytest.raises(ValueError):
        bench.retry_step(step)


def slice_job(tmp_path, step=3.5e-12):
    return ("* header", "* netlist", None, 400e-12, 1702e-12, 0, 2, tmp_path / "slice0", step)


def test_slice_stopped_too_small_runs_once_more_at_a_smaller_step(monkeypatch, tmp_path):
    steps = []

    def fake_deck(*args, max_step, **_):
        return f"deck at {max_step}", ["t0"], 1e-9

    def fake_run(deck, folder, name, stop_ns=None, priority=None):
        steps.append(float(deck.split()[-1]))
        if len(steps) == 1:
            raise bench.spice.SimulationError("slice: ngspice failed (exit 1): doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(bench, "slice_deck", fake_deck)
    monkeypatch.setattr(bench.spice, "run", fake_run)
    monkeypatch.setattr(bench.spice, "read_wrdata", lambda path, names: {"time": [0.0]})
    waves, step = bench.run_slice(slice_job(tmp_path))
    assert steps == [3.5e-12, pytest.approx(2.9e-12)] and step == pytest.approx(2.9e-12)


@pytest.mark.parametrize("message, failures", [("doAnalyses: TRAN:  Timestep too small", 2),
                                               ("operating point failed", 1)])
def test_slice_failing_otherwise_or_twice_fails(monkeypatch, tmp_path, message, failures):
    calls = []

    def fake_run(deck, folder, name, stop_ns=None, priority=None):
        calls.append(deck)
        raise bench.spice.SimulationError(f"slice: ngspice failed (exit 1): {message}")

    monkeypatch.setattr(bench, "slice_deck", lambda *args, max_step, **_: (f"deck at {max_step}", ["t0"], 1e-9))
    monkeypatch.setattr(bench.spice, "run", fake_run)
    with pytest.raises(bench.spice.SimulationError):
        bench.run_slice(slice_job(tmp_path))
    assert len(calls) == failures
