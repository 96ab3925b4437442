import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kayra import cosim

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = Path(__file__).parent / "rtl"
LOGIC = [RTL / name for name in ("kayra_logic.sv", "kayra_loop.sv", "kayra_readout.sv", "kayra_codes.sv")]
FLOP_TYPE = re.compile(r"^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE|DFFSR|DFFSRE)_")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run_bench(name, sources, folder, *arguments):
    """Compile and run one Icarus testbench and return its output; fail on FAIL lines or no PASS line."""
    tool("iverilog")
    tool("vvp")
    binary = Path(folder) / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(BENCHES), "-o", str(binary),
                               str(BENCHES / f"{name}.sv"), *map(str, sources)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True,
                          cwd=folder)
    output = done.stdout + done.stderr
    failures = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert done.returncode == 0, output
    assert not failures, "\n".join(failures)
    assert f"PASS {name}" in output, output
    return output


# ICARUS TESTBENCHES

def test_readout_known_answers(tmp_path):
    run_bench("tb_readout", [RTL / "kayra_readout.sv"], tmp_path)


def test_loop_known_answers(tmp_path):
    run_bench("tb_logic", LOGIC, tmp_path)


def test_reset_leaves_no_unknown_output(tmp_path):
    output = run_bench("tb_reset", LOGIC, tmp_path)
    assert "unknown output" not in output


# LINT AND STRUCTURE

def test_verilator_lint_is_clean():
    tool("verilator")
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "kayra_logic",
                           *map(str, LOGIC)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "%Warning" not in done.stderr and "%Error" not in done.stderr, done.stderr


def test_every_flop_is_on_the_rising_edge_of_ckr(tmp_path):
    """The synthesised netlist holds no latch, and every flop is clocked by the ckr port on its rising edge."""
    tool("yosys")
    netlist = tmp_path / "kayra_logic.json"
    # abc maps only the combinational logic, so it is left out to keep the test short
    script = (f"read_slang {' '.join(map(str, LOGIC))}; synth -top kayra_logic -noabc; "
              f"check -assert; write_json {netlist}")
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr + done.stdout
    module = json.loads(netlist.read_text())["modules"]["kayra_logic"]
    ckr_bits = module["ports"]["ckr"]["bits"]
    cells = module["cells"].values()
    types = [cell["type"] for cell in cells]
    assert not [kind for kind in types if "LATCH" in kind or kind.startswith("$_SR_")], types
    assert not [kind for kind in types if not kind.startswith("$_")], "unmapped cells left"
    flops = [cell for cell in cells if FLOP_TYPE.match(cell["type"])]
    assert len(flops) >= 150
    for cell in flops:
        polarity = cell["type"].split("_")[2][0]
        assert polarity == "P", f"{cell['type']} is not clocked on a rising edge"
        assert cell["connections"]["C"] == ckr_bits, f"{cell['type']} is not clocked by ckr"


def test_structure_check_finds_a_falling_edge_flop(tmp_path):
    """The structure check itself: a falling-edge flop in a copy of the codes module must be found."""
    tool("yosys")
    copy = tmp_path / "kayra_codes.sv"
    copy.write_text((RTL / "kayra_codes.sv").read_text().replace("posedge ckr", "negedge ckr"))
    netlist = tmp_path / "bad.json"
    sources = [str(path) for path in LOGIC if path.name != "kayra_codes.sv"] + [str(copy)]
    script = f"read_slang {' '.join(sources)}; synth -top kayra_logic -noabc; write_json {netlist}"
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    cells = json.loads(netlist.read_text())["modules"]["kayra_logic"]["cells"].values()
    falling = [cell for cell in cells if FLOP_TYPE.match(cell["type"])
               and cell["type"].split("_")[2][0] == "N"]
    assert len(falling) == 43


# D_COSIM WRAPPER

def test_cosim_build_and_lines(tmp_path):
    vvp = cosim.build(tmp_path, {"FCW_START": 16.25, "PRESET_FINE": 100, "LOG_FILE": "run.log"})
    assert vvp.is_file()
    lines = cosim.instance_lines(vvp, vdd=0.7)
    instance = next(line for line in lines if line.startswith("alogic "))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", instance)
    assert inputs.split()[:2] == ["logic_d_0", "logic_d_1"]
    assert len(inputs.split()) == 13 and len(outputs.split()) == 43
    assert any('d_cosim simulation="ivlng"' in line for line in lines)
    assert any("in_low=0.35 in_high=0.35" in line for line in lines)
    assert any("t_rise=1e-11 t_fall=1e-11" in line for line in lines)


