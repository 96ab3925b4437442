"""Running ngspice decks for the Kayra benches."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
# The off bank switches cross Vds = 0 every cycle, where the default sparse solver stalls at
# femtosecond steps once kit buffers drive the lines. KLU runs through. It breaks .noise, so
# noise decks keep the default solver.
TRANSIENT_OPTIONS = ".options method=trap klu"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eEinfa]+)\s*$")


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root)


def osdi_path():
    path = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise SimulationError(f"BSIM-CMG model library missing: {path}")
    return path


def corner_header(corner="tt", vdd=None, temp=None, cap_scale=None, wire_c=None):
    """The signoff header when a bench runs under signoff, else a development header for a kit corner."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given).read_text()
    defaults = {"tt": (0.70, 25, 1.0), "ss": (0.665, 105, 1.15), "ff": (0.735, 0, 0.85)}
    if corner not in defaults:
        raise SimulationError(f"unknown corner {corner!r}; expected one of {sorted(defaults)}")
    v, t, c = defaults[corner]
    v = v if vdd is None else vdd
    t = t if temp is None else temp
    c = c if cap_scale is None else cap_scale
    w = 1.5e-16 if wire_c is None else wire_c
    model = pdk_root() / "asap7" / "models" / "ngspice" / MODEL_FILES[corner]
    return (f"* {corner}\n.include {model}\n.temp {t}\n.param vdd={v}\n"
            f".param cap_scale={c}\n.param wire_c={w}\n")


def netlist_text(cells):
    """Cell netlists: $SIGNOFF_NETLIST under signoff, else the named files in spice/."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text()
    texts = []
    for cell in cells:
        path = ROOT / "spice" / f"{cell}.sp"
        if not path.is_file() and os.environ.get("KAYRA_KIT_CELLS"):
            # kit cells converted for ngspice, for runs outside signoff
            path = Path(os.environ["KAYRA_KIT_CELLS"]) / f"{cell}.sp"
        if not path.is_file():
            raise SimulationError(f"no netlist for cell {cell}")
        texts.append(path.read_text())
    return "\n".join(texts)


def write_spiceinit(folder):
    Path(folder, ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi_path()}\n")


def run(deck, folder, name="deck", stop_ns=None, timeout=None):
    """Run one deck in batch mode and return its log text.

    Raises SimulationError on any ngspice error or when the transient did not reach stop_ns,
    because an aborted ASAP7 run can still exit with code 0.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as exc:
        raise SimulationError("ngspice is not on PATH") from exc
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice passed its time limit") from exc
    log = done.stdout + done.stderr
    log_path.write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|aborted|singular matrix|timestep too small|failed", line, re.I)
           and "warning" not in line.lower()]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed (exit {done.returncode}): "
                              + "; ".join(bad[:5]) + f" -- see {log_path}")
    if stop_ns is not None:
        reached = reached_ns(log)
        if reached is None or reached < stop_ns * 0.999:
            raise SimulationError(f"{name}: transient stopped at {reached} ns, wanted {stop_ns} ns")
    return log


def reached_ns(log):
    """End time of the transient, from the 'tran_end = ...' line that every deck prints."""
    found = re.findall(r"^\s*tran_end\s*=\s*([-+0-9.eE]+)", log, re.M)
    return float(found[-1]) * 1e9 if found else None


def figures(log):
    """The 'name = value' lines of a log, last value winning.

    A log cut short (no final newline) or a figure that is not a finite number raises.
    """
    if log and not log.endswith("\n"):
        raise SimulationError("log ends inside a line; it was cut short")
    out = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise SimulationError(f"figure {match.group(1)} is not a finite number: {line.strip()}")
        out[match.group(1)] = value
    return out


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as arrays: the time base and each vector named."""
    import numpy as np

    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"waveform file missing or empty: {path}")
    text = path.read_text()
    if not text.endswith("\n"):
        raise SimulationError(f"{path}: last line cut short")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"{path}: unreadable waveform ({exc})") from exc
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite samples")
    out = {"time": data[:, 0]}
    for index, name in enumerate(names):
        out[name] = data[:, 2 * index + 1]
    return out
