import math
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
# the wrapper goes first so that its timescale covers every module
SOURCES = ("kayra_cosim.sv", "kayra_logic.sv", "kayra_registers.sv", "kayra_loop.sv", "kayra_readout.sv",
           "kayra_codes.sv", "kayra_watchdog.sv")
VVP_NAME = "kayra.vvp"
EDGE = 10e-12

# name: (low, high, step); step 0 means any value in range, None a file name
DEFINES = {
    "FCW_START": (10.0, 20 + 15 / 16, 1 / 16),
    "FCW_STEP": (10.0, 20 + 15 / 16, 1 / 16),
    "STEP_CYCLE": (4, 2**31 - 1, 1),
    "START_MODE": (0, 1, 1),              # 0 calibrates from reset, 1 starts from the presets
    "GAIN_SELECT": (0, 1, 1),             # 1 selects the 10 MHz setting
    "ALPHA_NORMAL": (0.0, (2**22 - 1) / 2**20, 0.0),
    "RHO_NORMAL": (0.0, (2**22 - 1) / 2**20, 0.0),
    "ALPHA_10MHZ": (0.0, (2**22 - 1) / 2**20, 0.0),
    "RHO_10MHZ": (0.0, (2**22 - 1) / 2**20, 0.0),
    "KP_NORMAL": (0.0, (2**32 - 1) / 2**24, 0.0),
    "KI_NORMAL": (0.0, (2**32 - 1) / 2**24, 0.0),
    "KP_10MHZ": (0.0, (2**32 - 1) / 2**24, 0.0),
    "KI_10MHZ": (0.0, (2**32 - 1) / 2**24, 0.0),
    "K_PRESET": (1 / 327680, (2**16 - 1) / 327680, 0.0),
    "H_PRESET": (0.0, (2**12 - 1) / 16, 0.0),
    "PRESET_BAND": (0, 31, 1),
    "PRESET_FINE": (0, 255, 1),
    "PRESET_PHASE": (-128 * 80, 127 * 80 + 72, 8),   # 1/80 UI, a whole number of tenths
    "M0": (0, 6, 1),
    "LOG_FILE": None,
}

CYCLE_COLUMNS = ("time_ps", "cycle", "o", "F", "m", "c_ref", "N", "R80", "e80", "fine", "band",
                 "state", "lock", "loss")
STATES = ("init", "search", "measure", "divide", "align", "acquire", "pll", "adaptive", "fail")


class CosimError(RuntimeError):
    pass


def define_text(name, value):
    """One -D argument, checked against the range the wrapper can hold."""
    if name not in DEFINES:
        raise ValueError(f"unknown define {name!r}; expected one of {sorted(DEFINES)}")
    limits = DEFINES[name]
    if limits is None:
        if not isinstance(value, (str, Path)) or not str(value) or '"' in str(value):
            raise ValueError(f"{name} must be a file name, got {value!r}")
        return f'-D{name}="{value}"'
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    low, high, step = limits
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside {low} to {high}")
    if step and abs(value / step - round(value / step)) > 1e-9:
        raise ValueError(f"{name} = {value} is not a multiple of {step}")
    if step in (1, 8):
        return f"-D{name}={int(value)}"
    return f"-D{name}={float(value)!r}"


