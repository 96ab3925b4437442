import copy
import math
import operator

import numpy as np

from kayra.model.plant import F_REF, Plant

WDCLK_SPAN = 32                 # ring cycles a watchdog clock period
FCW_FRACTION = 16               # the fcw register is u5.4
KP_SCALE = 80 / 2**24           # u8.24 fine LSB per 1/80 UI, to fine LSB per UI
K_SCALE = 1 / (10 * 256 * 128)  # tenths of UI per 256 cycles per 128 fine codes, to UI per cycle per LSB
CALIBRATION = ("k", "h", "kp_normal", "ki_normal", "kp_fast", "ki_fast", "ka")
CALIBRATION_NEEDED = ("k", "h", "kp_normal", "ki_normal")
FIELDS = ("band", "fine", "e80", "lock", "loss_of_lock", "cal_fail", "state", "k", "h", "integrator")
RECORDED = operator.itemgetter(*FIELDS)


def controller_class():
    """The bit-true copy of the logic. Without it no loop figure is made."""
    try:
        from kayra.model.controller import Controller
    except ImportError as exc:
        raise RuntimeError("the bit-true controller kayra.model.controller is not available") from exc
    return Controller


def fields_of(state):
    if isinstance(state, dict):
        return state
    return vars(state) if hasattr(state, "__dict__") else state._asdict()


def value_of(state, name):
    if isinstance(state, dict):
        return state[name]
    return getattr(state, name)


class Record:
    """Per-cycle columns of a run: times and phases at REF and at CKR, and the controller's state."""

    NAMES = ("time", "phase", "ckr_time", "ckr_phase", "fcw", "temp", "vdd") + FIELDS

    def __init__(self):
        self.rows = []
        self.index = {name: position for position, name in enumerate(self.NAMES)}

    def add(self, **values):
        self.rows.append(tuple(values[name] for name in self.NAMES))

    def append(self, row):
        self.rows.append(row)

    def array(self, name):
        position = self.index[name]
        return np.fromiter((row[position] for row in self.rows), dtype=float, count=len(self.rows))

    def __len__(self):
        return len(self.rows)

    def phase_error(self):
        """Reference phase less ring phase in UI, R advancing by FCW each reference cycle."""
        reference = np.concatenate([[0.0], np.cumsum(self.array("fcw")[:-1])])
        return reference - self.array("phase")

    def path(self):
        """The ring phase as a piecewise-linear path through every REF and CKR instant."""
        times = np.ravel(np.column_stack([self.array("time"), self.array("ckr_time")]))
        phases = np.ravel(np.column_stack([self.array("phase"), self.array("ckr_phase")]))
        return times, phases


