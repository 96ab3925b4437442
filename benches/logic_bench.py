import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COCOTB_DIR = ROOT / "tests" / "cocotb"
RESET_BENCH = ROOT / "tests" / "rtl" / "tb_reset.sv"
RUN_DIR = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench")
TOPLEVEL = "kayra_logic"
CASE_MODULE = "logic_cases"
NOT_LOGIC = {"kayra_cosim.sv"}      # the d_cosim wrapper is not part of the logic


class ResultError(Exception):
    pass


def logic_sources(rtl=ROOT / "rtl"):
    sources = sorted(path for path in rtl.glob("*.sv") if path.name not in NOT_LOGIC)
    if not sources:
        raise ResultError(f"no RTL in {rtl}")
    return sources


# RESULT PARSING

def read_case(path, name):
    """Checks of one finished case from its result file; anything missing or garbled is an error."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ResultError(f"{name}: no readable result ({error})") from error
    if not isinstance(data, dict) or data.get("case") != name:
        raise ResultError(f"{name}: result names another case")
    if data.get("finished") is not True:
        raise ResultError(f"{name}: case did not finish")
    checks = data.get("checks")
    if not isinstance(checks, list) or not checks:
        raise ResultError(f"{name}: no checks")
    for check in checks:
        if (not isinstance(check, dict) or not isinstance(check.get("name"), str)
                or not isinstance(check.get("passed"), bool) or not isinstance(check.get("condition"), str)
                or "value" not in check):
            raise ResultError(f"{name}: garbled check {check!r}")
    cycles = data.get("cycles")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles <= 0:
        raise ResultError(f"{name}: no cycle count")
    return data


RESET_SUMMARY = re.compile(r"^(PASS|FAIL) tb_reset(?:: (\d+) failures)?\s*$", re.M)
BIT_FIELD = re.compile(r"^[01xXzZ]+$")
RESET_TIME = re.compile(r" at (\d+):")


def reset_result(text):
    """Failures and the most output bits unknown at one check, from the Icarus reset test's output."""
    summaries = RESET_SUMMARY.findall(text)
    if len(summaries) != 1:
        raise ResultError("reset test printed no single PASS or FAIL summary")
    verdict, count = summaries[0]
    if (verdict == "PASS") != (count == ""):
        raise ResultError("reset test summary is garbled")
    failures = 0 if verdict == "PASS" else int(count)
    fail_lines = [line for line in text.splitlines()
                  if line.startswith("FAIL") and not RESET_SUMMARY.match(line)]
    if verdict == "PASS" and fail_lines:
        raise ResultError("reset test passed with failed checks")
    if verdict == "FAIL" and (failures == 0 or not fail_lines):
        raise ResultError("reset test failed without a count or a failed check")
    # Unknown bits of the outputs and of the register reads at the same instant add up.
    unknown = {}
    for line in fail_lines:
        if " unknown " in line:
            fields = [field for field in line.split(":", 1)[-1].split() if BIT_FIELD.match(field)]
            bits = sum(len(re.findall("[xXzZ]", field)) for field in fields)
            if bits == 0:
                raise ResultError(f"unknown value line shows no unknown bit: {line}")
            instant = RESET_TIME.search(line)
            key = instant.group(1) if instant else line
            unknown[key] = unknown.get(key, 0) + bits
    return failures, max(unknown.values(), default=0)


def case_failures(data, xml_failed):
    """Failed checks of one case, plus one when cocotb itself marked the test failed."""
    failed = sum(not check["passed"] for check in data["checks"])
    return failed + (1 if xml_failed else 0)


# COCOTB BENCH

def load_cases():
    """Case names with their pass conditions and RTL parameters, from the cocotb module."""
    sys.path.insert(0, str(COCOTB_DIR))
    sys.path.insert(0, str(ROOT))
    import logic_cases
    return dict(logic_cases.CASES)


def parameter_groups(cases):
    """Cases grouped by the kayra_logic parameters they are built with, one build a group."""
    groups = {}
    for name, info in cases.items():
        key = tuple(sorted(info["parameters"].items()))
        groups.setdefault(key, []).append(name)
    return groups


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_case(runner, name, folder):
    from cocotb_tools.check_results import get_results

    xml = folder / f"{name}.xml"
    record = folder / f"{name}.json"
    record.unlink(missing_ok=True)
    try:
        runner.test(test_module=CASE_MODULE, hdl_toplevel=TOPLEVEL, test_filter=rf"\.{name}$",
                    results_xml=str(xml), log_file=folder / f"{name}.log", seed=1,
                    extra_env={"KAYRA_LOGIC_RESULTS": str(folder), "PYTHONHASHSEED": "0"})
        tests, failed = get_results(xml)
        if tests != 1:
            raise ResultError(f"{tests} tests ran instead of 1")
        data = read_case(record, name)
        return data, case_failures(data, failed > 0), None
    # a crash of one case counts as a failure and the others go on
    except (SystemExit, Exception) as error:
        return None, 1, f"{type(error).__name__}: {error}"


