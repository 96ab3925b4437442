import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic_bench  # noqa: E402
from logic_bench import ResultError  # noqa: E402


def case_file(folder, name="cold_lock_tt_15", **changes):
    data = {"case": name, "finished": True, "cycles": 1200,
            "checks": [{"name": "rtl_equals_model", "passed": True, "value": 0, "condition": "0 cycles differ"},
                       {"name": "lock_time_us", "passed": False, "value": 16.2, "condition": "<= 15"},
                       {"name": "cal_fail", "passed": True, "value": 0, "condition": "== 0"}]}
    data.update(changes)
    path = folder / f"{name}.json"
    path.write_text(json.dumps(data))
    return path


# CASE RESULTS

def test_case_result_counts_failed_checks(tmp_path):
    data = logic_bench.read_case(case_file(tmp_path), "cold_lock_tt_15")
    assert logic_bench.case_failures(data, xml_failed=False) == 1
    assert logic_bench.case_failures(data, xml_failed=True) == 2


def test_case_with_every_check_passed_counts_nothing(tmp_path):
    checks = [{"name": "lock", "passed": True, "value": 1, "condition": "== 1"}]
    data = logic_bench.read_case(case_file(tmp_path, checks=checks), "cold_lock_tt_15")
    assert logic_bench.case_failures(data, xml_failed=False) == 0


@pytest.mark.parametrize("changes", [
    {"finished": False},
    {"finished": "yes"},
    {"case": "cold_lock_tt_10"},
    {"checks": []},
    {"checks": [{"name": "lock", "passed": 1, "value": 1, "condition": "== 1"}]},
    {"checks": [{"name": "lock", "passed": True, "condition": "== 1"}]},
    {"cycles": 0},
    {"cycles": "1200"},
])
def test_garbled_case_result_fails(tmp_path, changes):
    with pytest.raises(ResultError):
        logic_bench.read_case(case_file(tmp_path, **changes), "cold_lock_tt_15")


def test_cut_or_missing_case_result_fails(tmp_path):
    path = case_file(tmp_path)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(ResultError):
        logic_bench.read_case(path, "cold_lock_tt_15")
    with pytest.raises(ResultError):
        logic_bench.read_case(tmp_path / "absent.json", "absent")


# RESET TEST OUTPUT

def test_reset_pass():
    assert logic_bench.reset_result("some line\nPASS tb_reset\n") == (0, 0)


def test_reset_failure_counts_the_worst_check():
    text = "\n".join([
        "FAIL unknown output after reset at 5000: b 0000x f 0101 fine 1x0x band 00000 e80 0 F 0 m 0 c_ref 0",
        "FAIL unknown output after reset at 9000: b 00000 f 0101 fine 1x00 band 00000 e80 0 F 0 m 0 c_ref 0",
        "FAIL checks made: got 404, expected 405",
        "FAIL tb_reset: 3 failures",
    ])
    assert logic_bench.reset_result(text) == (3, 3)
    assert logic_bench.reset_result("\n".join(reversed(text.splitlines()))) == (3, 3)


def test_reset_adds_outputs_and_register_reads_of_one_instant():
    text = "\n".join([
        "FAIL unknown register read 26 after reset at 7000: 000000000000000000000000000x0x01",
        "FAIL unknown output after reset at 7000: b 000 f 0 lock x loss 0 cal_fail 0 fcw_error 0",
        "FAIL unknown register read 3 after reset at 11000: 0000000000000000000000000000xxxx",
        "FAIL tb_reset: 3 failures",
    ])
    assert logic_bench.reset_result(text) == (3, 4)


def test_reset_counts_high_impedance_bits():
    text = "FAIL unknown output in reset at 10: b zzzz f 0000 fine 0 band 0\nFAIL tb_reset: 1 failures\n"
    assert logic_bench.reset_result(text) == (1, 4)


@pytest.mark.parametrize("text", [
    "",
    "FAIL unknown output after reset at 5000: b 0000x",                 # cut before the summary
    "PASS tb_reset\nFAIL tb_reset: 2 failures\n",
    "PASS tb_reset\nFAIL checks made: got 1, expected 2\n",
    "FAIL tb_reset: 0 failures\n",
    "FAIL tb_reset: 2 failures\n",
    "FAIL unknown output after reset at 5: b 0000 f 0101\nFAIL tb_reset: 1 failures\n",
    "PASS tb_reset: 2 failures\n",
])
def test_garbled_reset_output_fails(text):
    with pytest.raises(ResultError):
        logic_bench.reset_result(text)


# SOURCES

def test_logic_sources_leave_out_the_cosim_wrapper(tmp_path):
    for name in ("kayra_logic.sv", "kayra_cosim.sv", "kayra_loop.sv"):
        (tmp_path / name).write_text("")
    names = [path.name for path in logic_bench.logic_sources(tmp_path)]
    assert names == ["kayra_logic.sv", "kayra_loop.sv"]
    with pytest.raises(ResultError):
        logic_bench.logic_sources(tmp_path / "empty")


# TOTALS

