import math

import numpy as np
import pytest

from kayra.model import measures, zdomain

PS = 1e-12
F_REF = 250e6
UNIT_SIGMA = 0.1 / math.sqrt(2 * math.pi)    # quantiser gain of exactly 1


# LOOP AFTER CALIBRATION

def test_calibrated_loop_gains():
    loop = measures.calibrated_loop(kp=10, ki=0.5, k_true=0.005, sigma_ui=UNIT_SIGMA)
    assert (loop.beta, loop.gamma) == pytest.approx((0.05, 0.0025))
    doubled = measures.calibrated_loop(kp=10, ki=0.5, k_true=0.01, sigma_ui=UNIT_SIGMA)
    assert doubled.bandwidth() > 1.6 * loop.bandwidth()


def test_quantiser_gain_enters_the_loop():
    quiet = measures.calibrated_loop(10, 0.5, 0.005, UNIT_SIGMA / 2)
    assert (quiet.beta, quiet.gamma) == pytest.approx((0.1, 0.005))


def test_in_lock_scale_enters_the_loop():
    scaled = measures.calibrated_loop(10, 0.5, 0.005, UNIT_SIGMA / 2, scale=0.25)
    assert (scaled.beta, scaled.gamma) == pytest.approx((0.025, 0.00125))


@pytest.mark.parametrize("bad", [dict(kp=0), dict(ki=-1), dict(k_true=float("nan")), dict(sigma_ui=0),
                                 dict(scale=0), dict(scale=float("inf"))])
def test_calibrated_loop_rejects_bad_input(bad):
    values = dict(kp=10, ki=0.5, k_true=0.005, sigma_ui=UNIT_SIGMA)
    values.update(bad)
    with pytest.raises(ValueError):
        measures.calibrated_loop(**values)


def test_worst_bandwidth_and_margin_in_both_orders():
    narrow, wide = zdomain.setting(2.5e6), zdomain.setting(5e6)
    for loops in ([narrow, wide], [wide, narrow]):
        low, high, margin = measures.bandwidth_and_margin(loops)
        assert low == pytest.approx(2.5, rel=0.02)
        assert high == pytest.approx(5.0, rel=0.02)
        assert margin == pytest.approx(min(narrow.phase_margin(), wide.phase_margin()))
    assert wide.phase_margin() < narrow.phase_margin()


def test_no_loops_fails():
    with pytest.raises(ValueError):
        measures.bandwidth_and_margin([])


# SCALE SETTLING

def test_a_walking_scale_has_not_converged():
    walk = [0.125 * 1.03**k for k in range(60)]
    assert measures.converged_at(walk, 16, 1 / 16) is None


def test_a_scale_that_dithers_converges_two_windows_after_it_stops():
    walk = [0.125 * 1.03**k for k in range(30)]
    dither = [walk[-1] * (1 + 0.03 * (-1)**k) for k in range(40)]
    found = measures.converged_at(walk + dither, 16, 1 / 16)
    assert len(walk) + 16 < found <= len(walk) + 32
    assert measures.converged_at(walk + dither, 16, 1 / 16, minimum=64) == 64


def test_converged_at_known_count():
    readings = [0.10, 0.10, 0.20, 0.20, 0.21, 0.20, 0.20]
    assert measures.converged_at(readings, 2, 1 / 16) == 6
    assert measures.converged_at(readings, 2, 1 / 16, minimum=7) == 7
    assert measures.converged_at(readings, 2, 1 / 50) is None
    assert measures.converged_at(readings + [0.20, 0.20], 2, 1 / 50) == 9


@pytest.mark.parametrize("readings, window, tolerance", [([0.2, -0.1, 0.2], 1, 0.03), ([0.2, float("nan")], 1, 0.03),
                                                         ([0.2, 0.2], 1.5, 0.03), ([0.2, 0.2], 1, 1.5)])
def test_converged_at_garbled_input_fails(readings, window, tolerance):
    with pytest.raises(ValueError):
        measures.converged_at(readings, window, tolerance)


# SWEPT CHECK

def test_swept_bandwidth_of_the_z_domain_loop():
    loop = zdomain.setting(3.5e6)
    freqs = np.geomspace(1e6, 12e6, 9)
    assert measures.swept_bandwidth(freqs, np.abs(loop.closed_loop(freqs))) == pytest.approx(3.5e6, rel=0.03)
    wide = zdomain.setting(7e6)
    assert measures.swept_bandwidth(freqs, np.abs(wide.closed_loop(freqs))) == pytest.approx(7e6, rel=0.03)


