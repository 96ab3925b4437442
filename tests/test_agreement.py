import numpy as np
import pytest

from kayra.agreement import AgreementError, agree_pct

BETA = 0.145      # 10 MHz setting, KP times K
GAMMA = 0.00526   # damping of one, BETA squared over four


def step_response(gain=1.0, cycles=60, step=0.25):
    """Phase error of a PI loop with one cycle of code delay after an FCW step of `step`."""
    errors, integral, acting = [0.0], 0.0, 0.0
    for _ in range(cycles - 1):
        code = gain * (BETA * errors[-1] + integral)
        integral += gain * GAMMA * errors[-1]
        errors.append(errors[-1] + step - acting)
        acting = code
    return np.array(errors)


# KNOWN ANSWERS

def test_copies_agree():
    run = step_response()
    assert agree_pct(run, run.copy()) == pytest.approx(0.0, abs=1e-9)


def test_quantised_copy_agrees_closely():
    run = step_response()
    model = np.floor(run * 80) / 80
    assert agree_pct(run, model) < 1.0


def test_twice_the_loop_gain_fails_the_limit():
    assert agree_pct(step_response(), step_response(gain=2.0)) > 20


def test_known_value():
    run = np.zeros(20)
    run[3] = 2.0
    model = run.copy()
    model[5] = -0.5
    assert agree_pct(run, model) == pytest.approx(25.0)


def test_unequal_responses_in_both_orders():
    small = np.zeros(20)
    small[2:6] = [0.5, 1.0, 0.5, 0.2]
    large = 2 * small
    assert agree_pct(small, large) == pytest.approx(100.0)
    assert agree_pct(large, small) == pytest.approx(50.0)


def test_sign_of_the_difference_does_not_matter():
    run = step_response()
    assert agree_pct(run, run + 0.1) == pytest.approx(agree_pct(run, run - 0.1))


# REFUSED RESPONSES

def test_missing_response_fails():
    with pytest.raises(AgreementError):
        agree_pct(step_response(), None)
    with pytest.raises(AgreementError):
        agree_pct(None, step_response())


def test_cut_response_fails():
    with pytest.raises(AgreementError):
        agree_pct(step_response(), step_response()[:-5])
    with pytest.raises(AgreementError):
        agree_pct(step_response()[:-5], step_response())


def test_short_window_fails():
    with pytest.raises(AgreementError):
        agree_pct(step_response(cycles=10), step_response(cycles=10))
    with pytest.raises(AgreementError):
        agree_pct(step_response(cycles=10), step_response(cycles=10), least_cycles=11)


def test_shorter_window_when_allowed():
    run = step_response(cycles=11)
    assert agree_pct(run, run, least_cycles=11) == pytest.approx(0.0, abs=1e-9)
    assert agree_pct(run, 2 * run, least_cycles=11) == pytest.approx(100.0)
    assert agree_pct(2 * run, run, least_cycles=11) == pytest.approx(50.0)


@pytest.mark.parametrize("least", [1, 0, 2.5, True, None])
def test_window_below_two_cycles_fails(least):
    with pytest.raises(AgreementError):
        agree_pct(step_response(), step_response(), least_cycles=least)


@pytest.mark.parametrize("garble", [lambda r: np.where(np.arange(r.size) == 7, np.nan, r),
                                    lambda r: np.where(np.arange(r.size) == 7, np.inf, r),
                                    lambda r: ["x"] * r.size,
                                    lambda r: np.stack([r, r])])
def test_garbled_response_fails(garble):
    with pytest.raises(AgreementError):
        agree_pct(step_response(), garble(step_response()))


def test_flat_run_fails():
    with pytest.raises(AgreementError):
        agree_pct(np.full(30, 0.05), np.zeros(30))