def figures(lines):
    return dict(line.split(" = ") for line in lines if not line.startswith("#"))


def test_summary_adds_checks_crashes_and_the_reset_test(tmp_path):
    data = logic_bench.read_case(case_file(tmp_path), "cold_lock_tt_15")
    cases = {"cold_lock_tt_15": {}, "ref_lost": {}, "fcw_refused": {}}
    results = {"cold_lock_tt_15": (data, logic_bench.case_failures(data, False), None, 1.0),
               "ref_lost": (None, 1, "RuntimeError: vvp exited with 1", 0.5)}
    lines, failures, finished = logic_bench.summary(cases, results, (2, 3))
    assert (failures, finished) == (1 + 1 + 1 + 2, 2)
    assert figures(lines) == {"cases": "2", "reset_unknowns": "3", "failures": "5"}
    assert "#   MISS lock_time_us = 16.2 (pass: <= 15)" in lines
    assert any(line.startswith("# fcw_refused: not run") for line in lines)


def test_summary_without_a_reset_result_counts_a_failure_and_prints_no_figure(tmp_path):
    checks = [{"name": "lock", "passed": True, "value": 1, "condition": "== 1"}]
    data = logic_bench.read_case(case_file(tmp_path, checks=checks), "cold_lock_tt_15")
    results = {"cold_lock_tt_15": (data, 0, None, 1.0)}
    lines, failures, finished = logic_bench.summary({"cold_lock_tt_15": {}}, results,
                                                    ResultError("reset test did not compile"))
    assert (failures, finished) == (1, 1)
    assert figures(lines) == {"cases": "1", "failures": "1"}


def test_summary_of_a_clean_run_is_zero(tmp_path):
    checks = [{"name": "lock", "passed": True, "value": 1, "condition": "== 1"}]
    data = logic_bench.read_case(case_file(tmp_path, checks=checks), "cold_lock_tt_15")
    lines, failures, _ = logic_bench.summary({"cold_lock_tt_15": {}}, {"cold_lock_tt_15": (data, 0, None, 1.0)},
                                             (0, 0))
    assert figures(lines) == {"cases": "2", "reset_unknowns": "0", "failures": "0"}


def test_exit_code_is_set_by_builds_and_by_strict_failures():
    assert logic_bench.exit_code(failures=3, builds_failed=0, builds=3, strict=False) == 0
    assert logic_bench.exit_code(failures=3, builds_failed=0, builds=3, strict=True) == 1
    assert logic_bench.exit_code(failures=0, builds_failed=0, builds=3, strict=True) == 0
    assert logic_bench.exit_code(failures=0, builds_failed=3, builds=3, strict=False) == 1
    assert logic_bench.exit_code(failures=1, builds_failed=1, builds=3, strict=False) == 0


def test_cases_group_by_their_parameters():
    cases = {"a": {"parameters": {"FCW": 160}}, "b": {"parameters": {}}, "c": {"parameters": {"FCW": 160}}}
    assert logic_bench.parameter_groups(cases) == {(("FCW", 160),): ["a", "c"], (): ["b"]}


# TRACE MEASURES OF THE COCOTB CASES

@pytest.fixture(scope="module")
def cases():
    sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))
    import logic_cases
    return logic_cases


def rows(e80s, lock=None, state=6):
    lock = lock or [0] * len(e80s)
    return [{"e80": e, "lock": l, "state": state} for e, l in zip(e80s, lock)]


def test_lock_rule_needs_64_cycles_inside_the_band(cases):
    assert cases.lock_rule_misses(rows([4] * 64, [0] * 63 + [1])) == 0
    assert cases.lock_rule_misses(rows([4] * 63, [0] * 62 + [1])) == 1
    assert cases.lock_rule_misses(rows([4] * 30 + [-20] + [4] * 33, [0] * 63 + [1])) == 1
    assert cases.lock_rule_misses(rows([4] * 30 + [-19] + [4] * 33, [0] * 63 + [1])) == 0
    # adaptive mode follows the frequency error instead
    assert cases.lock_rule_misses(rows([4] * 10, [0] * 9 + [1], state=7)) == 0


def test_peak_error_takes_the_largest_size_in_either_order(cases):
    assert cases.peak_e80(rows([-30, 10, 5]), 0, 3) == 30
    assert cases.peak_e80(rows([5, 10, -30]), 0, 3) == 30
    assert cases.peak_e80(rows([5, 10, -30]), 0, 2) == 10


def phase_rows(advances, start=100.0):
    phase, history = start, []
    for advance in advances:
        phase += advance
        history.append({"phase_ui": phase})
    return history


def test_frequency_error_has_the_right_size_and_sign(cases):
    fast = phase_rows([15.15] * 20)
    slow = phase_rows([14.85] * 20)
    assert cases.frequency_error(fast, 5, 15, 15) == pytest.approx(0.01)
    assert cases.frequency_error(slow, 5, 15, 15) == pytest.approx(-0.01)


