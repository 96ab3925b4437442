import importlib.util
import json
import os
import re
from pathlib import Path

import pytest

from kayra import osc, spice
from kayra.model import tables

PS = 1e-12
ROOT = Path(__file__).resolve().parent.parent
COLD = osc.OscFit(t0=100 * PS, a_band=15 * PS, a_fine=0.12 * PS, a_cross=0.0)
HOT = osc.OscFit(t0=115 * PS, a_band=17 * PS, a_fine=0.14 * PS, a_cross=0.0)
SENSITIVITY = -1.4      # per V
HEADER = "* ss\n.include models.pm\n.temp 105\n.param vdd=0.665\n.param cap_scale=1.15\n.param wire_c=1.5e-16\n"


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def fake_frequencies(codes, folder, corner="tt", estimate=None, margin=None, both=(), drive="buffer", **options):
    """Frequencies of a ring that follows COLD and HOT, read from the header each job was given.

    Each code reads 0.5% fast with REF low and 0.5% slow with REF high, so only the mean of
    both states gives the true frequency.
    """
    Path(folder).mkdir(parents=True, exist_ok=True)
    Path(folder, "call.txt").write_text(f"{codes} {list(both)} {drive}")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    temp = float(re.search(r"^\.temp\s+(\S+)", header, re.M).group(1))
    vdd = float(re.search(r"vdd=(\S+)", header).group(1))
    w = temp / 105
    periods = [(1 - w) * COLD.period(b, f) + w * HOT.period(b, f) for b, f in codes]
    truths = [1 / (p * (1 + SENSITIVITY * (vdd - 0.665))) for p in periods]
    return [{False: 1.005 * f, True: 0.995 * f} for f in truths], estimate


@pytest.fixture
def signoff_header(tmp_path, monkeypatch):
    path = tmp_path / "header.sp"
    path.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    monkeypatch.setattr(osc, "held_frequencies", fake_frequencies)
    return path


# TABLE GENERATOR

def test_build_recovers_both_ends_and_the_supply_step(tmp_path, signoff_header):
    table, _ = tables.build("ss", tmp_path / "run", "test run")
    for fit, truth in ((table.cold, COLD), (table.hot, HOT)):
        assert fit.period(16, 128) == pytest.approx(truth.period(16, 128), rel=1e-9)
        assert fit.a_fine == pytest.approx(truth.a_fine, rel=1e-6)
    assert table.supply_sensitivity == pytest.approx(SENSITIVITY, rel=0.05)
    assert table.vdd == 0.665
    assert table.points["supply"]["temp"] == 105       # the corner's own end
    assert "test run" in table.source


def test_build_leaves_the_run_header_alone(tmp_path, signoff_header):
    tables.build("ss", tmp_path / "run", "test run")
    assert signoff_header.read_text() == HEADER
    assert os.environ["SIGNOFF_HEADER"] == str(signoff_header)
    assert ".temp 0\n" in (tmp_path / "run" / "temp0" / "b31f255" / "header.sp").read_text()
    assert ".param vdd=0.63\n" in (tmp_path / "run" / "supply_low" / "header.sp").read_text()


def test_build_runs_each_code_at_the_ends_in_its_own_deck(tmp_path, signoff_header):
    tables.build("ss", tmp_path / "run", "test run")
    for name in ("temp0", "temp105"):
        made = sorted(path.name for path in (tmp_path / "run" / name).iterdir())
        assert made == sorted(f"b{band}f{fine}" for band, fine in tables.TUNING)


def test_each_end_runs_one_code_a_deck_and_the_supply_step_one_deck(tmp_path, signoff_header):
    table, _ = tables.build("ss", tmp_path / "run", "test run")
    assert (tmp_path / "run" / "temp0" / "b31f255" / "call.txt").read_text() == f"{[(31, 255)]} {[(31, 255)]} source"
    supply = f"{tables.SUPPLY_CODES} {tables.SUPPLY_CODES} source"
    assert (tmp_path / "run" / "supply_low" / "call.txt").read_text() == supply
    assert table.hot.period(31, 255) == pytest.approx(HOT.period(31, 255), rel=1e-9)
    assert table.cold.period(0, 255) == pytest.approx(COLD.period(0, 255), rel=1e-9)


def operating_point_fails_alone_at(failing, message):
    def frequencies(codes, folder, corner="tt", *args, **options):
        if list(codes) == [failing]:
            raise spice.SimulationError(message)
        return fake_frequencies(codes, folder, corner, *args, **options)
    return frequencies


