import math

import numpy as np

from kayra.model import measures
from kayra.model.cycle import FCW_FRACTION, KP_SCALE, CycleModel, cycles_for, supply_droop, temperature_ramp
from kayra.model.plant import Draw, T_REF

FCW_RANGE = range(10, 21)
FCW_ENDS = (10, 15, 20)
LOCK_LIMIT = cycles_for(40e-6)       # cold start runs stop here when lock never comes
LOCK_HOLD = 256                      # cycles lock must hold to count
SETTLE = cycles_for(20e-6)           # after lock, before a measurement starts
RAMP = cycles_for(1e-3)
DROOPS = (0.010, 0.020, 0.035)
DROOP_LENGTH = cycles_for(1e-6)
MAKEUP_WINDOW = 5e-6
LONG_DROOP = 0.010
LONG_DROOP_LENGTH = cycles_for(10e-6)
LONG_WINDOW = 500e-6
ADAPTIVE_SETTLE = cycles_for(20e-6)
MODULATION_S = 1e-12
MODULATION_CYCLES = 2**13
JITTER_CYCLES = 2**16
HOP_FINE = 26                        # a tenth of the fine range from its end
MODE_ADAPTIVE = 1


def registers_for(fcw, **extra):
    registers = {"fcw": int(round(fcw * FCW_FRACTION))}
    registers.update(extra)
    return registers


# COLD START

def cold_start(table, fcw, temp, controller=None, noise=None, seed=1, **extra):
    """A model from reset through calibration to lock, run LOCK_HOLD cycles past lock."""
    model = CycleModel(table, temp, registers_for(fcw, **extra), noise=noise, seed=seed, controller=controller)
    model.run(LOCK_LIMIT, until=lambda state: bool(state_value(state, "lock")))
    model.run(LOCK_HOLD)
    return model


def state_value(state, name):
    return state[name] if isinstance(state, dict) else getattr(state, name)


def lock_time_of(model):
    record = model.record
    return measures.lock_time(record.array("time"), record.array("lock").astype(int))


def worst_lock_time(table, controller=None, fcws=FCW_RANGE, temps=None):
    """Worst cold-start lock time in s over command words and both temperature ends."""
    temps = temps or table.temperatures
    worst, where = -1.0, None
    for fcw in fcws:
        for temp in temps:
            found = lock_time_of(cold_start(table, fcw, temp, controller))
            if found > worst:
                worst, where = found, (fcw, temp)
    return worst, where


# LOOP AFTER CALIBRATION

class Modulation:
    """A sinusoidal reference phase modulation laid over another source's draws."""

    def __init__(self, amplitude_s, frequency, start_cycle, base=None):
        self.amplitude, self.frequency, self.start, self.base = amplitude_s, frequency, start_cycle, base
        self.cycle = 0

    def value(self, cycle):
        if cycle < self.start:
            return 0.0
        return self.amplitude * math.sin(2 * math.pi * self.frequency * (cycle - self.start) * T_REF)

    def draw(self):
        base = self.base.draw() if self.base is not None else Draw(0.0, 0.0, 0.0)
        value = self.value(self.cycle)
        self.cycle += 1
        return Draw(base.ring_ui, base.reference_s + value, base.sampler_s)


def in_lock_sigma(model, cycles=MODULATION_CYCLES):
    """RMS wander of the ring phase in UI over a locked stretch, about its mean."""
    start = len(model.record)
    model.run(cycles)
    error = model.record.phase_error()[start:]
    return float(np.std(error))


def lock_gains(model):
    """KP and KI in fine LSB per UI as the loop applies them in lock, the normal setting scaled down."""
    from kayra.model.controller import PLL

    if not (model.register("lock") and model.register("state") == PLL):
        raise RuntimeError("the loop is not locked in PLL mode, so its in-lock gains are not in use")
    if model.register("mode") >> 1:
        raise RuntimeError("the 10 MHz setting is selected, which keeps its gains in lock")
    from kayra.model.controller import GAIN_MAX

    scale = model.controller.read("lock_gain")
    kp = min((model.register("kp_normal") * scale) >> 4, GAIN_MAX) * KP_SCALE
    ki = min((model.register("ki_normal") * scale) >> 4, GAIN_MAX) * KP_SCALE
    return kp, ki