def test_lost_and_made_up_cycles(cases):
    # 300 cycles at FCW 15 drifting 0.001 UI a cycle, 100 cycles 0.3 UI slow, then 40 UI regained
    advances = [15.001] * 300 + [14.701] * 100 + [15.001 + 40 / 200] * 200 + [15.001] * 100
    history = phase_rows(advances)
    lost, made_up = cases.lost_and_made_up(history, 15, 300, 400, 700)
    assert lost == pytest.approx(30.0)
    assert made_up == pytest.approx(40.0)
    history = phase_rows([15.0] * 300 + [14.7] * 100 + [14.9] * 300)
    lost, made_up = cases.lost_and_made_up(history, 15, 300, 400, 700)
    assert (lost, made_up) == (pytest.approx(30.0), pytest.approx(-30.0))


def test_lost_and_made_up_refuses_a_droop_with_nothing_lost_or_a_short_history(cases):
    with pytest.raises(ValueError):
        cases.lost_and_made_up(phase_rows([15.0] * 700), 15, 300, 400, 700)
    with pytest.raises(ValueError):
        cases.lost_and_made_up(phase_rows([15.0] * 300 + [14.7] * 100), 15, 300, 400, 700)
    with pytest.raises(ValueError):
        cases.lost_and_made_up(phase_rows([15.0] * 100 + [14.7] * 100 + [15.0] * 500), 15, 100, 200, 700)


def test_runs_and_stale_lock(cases):
    flags = [{"on": value} for value in (1, 1, 0, 1, 1, 1, 0, 0, 1)]
    assert cases.runs(flags, lambda row: row["on"]) == [2, 3, 1]
    assert cases.runs(flags, lambda row: row["on"], 4) == [2, 1]
    # Lock held in adaptive mode while the ring runs 3% fast for 60 cycles: a window of 8 shows more than 2%
    # once it holds 6 fast cycles, from the 6th fast cycle to 2 cycles after the last.
    long_run = [15.0] * 20 + [15.45] * 60 + [15.0] * 20
    short_run = [15.45] * 20 + [15.0] * 20
    for advances in (long_run + short_run, short_run + long_run):
        history = [dict(row, lock=1, state=7) for row in phase_rows(advances)]
        assert cases.stale_lock_cycles(history, 15, 0) == 57
    history = [dict(row, lock=0, state=7) for row in phase_rows(long_run)]
    assert cases.stale_lock_cycles(history, 15, 0) == 0


def test_wind_up_counts_only_moves_toward_the_stop_on_an_end_band(cases):
    def row(band, fine, integrator):
        return {"band": band, "fine": fine, "integrator": integrator}
    held = [row(0, 0, 50), row(0, 0, 50), row(0, 0, 60), row(0, 3, 60), row(0, 2, 40)]
    assert cases.wind_up_cycles(held, 0, len(held)) == 0
    wound = [row(0, 0, 50), row(0, 0, 40), row(0, 0, 30), row(1, 0, 20), row(1, 0, 10)]
    assert cases.wind_up_cycles(wound, 0, len(wound)) == 3
    top = [row(31, 255, 10), row(31, 255, 11), row(31, 255, 9), row(30, 255, 20)]
    assert cases.wind_up_cycles(top, 0, len(top)) == 2


# FAULT

def test_fault_patch_is_marked_and_applies(tmp_path):
    patch = Path(__file__).parent / "faults" / "hop_recentre_sign.patch"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "kayra_loop.sv").write_text((logic_bench.ROOT / "rtl" / "kayra_loop.sv").read_text())
    import subprocess
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


# SHORT TABLE

@pytest.fixture(scope="module")
def short_table():
    sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "logic"))
    import short_table
    return short_table


def test_short_table_puts_the_fastest_code_at_its_target(short_table):
    from kayra.model.tables import OscTable
    table = OscTable.load(logic_bench.ROOT / "tests" / "cases" / "tables" / "tt.json")
    short = short_table.shortened(table)
    fastest = max(1 / fit.period(0, 0) for fit in (short.cold, short.hot))
    assert fastest == pytest.approx(4.8e9, rel=1e-9)
    assert short.cold.period(31, 255) / short.cold.period(0, 0) == pytest.approx(
        table.cold.period(31, 255) / table.cold.period(0, 0))
    assert table.source in short.source
    with pytest.raises(ValueError):
        short_table.shortened(short, fastest_hz=5.0e9)


@pytest.mark.parametrize("name", ["tt_short", "tt_edge"])
def test_committed_short_tables_follow_the_tt_table(short_table, name):
    from kayra.model.tables import OscTable
    table = OscTable.load(logic_bench.ROOT / "tests" / "cases" / "tables" / "tt.json")
    committed = json.loads((logic_bench.ROOT / "tests" / "cases" / "logic" / f"{name}.json").read_text())
    made = short_table.shortened(table, short_table.TARGETS[name])
    assert committed == json.loads(json.dumps(made.to_dict()))


def test_a_bench_that_cannot_run_says_so_and_fails(capsys):
    assert logic_bench.main(["no_such_case"]) == 1
    output = capsys.readouterr().out
    assert "cannot run" in output and "failures = 1" in output