def test_code_without_operating_point_alone_runs_after_the_first_code(tmp_path, signoff_header, monkeypatch):
    message = "osc: ngspice failed (exit 1): Error: The operating point could not be simulated successfully."
    monkeypatch.setattr(osc, "held_frequencies", operating_point_fails_alone_at((16, 128), message))
    table, _ = tables.build("ss", tmp_path / "run", "test run")
    again = tmp_path / "run" / "temp105" / "b16f128" / "after_first" / "call.txt"
    assert again.read_text() == f"{[(0, 0), (16, 128)]} {[(0, 0), (16, 128)]} source"
    assert table.hot.period(16, 128) == pytest.approx(HOT.period(16, 128), rel=1e-9)


@pytest.mark.parametrize("failing, message", [
    ((16, 128), "osc: transient stopped at 2.1 ns, wanted 5.8 ns"),
    ((0, 0), "osc: ngspice failed (exit 1): Error: The operating point could not be simulated successfully."),
])
def test_other_failures_and_a_first_code_without_operating_point_fail(tmp_path, signoff_header, monkeypatch,
                                                                      failing, message):
    monkeypatch.setattr(osc, "held_frequencies", operating_point_fails_alone_at(failing, message))
    with pytest.raises(spice.SimulationError):
        tables.build("ss", tmp_path / "run", "test run")


def test_build_fails_when_a_simulation_fails(tmp_path, signoff_header, monkeypatch):
    def broken(codes, folder, corner="tt", *args, **options):
        raise spice.SimulationError("transient stopped")
    monkeypatch.setattr(osc, "held_frequencies", broken)
    with pytest.raises(spice.SimulationError):
        tables.build("ss", tmp_path / "run", "test run")


def test_build_fails_on_a_header_without_temperature(tmp_path, signoff_header):
    signoff_header.write_text(HEADER.replace(".temp 105\n", ""))
    with pytest.raises(spice.SimulationError):
        tables.build("ss", tmp_path / "run", "test run")


def test_committed_tables_load_and_name_their_run():
    found = sorted((ROOT / "tests" / "cases" / "tables").glob("*.json"))
    for path in found:
        table = tables.OscTable.load(path)
        assert "kayra.model.tables build" in table.source or "model_bench" in table.source
        assert table.corner == path.stem


# BENCH HELPERS

def test_sources_from_one_source_only():
    from kayra.model import noise
    found = {"period": 250 * PS, "white_var_s2": 1e-28, "flicker_g2": 1e-12, "receiver_sigma_s": 0.5 * PS,
             "sampler_sigma_s": 0.2 * PS}
    only = noise.sources_from(found, 10, 16, "receiver")
    assert (only.white_var, only.flicker_g2, only.reference_sigma, only.sampler_sigma) == (0, 0, 0.5 * PS, 0)
    every = noise.sources_from(found, 10, 16)
    assert every.white_var == pytest.approx(1e-28, rel=1e-12) and every.sampler_sigma == 0.2 * PS
    with pytest.raises(ValueError):
        noise.sources_from(found, 10, 16, "ring")


def test_figure_lines_are_commented(capsys):
    bench = load_bench()
    bench.figure("jitter_ps", "3.100", "model: estimate")
    assert capsys.readouterr().out == "# model: estimate\njitter_ps = 3.100\n"
    assert spice.figures("# model: estimate\njitter_ps = 3.100\n") == {"jitter_ps": 3.1}


def test_bench_without_controller_fails(tmp_path, monkeypatch):
    bench = load_bench()
    monkeypatch.setattr(bench, "measure_blocks", lambda corner, folder: None)
    monkeypatch.setattr(bench, "measure_noise", lambda corner, table, folder: None)
    monkeypatch.setattr(bench.cycle, "controller_class",
                        lambda: (_ for _ in ()).throw(RuntimeError("no controller")))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main([]) == 1


# SAVED TABLE

def saved_table(tmp_path, **noise_values):
    data = json.loads((ROOT / "tests" / "cases" / "tables" / "ss.json").read_text())
    data["noise"] = noise_values
    path = tmp_path / "table.json"
    path.write_text(json.dumps(data))
    return path


def test_saved_table_gives_its_noise_sources(tmp_path):
    bench = load_bench()
    values = {"period": 2.5e-10, "white_var_s2": 2.2e-26, "flicker_g2": 1.1e-12, "receiver_sigma_s": 4e-14,
              "sampler_sigma_s": 4.3e-14}
    table, found = bench.saved_blocks(saved_table(tmp_path, **values))
    assert table.corner == "ss" and found == values


def test_saved_table_without_noise_fails(tmp_path):
    bench = load_bench()
    with pytest.raises(ValueError, match="flicker_g2"):
        bench.saved_blocks(saved_table(tmp_path, period=2.5e-10, white_var_s2=2.2e-26, receiver_sigma_s=4e-14,
                                       sampler_sigma_s=4.3e-14))