def build(folder, defines=None, extra=(), top=None):
    """Compile the wrapper and the RTL into folder/kayra.vvp and return its path.

    extra adds bench sources, whose folders are searched for includes, and top names the root
    module when a bench wraps kayra_cosim.
    """
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / VVP_NAME
    arguments = [define_text(name, value) for name, value in (defines or {}).items()]
    includes = sorted({f"-I{Path(path).resolve().parent}" for path in extra})
    command = ["iverilog", "-g2012", "-o", str(output), *arguments, *includes,
               *(["-s", top] if top else []),
               *(str(RTL / source) for source in SOURCES), *(str(path) for path in extra)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not output.is_file():
        raise CosimError(f"iverilog failed (exit {done.returncode}): {done.stderr.strip() or done.stdout.strip()}")
    return output


def instance_lines(vvp, run_folder, *, ckr="ckr", rst_n="rst_n", o=None, wdclk=None, b=None, f=None,
                   vdd="vdd", name="logic", delay=EDGE, inputs=None):
    """Deck lines placing the logic between analog nodes: adc bridges, the d_cosim instance, dac bridges.

    run_folder is where ngspice runs the deck. The input vector is ckr, rst_n, o0..o10, wdclk; without
    a wdclk node the watchdog clock is tied to ground. inputs replaces the whole vector for a bench top
    that wraps kayra_cosim. vdd is a number or the name of a deck parameter, and delay is the logic's
    output delay after CKR.
    """
    vvp = Path(vvp).resolve()
    if not vvp.is_file():
        raise CosimError(f"compiled logic missing: {vvp}")

    # ngspice lowercases the strings of a .model line, so a capital anywhere in the path to the logic
    # leaves d_cosim with no file and the logic silently unconnected. The path is therefore given
    # relative to the run folder, and refused if it still holds a capital.
    where = os.path.relpath(vvp, Path(run_folder).resolve())
    if where != where.lower():
        raise CosimError(f"ngspice would lowercase the logic's path {where}; keep it free of capitals")
    o = [f"o{i}" for i in range(11)] if o is None else list(o)
    b = [f"b{i}" for i in range(5)] if b is None else list(b)
    f = [f"f{i}" for i in range(12)] if f is None else list(f)
    if (len(o), len(b), len(f)) != (11, 5, 12):
        raise ValueError(f"expected 11 o, 5 b and 12 f nodes, got {len(o)}, {len(b)}, {len(f)}")
    if isinstance(vdd, str):
        high, half = f"{{{vdd}}}", f"{{{vdd}/2}}"
    elif isinstance(vdd, (int, float)) and not isinstance(vdd, bool) and vdd > 0:
        high, half = f"{vdd:g}", f"{vdd / 2:g}"
    else:
        raise ValueError(f"vdd must be a positive number or a parameter name, got {vdd!r}")
    if not 0 < delay < 1e-9:
        raise ValueError(f"output delay {delay} must be between 0 and 1 ns")

    analog_in = [ckr, rst_n, *o, wdclk or "0"] if inputs is None else list(inputs)
    if len(analog_in) > 32:
        raise ValueError(f"{len(analog_in)} inputs, the d_cosim port carries at most 32")
    digital_in = [f"{name}_d_{index}" for index in range(len(analog_in))]
    digital_out = [f"{name}_d_b{i}" for i in range(5)] + [f"{name}_d_f{i}" for i in range(12)]
    return [
        f"* {name}: loop logic in Icarus through d_cosim",
        f"a{name}_in [{' '.join(analog_in)}] [{' '.join(digital_in)}] {name}_adc",
        f".model {name}_adc adc_bridge in_low={half} in_high={half} rise_delay=1e-12 fall_delay=1e-12",
        f"a{name} [{' '.join(digital_in)}] [{' '.join(digital_out)}] {name}_cosim",
        f'.model {name}_cosim d_cosim simulation="ivlng" sim_args=["{where}"] delay={delay:g}',
        f"a{name}_out [{' '.join(digital_out)}] [{' '.join(b + f)}] {name}_dac",
        f".model {name}_dac dac_bridge out_low=0 out_high={high} t_rise={EDGE:g} t_fall={EDGE:g}",
    ]


def read_cycles(path):
    """Rows of the wrapper's cycle log as dicts of ints (o as the 11-bit word, state as its number)."""
    path = Path(path)
    if not path.is_file():
        raise CosimError(f"cycle log missing: {path}")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != CYCLE_COLUMNS:
        raise CosimError(f"{path}: not a cycle log")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(CYCLE_COLUMNS):
            raise CosimError(f"{path}:{number}: {len(fields)} fields, expected {len(CYCLE_COLUMNS)}")
        row = {key: int(value) for key, value in zip(CYCLE_COLUMNS, fields) if key != "o"}
        row["o"] = int(fields[2], 16)
        rows.append(row)
    return rows