def test_swept_bandwidth_known_interpolation():
    assert measures.swept_bandwidth([1e6, 4e6], [0.8071, 0.6071]) == pytest.approx(2e6, rel=1e-3)


def test_swept_bandwidth_takes_the_first_fall_after_peaking():
    assert measures.swept_bandwidth([1e6, 2e6, 3e6, 4e6], [1.2, 1.1, 0.5, 0.3]) == pytest.approx(
        math.exp(math.log(2e6) + (1.1 - 0.7071) / 0.6 * math.log(1.5)), rel=1e-3)


def test_swept_bandwidth_without_a_fall_is_none():
    assert measures.swept_bandwidth([1e6, 2e6], [0.9, 0.8]) is None


@pytest.mark.parametrize("freqs, gains", [([2e6, 1e6], [0.9, 0.5]), ([1e6, 2e6], [0.9]), ([1e6, 2e6], [0.9, -0.5]),
                                          ([1e6, 2e6], [0.9, float("nan")])])
def test_swept_bandwidth_garbled_input_fails(freqs, gains):
    with pytest.raises(ValueError):
        measures.swept_bandwidth(freqs, gains)


def test_fitted_loop_recovers_the_loop_from_a_wrong_start():
    truth = zdomain.Loop(0.05, 0.0012)
    freqs = np.geomspace(1e6, 10e6, 8)
    fitted = measures.fitted_loop(freqs, truth.closed_loop(freqs), zdomain.Loop(0.1, 0.0024))
    assert (fitted.beta, fitted.gamma) == pytest.approx((0.05, 0.0012), rel=1e-3)
    assert fitted.phase_margin() == pytest.approx(truth.phase_margin(), abs=0.1)


def test_fitted_loop_sees_a_gain_of_two():
    truth = zdomain.Loop(0.1, 0.0024)
    freqs = np.geomspace(1e6, 10e6, 8)
    fitted = measures.fitted_loop(freqs, truth.closed_loop(freqs), zdomain.Loop(0.05, 0.0012))
    assert fitted.bandwidth() == pytest.approx(truth.bandwidth(), rel=1e-3)


def test_fitted_loop_of_garbled_points_fails():
    with pytest.raises(ValueError):
        measures.fitted_loop([1e6, 2e6], [0.9, 0.0], zdomain.Loop(0.05, 0.0012))
    with pytest.raises(ValueError):
        measures.fitted_loop([1e6, 2e6], [0.9], zdomain.Loop(0.05, 0.0012))


def test_sine_gain_known_answer():
    n = np.arange(4000)
    drive = np.sin(2 * np.pi * 2e6 / F_REF * n)
    response = 0.5 * np.sin(2 * np.pi * 2e6 / F_REF * (n - 3)) + 0.2
    gain = measures.sine_gain(drive, response, 2e6)
    assert abs(gain) == pytest.approx(0.5, rel=1e-6)
    assert np.angle(gain) == pytest.approx(-2 * np.pi * 2e6 / F_REF * 3, rel=1e-6)


def test_sine_gain_matches_the_z_domain_loop():
    beta, gamma = 0.06, 0.0009
    n = np.arange(6000)
    reference = 0.01 * np.sin(2 * np.pi * 3e6 / F_REF * n)
    phase, code, total = np.zeros(n.size), np.zeros(n.size + 2), 0.0
    for i in range(n.size - 1):
        error = reference[i] - phase[i]
        total += error
        code[i + 2] = beta * error + gamma * total
        phase[i + 1] = phase[i] + 0.75 * code[i + 1] + 0.25 * code[i]
    tail = slice(3000, None)
    gain = measures.sine_gain(reference[tail], phase[tail], 3e6)
    assert abs(gain) == pytest.approx(abs(zdomain.Loop(beta, gamma).closed_loop(3e6)), rel=2e-3)


def test_sine_gain_without_drive_fails():
    with pytest.raises(ValueError):
        measures.sine_gain(np.zeros(100), np.ones(100), 1e6)


# LOCK

def test_lock_time_is_the_last_acquisition():
    times = np.arange(8) * 1e-6
    assert measures.lock_time(times, [0, 0, 1, 1, 0, 1, 1, 1]) == pytest.approx(5e-6)
    assert measures.lock_time(times, [0, 0, 0, 1, 1, 1, 1, 1]) == pytest.approx(3e-6)


def test_lock_time_without_lock_is_infinite():
    assert measures.lock_time(np.arange(4.0), [0, 1, 1, 0]) == math.inf


