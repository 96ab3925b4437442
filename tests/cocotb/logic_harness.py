import json
import math
import os
import re
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.types import Logic

from kayra.model.controller import Controller
from kayra.model.plant import Plant
from kayra.model.tables import OscTable

ROOT = Path(__file__).resolve().parent.parent.parent
TABLES = ROOT / "tests" / "cases" / "tables"
LOGIC_TABLES = ROOT / "tests" / "cases" / "logic"
F_REF = 250e6
T_REF_US = 1e6 / F_REF
CKR_HIGH_PS = 1000
CKR_LOW_PS = 3000
WDCLK_PULSE_PS = 100
WDCLK_SPAN = 32                 # ring cycles a watchdog clock period
MISMATCHES_KEPT = 5

CASES = {}


def case(name, condition, body, parameters=None):
    """A cocotb test named name, built with these kayra_logic parameters; body(dut) runs it."""
    async def run(dut):
        await body(dut)
    run.__name__ = run.__qualname__ = name
    run.__module__ = body.__module__
    run.__doc__ = condition
    CASES[name] = {"condition": condition, "parameters": dict(parameters or {})}
    return cocotb.test()(run)


def controller_registers(parameters):
    """Controller register values for the RTL's reset parameters, which carry the same names."""
    return {name.lower(): value for name, value in parameters.items()}


def load_table(name):
    path = TABLES / f"{name}.json"
    if not path.is_file():
        path = LOGIC_TABLES / f"{name}.json"
    return OscTable.load(path)


def microseconds(cycles):
    return cycles * T_REF_US


def cycles_in(us):
    return int(round(us / T_REF_US))


# RESULTS

class Record:
    def __init__(self, name):
        self.name = name
        self.checks = []
        self.cycles = 0

    def check(self, name, passed, value, condition):
        if isinstance(value, float):
            value = round(value, 4)
        self.checks.append({"name": name, "passed": bool(passed), "value": value, "condition": condition})
        return bool(passed)

    def at_most(self, name, value, limit, unit=""):
        return self.check(name, value is not None and value <= limit, value, f"<= {limit}{unit}")

    def at_least(self, name, value, limit, unit=""):
        return self.check(name, value is not None and value >= limit, value, f">= {limit}{unit}")

    def equal(self, name, value, expected):
        return self.check(name, value == expected, value, f"== {expected}")

    def save(self):
        folder = Path(os.environ["KAYRA_LOGIC_RESULTS"])
        data = {"case": self.name, "finished": True, "cycles": self.cycles, "checks": self.checks}
        (folder / f"{self.name}.json").write_text(json.dumps(data, indent=1) + "\n")


# CLOSED LOOP

# Controller fields and where the RTL holds them, below the kayra_logic top.
RTL_FIELDS = {
    "band": "band", "fine": "fine", "b_lines": "b", "f_lines": "f", "e80": "e80", "F": "F", "m": "m",
    "c_ref": "c_ref", "N": "loop.n", "R80": "loop.r80", "lock": "lock", "loss_of_lock": "loss_of_lock",
    "cal_fail": "cal_fail", "fcw_error": "fcw_error", "state": "state", "k": "k", "h": "h",
    "integrator": "integ", "kp_normal": "kp_normal", "ki_normal": "ki_normal", "kp_fast": "kp_fast",
    "ki_fast": "ki_fast", "ka": "ka", "holding": "loop.holding", "fcw": "fcw", "mode": "mode",
    "lock_scale": "lock_scale", "probe_pulse": "loop.probe_pulse", "correlation": "loop.correlation",
}
DERIVED_FIELDS = {"state_name"}         # a name for the state, which is compared as a number
SIGNED_FIELDS = {"e80", "correlation"}


def register_addresses(path=ROOT / "rtl" / "kayra_registers.sv"):
    """Register names and addresses as the register block declares them."""
    found = re.findall(r"localparam\s+logic\s*\[5:0\]\s*A_(\w+)\s*=\s*6'd(\d+)\s*;", path.read_text())
    if not found:
        raise ValueError(f"no register addresses in {path}")
    return {name.lower(): int(address) for name, address in found}


REGISTER_ADDRESSES = register_addresses()


