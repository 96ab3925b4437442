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
RESIDUE = 0.05          # unit cells an off band cell leaves on the node
LINEAR, SQUARE = 2.0, 6.0   # stretch per V and per V squared of drop below 0.665 V
HEADER = "* ss\n.include models.pm\n.temp 105\n.param vdd=0.665\n.param cap_scale=1.15\n.param wire_c=1.5e-16\n"
CHECK = [(5, 77), (12, 128)]


def true_period(band, fine, temp, vdd=0.665):
    """A ring linear in the placed band code and the fine code, slower when hot and at low supply."""
    w = temp / 105
    place = band - RESIDUE * bin(band).count("1")
    cold = 100 * PS + 15 * PS * place + 0.12 * PS * fine
    hot = 115 * PS + 17 * PS * place + 0.14 * PS * fine
    drop = 0.665 - vdd
    return ((1 - w) * cold + w * hot) * (1 + LINEAR * drop + SQUARE * drop * drop)


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def fake_frequencies(codes, folder, corner="tt", estimate=None, margin=None, both=(), drive="buffer", **options):
    """Frequencies of the true ring, read from the header each job was given.

    Each code reads 0.5% fast with REF low and 0.5% slow with REF high, so only the mean of
    both states gives the true frequency. Codes not in `both` are seen with REF low.
    """
    Path(folder).mkdir(parents=True, exist_ok=True)
    Path(folder, "call.txt").write_text(f"{list(codes)} {list(both)} {drive}")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    temp = float(re.search(r"^\.temp\s+(\S+)", header, re.M).group(1))
    vdd = float(re.search(r"vdd=(\S+)", header).group(1))
    found = []
    for code in codes:
        truth = 1 / true_period(*code, temp, vdd)
        found.append({False: 1.005 * truth, True: 0.995 * truth} if code in both else {False: 1.005 * truth})
    return found, estimate


@pytest.fixture
def signoff_header(tmp_path, monkeypatch):
    path = tmp_path / "header.sp"
    path.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    monkeypatch.setattr(osc, "held_frequencies", fake_frequencies)
    return path


# TABLE GENERATOR

def test_build_recovers_the_lines_between_bands_and_the_droop(tmp_path, signoff_header):
    table, _ = tables.build("ss", tmp_path / "run", "test run", check=CHECK)
    assert table.residues == pytest.approx((RESIDUE, RESIDUE), abs=1e-9)
    for band in range(32):
        for fine in (0, 77, 255):
            for temp in (0, 52.5, 105):
                assert table.period(band, fine, temp, 0.665) == pytest.approx(true_period(band, fine, temp),
                                                                                rel=1e-9)
    for vdd in (0.655, 0.645, 0.63, 0.6):
        assert table.period(5, 77, 105, vdd) == pytest.approx(true_period(5, 77, 105, vdd), rel=1e-9)
    assert table.droop["linear"] == pytest.approx([LINEAR] * 3, rel=1e-4)
    assert table.droop["square"] == pytest.approx([SQUARE] * 3, rel=1e-3)
    assert table.vdd == 0.665
    assert table.droop["temp"] == 105       # the corner's own end
    assert "test run" in table.source


def test_build_measures_the_check_codes_at_both_ends(tmp_path, signoff_header):
    table, _ = tables.build("ss", tmp_path / "run", "test run", check=CHECK)
    assert sorted(table.points["check"]) == ["0", "105"]      # ss runs at 105 C, an end
    errors = tables.between_errors(table, table.points["check"])
    assert len(errors) == 4 and abs(errors[0][0]) < 1e-9


def test_build_checks_at_the_corner_temperature_in_a_walk_of_its_own(tmp_path, signoff_header):
    signoff_header.write_text(HEADER.replace(".temp 105", ".temp 25"))
    table, _ = tables.build("ss", tmp_path / "run", "test run", check=CHECK)
    assert sorted(table.points["check"]) == ["0", "105", "25"]
    assert walked(tmp_path / "run" / "check25") == CHECK
    assert table.droop["temp"] == 0


def walked(folder):
    """Every code the parts of a walk ran, from the calls the stand-in recorded."""
    codes = []
    for part in Path(folder).iterdir():
        codes += [tuple(map(int, pair)) for pair in re.findall(r"\((\d+), (\d+)\)",
                                                               (part / "call.txt").read_text().split("] [")[0])]
    return sorted(codes)