def test_saved_table_of_another_corner_fails(tmp_path, monkeypatch, capsys):
    bench = load_bench()
    path = saved_table(tmp_path, period=2.5e-10, white_var_s2=2.2e-26, flicker_g2=1.1e-12,
                       receiver_sigma_s=4e-14, sampler_sigma_s=4.3e-14)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert bench.main(["--table", str(path)]) == 1
    assert "corner ss, not tt" in capsys.readouterr().err


def test_garbled_saved_table_fails(tmp_path):
    bench = load_bench()
    path = tmp_path / "table.json"
    path.write_text("{ not json")
    with pytest.raises(ValueError):
        bench.saved_blocks(path)


# LOOP, JITTER AND SPUR ROWS

class Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


def loop_row(fcw, bandwidth, margin, fitted=None):
    row = {"fcw": fcw, "codes": (3, 77), "k": 0.0175, "sigma": 0.009, "scale": 0.2, "scale_spread": 0.05,
           "converged": 70, "start_scale": 0.5, "bandwidth": bandwidth, "margin": margin}
    if fitted is not None:
        row["sweep"] = {"frequencies": [2e6, 4e6], "gains": [0.9, 0.5], "amplitude_s": 7e-13, "swept": 3.1e6,
                        "fitted": fitted, "margin": 70.0}
    return row


def loop_jobs(rows):
    return {("loop", row["fcw"]): Done(row) for row in rows}


@pytest.mark.parametrize("order", [1, -1])
def test_loop_rows_take_the_extremes_and_the_larger_swept_miss(capsys, order):
    from kayra.model import figures
    bench = load_bench()
    rows = [loop_row(fcw, 3e6 + 1e5 * fcw, 70 - fcw / 10) for fcw in figures.FCW_RANGE]
    misses = {10: 1.1, 20: 0.8}
    if order < 0:
        misses = {10: 0.9, 20: 1.3}
    for row in rows:
        if row["fcw"] in misses:
            row.update(loop_row(row["fcw"], row["bandwidth"], row["margin"], row["bandwidth"] * misses[row["fcw"]]))
    bench.loop_rows(loop_jobs(rows))
    found = spice.figures(capsys.readouterr().out)
    assert found["bw_min_mhz"] == pytest.approx(4.0) and found["bw_max_mhz"] == pytest.approx(5.0)
    assert found["pm_min_deg"] == pytest.approx(68.0)
    assert found["bw_check_pct"] == pytest.approx(-20.0 if order > 0 else 30.0)


def test_loop_rows_print_a_sweep_that_never_falls(capsys):
    from kayra.model import figures
    bench = load_bench()
    rows = [loop_row(fcw, 4e6, 70) for fcw in figures.FCW_RANGE]
    rows[0] = loop_row(10, 4e6, 70, 5e6)
    rows[0]["sweep"]["swept"] = None
    bench.loop_rows(loop_jobs(rows))
    out = capsys.readouterr().out
    assert "through -3 dB none in the sweep" in out and spice.figures(out)["bw_check_pct"] == pytest.approx(25.0)


def test_loop_rows_without_a_sweep_fail():
    from kayra.model import figures
    bench = load_bench()
    with pytest.raises(ValueError):
        bench.loop_rows(loop_jobs([loop_row(fcw, 4e6, 70) for fcw in figures.FCW_RANGE]))


@pytest.mark.parametrize("reference, probe, worst", [(-110.0, -45.0, -45.0), (-30.0, -45.0, -30.0)])
def test_spur_row_is_the_larger_sideband(capsys, reference, probe, worst):
    bench = load_bench()
    bench.spur_rows([], {"spur": reference, "probe": probe})
    out = capsys.readouterr().out
    assert spice.figures(out)["spur_dbc"] == pytest.approx(worst)
    assert f"{probe:.2f} dBc" in out and f"{reference:.2f} dBc" in out


def test_jitter_row_and_its_breakdown(capsys):
    bench = load_bench()
    parts = {"all": 2.5e-12, "none": 1.0e-12, "ring_white": 2.0e-12, "ring_flicker": 1.2e-12, "receiver": 1.1e-12,
             "samplers": 1.0e-12, "no_sigma_delta": 9e-12, "no_probe": 2.3e-12}
    found = {name: {"jitter": value, "spur": -110.0, "probe": -45.0} for name, value in parts.items()}
    stretch = bench.jitter_rows([{"fcw": bench.FCW_JITTER, "jitter": found}])
    out = capsys.readouterr().out
    assert spice.figures(out)["jitter_ps"] == pytest.approx(2.5)
    assert "ring_white alone: 2.000 ps rms, 82% of the power" in out
    assert "probe held off: 2.300 ps" in out and stretch["probe"] == -45.0
