"""Running ngspice decks for the Kayra benches."""

import fcntl
import math
import os
import re
import subprocess
import threading
import time
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
# The off bank switches cross Vds = 0 every cycle, where the default sparse solver stalls at
# femtosecond steps once kit buffers drive the lines. KLU runs through. It breaks .noise, so
# noise decks keep the default solver. With the plates held through megohms, KLU found a singular
# matrix at the operating point of ring decks at ff and tt and every stepping method failed; a
# shunt of 1e10 ohm on each node (70 pA at vdd, below the devices' own leakage) gives them one.
TRANSIENT_OPTIONS = ".options method=trap klu rshunt=1e10"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eEinfa]+)\s*$")
SLOT_FOLDER = ROOT / "build" / "slots"
PRIORITIES = ("first", "short", "long", "last")
POLL = 0.5                    # s between attempts while every slot is taken
DEFAULT_PRIORITY = "short"    # a bench may raise it for its own runs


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


def driven_pin(name, node, wave, resistance=50.0, load=50e-15, ground="0"):
    """A stimulus reaching node through a source resistance into a load capacitance.

    A source corner straight into a bare gate is a node of femtoseconds, where Newton fails at
    time steps of delmin/8, so no bench drives a gate without both.
    """
    if not (math.isfinite(resistance) and resistance > 0 and math.isfinite(load) and load > 0):
        raise ValueError(f"source resistance {resistance} and load {load} must be positive")
    return [f"V{name} {node}_src {ground} {wave}",
            f"R{name} {node}_src {node} {resistance:g}",
            f"C{name} {node} {ground} {load:.3e}"]


def write_spiceinit(folder):
    Path(folder, ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi_path()}\n")


# SLOTS ACROSS BENCHES