def test_build_leaves_the_run_header_alone(tmp_path, signoff_header):
    tables.build("ss", tmp_path / "run", "test run")
    assert signoff_header.read_text() == HEADER
    assert os.environ["SIGNOFF_HEADER"] == str(signoff_header)
    assert ".temp 0\n" in (tmp_path / "run" / "temp0" / "part0" / "header.sp").read_text()
    assert ".param vdd=0.645\n" in (tmp_path / "run" / "droop20mV" / "header.sp").read_text()
    assert ".param vdd=0.63\n" in (tmp_path / "run" / "droop35mV" / "header.sp").read_text()


def test_each_end_walks_its_bands_in_parts_and_each_droop_one_deck(tmp_path, signoff_header):
    tables.build("ss", tmp_path / "run", "test run")
    for name in ("temp0", "temp105"):
        assert walked(tmp_path / "run" / name) == sorted(tables.CODES)
        assert len(list((tmp_path / "run" / name).iterdir())) > 1
    supply = f"{tables.SUPPLY_CODES} {tables.SUPPLY_CODES} source"
    assert (tmp_path / "run" / "droop35mV" / "call.txt").read_text() == supply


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


# CHECK BETWEEN BANDS

def checked_table(tmp_path, signoff_header, misses):
    """A table built on the true ring, with check codes that read off it by the given fractions."""
    table, _ = tables.build("ss", tmp_path / "run", "test run", check=CHECK)
    table.points["check"] = {"0": [[b, f, 1 / (true_period(b, f, 0) * (1 + miss))] for (b, f), miss in
                                   zip(CHECK, misses)]}
    return table


@pytest.mark.parametrize("misses, worst", [((0.004, -0.007), (12, 128)), ((-0.007, 0.004), (5, 77))])
def test_check_between_bands_prints_the_worst_code(tmp_path, signoff_header, capsys, misses, worst):
    bench = load_bench()
    errors = bench.check_between(checked_table(tmp_path, signoff_header, misses))
    assert errors[0][0] == pytest.approx(1 / 0.993 - 1, rel=1e-4)     # a fast ring reads the table slow
    assert errors[0][2:] == worst
    line = capsys.readouterr().out
    assert f"worst error +0.70% of the period at band {worst[0]} fine {worst[1]}, 0 C" in line
    assert line.startswith("# ")


@pytest.mark.parametrize("miss", [0.0105, -0.0105])
def test_check_between_bands_fails_past_one_percent(tmp_path, signoff_header, miss):
    bench = load_bench()
    with pytest.raises(ValueError, match="band 12 fine 128 at 0 C"):
        bench.check_between(checked_table(tmp_path, signoff_header, (0.002, miss)))


def test_check_between_bands_without_codes_fails(tmp_path, signoff_header):
    bench = load_bench()
    table = checked_table(tmp_path, signoff_header, (0.0, 0.0))
    table.points.pop("check")
    with pytest.raises(ValueError, match="no code"):
        bench.check_between(table)
    table.points["check"] = {"0": [[5, 77, float("nan")]]}
    with pytest.raises(ValueError, match="measured frequency"):
        bench.check_between(table)


def test_bench_fails_on_a_table_past_the_check(tmp_path, signoff_header, monkeypatch, capsys):
    bench = load_bench()
    monkeypatch.setattr(bench, "CHECK_CODES", CHECK)
    real = tables.build

    def build(corner, folder, source, check=()):
        table, cpu = real(corner, folder, source, check)
        table.points["check"]["105"][0][2] *= 1.02
        return table, cpu
    monkeypatch.setattr(bench.tables, "build", build)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    assert bench.main([]) == 1
    assert "misses band 5 fine 77 at 105 C" in capsys.readouterr().err


# NOISE CODE

def test_noise_runs_at_the_tables_code_for_the_target_and_fails_with_its_decks(tmp_path, signoff_header,
                                                                              monkeypatch, capsys):
    bench = load_bench()
    table, _ = tables.build("ss", tmp_path / "run", "test run")
    code = table.fit_at(105).codes_for(bench.F_TARGET)
    calls = []

    def measure_sources(at, period, folder, header=None):
        calls.append(at)
        return {"period": period, "white_var_s2": 1e-28, "flicker_g2": 1e-12, "receiver_sigma_s": 3e-14,
                "sampler_sigma_s": 4e-14, "isf_fit_rms_s": 2e-13}
    monkeypatch.setattr(bench.noise, "measure_sources", measure_sources)
    bench.measure_noise("ss", table, tmp_path)
    assert calls == [code]
    assert f"noise at band {code[0]} fine {code[1]}," in capsys.readouterr().out

    def failing(at, period, folder, header=None):
        raise spice.SimulationError("noise: The operating point could not be simulated successfully.")
    monkeypatch.setattr(bench.noise, "measure_sources", failing)
    with pytest.raises(spice.SimulationError):
        bench.measure_noise("ss", table, tmp_path)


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