def calibrated_loop(model, fcw, table):
    """z-domain loop from the controller's in-lock gains, the table's true K and the in-lock wander."""
    kp, ki = lock_gains(model)
    band, fine = model.codes
    k_true = table.fine_step_ui(band, fine, model.plant.temp, model.plant.vdd, fcw)
    sigma = in_lock_sigma(model)
    return measures.calibrated_loop(kp, ki, k_true, sigma), sigma, k_true


def modulated_gain(table, fcw, temp, frequency, controller=None, noise=None):
    """Closed-loop gain measured with about 1 ps of reference phase modulation in lock."""
    lead = LOCK_LIMIT + LOCK_HOLD + SETTLE
    if noise is not None and noise.cycles < lead + SETTLE + MODULATION_CYCLES + 1:
        raise ValueError("noise record shorter than the modulation run")
    modulation = Modulation(MODULATION_S, frequency, lead, base=noise)
    model = cold_start(table, fcw, temp, controller, noise=modulation)
    model.run(lead + SETTLE + MODULATION_CYCLES - len(model.record))
    record = model.record
    start = len(record) - MODULATION_CYCLES
    period = table.period(*model.codes, model.plant.temp, model.plant.vdd)
    drive = np.array([modulation.value(cycle) for cycle in range(start, len(record))])
    response = record.phase_error()[start:] * period
    return measures.sine_gain(drive, response, frequency)


# TEMPERATURE RAMPS

