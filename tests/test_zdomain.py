import numpy as np
import pytest

from kayra.model import zdomain

F_REF = 250e6


def simulated_gain(beta, gamma, delay, freq, samples=4000):
    """Steady-state phase gain of the loop difference equation for a sine on the reference phase.

    The code computed from e[n] is applied a fraction delay into the cycle after edge n+1.
    """
    angle = 2 * np.pi * freq / F_REF * np.arange(samples)
    reference = np.sin(angle)
    phase = np.zeros(samples)
    code = np.zeros(samples + 2)    # code[n + 2] holds the code from e[n]
    total = 0.0
    for n in range(samples - 1):
        error = reference[n] - phase[n]
        total += error
        code[n + 2] = beta * error + gamma * total
        phase[n + 1] = phase[n] + (1 - delay) * code[n + 1] + delay * code[n]

    # sine fit over the settled half
    tail = slice(samples // 2, samples)
    basis = np.column_stack([np.sin(angle[tail]), np.cos(angle[tail]), np.ones(samples - samples // 2)])
    sine, cosine, _ = np.linalg.lstsq(basis, phase[tail], rcond=None)[0]
    return np.hypot(sine, cosine)


def simulated_bandwidth(beta, gamma, delay, low=0.3e6, high=40e6):
    assert simulated_gain(beta, gamma, delay, low) > 2 ** -0.5 > simulated_gain(beta, gamma, delay, high)
    for _ in range(16):
        middle = np.sqrt(low * high)
        if simulated_gain(beta, gamma, delay, middle) > 2 ** -0.5:
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


def unstable(loop):
    """True when a closed-loop pole lies outside the unit circle."""
    beta, gamma, delay = loop.beta, loop.gamma, loop.delay
    characteristic = np.polyadd(np.polymul([1, 0, 0], [1, -2, 1]),
                                np.polymul([beta + gamma, -beta], [1 - delay, delay]))
    return np.max(np.abs(np.roots(characteristic))) > 1


# BANDWIDTH

@pytest.mark.parametrize("delay", [0.25, 1.0])
def test_bandwidth_matches_time_domain(delay):
    loop = zdomain.Loop(beta=0.06, gamma=0.0009, delay=delay)
    assert loop.bandwidth() == pytest.approx(simulated_bandwidth(0.06, 0.0009, delay), rel=0.01)


def test_closed_loop_matches_time_domain_gain():
    loop = zdomain.Loop(beta=0.06, gamma=0.0009)
    for freq in (1e6, 3e6, 10e6):
        assert abs(loop.closed_loop(freq)) == pytest.approx(simulated_gain(0.06, 0.0009, 0.25, freq), rel=1e-3)


@pytest.mark.parametrize("bandwidth", [1e6, 3.5e6, 10e6])
def test_setting_hits_bandwidth(bandwidth):
    loop = zdomain.setting(bandwidth)
    assert loop.bandwidth() == pytest.approx(bandwidth, rel=0.01)
    assert loop.gamma == pytest.approx(loop.beta**2 / 4, rel=1e-12)


def test_setting_agrees_with_time_domain():
    loop = zdomain.setting(3.5e6)
    assert simulated_bandwidth(loop.beta, loop.gamma, loop.delay) == pytest.approx(3.5e6, rel=0.01)


def test_doubling_beta_raises_bandwidth():
    loop = zdomain.Loop(beta=0.06, gamma=0.0009)
    doubled = zdomain.Loop(beta=0.12, gamma=0.0009)
    assert doubled.bandwidth() > 1.5 * loop.bandwidth()


def test_too_low_bandwidth_raises():
    with pytest.raises(ValueError):
        zdomain.setting(1e3)


@pytest.mark.parametrize("bandwidth", [60e6, 100e6])
def test_impossible_bandwidth_raises(bandwidth):
    with pytest.raises(ValueError):
        loop = zdomain.setting(bandwidth)
        assert not unstable(loop)


# PHASE MARGIN

def test_phase_margin_at_design_point():
    assert 60 < zdomain.setting(3.5e6, zeta=1.0).phase_margin() < 80


def test_phase_margin_falls_with_delay():
    fixed = zdomain.setting(3.5e6)
    delays = [0.0, 0.25, 0.5, 1.0]
    margins = [zdomain.Loop(fixed.beta, fixed.gamma, delay).phase_margin() for delay in delays]
    retuned = [zdomain.setting(3.5e6, delay=delay).phase_margin() for delay in delays]
    assert np.all(np.diff(margins) < 0)
    assert np.all(np.diff(retuned) < 0)


def test_unstable_loop_has_negative_phase_margin():
    loop = zdomain.Loop(beta=1.0, gamma=0.25)
    assert unstable(loop)
    assert loop.phase_margin() < 0


# QUANTISER GAIN

def test_quantiser_gain_at_budgeted_jitter():
    assert zdomain.quantiser_gain(0.0124) == pytest.approx(3.217, rel=1e-3)
    assert zdomain.quantiser_gain(0.0062) == pytest.approx(2 * zdomain.quantiser_gain(0.0124))


def test_quantiser_gain_widens_the_loop():
    loop = zdomain.setting(3.5e6)
    wide = zdomain.with_quantiser(loop, zdomain.quantiser_gain(0.0124))
    assert wide.bandwidth() > 3 * loop.bandwidth()


@pytest.mark.parametrize("sigma", [0.0, -0.01, float("nan")])
def test_quantiser_gain_rejects_bad_sigma(sigma):
    with pytest.raises(ValueError):
        zdomain.quantiser_gain(sigma)