class CycleModel:
    """The plant closed around the bit-true controller, one reference cycle a step."""

    def __init__(self, table, temp, registers, vdd=None, noise=None, seed=1, metastable="nominal", phase_ui=0.3,
                 controller=None):
        self.controller = (controller or controller_class())(**registers)
        self.controller.reset()
        self.fcw = registers.get("fcw", 256) / FCW_FRACTION
        self.plant = Plant(table, temp, table.vdd if vdd is None else vdd, phase_ui=phase_ui, seed=seed,
                           metastable=metastable, noise=noise)
        self.held = self.plant.word()
        self.codes = self.plant.codes
        self.watchdog_phase = self.plant.phase_ui
        self.record = Record()
        # A controller with edge() and recorded() skips the snapshot on edges whose state nobody reads.
        self.lean = hasattr(self.controller, "edge") and hasattr(self.controller, "recorded")
        self._state = None
        self._stale = False

    @classmethod
    def continuing(cls, controller, plant, held, watchdog_phase, fcw):
        """A model that runs on from another loop's edge, with copies of its controller and plant."""
        model = cls.__new__(cls)
        model.controller = copy.deepcopy(controller)
        model.plant = copy.deepcopy(plant)
        model.fcw = fcw
        model.held = held
        model.codes = model.plant.codes
        model.watchdog_phase = watchdog_phase
        model.record = Record()
        model.lean = hasattr(model.controller, "edge") and hasattr(model.controller, "recorded")
        model._state = model.controller.snapshot() if hasattr(model.controller, "snapshot") else None
        model._stale = False
        return model

    @property
    def state(self):
        """The controller's state after the last step."""
        if self._stale:
            self._state, self._stale = self.controller.snapshot(), False
        return self._state

    @state.setter
    def state(self, value):
        self._state, self._stale = value, False

    def watchdog_edges(self):
        now = self.plant.phase_ui
        edges = math.floor(now / WDCLK_SPAN) - math.floor(self.watchdog_phase / WDCLK_SPAN)
        self.watchdog_phase = now
        return edges

    def step(self, temp=None, vdd=None, write=None):
        """One CKR edge on the word answering the last REF, then the ring to the next REF."""
        self._step(temp, vdd, write)
        return self.state

    def _step(self, temp, vdd, write):
        plant = self.plant
        word = plant.word()
        controller = self.controller
        if write is not None:
            controller.write(*write)
            if write[0] == "fcw":
                self.fcw = write[1] / FCW_FRACTION
        if self.lean:
            controller.edge(self.held, self.watchdog_edges())
            fields = controller.recorded()
            self._stale = True
        else:
            self.state = controller.clock(self.held, wdclk_edges=self.watchdog_edges())
            fields = tuple(map(int, RECORDED(fields_of(self._state))))
        codes = fields[:2]
        time, phase, ckr = plant.time, plant.phase_ui, plant.ckr_phase()
        ckr_time = time + (ckr - phase) * plant.current_period
        self.record.append((time, phase, ckr_time, ckr, self.fcw, plant.temp, plant.vdd) + fields)
        plant.advance(self.codes, codes, temp, vdd)
        self.codes = codes
        self.held = word

    def run(self, cycles, temp=None, vdd=None, until=None):
        """Up to `cycles` steps; temp and vdd may be functions of the step index. Returns steps taken."""
        if self.lean and until is None:
            self._run_lean(cycles, temp, vdd)
            return cycles
        step = self._step
        temp_of = temp if callable(temp) else lambda index: temp
        vdd_of = vdd if callable(vdd) else lambda index: vdd
        for index in range(cycles):
            step(temp_of(index), vdd_of(index), None)
            if until is not None and until(self.state):
                return index + 1
        return cycles

    def _run_lean(self, cycles, temp, vdd):
        """_step over many edges, with its lookups hoisted out of the loop."""
        plant, controller, append = self.plant, self.controller, self.record.rows.append
        edge, recorded, advance, word_of = controller.edge, controller.recorded, plant.advance, plant.word
        temp_of = temp if callable(temp) else None
        vdd_of = vdd if callable(vdd) else None
        fcw, floor = self.fcw, math.floor
        codes, held, watched = self.codes, self.held, self.watchdog_phase
        for index in range(cycles):
            word = word_of()
            now = plant.phase_ui
            edge(held, floor(now / WDCLK_SPAN) - floor(watched / WDCLK_SPAN))
            watched = now
            fields = recorded()
            after = fields[:2]
            time, ckr = plant.time, plant.ckr_phase()
            append((time, now, time + (ckr - now) * plant.current_period, ckr, fcw, plant.temp, plant.vdd) + fields)
            advance(codes, after, temp_of(index) if temp_of else temp, vdd_of(index) if vdd_of else vdd)
            codes, held = after, word
        self.codes, self.held, self.watchdog_phase = codes, held, watched
        self._stale = True

    def fork(self):
        """A copy that runs on from this edge on its own, with an empty record."""
        record, self.record = self.record, Record()
        try:
            return copy.deepcopy(self)
        finally:
            self.record = record

    # CALIBRATION RESULT

    def gains(self, fast=False):
        """KP and KI in fine LSB per UI, and the measured K, as the controller holds them."""
        suffix = "fast" if fast else "normal"
        kp = self.register(f"kp_{suffix}") * KP_SCALE
        ki = self.register(f"ki_{suffix}") * KP_SCALE
        return kp, ki, int(value_of(self.state, "k")) * K_SCALE

    def calibration(self):
        """The calibration results, as register writes that bring another run to the same gains."""
        found = {}
        for name in CALIBRATION:
            try:
                found[name] = self.register(name)
            except RuntimeError:
                if name in CALIBRATION_NEEDED:
                    raise
        return found

    # The h register reads and writes one boundary's H, so a preset start written from it would hold one
    # H at every boundary. A run that stands for a start-up calibration takes every boundary's over.

    def boundaries(self):
        """Every band boundary's H and the mask of those measured or corrected, as the controller holds them."""
        loop = self.controller.loop
        return list(loop.h_bank), loop.h_valid

    def take_boundaries(self, found):
        h_bank, h_valid = found
        if len(h_bank) != len(self.controller.loop.h_bank):
            raise ValueError(f"{len(h_bank)} boundaries given for {len(self.controller.loop.h_bank)}")
        self.controller.loop.h_bank = list(h_bank)
        self.controller.loop.h_valid = h_valid

    def register(self, name):
        for holder in (self.state, self.controller):
            if holder is None:
                continue
            try:
                return int(value_of(holder, name))
            except (AttributeError, KeyError):
                continue
        raise RuntimeError(f"the controller reports no {name}")


def cycles_for(seconds):
    return int(round(seconds * F_REF))


def temperature_ramp(low, high, ramp_cycles, hold_cycles=0):
    """Temperature at each step: hold at low, up to high over ramp_cycles, and back down."""
    def temp(index):
        k = index - hold_cycles
        if k <= 0:
            return low
        if k <= ramp_cycles:
            return low + (high - low) * k / ramp_cycles
        if k <= 2 * ramp_cycles:
            return high - (high - low) * (k - ramp_cycles) / ramp_cycles
        return low
    return temp


def supply_droop(nominal, depth, start_cycle, length_cycles):
    """Supply at each step: a step down by depth for length_cycles from start_cycle."""
    def vdd(index):
        return nominal - depth if start_cycle <= index < start_cycle + length_cycles else nominal
    return vdd

