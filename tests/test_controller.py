import random
import shutil
import subprocess
from pathlib import Path

import pytest

from kayra import readout
from kayra.model import controller
from kayra.model.controller import Controller

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = Path(__file__).parent / "rtl" / "tb_controller.sv"
LOGIC = [RTL / name for name in ("kayra_logic.sv", "kayra_registers.sv", "kayra_loop.sv", "kayra_readout.sv",
                                  "kayra_codes.sv", "kayra_watchdog.sv")]
DUMP_FIELDS = ("edge", "band", "fine", "b_lines", "f_lines", "e80", "F", "m", "c_ref", "N", "R80", "lock",
               "loss_of_lock", "cal_fail", "fcw_error", "state", "k", "h", "integrator", "kp_normal",
               "ki_normal", "kp_fast", "ki_fast", "ka", "lock_scale", "probe_pulse", "correlation", "status")


# STIMULUS

class Ring:
    """Period-linear ring in ps against a 4000 ps reference, giving the read-out word of each edge."""

    def __init__(self, rng, t0=150.0, a_band=8.0, a_fine=0.0533, M0=readout.M0):
        self.rng, self.t0, self.a_band, self.a_fine, self.M0 = rng, t0, a_band, a_fine, M0
        self.phase = 1000.0 + rng.random()
        self.stretch = 1.0
        self.codes = (16, 128)

    def word(self, state):
        band, fine = self.codes
        self.phase += 4000.0 / (self.t0 + self.a_band * band + self.a_fine * fine) / self.stretch
        self.codes = (state.band, state.fine)
        count = int(self.phase)
        F = min(int((self.phase - count) * 10), 9)
        pick = self.rng.choice((None, 0, 1)) if self.rng.random() < 0.2 else None
        return readout.encode(count % 2**32, F, readout.retimer_late(F, pick), self.M0)


class Stimulus:
    """Drives the Python copy and records the same sequence for the Icarus testbench."""

    def __init__(self, model, rng):
        self.model, self.rng = model, rng
        self.lines, self.states = [], []
        self.ring = Ring(rng)
        self.state = model.snapshot()

    def edges(self, count, words=None):
        for _ in range(count):
            word = self.ring.word(self.state) if words is None else words()
            wd = 1 if len(self.states) % 2 else 0
            self.state = self.model.clock(word, wd)
            self.lines.append(f"0 {word} {wd}")
            self.states.append(self.state)

    def write(self, name, value):
        self.model.write(name, value)
        self.lines.append(f"1 {controller.ADDRESS[name]} {value}")

    def stop(self, wdclk_edges):
        self.model.wdclk(wdclk_edges)
        self.lines.append(f"2 {wdclk_edges}")

    def reset(self):
        self.model.reset()
        self.lines.append("3")


def calibrated_sequence(rng):
    model = Controller(fcw=256)
    run = Stimulus(model, rng)
    run.edges(3000)                               # cold start to lock
    run.write("mode", 1)
    run.edges(300)
    run.ring.stretch = 1.013                      # droop in adaptive mode
    run.edges(250)
    run.ring.stretch = 1.0
    run.edges(200)
    run.ring.stretch = 1.045                      # a droop that times the hold out
    run.edges(600)
    run.ring.stretch = 1.0
    run.edges(200)
    run.write("fcw", 336)                         # illegal
    run.edges(4)
    run.write("status", 0)
    run.edges(4)
    run.write("fcw", 257)                         # a fraction only
    run.edges(150)
    run.stop(12)                                  # CKR stopped
    run.ring.phase += 77.3
    run.edges(300)
    run.edges(200, words=lambda: rng.randrange(2048))
    run.write("fcw", 192)                         # new integer part
    run.edges(3000)
    for name in ("lock_threshold", "loss_count", "kp_fast", "h", "preset_phase", "hold_ratio",
                 "lms_target", "probe_period"):
        run.write(name, rng.randrange(2**min(controller.WIDTH[name], 16)))
        run.edges(rng.randrange(3, 9))
    run.edges(300)
    run.reset()
    run.edges(400, words=lambda: rng.randrange(2048))
    return run