def integer(value, signed=False):
    """A signal's value as an integer, or its text when any bit is unknown."""
    if isinstance(value, Logic):
        text = str(value)
        return int(text) if text in ("0", "1") else text
    if not value.is_resolvable:
        return str(value)
    return value.to_signed() if signed else value.to_unsigned()


def raw_integer(signal, signed=False):
    """integer() for a compared field, from the simulator's bit string.

    LogicArray checks every bit as an object, which cost most of the bench's time, so the bit
    string is read through the handle pinned with cocotb 2.1.
    """
    bits = signal._handle.get_signal_val_binstr()
    if bits.strip("01"):
        return bits
    value = int(bits, 2)
    if signed and bits[0] == "1":
        value -= 1 << len(bits)
    return value


def handle(dut, path):
    node = dut
    for part in path.split("."):
        node = getattr(node, part)
    return node


class Loop:
    """kayra_logic closed around the model's plant, checked against the Python controller every CKR edge."""

    def __init__(self, dut, record, table, temp, parameters=None, vdd=None, seed=1, metastable="nominal",
                 phase_ui=0.3):
        self.dut = dut
        self.record = record
        self.table = table
        self.vdd_nominal = table.vdd if vdd is None else vdd
        self.controller = Controller(**controller_registers(parameters or {}))
        self.plant = Plant(table, temp, self.vdd_nominal, phase_ui=phase_ui, seed=seed, metastable=metastable)
        self.fields = {name: handle(dut, path) for name, path in RTL_FIELDS.items()}
        self.held = self.plant.word()
        self.held_truth = (self.plant.count, self.plant.F, self.plant.late)
        self.codes = self.plant.codes
        self.state = None
        self.history = []
        self.mismatched = 0
        self.mismatches = []
        self.pending = []           # register writes not yet presented
        self.write_busy = 0
        self.toggle = 0
        self.wd_phase = self.plant.phase_ui

    # STIMULUS

    def wdclk_edges(self):
        """Rising edges of the ring over 32 since the last call, from the ring's phase."""
        now = self.plant.phase_ui
        edges = math.floor(now / WDCLK_SPAN) - math.floor(self.wd_phase / WDCLK_SPAN)
        self.wd_phase = now
        return edges

    async def pulse_wdclk(self, edges):
        for _ in range(edges):
            self.dut.wdclk.value = 1
            await Timer(WDCLK_PULSE_PS, "ps")
            self.dut.wdclk.value = 0
            await Timer(WDCLK_PULSE_PS, "ps")

    def present_write(self):
        """Start the next pending write once the last one has been taken; return it for the controller."""
        if self.write_busy:
            self.write_busy -= 1
            return None
        if not self.pending:
            return None
        name, address, value = self.pending.pop(0)
        self.dut.write_address.value = address
        self.dut.write_data.value = value
        self.toggle ^= 1
        self.dut.write_toggle.value = self.toggle
        # address and data must stay until the synchronised strobe has taken them
        self.write_busy = 3
        return name, value

    # ONE REFERENCE CYCLE

    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.ckr.value = 0
        dut.wdclk.value = 0
        dut.rst_n.value = 0
        dut.o.value = self.held
        dut.write_toggle.value = 0
        dut.write_address.value = 0
        dut.write_data.value = 0
        dut.read_address.value = 0
        await Timer(CKR_LOW_PS, "ps")
        self.controller.reset()
        for _ in range(reset_cycles):
            await self.cycle(in_reset=True)
        dut.rst_n.value = 1

    async def cycle(self, temp=None, vdd=None, in_reset=False):
        """One reference period: the CKR edge that takes the held word, then the ring to the next REF."""
        dut = self.dut
        word = self.plant.word()
        truth = (self.plant.count, self.plant.F, self.plant.late)
        edges = self.wdclk_edges()
        dut.o.value = self.held
        await self.pulse_wdclk(edges)
        written = None if in_reset else self.present_write()
        if written:
            self.controller.write(*written)
        await Timer(max(CKR_LOW_PS - 2 * WDCLK_PULSE_PS * edges, 100), "ps")

        dut.ckr.value = 1
        await Timer(CKR_HIGH_PS // 2, "ps")
        if in_reset:
            state = None
        else:
            state = self.controller.clock(self.held, wdclk_edges=edges)
            self.compare(state)
            self.state = state
            self.history.append(self.snapshot(state))
            self.record.cycles += 1
        codes = (self.rtl_value("band"), self.rtl_value("fine"))
        self.plant.advance(self.codes, codes, temp=temp, vdd=vdd)
        self.codes = codes
        self.held = word
        self.held_truth = truth
        await Timer(CKR_HIGH_PS - CKR_HIGH_PS // 2, "ps")
        dut.ckr.value = 0
        return state

    # CHECKS AGAINST THE CONTROLLER

    def rtl_value(self, name):
        return raw_integer(self.fields[name], name in SIGNED_FIELDS)

    def compare(self, state):
        reported = fields_of(state)
        missing = sorted(set(RTL_FIELDS) - set(reported))
        if missing:
            raise KeyError(f"controller state lacks {', '.join(missing)}")
        unmapped = sorted(set(reported) - set(RTL_FIELDS) - DERIVED_FIELDS)
        if unmapped:
            raise KeyError(f"controller reports {', '.join(unmapped)}, which the bench does not find in the RTL")
        differences = []
        for name in RTL_FIELDS:
            expected = int(reported[name])
            got = self.rtl_value(name)
            if got != expected:
                differences.append(f"{name} rtl {got} model {expected}")
        if differences:
            self.mismatched += 1
            if len(self.mismatches) < MISMATCHES_KEPT:
                self.mismatches.append(f"cycle {self.record.cycles}: " + ", ".join(differences))

    def snapshot(self, state):
        reported = fields_of(state)
        row = {name: int(reported[name]) for name in RTL_FIELDS if name not in ("b_lines", "f_lines")}
        row["word_count"], row["word_F"], row["word_late"] = self.held_truth
        row["phase_ui"] = self.plant.phase_ui
        row["vdd"] = self.plant.vdd
        row["temp"] = self.plant.temp
        return row

    def finish(self):
        """The bit-true check over every cycle of the case, then the case's record."""
        detail = "; ".join(self.mismatches)
        self.record.check("rtl_equals_model", self.mismatched == 0,
                          self.mismatched if not detail else f"{self.mismatched} ({detail})",
                          "0 cycles where any controller field differs from the RTL")

    # REGISTERS

    def write(self, name, value):
        self.pending.append((name, REGISTER_ADDRESSES[name], value))

    async def run(self, cycles, temp=None, vdd=None, until=None):
        """Run up to cycles CKR edges; supply and temperature may be functions of the cycle index."""
        for index in range(cycles):
            t = temp(index) if callable(temp) else temp
            v = vdd(index) if callable(vdd) else vdd
            state = await self.cycle(temp=t, vdd=v)
            if until is not None and until(state):
                return index + 1
        return None

    async def stop_ckr(self, periods):
        """REF lost: CKR stays low while the ring and its watchdog clock run on.

        Returns, for each reference period of the stop, the lock outputs and the wdclk edges so far.
        """
        trace, total = [], 0
        for _ in range(periods):
            self.plant.advance(self.codes, self.codes)
            edges = self.wdclk_edges()
            total += edges
            await self.pulse_wdclk(edges)
            self.controller.wdclk(edges)
            await Timer(CKR_LOW_PS + CKR_HIGH_PS - 2 * WDCLK_PULSE_PS * edges, "ps")
            row = {"lock": self.rtl_value("lock"), "loss_of_lock": self.rtl_value("loss_of_lock"),
                   "wdclk_edges": total}
            expected = (self.controller.lock, self.controller.loss_of_lock)
            if (row["lock"], row["loss_of_lock"]) != expected:
                self.mismatched += 1
                if len(self.mismatches) < MISMATCHES_KEPT:
                    self.mismatches.append(f"stopped CKR, {total} wdclk edges: lock and loss of lock rtl "
                                           f"{row['lock']} {row['loss_of_lock']} model {expected[0]} {expected[1]}")
            trace.append(row)
        return trace


def fields_of(state):
    if isinstance(state, dict):
        return state
    if hasattr(state, "_asdict"):
        return state._asdict()
    return vars(state)