@pytest.mark.parametrize("flags", [[0, 2, 1, 1], [0, 1, 1]])
def test_lock_time_garbled_flags_fail(flags):
    with pytest.raises(ValueError):
        measures.lock_time(np.arange(4.0), flags)


def test_rising_edges_count():
    assert measures.rising_edges([0, 1, 1, 0, 1]) == 2
    assert measures.rising_edges([1, 0, 1]) == 2
    assert measures.rising_edges([0, 0, 0]) == 0


def test_peak_phase_error_from_its_locked_mean():
    error = np.array([0.05, -0.05, 0.05, -0.05, 0.2, -0.35, 0.1])
    assert measures.peak_phase_error(error, start=4) == pytest.approx(0.35)
    assert measures.peak_phase_error(-error, start=4) == pytest.approx(0.35)
    assert measures.peak_phase_error(error + 1.0, start=4) == pytest.approx(0.35)


# DROOP MAKE-UP

def droop_record(lost, left, sign=1.0):
    times = np.linspace(0, 10e-6, 2501)
    error = np.interp(times, [0, 2e-6, 3e-6, 4e-6, 8e-6, 10e-6], [0, 0, lost, lost, left, left]) * sign
    return times, error


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_makeup_share_known_answer(sign):
    times, error = droop_record(10, 8, sign)
    assert measures.makeup_share(times, error, 2e-6, 3e-6, 5e-6) == pytest.approx(20.0, rel=1e-6)
    times, error = droop_record(10, 5, sign)
    assert measures.makeup_share(times, error, 2e-6, 3e-6, 5e-6) == pytest.approx(50.0, rel=1e-6)


def test_makeup_share_none_made_up():
    times, error = droop_record(10, 10)
    assert measures.makeup_share(times, error, 2e-6, 3e-6, 5e-6) == pytest.approx(0.0, abs=1e-9)


def test_makeup_share_window_outside_record_fails():
    times, error = droop_record(10, 8)
    with pytest.raises(ValueError):
        measures.makeup_share(times, error, 2e-6, 3e-6, 20e-6)


def test_makeup_share_without_loss_fails():
    times = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError):
        measures.makeup_share(times, np.zeros(101), 2e-6, 3e-6, 5e-6)


# JITTER

def tone(amplitude, frequency, count=2**17):
    return amplitude * np.sin(2 * np.pi * frequency / F_REF * np.arange(count) + 0.3)


def test_jitter_of_a_tone_in_band():
    assert measures.integrated_jitter(tone(1 * PS, 1e6)) == pytest.approx(PS / math.sqrt(2), rel=0.01)
    assert measures.integrated_jitter(tone(2 * PS, 20e6)) == pytest.approx(2 * PS / math.sqrt(2), rel=0.01)


def test_jitter_of_tones_out_of_band():
    assert measures.integrated_jitter(tone(1 * PS, 2e3)) < 0.05 * PS
    assert measures.integrated_jitter(tone(1 * PS, 115e6)) < 0.02 * PS


def test_jitter_of_white_phase():
    phase = np.random.default_rng(5).normal(0, PS, 2**18)
    expected = PS * math.sqrt((100e6 - 10e3) / 125e6)
    assert measures.integrated_jitter(phase) == pytest.approx(expected, rel=0.03)


def test_jitter_record_too_short_fails():
    with pytest.raises(ValueError):
        measures.integrated_jitter(tone(PS, 1e6, count=1000))


def test_jitter_non_finite_fails():
    phase = tone(PS, 1e6)
    phase[100] = np.nan
    with pytest.raises(ValueError):
        measures.integrated_jitter(phase)


# SPUR

def spur_path(amplitude_ui, frequency=F_REF, cycles=400):
    times = np.arange(cycles * 256) / (256 * F_REF)
    return times, 16 * F_REF * times + amplitude_ui * np.sin(2 * np.pi * frequency * times)


def test_spur_known_answer():
    times, phase = spur_path(0.001)
    assert measures.spur_dbc(times, phase) == pytest.approx(20 * math.log10(math.pi * 0.001), abs=0.05)
    times, phase = spur_path(0.002)
    assert measures.spur_dbc(times, phase) == pytest.approx(20 * math.log10(math.pi * 0.002), abs=0.05)


def test_spur_ignores_other_tones():
    times, phase = spur_path(0.01, frequency=F_REF / 2)
    assert measures.spur_dbc(times, phase) < -80    # the tone alone is -30 dBc


def test_spur_short_path_fails():
    times, phase = spur_path(0.001, cycles=4)
    with pytest.raises(ValueError):
        measures.spur_dbc(times, phase)