class Slots:
    """A number of slots shared by every process through flock on files in one folder.

    Every ngspice run takes one, and so does every Python worker that computes, so the work at
    once stays at one process a core. A run waiting for a slot holds a shared lock on its
    priority's file, and a run waits while any run of a higher priority does. The loop bench's
    tuning and start decks come first, because its two longest runs wait on them. The short decks
    of every bench come next, with the model's cycle cases of about a minute each: the droop and
    mismatch benches have 30 minutes each, and the read-out walk waits on its short decks. The
    loop's settling and transistor runs follow, the longest single runs, and the read-out walk
    comes last, since its many slices of about six minutes fill the cores to the end.
    """

    def __init__(self, folder, count=None):
        folder = Path(folder)
        count = slot_count() if count is None else count
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise SimulationError(f"slot count must be a positive integer, got {count!r}")
        if not folder.is_dir():
            raise SimulationError(f"slot folder missing: {folder}")
        self.folder = folder
        self.paths = [folder / f"slot{index}" for index in range(count)]
        self.priority_paths = {level: folder / f"priority_{level}" for level in PRIORITIES}
        for path in self.paths + list(self.priority_paths.values()):
            try:
                with open(path, "a"):
                    pass
            except OSError as exc:
                raise SimulationError(f"slot file cannot be written: {path} ({exc})") from exc

    def _waiting(self, level):
        with open(self.priority_paths[level], "a") as handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                return True
            fcntl.flock(handle, fcntl.LOCK_UN)
            return False

    def _try_take(self):
        for path in self.paths:
            handle = open(path, "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            return handle
        return None

    @contextmanager
    def take(self, priority="short"):
        if priority not in PRIORITIES:
            raise ValueError(f"priority must be one of {PRIORITIES}, got {priority!r}")
        higher = PRIORITIES[:PRIORITIES.index(priority)]
        waiting = open(self.priority_paths[priority], "a")
        fcntl.flock(waiting, fcntl.LOCK_SH)
        try:
            while True:
                handle = None
                if not any(self._waiting(level) for level in higher):
                    handle = self._try_take()
                if handle is not None:
                    break
                time.sleep(POLL)
        finally:
            waiting.close()
        try:
            yield Path(handle.name).name
        finally:
            handle.close()


_slots = {}
_slots_lock = threading.Lock()


def core_count(affinity=None):
    """Cores this process may run on: its CPU affinity, or the set of cores given."""
    cores = os.sched_getaffinity(0) if affinity is None else set(affinity)
    if not cores:
        raise SimulationError("the process may run on no core")
    return len(cores)


def slot_count(affinity=None):
    """Slots across every bench: one a core of the affinity, unless KAYRA_SLOTS sets the count."""
    text = os.environ.get("KAYRA_SLOTS")
    if text is None:
        return core_count(affinity)
    try:
        count = int(text)
    except ValueError as exc:
        raise SimulationError(f"KAYRA_SLOTS must be an integer, got {text!r}") from exc
    if count < 1:
        raise SimulationError(f"KAYRA_SLOTS must be at least 1, got {text!r}")
    return count


def default_slots():
    """The project's slots in build/slots, unless KAYRA_SLOT_FOLDER names another folder.

    A run by hand beside other work can keep to its own share of cores with KAYRA_SLOTS.
    """
    count = slot_count()
    folder = Path(os.environ.get("KAYRA_SLOT_FOLDER", SLOT_FOLDER))
    with _slots_lock:
        if (folder, count) not in _slots:
            try:
                folder.mkdir(parents=True, exist_ok=True)
            except OSError as exc:
                raise SimulationError(f"slot folder cannot be made: {folder} ({exc})") from exc
            _slots[folder, count] = Slots(folder, count)
        return _slots[folder, count]


@contextmanager
def worker_slot(priority=DEFAULT_PRIORITY, slots=None):
    """A slot for a Python worker that computes, from the same files as the ngspice runs."""
    with (slots or default_slots()).take(priority) as name:
        yield name


def call_in_slot(priority, function, *args):
    """function(*args) inside a worker slot; module level, so a process pool can take it."""
    with worker_slot(priority):
        return function(*args)


# CPU TIME

_cpu = {"seconds": 0.0, "runs": 0}
_cpu_lock = threading.Lock()


def cpu_seconds():
    """User and system CPU of every ngspice run of this process so far, from the kernel."""
    with _cpu_lock:
        return _cpu["seconds"]


def cpu_line(prefix="cpu_minutes"):
    return f"{prefix} = {cpu_seconds() / 60:.2f}"


# RUNNING A DECK

def run(deck, folder, name="deck", stop_ns=None, priority=None, slots=None):
    """Run one deck in batch mode in a slot and return its log text.

    Raises SimulationError on any ngspice error or when the transient did not reach stop_ns,
    because an aborted ASAP7 run can still exit with code 0. The CPU time of the child is added
    to cpu_seconds() and written at the end of the log.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    returncode, log, log_path = _run_once(deck, folder, name, priority, slots)
    # With the plates held through megohms, KLU's operating point failed on some ring decks (a
    # singular matrix inside a sampler flop, every stepping method failing) that the default
    # solver solved, so such a deck runs once more without KLU. Both logs are kept.
    if _failed(returncode, log) and OP_FAILURE.search(log) and KLU_OPTION.search(deck):
        name = f"{name}_sparse"
        returncode, log, log_path = _run_once(KLU_OPTION.sub(r"\1", deck), folder, name, priority, slots)
    bad = _failed(returncode, log)
    if bad:
        raise SimulationError(f"{name}: ngspice failed (exit {returncode}): "
                              + "; ".join(bad[:5]) + f" -- see {log_path}")
    if stop_ns is not None:
        reached = reached_ns(log)
        if reached is None or reached < stop_ns * 0.999:
            raise SimulationError(f"{name}: transient stopped at {reached} ns, wanted {stop_ns} ns")
    return log


OP_FAILURE = re.compile(r"operating point could not be simulated|Transient op failed", re.I)
KLU_OPTION = re.compile(r"^(\.options\b.*?)\s+klu\b", re.I | re.M)


def _failed(returncode, log):
    """The error lines of a log, or a one-line list for a bad exit code, or nothing."""
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|aborted|singular matrix|timestep too small|failed", line, re.I)
           and "warning" not in line.lower()]
    return bad or ([f"exit code {returncode}"] if returncode != 0 else [])


def _run_once(deck, folder, name, priority, slots):
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    slots = slots or default_slots()
    with slots.take(priority or DEFAULT_PRIORITY):
        # wait4 gives this child's own rusage, where RUSAGE_CHILDREN would mix the runs of other threads
        with open(log_path, "w") as output:
            try:
                child = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder,
                                         stdout=output, stderr=subprocess.STDOUT)
            except FileNotFoundError as exc:
                raise SimulationError("ngspice is not on PATH") from exc
            _, status, usage = os.wait4(child.pid, 0)
            returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with _cpu_lock:
        _cpu["seconds"] += cpu
        _cpu["runs"] += 1
    log = log_path.read_text(errors="replace")
    with open(log_path, "a") as output:
        output.write(f"\ncpu_seconds_of_process = {cpu:.3f}\n")
    return returncode, log, log_path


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
    # Event-driven XSPICE steps write one time point several times; keep the last of each.
    repeated = np.append(np.diff(data[:, 0]) == 0, False)
    data = data[~repeated]
    out = {"time": data[:, 0]}
    for index, name in enumerate(names):
        out[name] = data[:, 2 * index + 1]
    return out