def ramp_run(table, fcw, controller=None, registers=None, low=0.0, high=105.0):
    """Peak phase error in UI, loss-of-lock count and band hops through a ramp up and back."""
    model = CycleModel(table, low, registers or registers_for(fcw), controller=controller)
    model.run(LOCK_LIMIT, temp=low, until=lambda state: bool(state_value(state, "lock")))
    model.run(SETTLE, temp=low)
    start = len(model.record)
    model.run(2 * RAMP + SETTLE, temp=temperature_ramp(low, high, RAMP))
    record = model.record
    error = record.phase_error()
    peak = measures.peak_phase_error(error[start - SETTLE // 2:], start=SETTLE // 2)
    lol = measures.rising_edges(record.array("loss_of_lock")[start:].astype(int))
    bands = record.array("band")[start:]
    hops = int(np.count_nonzero(np.diff(bands)))
    return peak, lol, hops, model


def hop_start(table, fcw, temp, fine=HOP_FINE):
    """Command word, band and fine code of a start a tenth of the fine range from the end the drift runs toward.

    The word is the one nearest fcw, in the logic's 1/16 steps and inside 10 to 20, at which some band
    locks with that fine code at temp. At the top of the range the fastest band may hold fcw only with
    its code at the wrong end, so the start then moves to a nearby word rather than to the wrong end.
    """
    fit = table.fit_at(temp)
    hot = table.fit_at(table.temperatures[1])
    # heating lengthens the period, so the loop drifts toward less capacitance when it warms
    toward_low = hot.period(16, 128) > fit.period(16, 128)
    goal = fine if toward_low else 255 - fine
    best = None
    for band in range(32):
        word = round(T_REF / fit.period(band, goal) * FCW_FRACTION) / FCW_FRACTION
        if not FCW_RANGE[0] <= word <= FCW_RANGE[-1]:
            continue
        needed = (T_REF / word - fit.t0 - fit.a_band * band) / fit.fine_step(band)
        if 16 <= needed <= 239 and (best is None or abs(word - fcw) < abs(best[0] - fcw)):
            best = (word, band, int(round(needed)))
    if best is None:
        raise ValueError(f"no command word near {fcw} locks a band a tenth from the end of its fine range")
    return best


# DROOPS IN ADAPTIVE MODE

def droop_makeup(table, fcw, temp, depth, length, window, controller=None):
    """Share in % of the cycles lost in a supply droop that adaptive mode makes up within the window."""
    model = cold_start(table, fcw, temp, controller)
    model.step(write=("mode", MODE_ADAPTIVE))
    model.run(ADAPTIVE_SETTLE)
    start = len(model.record)
    nominal = table.vdd
    total = length + cycles_for(window) + 8
    model.run(total, vdd=supply_droop(nominal, depth, 4, length))
    record = model.record
    times = record.array("time")[start:]
    error = record.phase_error()[start:]
    droop_start = times[4]
    droop_end = times[4 + length]
    return measures.makeup_share(times, error, droop_start, droop_end, window)


# JITTER AND SPUR

def locked_record(table, fcw, temp, noise=None, controller=None, cycles=None):
    model = cold_start(table, fcw, temp, controller, noise=noise)
    model.run(SETTLE)
    start = len(model.record)
    model.run(JITTER_CYCLES if cycles is None else cycles)
    return model, start


def jitter_of(model, start, table):
    period = table.period(*model.codes, model.plant.temp, model.plant.vdd)
    return measures.integrated_jitter(model.record.phase_error()[start:] * period)


def spur_of(model, start):
    times, phases = model.record.path()
    return measures.spur_dbc(times[2 * start:], phases[2 * start:])


# COMPARISON CONTROLLER

def without_sigma_delta():
    """The bit-true controller with its sigma-delta accumulator held at zero, so the fine code truncates."""
    from kayra.model.cycle import controller_class

    class Truncating(controller_class()):
        def edge(self, word, wdclk_edges=0):
            self.loop.sd_acc = 0
            super().edge(word, wdclk_edges)

    return Truncating


# TASKS
# Each runs one model case from the table alone, so the bench can spread them over processes.

def noise_cycles(extra=0):
    return LOCK_LIMIT + LOCK_HOLD + 2 * SETTLE + MODULATION_CYCLES + JITTER_CYCLES + extra


def draws(found, fcw, only=None):
    from kayra.model import noise
    return None if found is None else noise.sources_from(found, noise_cycles(), fcw, only)


def task_loop(table, fcw, temp, found):
    model = cold_start(table, fcw, temp, noise=draws(found, fcw))
    loop, sigma, k_true = calibrated_loop(model, fcw, table)
    return {"fcw": fcw, "bandwidth": loop.bandwidth(), "margin": loop.phase_margin(), "sigma": sigma,
            "k": k_true, "codes": model.codes, "beta": loop.beta, "gamma": loop.gamma}


def task_check(table, fcw, temp, found, beta, gamma):
    from kayra.model import zdomain
    loop = zdomain.Loop(beta, gamma)
    frequency = loop.bandwidth()
    measured = abs(modulated_gain(table, fcw, temp, frequency, noise=draws(found, fcw)))
    return frequency, measured, abs(loop.closed_loop(frequency))


def task_lock(table, fcw, temp):
    return lock_time_of(cold_start(table, fcw, temp))


def task_ramp(table, fcw):
    return ramp_run(table, fcw)[:3]


def task_hop_ramp(table, fcw):
    low = table.temperatures[0]
    word, band, fine = hop_start(table, fcw, low)
    calibrated = cold_start(table, word, low)
    registers = registers_for(word, start=1, preset_band=band, preset_fine=fine)
    registers.update(calibrated.calibration())
    peak, lol, hops, model = ramp_run(table, word, registers=registers)
    return peak, lol, hops, band, fine, word


def task_droop(table, fcw, temp, depth, length, window):
    return droop_makeup(table, fcw, temp, depth, length, window)


def task_jitter(table, fcw, temp, found, only=None, sigma_delta=True, spur=False):
    controller = None if sigma_delta else without_sigma_delta()
    sources = None if only == "none" else draws(found, fcw, only)
    model, start = locked_record(table, fcw, temp, sources, controller)
    jitter = jitter_of(model, start, table)
    return jitter, (spur_of(model, start) if spur else None)


def task_spur(table, fcw, temp):
    model, start = locked_record(table, fcw, temp, None, cycles=2**14)
    return spur_of(model, start)