def preset_sequence(rng):
    model = Controller(start=1, fcw=256, preset_band=12, preset_fine=75, preset_phase=0x013, k=1118)
    run = Stimulus(model, rng)
    run.ring.codes = (12, 75)
    run.edges(300)
    run.write("lms_length", 2)
    run.edges(150)
    run.write("probe_period", 16)
    run.edges(150)
    run.write("lock_scale", 100)
    run.edges(50)
    run.write("mode", 2)
    run.edges(300)
    run.write("ki_fast", model.read("ki_fast") // 2)
    run.edges(100)
    run.write("fcw", 260)
    run.edges(300)
    run.stop(3)
    run.edges(50)
    run.stop(9)
    run.edges(400)
    run.write("mode", 3)
    run.edges(500)
    run.edges(300, words=lambda: rng.randrange(2048))
    return run


def drift_sequence(rng):
    model = Controller(fcw=256)
    run = Stimulus(model, rng)
    run.edges(3000)
    for index in range(8000):                     # hops in lock and their corrections
        run.ring.t0 = 150.0 + 14.0 * index / 8000
        run.edges(1)
    run.write("fcw", 320)
    run.edges(2660)
    run.stop(12)                                  # CKR stopped in acquisition
    run.ring.phase += 41.7
    run.edges(3200)
    run.write("h", 2100)
    run.edges(100)
    return run


def rail_sequence(rng):
    model = Controller(start=1, preset_band=0, preset_fine=0, fcw=160)
    run = Stimulus(model, rng)
    run.ring.codes = (0, 0)
    run.edges(3300)
    return run


SEQUENCES = {
    "calibrated": (calibrated_sequence, {}),
    "drift": (drift_sequence, {}),
    "rail": (rail_sequence, {"START": 1, "PRESET_BAND": 0, "PRESET_FINE": 0, "FCW": 160}),
    "preset": (preset_sequence, {"START": 1, "PRESET_BAND": 12, "PRESET_FINE": 75, "PRESET_PHASE": 0x013,
                                 "K": 1118}),
}


# BIT-TRUE COMPARISON

def run_rtl(folder, defines, lines):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not on PATH")
    binary = folder / "controller.vvp"
    arguments = [f"-D{name}={value}" for name, value in defines.items()]
    done = subprocess.run(["iverilog", "-g2012", *arguments, "-o", str(binary), str(BENCH), *map(str, LOGIC)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    stimulus, dump = folder / "stimulus.txt", folder / "dump.txt"
    stimulus.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus}", f"+dump={dump}"],
                          capture_output=True, text=True)
    assert done.returncode == 0 and "PASS tb_controller" in done.stdout, (done.stdout + done.stderr)[-3000:]
    return [[int(value) for value in line.split()] for line in dump.read_text().splitlines()]


def mismatches(rtl_rows, states):
    """Edges where the RTL dump and the Python copy differ, with the fields that differ."""
    found = []
    for index, (rtl, state) in enumerate(zip(rtl_rows, states)):
        values = vars(state)
        for field, value in zip(DUMP_FIELDS[1:-1], rtl[1:-1]):
            if field == "e80":
                value = controller.signed(value, 16)
            if field == "correlation":
                value = controller.signed(value, controller.CORRELATION_BITS)
            if value != values[field]:
                found.append((index, field, value, values[field]))
    return found


@pytest.mark.parametrize("name", sorted(SEQUENCES))
def test_python_copy_is_bit_true(tmp_path, name):
    build, defines = SEQUENCES[name]
    run = build(random.Random(17))
    rtl_rows = run_rtl(tmp_path, defines, run.lines)
    assert len(rtl_rows) == len(run.states) > 2500
    assert [row[0] for row in rtl_rows] == list(range(len(rtl_rows)))
    assert mismatches(rtl_rows, run.states)[:20] == []
    visited = {state.state_name for state in run.states}
    expected_states = {"calibrated": {"search", "measure", "divide", "align", "acquire", "pll", "adaptive"},
                       "drift": {"search", "measure", "divide", "align", "acquire", "pll"},
                       "rail": {"pll", "search", "measure", "divide", "align", "acquire"},
                       "preset": {"pll", "adaptive", "align"}}[name]
    if name == "drift":
        h = [state.h for state in run.states]
        bands = [state.band for state in run.states]
        assert any(h[i] != h[i - 1] and bands[i] == bands[i - 1] for i in range(3000, 11000))
    if name == "rail":
        assert run.states[-1].lock == 1
    assert expected_states <= visited, visited


def test_status_read_is_bit_true(tmp_path):
    run = calibrated_sequence(random.Random(17))
    rtl_rows = run_rtl(tmp_path, {}, run.lines[:3000])
    replay = Stimulus(Controller(fcw=256), random.Random(17))
    for line in run.lines[:3000]:
        kind, *values = line.split()
        if kind == "0":
            replay.state = replay.model.clock(int(values[0]), int(values[1]))
            replay.states.append(replay.model.read("status"))
        elif kind == "1":
            name = next(key for key, address in controller.ADDRESS.items() if address == int(values[0]))
            replay.model.write(name, int(values[1]))
        elif kind == "2":
            replay.model.wdclk(int(values[0]))
        else:
            replay.model.reset()
    assert [row[-1] for row in rtl_rows] == replay.states


# ADAPTIVE MODE

@pytest.mark.parametrize("hold_cycles", [1, 37, 500])
def test_hold_lasts_hold_cycles_edges(hold_cycles):
    model = Controller(fcw=256, hold_cycles=hold_cycles)
    run = Stimulus(model, random.Random(5))
    run.edges(3000)
    run.write("mode", 1)
    run.edges(300)
    assert run.state.state_name == "adaptive" and run.state.lock == 1
    start = len(run.states)
    run.ring.stretch = 1.045
    run.edges(hold_cycles + 100)
    holding = [state.holding for state in run.states[start:]]
    onset = holding.index(1)
    assert onset < 16
    assert holding[onset:onset + hold_cycles] == [1] * hold_cycles
    assert holding[onset + hold_cycles] == 0


def test_adaptive_entry_folds_half_of_p():
    # A preset start on words 0.15 UI ahead of the lock point holds e80 at -12.
    model = Controller(start=1, preset_band=12, preset_fine=75, k=1118)
    model.write("mode", 1)
    average, states = 0, [model.snapshot()]
    for k in range(100):
        state = model.clock(readout.encode(1000 + 16 * k, 3, True))
        if states[-1].state_name == "pll" and state.state_name == "pll":
            assert state.e80 == -12
            average += ((state.e80 << 4) - average) >> 4
        states.append(state)
        if state.state_name == "adaptive":
            break
    assert state.state_name == "adaptive" and states[-2].lock == 1
    assert average == -192

    # The entering edge still integrates e, and half of P's average moves into I. At 0.15 UI P was the
    # scaled KP on 0.05 UI and the normal KP on the 0.1 UI beyond, so half its average is 2 scaled KP
    # and 4 normal KP.
    before = states[-2]
    kp, ki, kp_locked = model.loop.kp_normal, model.loop.ki_normal, model.loop.kp_locked
    assert kp_locked == (kp * 2048) >> 14
    assert state.integrator - before.integrator == ((ki * 12) << 8) + ((2 * kp_locked + 4 * kp) << 8)

    # after it, P is off and I takes the 8-cycle slip, which is 0 here
    after = [model.clock(readout.encode(1000 + 16 * (k + j), 3, True)) for j in range(1, 65)]
    assert {state.state_name for state in after} == {"adaptive"}
    assert {state.integrator for state in after} == {states[-1].integrator}
    assert abs(sum(state.fine for state in after) / 64 - states[-1].integrator / 2**32) < 1 / 32


# GAINS IN LOCK

def held_error_run(scale, F, mode=0, edges=90, **registers):
    """A preset start on words that hold the error, at 0.05 UI for F = 1 and 0.15 UI for F = 3."""
    model = Controller(start=1, preset_band=12, preset_fine=75, k=1118, lock_scale=scale, mode=mode,
                       **registers)
    states = [model.snapshot()]
    for k in range(edges):
        sd_acc = model.loop.sd_acc
        state = model.clock(readout.encode(1000 + 16 * k, F, F > 2))
        states.append((state, sd_acc))
    return model, states


@pytest.mark.parametrize("scale", [16384, 4096, 1000, 65535])
@pytest.mark.parametrize("F, e80", [(1, 4), (3, -12)])
def test_in_lock_scale_maps_the_error(scale, F, e80):
    """Locked, the levels at 0.05 UI take the scale, and 0.15 UI maps to 0.15 - 0.05 (1 - scale)."""
    model, states = held_error_run(scale, F, probe_amplitude=0)
    kp_normal, ki_normal = model.loop.kp_normal, model.loop.ki_normal
    locked_edges = 0
    for (before, _), (state, sd_acc) in zip(states[1:], states[2:]):
        if before.state_name != "pll" or state.state_name != "pll":
            continue
        assert state.e80 == e80 and state.lock_scale == scale
        locked = before.lock == 1
        locked_edges += locked
        near = max(-4, min(4, e80))
        if locked:
            kp = min(kp_normal * scale >> 14, 2**32 - 1) * near + kp_normal * (e80 - near)
            ki = min(ki_normal * scale >> 14, 2**32 - 1) * near + ki_normal * (e80 - near)
        else:
            kp, ki = kp_normal * e80, ki_normal * e80

        # I takes KI e, and the code is I less KP e through the sigma-delta
        assert state.integrator - before.integrator == -(ki << 8)
        fine_real = state.integrator - (kp << 8)
        carry = (sd_acc + ((fine_real >> 16) & 0xFFFF)) >> 16
        assert state.fine == (fine_real >> 32) + carry
    assert locked_edges > 20


def test_mapped_error_known_answer():
    """At a quarter scale 0.15 UI acts as 0.1125 UI on I, and 0.05 UI as 0.0125 UI."""
    # KI of 1/16 code per 1/80 UI keeps the held error's ramp inside one band until lock
    for F, expected in ((3, -9), (1, 1)):
        model, states = held_error_run(4096, F, probe_amplitude=0, ki_normal=1 << 20)
        (before, _), (state, _) = states[-2], states[-1]
        assert before.lock == 1 and state.state_name == "pll"
        assert state.integrator - before.integrator == -(expected << 28)


def test_adaptive_entry_folds_on_the_scaled_gain():
    """The entering edge folds P's average on the scaled KP that P was formed on in lock."""
    model = Controller(start=1, preset_band=12, preset_fine=75, k=1118, mode=1, lock_scale=4096)
    for k in range(100):
        before, average, kp_locked = model.snapshot(), model.loop.e_average, model.loop.kp_locked
        state = model.clock(readout.encode(1000 + 16 * k, 1, False))
        if state.state_name == "adaptive":
            break
    assert state.state_name == "adaptive" and before.lock == 1 and state.e80 == 4 and average != 0
    kp, ki = model.loop.kp_normal, model.loop.ki_normal
    assert kp_locked == (kp * 4096) >> 14
    assert state.integrator - before.integrator == -((ki * 4) << 8) - ((kp_locked * (average >> 1)) << 4)


def without_scale(states):
    """Every field but the scale and the probe's own registers."""
    return [dict(vars(state), lock_scale=None, probe_pulse=None, correlation=None) for state in states]


def test_in_lock_scale_leaves_lock_time_alone():
    """Runs that differ only in the scale agree edge for edge up to the edge that asserts lock."""
    runs = {scale: without_scale(state for state, _ in held_error_run(scale, 1, probe_amplitude=0)[1][1:])
            for scale in (16384, 4000)}
    onset = next(index for index, state in enumerate(runs[4000]) if state["lock"])
    assert onset > 60
    assert runs[16384][:onset + 1] == runs[4000][:onset + 1]
    assert runs[16384][onset + 1]["integrator"] != runs[4000][onset + 1]["integrator"]


def test_fast_setting_ignores_the_scale():
    runs = [without_scale(state for state, _ in held_error_run(scale, 1, mode=2)[1][1:]) for scale in (16384, 3000)]
    assert any(state["lock"] for state in runs[0])
    assert runs[0] == runs[1]


def test_gain_control_registers():
    model = Controller()
    assert model.read("lock_scale") == 2048
    expected = {"probe_amplitude": (32, 2097), "probe_period": (33, 64), "lms_length": (34, 16),
                "lms_step": (35, 5), "lms_first_step": (36, 2), "lms_target": (37, 901), "lock_scale": (38, 2048)}
    for name, (address, reset) in expected.items():
        assert controller.ADDRESS[name] == address and model.read(name) == reset
    assert "lock_gain" not in controller.ADDRESS
    assert max(controller.ADDRESS.values()) < 2**controller.ADDRESS_BITS
    with pytest.raises(ValueError):
        Controller(lock_scale=2**16)


def test_lock_scale_is_read_only():
    model = Controller(start=1, preset_band=12, preset_fine=75, k=1118, lock_scale=5000)
    word = readout.encode(1000, 1, False)
    model.write("lock_scale", 100)
    for _ in range(6):
        model.clock(word)
    assert model.read("lock_scale") == 5000


# LOOP-GAIN CONTROL

def probe_run(edges, **registers):
    """Preset start with both gains at zero on words at the lock point, so the code moves only by the probe."""
    model = Controller(start=1, preset_band=12, preset_fine=75, k=1118, kp_normal=0, ki_normal=0, kp_fast=0,
                       ki_fast=0, **registers)
    rows = []
    for k in range(edges):
        before = model.loop.sd_acc
        state = model.clock(readout.encode(1000 + 16 * k, 1, False))
        rows.append((state, before, model.loop.probe_high))
    return model, rows


def test_probe_pulse_is_two_a_over_k():
    model, rows = probe_run(120)
    # 2A/K in u8.24 with A = 2097/2**20 UI and K = 1118/327680 UI per LSB
    assert model.loop.probe_pulse == 2097 * 5 * 2**21 // 1118
    assert model.loop.probe_pulse / 2**24 == pytest.approx(2 * 0.002 / (1118 / 327680), rel=1e-3)


def test_probe_steps_the_code_sum_by_the_pulse_at_each_edge():
    model, rows = probe_run(400)
    pulse = model.loop.probe_pulse
    highs = [high for _, _, high in rows]
    lock = next(index for index, (state, _, _) in enumerate(rows) if state.lock)
    # the square wave starts high on the first edge after lock and flips every 32 edges
    assert highs[:lock + 1] == [0] * (lock + 1)
    flips = [index for index in range(1, len(highs)) if highs[index] != highs[index - 1]]
    assert flips[0] == lock + 1 and set(map(lambda a, b: b - a, flips, flips[1:])) == {32}

    # The sigma-delta keeps the code's sum: fine less 75 summed to an edge, with its accumulator, is
    # -2A/K while the probe is high and 0 while it is low, less the bits below the accumulator's 16.
    total = expected = 0
    for index, (state, sd_before, high) in enumerate(rows):
        if index in flips:
            expected += (-(pulse << 8) if high else pulse << 8) >> 16
        total += (state.fine - 75) << 16
        sd_after = model.loop.sd_acc if index == len(rows) - 1 else rows[index + 1][1]
        assert total + sd_after == expected
        assert abs(expected / 2**16 + (pulse / 2**24 if high else 0)) < len(flips) / 2**16
    assert pulse > 2**23


@pytest.mark.parametrize("registers", [{"mode": 2}, {"probe_amplitude": 0}, {"probe_period": 1}, {"lms_length": 0}])
def test_probe_and_lms_stopped(registers):
    model, rows = probe_run(300, **registers)
    assert any(state.lock for state, _, _ in rows)
    assert {state.fine for state, _, _ in rows} == {75}
    assert {state.lock_scale for state, _, _ in rows} == {2048}


class Stub:
    """Loop registers in PLL-mode lock for gain_control() alone."""

    def __init__(self, **values):
        base = vars(Controller(lock_scale=values.pop("lock_scale", 2048)).loop)
        self.__dict__.update(base, state=controller.PLL, lock=1, probe_pulse=2**24, lms_shift=2, **values)


def drive(loop, settings, decisions, follow, drift=0.0, hop_at=None):
    """Scales after each decision of gain_control on a PI output that follows the probe with `follow`.

    A window of 64 edges whose code is r LSB higher while the probe is high and r lower while it is low
    correlates 64 r, and 4A is two pulses, so r = 2 pulse follow / 64.
    """
    half = settings["probe_period"] >> 1
    scales, edge = [], 0
    while len(scales) < decisions:
        swing = 2 * loop.probe_pulse * follow / 64 / 2**24
        count = loop.probe_count
        deciding = count == (half >> 1) - 1 and loop.lms_periods + 1 >= settings["lms_length"]
        code = 128 + drift * edge + (swing if count < half else -swing)
        controller.gain_control(loop, loop, settings, True, int(code * 2**32), edge == hop_at)
        edge += 1
        if deciding:
            # the step lands on the next edge
            controller.gain_control(loop, loop, settings, True, int(code * 2**32), False)
            edge += 1
            scales.append(loop.lock_scale)
    return scales, edge


SETTINGS = {name: reset for name, _, _, reset in controller.REGISTERS if reset is not None}


@pytest.mark.parametrize("follow, direction", [(0.80, 1), (0.96, -1), (0.0, 1), (2.0, -1)])
def test_lms_moves_the_scale_toward_the_target(follow, direction):
    loop = Stub()
    scales, _ = drive(loop, SETTINGS, 3, follow)
    # The first decision after the start is dropped, then steps of a quarter without reversal.
    assert scales[0] == 2048
    assert scales[1] - scales[0] == direction * 512
    assert scales[2] - scales[1] == direction * (scales[1] >> 2)


def test_lms_step_halves_at_each_reversal():
    loop = Stub()
    scales, _ = drive(loop, SETTINGS, 2, 0.5)
    assert scales[-1] == 2560
    for follow, expected in ((1.2, 2560 - (2560 >> 3)), (0.5, 2240 + (2240 >> 4)), (1.2, 2380 - (2380 >> 5)),
                             (0.5, 2306 + (2306 >> 5))):
        scales, _ = drive(loop, SETTINGS, 1, follow)
        assert scales[-1] == expected


def test_lms_decision_ignores_a_linear_drift():
    """A code drifting 0.02 LSB an edge, far above the probe's response, leaves the decisions alone."""
    for follow, direction in ((0.80, 1), (0.96, -1)):
        loop = Stub()
        scales, _ = drive(loop, SETTINGS, 2, follow, drift=0.02)
        assert scales[1] - scales[0] == direction * 512


def test_lms_drops_a_decision_with_a_hop():
    loop = Stub()
    scales, _ = drive(loop, SETTINGS, 2, 0.5)
    assert scales == [2048, 2560]
    scales, _ = drive(loop, SETTINGS, 2, 0.5, hop_at=100)
    assert scales == [2560, 3200]


def test_lms_scale_is_clamped():
    loop = Stub(lock_scale=300)
    scales, _ = drive(loop, SETTINGS, 4, 3.0)
    assert scales[-1] == controller.SCALE_MIN
    loop = Stub(lock_scale=60000)
    scales, _ = drive(loop, SETTINGS, 4, 0.0)
    assert scales[-1] == controller.SCALE_MAX


def test_lms_takes_its_length_from_the_register():
    loop = Stub()
    settings = dict(SETTINGS, lms_length=4)
    _, edges = drive(loop, settings, 3, 0.5)
    # the first window ends a quarter period after the start, and the last step lands an edge later
    assert edges == 16 + (3 * 4 - 1) * 64 + 1


# INTERFACE

def test_write_takes_effect_on_the_third_edge():
    model = Controller(start=1, preset_band=12, preset_fine=75, k=1118)
    word = readout.encode(1000, 1, False)
    for _ in range(5):
        model.clock(word)
    model.write("lock_threshold", 9)
    assert model.read("lock_threshold") == 20
    model.clock(word)
    model.clock(word)
    assert model.read("lock_threshold") == 20
    model.clock(word)
    assert model.read("lock_threshold") == 9


def test_preset_start_is_in_run_on_the_third_edge():
    model = Controller(start=1, preset_band=12, preset_fine=75, k=1118)
    word = readout.encode(1000, 5, True)
    states = [model.clock(word) for _ in range(3)]
    assert [state.state_name for state in states] == ["init", "init", "pll"]
    assert states[-1].R80 % 80 == 16 and states[-1].e80 == -28
    assert (states[-1].band, states[-1].fine) == (12, 75)


def test_lock_drops_while_ckr_is_stopped():
    model = Controller(start=1, preset_band=12, preset_fine=75, k=1118)
    for k in range(70):
        state = model.clock(readout.encode(1000 + 16 * k, 1, False), wdclk_edges=k % 2)
    assert state.lock == 1 and state.e80 == 4
    model.wdclk(5)
    assert model.lock == 1
    model.wdclk(3)
    assert model.lock == 0 and model.loss_of_lock == 1


def test_illegal_fcw_changes_nothing():
    model = Controller(start=1, preset_band=12, preset_fine=75, k=1118)
    word = readout.encode(1000, 1, False)
    for _ in range(4):
        model.clock(word)
    before = model.snapshot()
    model.write("fcw", 21 * 16)
    for _ in range(3):
        state = model.clock(word)
    assert state.fcw_error == 1 and state.fcw == 256 and state.state == before.state


@pytest.mark.parametrize("arguments", [{"fcw_word": 256}, {"fcw": 512}, {"fcw": -1}, {"k": 1.5}, {"M0": 7}])
def test_garbled_registers_are_refused(arguments):
    with pytest.raises((ValueError, TypeError)):
        Controller(**arguments)


def test_garbled_inputs_are_refused():
    model = Controller()
    with pytest.raises(ValueError):
        model.clock(2048)
    with pytest.raises(TypeError):
        model.clock(1.0)
    with pytest.raises(ValueError):
        model.write("gain", 1)
    with pytest.raises(ValueError):
        model.write("fcw", 2**32)


def test_comparison_finds_a_planted_difference(tmp_path, monkeypatch):
    # Deliberate test bug: the Python copy takes 0.0375 UI as the lock offset, which the comparison must catch.
    monkeypatch.setattr(controller, "LOCK_OFFSET", 3)
    build, defines = SEQUENCES["preset"]
    run = build(random.Random(17))
    rtl_rows = run_rtl(tmp_path, defines, run.lines)
    found = mismatches(rtl_rows, run.states)
    assert found and found[0][:2] == (2, "e80")


# CODE LINES

@pytest.mark.parametrize("band, lines", [(0, 0b00000), (1, 0b00001), (15, 0b01111), (16, 0b10000), (31, 0b11111)])
def test_band_lines_are_the_binary_code(band, lines):
    assert controller.band_lines(band) == lines


@pytest.mark.parametrize("fine, lines", [(0, 0), (37, 0b000000100101), (255, 0b111111111111)])
def test_fine_lines_keep_their_thermometer_top(fine, lines):
    assert controller.fine_lines(fine) == lines


# H OF EACH BAND BOUNDARY

BIT0_SHORTFALL = 0.12


class BinaryRing(Ring):
    """A ring whose band step is 0.88 of a_band where only b0 switches and 1.12 at every other carry."""

    def word(self, state):
        band, fine = self.codes
        self.codes = (band - BIT0_SHORTFALL * (band & 1), fine)
        try:
            return super().word(state)
        finally:
            pass


def true_h(ring, boundary):
    """Fine codes of band step across boundary j, between bands j and j+1, in u8.4."""
    step = 1 - BIT0_SHORTFALL if boundary % 2 == 0 else 1 + BIT0_SHORTFALL
    return 16 * ring.a_band * step / ring.a_fine


def calibrated_on(ring_class, edges=3000, **registers):
    model = Controller(fcw=256, **registers)
    run = Stimulus(model, random.Random(9))
    run.ring = ring_class(random.Random(9))
    run.edges(edges)
    return run


def boundary_errors(run):
    """Boundary, measured H and its error in fine codes for every boundary calibration measured."""
    loop = run.model.loop
    return [(j, loop.h_bank[j] / 16, (loop.h_bank[j] - true_h(run.ring, j)) / 16)
            for j in range(controller.BOUNDARIES) if loop.h_valid >> j & 1]


def test_calibration_measures_four_boundaries_each_to_a_code():
    run = calibrated_on(BinaryRing)
    loop = run.model.loop
    assert run.state.lock == 1
    chosen = loop.band_chosen
    found = boundary_errors(run)
    assert [j for j, _, _ in found] == [chosen - 2, chosen - 1, chosen, chosen + 1]
    # the carries of one bit and of several differ by about 36 codes here, and each is measured
    assert max(h for _, h, _ in found) - min(h for _, h, _ in found) > 30
    assert max(abs(error) for _, _, error in found) <= 1.0, found


def test_boundary_check_catches_swapped_boundaries(monkeypatch):
    # Deliberate test bug: the slots above the chosen band store their H one boundary too high.
    monkeypatch.setattr(controller, "slot_boundary",
                        lambda slot, chosen: controller.wrap(chosen + {1: -1, 2: -2, 3: 1}.get(slot, 2), 5))
    found = boundary_errors(calibrated_on(BinaryRing))
    assert max(abs(error) for _, _, error in found) > 10


@pytest.mark.parametrize("chosen_band", [0, 1, 30, 31])
def test_slots_beyond_the_bank_are_left_out(chosen_band):
    slots = [slot for slot in range(1, 5) if controller.slot_valid(slot, chosen_band)]
    bands = [controller.slot_band(slot, chosen_band) for slot in slots]
    assert all(0 <= band <= 31 for band in bands) and len(slots) == {0: 2, 1: 3, 30: 3, 31: 2}[chosen_band]
    assert controller.slot_after(0, chosen_band) == slots[0]
    assert controller.slot_after(slots[-1], chosen_band) == 0


def hop_in_lock(h_written, drift=6.0, edges=9000):
    """A calibrated loop with H written off by hand, then a slow drift until a hop down and its window."""
    run = calibrated_on(Ring)
    run.write("h", h_written)
    run.edges(10)
    start = len(run.states)
    for index in range(edges):
        run.ring.t0 = 150.0 + drift * index / edges
        run.edges(1)
        if run.states[-1].band != run.states[start].band:
            break
    run.edges(600)
    return run, start


def test_hop_correction_takes_up_a_wrong_h():
    run, start = hop_in_lock(h_written=2400 + 16 * 12)
    loop = run.model.loop
    hops = [i for i in range(start + 1, len(run.states)) if run.states[i].band != run.states[i - 1].band]
    assert len(hops) == 1 and run.states[hops[0]].band == run.states[hops[0] - 1].band - 1
    assert run.states[hops[0]].h == 2400 + 16 * 12 and run.states[hops[0] - 1].lock == 1
    # the ring's band step is 150.1 codes; the written H is 12 codes high and the window corrects it
    boundary = run.states[hops[0]].band
    assert abs(loop.h_bank[boundary] - true_h(run.ring, 1) / 1.12) <= 16


def test_hops_follow_the_integrator_code_not_the_code_with_p():
    # Words 1.05 UI behind the lock point hold e80 at 84, so P takes about 19 codes off the fine code
    # while the integrator falls by about 0.3 a cycle from 30.
    model = Controller(start=1, preset_band=12, preset_fine=30, k=1118)
    states = [model.clock(readout.encode(1000 + 16 * k - (k >= 4), 1, False)) for k in range(120)]
    assert {state.e80 for state in states[5:]} == {84}
    codes = [state.integrator >> 32 for state in states]
    below_with_p = [i for i in range(5, 120) if states[i].fine < 16 and codes[i] >= 16]
    hops = [i for i in range(1, 120) if states[i].band != states[i - 1].band]
    assert len(below_with_p) > 20 and not set(below_with_p) & set(hops)
    assert len(hops) == 1 and states[hops[0]].band == 11 and codes[hops[0] - 1] < 16 + 1


def test_hops_are_64_edges_apart():
    model = Controller(start=1, preset_band=20, preset_fine=20, k=1118)
    states = [model.clock(readout.encode(1000 + 16 * k - 10 * (k >= 4), 1, False)) for k in range(300)]
    hops = [i for i in range(1, 300) if states[i].band != states[i - 1].band and states[i].state_name == "pll"]
    assert len(hops) >= 3 and {b - a for a, b in zip(hops, hops[1:])} == {64}


# CALIBRATION IN A SUPPLY STEP

def supply_step_run(hold_ratio, first=250, last=800):
    model = Controller(fcw=256, hold_ratio=hold_ratio)
    run = Stimulus(model, random.Random(9))
    for index in range(4500):
        run.ring.stretch = 1.03 if first <= index < last else 1.0
        run.edges(1)
    return run


def test_supply_step_pauses_the_calibration():
    run = supply_step_run(hold_ratio=41)
    measured = sum(state.state_name == "measure" for state in run.states)
    assert measured > 1728
    assert run.state.lock == 1
    true_k = 16 * 16 * run.ring.a_fine / 4000 * 327680
    assert abs(run.state.k / true_k - 1) < 0.01
    assert max(abs(error) for _, _, error in boundary_errors_linear(run)) <= 1.0


def test_without_the_detector_the_step_corrupts_h():
    # the detector's threshold at its largest, 6.2%, lets the 3% step through
    run = supply_step_run(hold_ratio=255)
    assert sum(state.state_name == "measure" for state in run.states) == 1728
    assert max(abs(error) for _, _, error in boundary_errors_linear(run)) > 2.0


def boundary_errors_linear(run):
    loop = run.model.loop
    exact = 16 * run.ring.a_band / run.ring.a_fine
    return [(j, loop.h_bank[j] / 16, (loop.h_bank[j] - exact) / 16)
            for j in range(controller.BOUNDARIES) if loop.h_valid >> j & 1]


# LOST REFERENCE

def locked_preset():
    model = Controller(start=1, preset_band=12, preset_fine=75, k=1118)
    for k in range(80):
        state = model.clock(readout.encode(1000 + 16 * k, 1, False), wdclk_edges=k % 2)
    assert state.lock == 1
    return model, 1000 + 16 * 80


def test_codes_hold_from_the_first_edge_after_ref_returns():
    model, count = locked_preset()
    before = model.snapshot()
    model.wdclk(9)
    assert model.ref_lost == 1 and model.loop.frozen == 1
    # REF returns with the count 7.3 UI off; the watchdog sees CKR again after two wdclk edges
    states = []
    for k in range(12):
        states.append(model.clock(readout.encode(count + 7 + 16 * k, 4, True), wdclk_edges=1))
    released = next(i for i, state in enumerate(states) if state.state_name == "align")
    assert released >= 4
    for state in states[:released + 1]:
        assert (state.band, state.fine, state.integrator) == (before.band, before.fine, before.integrator)
        assert state.lock == 0 and state.loss_of_lock == 1
    assert states[released + 1].state_name == "pll"


def test_a_stop_before_lock_starts_the_search_again():
    model = Controller(start=1, preset_band=12, preset_fine=75, k=1118)
    for k in range(10):
        model.clock(readout.encode(1000 + 16 * k, 1, False))
    assert model.lock == 0
    model.wdclk(9)
    states = [model.clock(readout.encode(2000 + 16 * k, 1, False), wdclk_edges=1) for k in range(12)]
    assert "search" in {state.state_name for state in states}
    assert "align" not in {state.state_name for state in states}


def test_a_loop_stuck_at_the_rail_searches_again_after_256_edges():
    # FCW 10 from band 0, fine 0: the ring makes 26.7 counts a cycle, beyond the unwrap window of -6 to 25
    model = Controller(start=1, preset_band=0, preset_fine=0, fcw=160)
    run = Stimulus(model, random.Random(2))
    run.ring.codes = (0, 0)
    run.edges(600)
    names = [state.state_name for state in run.states]
    first_search = names.index("search")
    flagged = next(i for i, state in enumerate(run.states) if state.loss_of_lock)
    assert names[flagged - 1] == "pll" and first_search - flagged == 256
    assert all(state.loss_of_lock for state in run.states[flagged:first_search])
    assert (run.states[first_search].band, run.states[first_search].fine) == (16, 128)
    run.edges(3000)
    assert run.state.lock == 1 and run.state.state_name == "pll"
