import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))
import logic_cases  # noqa: E402


def scale_rows(scales, repeat=1, state=6):
    return [{"lock_scale": scale, "state": state, "correlation": 0} for scale in scales for _ in range(repeat)]


def test_scale_steps_known_answer():
    history = scale_rows([2048, 2048, 2560, 2560, 2240])
    assert logic_cases.scale_steps(history) == [(2, 2560), (4, 2240)]
    assert logic_cases.scale_steps(history, 3) == [(4, 2240)]
    assert logic_cases.scale_steps(history, 0, 3) == [(2, 2560)]


def test_reversals_count_changes_of_direction_in_either_order():
    up_down = [(0, 100), (1, 110), (2, 120), (3, 110), (4, 120)]
    assert logic_cases.reversals(up_down) == 2
    assert logic_cases.reversals([(i, 200 - v) for i, v in up_down]) == 2
    assert logic_cases.reversals([(i, 100 + 10 * i) for i in range(8)]) == 0
    assert logic_cases.reversals([(i, 100 - 10 * i) for i in range(8)]) == 0


def test_convergence_known_answer():
    # 2 decisions away from the end point, then 4 at it: the mean is the end point and the scale is
    # inside 10% from the third decision
    history = scale_rows([1000] * 3 + [2000, 1500] + [1000] * 4, repeat=10)
    mean, settled = logic_cases.convergence(history, 30, cycles=40)
    assert mean == 1000 and settled == 20
    # a scale twice the mean is caught
    history = scale_rows([1000] * 4 + [2000] + [1000] * 4, repeat=10)
    assert logic_cases.convergence(history, 0, cycles=40) == (1000, 50)


def test_convergence_refuses_a_short_history():
    with pytest.raises(ValueError):
        logic_cases.convergence(scale_rows([1000] * 10), 0, cycles=40)


class Record(logic_cases.Record):
    def __init__(self):
        super().__init__("test")


def frozen_history(adaptive_scales, correlation=0):
    history = scale_rows([2048, 2560, 3200, 3000])
    history += [{"lock_scale": scale, "state": 7, "correlation": correlation} for scale in adaptive_scales]
    return history


def test_frozen_checks_pass_a_held_scale_and_catch_a_moving_one():
    record = Record()
    logic_cases.scale_frozen_checks(record, frozen_history([3000] * 5))
    assert all(check["passed"] for check in record.checks)
    record = Record()
    logic_cases.scale_frozen_checks(record, frozen_history([3000, 3000, 3100, 3100]))
    assert [check["name"] for check in record.checks if not check["passed"]] == ["scale_steps_in_adaptive"]
    record = Record()
    logic_cases.scale_frozen_checks(record, frozen_history([3000] * 5, correlation=5))
    assert [check["name"] for check in record.checks if not check["passed"]] == ["probe_active_cycles_in_adaptive"]


def test_frozen_checks_need_adaptive_mode():
    with pytest.raises(AssertionError):
        logic_cases.scale_frozen_checks(Record(), scale_rows([2048, 2560]))