def run_cases(cases, folder):
    """Every case in its own simulator process; returns the results and how many builds failed."""
    from cocotb_tools.runner import get_runner

    results, failed_builds = {}, 0
    for index, (key, names) in enumerate(parameter_groups(cases).items()):
        runner = get_runner("icarus")
        try:
            runner.build(sources=logic_sources(), hdl_toplevel=TOPLEVEL, parameters=dict(key),
                         build_dir=folder / f"sim{index}", timescale=("1ps", "1ps"), always=True,
                         log_file=folder / f"build{index}.log")
        except (SystemExit, Exception) as error:
            failed_builds += 1
            for name in names:
                results[name] = (None, 1, f"build failed: {error}", 0.0)
            continue
        for name in names:
            before = children_cpu()
            results[name] = run_case(runner, name, folder) + (children_cpu() - before,)
    return results, failed_builds


# ICARUS RESET TEST

def run_reset(folder):
    binary = folder / "tb_reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "tb_reset", "-I", str(RESET_BENCH.parent),
                               "-o", str(binary), str(RESET_BENCH), *map(str, logic_sources())],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ResultError(f"reset test did not compile: {compiled.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "tb_reset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ResultError(f"reset test exited with {done.returncode}")
    return reset_result(done.stdout)


# REPORT

def summary(cases, results, reset):
    """Report lines and totals. reset is (failures, unknown bits) or the error that stopped the reset test."""
    lines, failures, finished = [], 0, 0
    for name in cases:
        if name not in results:
            failures += 1
            lines.append(f"# {name}: not run")
            continue
        data, failed, crash, cpu = results[name]
        failures += failed
        if data is None:
            lines.append(f"# {name}: did not finish ({crash}), {cpu:.1f} s CPU")
            continue
        finished += 1
        verdict = "pass" if failed == 0 else f"{failed} failed"
        lines.append(f"# {name}: {verdict}, {data['cycles']} CKR cycles, {cpu:.1f} s CPU")
        condition = cases[name].get("condition")
        if condition:
            lines.append(f"#   case: {condition}")
        for check in data["checks"]:
            mark = "ok  " if check["passed"] else "MISS"
            lines.append(f"#   {mark} {check['name']} = {check['value']} (pass: {check['condition']})")

    reset_lines = []
    if isinstance(reset, Exception):
        failures += 1
        reset_lines.append(f"# Icarus reset test {RESET_BENCH.name} gave no result: {reset}")
    else:
        reset_failures, unknown = reset
        failures += reset_failures
        finished += 1
        reset_lines += [f"# Icarus reset test {RESET_BENCH.name}: {reset_failures} failed checks, "
                        "output bits unknown at the worst check from reset on",
                        f"reset_unknowns = {unknown}"]

    lines += [f"# cocotb cases that ran to the end, of {len(cases)}, and the Icarus reset test",
              f"cases = {finished}"]
    lines += reset_lines
    lines += ["# failed checks of the cocotb cases and the reset test; a crash, an unparsed result or an "
              "unfinished case counts as one", f"failures = {failures}"]
    return lines, failures, finished


def cannot_run(reason):
    print(f"# logic bench cannot run: {reason}")
    print("failures = 1")
    return 1


def exit_code(failures, builds_failed, builds, strict):
    """Non-zero when nothing could be built, or with --strict when any check failed."""
    if builds_failed == builds:
        return 1
    return 1 if strict and failures else 0


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    strict = "--strict" in arguments
    chosen = [argument for argument in arguments if argument != "--strict"]
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        return cannot_run(f"{', '.join(missing)} not on PATH")
    try:
        import cocotb
        cases = load_cases()
    except Exception as error:
        return cannot_run(f"cocotb or its cases did not load ({error})")
    unknown = sorted(set(chosen) - set(cases))
    if unknown:
        return cannot_run(f"no case named {', '.join(unknown)}")
    if chosen:
        cases = {name: info for name, info in cases.items() if name in chosen}
    if not cases:
        return cannot_run("no cases")

    # signoff hands over an empty folder of its own; the default folder is emptied here
    if "SIGNOFF_DIR" not in os.environ:
        shutil.rmtree(RUN_DIR, ignore_errors=True)
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    results, failed_builds = run_cases(cases, RUN_DIR)
    try:
        reset = run_reset(RUN_DIR)
    except ResultError as error:
        reset = error

    print(f"# cocotb {cocotb.__version__} on Icarus: {TOPLEVEL} closed around the model's plant and "
          f"oscillator tables (model, not schematic), one simulator process a case, in "
          f"{RUN_DIR}")
    lines, failures, _ = summary(cases, results, reset)
    print("\n".join(lines))
    print("# CPU of the simulator processes, from the process")
    print(f"cpu_minutes = {children_cpu() / 60:.2f}")
    builds = len(parameter_groups(cases))
    if failed_builds == builds:
        print("# no build of the logic succeeded")
    return exit_code(failures, failed_builds, builds, strict)


if __name__ == "__main__":
    sys.exit(main())