@pytest.mark.parametrize("defines", [
    {"FCW_START": 16.1},            # not a sixteenth
    {"FCW_START": 40.0},            # beyond 9 bits
    {"PRESET_BAND": 32},
    {"PRESET_FINE": "128"},
    {"KP_10MHZ": float("nan")},
    {"GAIN": 1},
    {"LOG_FILE": 'a"b'},
])
def test_cosim_refuses_garbled_defines(tmp_path, defines):
    with pytest.raises(ValueError):
        cosim.build(tmp_path, defines)


def test_cosim_build_reports_compiler_message(tmp_path, monkeypatch):
    broken = tmp_path / "rtl"
    broken.mkdir()
    for source in cosim.SOURCES:
        broken.joinpath(source).write_text((RTL / source).read_text())
    broken.joinpath("kayra_loop.sv").write_text("module kayra_loop (; endmodule\n")
    monkeypatch.setattr(cosim, "RTL", broken)
    with pytest.raises(cosim.CosimError, match="iverilog failed.*kayra_loop"):
        cosim.build(tmp_path / "out")


def test_cosim_in_ngspice(tmp_path):
    """A clock on ckr and a constant word: the bank lines leave the preset and the cycle log follows the edges."""
    tool("ngspice")
    vvp = cosim.build(tmp_path, {"FCW_START": 16.0, "PRESET_BAND": 16, "PRESET_FINE": 128,
                                 "GAIN_SELECT": 1, "KP_10MHZ": 1.25, "KI_10MHZ": 0.08})
    # count 9 at the reference edge, F = 2, so m = 1 and C = 10 (r = 5, q = 0, P = 1)
    bits = [0, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0]
    sources = [f"Vo{i} o{i} 0 {'{vdd}' if bit else 0}" for i, bit in enumerate(bits)]
    loads = [f"Cb{i} b{i} 0 1e-15" for i in range(31)] + [f"Cf{i} f{i} 0 1e-15" for i in range(12)]
    deck = "\n".join([
        "d_cosim check of the loop logic",
        ".param vdd=0.7",
        "Vckr ckr 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)",
        "Vrst rst_n 0 pwl(0 0 10n 0 10.1n {vdd})",
        *sources, *cosim.instance_lines(vvp), *loads,
        ".options method=trap",
        ".control",
        "tran 2p 40n",
        "let tran_end = time[length(time)-1]",
        "print tran_end",
        "meas tran f7_preset find v(f7) at=5n",
        "meas tran f7_end find v(f7) at=39n",
        "meas tran b15_end find v(b15) at=39n",
        "meas tran b16_end find v(b16) at=39n",
        "meas tran f7_fall when v(f7)=0.35 fall=1",
        ".endc",
        ".end",
    ])
    (tmp_path / "check.sp").write_text(deck + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M))
    assert float(values["tran_end"]) == pytest.approx(40e-9)
    assert float(values["f7_preset"]) == pytest.approx(0.7)
    assert float(values["f7_end"]) == pytest.approx(0.0, abs=1e-3)
    assert float(values["b15_end"]) == pytest.approx(0.7)
    assert float(values["b16_end"]) == pytest.approx(0.0, abs=1e-3)
    # the first loop edge is the fifth CKR edge after release at 10 ns, at 29 ns
    assert 29.0e-9 < float(values["f7_fall"]) < 29.1e-9

    rows = cosim.read_cycles(tmp_path / "cycles.log")
    # adc_bridge places an edge up to one time step late
    edges = [row["time_ps"] for row in rows]
    assert len(edges) == 10
    assert all(0 <= edge - (1015 + 4000 * k) <= 4 for k, edge in enumerate(edges)), edges
    running = [row for row in rows if row["cycle"] >= 4]
    assert [(row["F"], row["m"], row["c_ref"], row["N"]) for row in running] == [(2, 1, 9, 9)] * 4
    assert [row["e80"] for row in running] == [0, 1280, 2560, 3840]
    assert running[0]["R80"] == 80 * 9 + 8 * 2 + 4
