import math

import numpy as np

from kayra.model import measures
from kayra.model.cycle import FCW_FRACTION, KP_SCALE, CycleModel, cycles_for, supply_droop, temperature_ramp
from kayra.model.plant import F_REF, Draw, T_REF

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
JITTER_CYCLES = 2**16
JITTER_SETTLE = 2**12                # after a fork swaps its sources, before the jitter record
SPUR_CYCLES = 2**14
SCALE_ONE = 2**14                    # lock_scale is u2.14
CONVERGE_MIN = 64                    # decisions after lock before convergence is judged
CONVERGE_WINDOW = 16                 # decisions in each of the two windows whose means are compared
CONVERGE_TOLERANCE = 1 / 16          # two LMS steps
CONVERGE_LIMIT = 256                 # decisions after lock, past which a scale that has not converged fails
WANDER_DECISIONS = 16
RESET_DECISION = 64 * 16             # cycles between decisions at the registers' reset values
PROBE_FREQUENCY = F_REF / 64
PROBE_CLEAR = 0.05                   # of a probe harmonic, the least distance of a sweep point from it
SWEEP_FCWS = (10, 20)
SWEEP_FACTORS = (0.5, 0.75, 1.0, 1.3, 1.7, 2.4)
SWEEP_SHARE = 1 / 3                  # modulation amplitude over the in-lock wander
SWEEP_SETTLE = 512
SWEEP_CYCLES = 2**15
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


def require_lock(model):
    from kayra.model.controller import PLL

    if not (model.register("lock") and model.register("state") == PLL):
        raise RuntimeError("the loop is not locked in PLL mode, so its in-lock gains are not in use")
    if model.register("mode") >> 1:
        raise RuntimeError("the 10 MHz setting is selected, which keeps its gains in lock")


def in_lock_scale(model):
    """The scale the LMS holds on the two quantiser levels around the lock point."""
    return model.controller.read("lock_scale") / SCALE_ONE


def lock_gains(model):
    """KP and KI in fine LSB per UI, the normal setting's, and the in-lock scale, as the locked loop applies them."""
    require_lock(model)
    kp = model.register("kp_normal") * KP_SCALE
    ki = model.register("ki_normal") * KP_SCALE
    return kp, ki, in_lock_scale(model)


def decision_cycles(model):
    """Reference cycles between two LMS decisions: the probe's period times the periods a decision averages."""
    cycles = model.controller.read("probe_period") * model.controller.read("lms_length")
    if cycles <= 0:
        raise RuntimeError("the loop-gain control is set to make no decisions")
    return cycles


def scale_readings(model, decisions):
    """The in-lock scale after each of a number of LMS decisions of a locked model."""
    decision = decision_cycles(model)
    readings = []
    for _ in range(decisions):
        model.run(decision)
        require_lock(model)
        readings.append(in_lock_scale(model))
    return readings


def calibrated_loop(model, fcw, table, sigma, scale):
    """z-domain loop from the normal setting's gains, the in-lock scale, the table's true K and the wander."""
    kp, ki, _ = lock_gains(model)
    band, fine = model.codes
    k_true = table.fine_step_ui(band, fine, model.plant.temp, model.plant.vdd, fcw)
    return measures.calibrated_loop(kp, ki, k_true, sigma, scale), k_true


def settle_scale(model):
    """Run a locked model until its LMS converges, then over a stretch; the scale and wander there.

    The scale has converged once the means of two windows of decisions in a row agree. The scale
    taken is then the mean of its readings over the next stretch, over which the wander is taken too.
    """
    path = []
    while measures.converged_at(path, CONVERGE_WINDOW, CONVERGE_TOLERANCE, CONVERGE_MIN) is None:
        if len(path) >= CONVERGE_LIMIT:
            raise RuntimeError(f"the in-lock scale had not converged {CONVERGE_LIMIT} decisions after lock "
                               f"(last {path[-1]:.4f})")
        path += scale_readings(model, 1)
    start = len(model.record)
    held = scale_readings(model, WANDER_DECISIONS)
    scale = float(np.mean(held))
    return {"sigma": float(np.std(model.record.phase_error()[start:])), "scale": scale,
            "scale_spread": float(np.std(held) / scale), "converged": len(path), "start_scale": path[0]}


def settled_loop(table, fcw, temp, found, seed=1):
    """A model from reset through lock and the LMS's convergence, with what the bandwidth figure needs."""
    model = cold_start(table, fcw, temp, noise=draws(found, fcw), seed=seed)
    row = settle_scale(model)
    loop, k_true = calibrated_loop(model, fcw, table, row["sigma"], row["scale"])
    row.update(fcw=fcw, bandwidth=loop.bandwidth(), margin=loop.phase_margin(), k=k_true, codes=model.codes,
               beta=loop.beta, gamma=loop.gamma)
    return model, row


# SWEPT CHECK

def sweep_frequencies(centre, factors=SWEEP_FACTORS, cycles=SWEEP_CYCLES, clear=PROBE_CLEAR):
    """Sweep points on whole cycles of the record, each clear of the probe's odd harmonics."""
    if not (math.isfinite(centre) and 0 < centre < F_REF / 8):
        raise ValueError(f"sweep centre {centre} Hz is outside the loop's range")
    step = F_REF / cycles
    chosen = []
    for factor in factors:
        bins = max(1, round(centre * factor / step))
        for _ in range(cycles // 2):
            frequency = bins * step
            harmonic = PROBE_FREQUENCY * (2 * round((frequency / PROBE_FREQUENCY - 1) / 2) + 1)
            if abs(frequency - harmonic) >= clear * harmonic:
                break
            bins += 1 if frequency >= harmonic else -1
        if chosen and bins * step <= chosen[-1]:
            continue
        chosen.append(bins * step)
    return chosen


def swept_gain(model, frequency, amplitude_s, settle=SWEEP_SETTLE, cycles=SWEEP_CYCLES):
    """Complex closed-loop gain of a fork of a locked model, with the reference phase modulated at one frequency."""
    fork = model.fork()
    modulation = Modulation(amplitude_s, frequency, 0, base=fork.plant.noise)
    fork.plant.noise = modulation
    # the plant holds one draw ahead, so the modulation starts on the second recorded edge
    fork.run(settle + cycles)
    require_lock(fork)
    rows = np.arange(settle, settle + cycles)
    drive = np.array([modulation.value(row - 1) for row in rows])
    response = fork.record.phase_error()[settle:] * (T_REF / fork.fcw)
    return measures.sine_gain(drive, response, frequency)


def swept_check(model, row):
    """The loop's -3 dB point and margin from a sweep at a third of the in-lock wander."""
    from kayra.model import zdomain

    figure = zdomain.Loop(row["beta"], row["gamma"])
    amplitude = row["sigma"] * SWEEP_SHARE * T_REF / model.fcw
    freeze_scale(model, row["scale"])
    frequencies = sweep_frequencies(row["bandwidth"])
    gains = [swept_gain(model, frequency, amplitude) for frequency in frequencies]
    fitted = measures.fitted_loop(frequencies, gains, figure)
    crossing = measures.swept_bandwidth(frequencies, np.abs(gains))
    return {"frequencies": frequencies, "gains": gains, "amplitude_s": amplitude,
            "swept": crossing, "fitted": fitted.bandwidth(), "margin": fitted.phase_margin()}


def freeze_scale(model, scale):
    """Hold the in-lock scale at a value, with the probe still running."""
    value = int(round(scale * SCALE_ONE))
    model.controller.loop.lock_scale = value
    model.controller.__class__ = holding_scale(value)


# TEMPERATURE RAMPS

def ramp_run(table, fcw, controller=None, registers=None, low=0.0, high=105.0, boundaries=None):
    """Peak phase error in UI, loss-of-lock count and band hops through a ramp up and back."""
    model = CycleModel(table, low, registers or registers_for(fcw), controller=controller)
    if boundaries is not None:
        model.take_boundaries(boundaries)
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
        needed = (T_REF / word - fit.period(band, 0)) / fit.fine_step(band)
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

def jitter_of(model, start, table):
    period = table.period(*model.codes, model.plant.temp, model.plant.vdd)
    return measures.integrated_jitter(model.record.phase_error()[start:] * period)


def spur_of(model, start, frequency=F_REF):
    times, phases = model.record.path()
    return measures.spur_dbc(times[2 * start:], phases[2 * start:], frequency)


def with_sources(model, sources):
    """Swap a fork's noise for other draws of the same seeds, from the same point of the record."""
    if sources is not None:
        sources.seek(model.plant.noise.drawn)
    model.plant.noise = sources
    return model


def locked_stretch(model, table, cycles=JITTER_CYCLES, settle=JITTER_SETTLE, jitter=True):
    """Jitter, reference spur and probe sideband of a locked model over a stretch after it settles."""
    model.run(settle)
    start = len(model.record)
    model.run(cycles)
    require_lock(model)
    found = {"spur": spur_of(model, start), "probe": spur_of(model, start, PROBE_FREQUENCY)}
    if jitter:
        found["jitter"] = jitter_of(model, start, table)
    return found


def jitter_runs(model, table, found, row):
    """The jitter of a settled model, and of forks of it that each keep some sources or hold a part off.

    The whole figure runs with the LMS on, as the loop does. The forks that break it down hold the
    scale at the figure's, so every part is judged on the same loop.
    """
    from kayra.model import noise

    fcw = row["fcw"]
    found_all = {"all": locked_stretch(model.fork(), table)}
    freeze_scale(model, row["scale"])
    for name in noise.SOURCE_NAMES:
        fork = with_sources(model.fork(), draws(found, fcw, name))
        found_all[name] = locked_stretch(fork, table)
    found_all["none"] = locked_stretch(with_sources(model.fork(), None), table)
    fork = model.fork()
    truncating = without_sigma_delta()
    fork.controller.__class__ = type("HoldingTruncating", (truncating, type(fork.controller)), {})
    found_all["no_sigma_delta"] = locked_stretch(fork, table)
    fork = model.fork()
    fork.step(write=("probe_amplitude", 0))
    found_all["no_probe"] = locked_stretch(fork, table)
    return found_all


# COMPARISON CONTROLLER

def without_sigma_delta():
    """The bit-true controller with its sigma-delta accumulator held at zero, so the fine code truncates."""
    from kayra.model.cycle import controller_class

    class Truncating(controller_class()):
        def edge(self, word, wdclk_edges=0):
            self.loop.sd_acc = 0
            super().edge(word, wdclk_edges)

    return Truncating


def holding_scale(value):
    """The bit-true controller with its in-lock scale held at a value, for runs that judge one loop."""
    from kayra.model.cycle import controller_class

    class Holding(controller_class()):
        def edge(self, word, wdclk_edges=0):
            super().edge(word, wdclk_edges)
            self.loop.lock_scale = value

    return Holding


# TASKS
# Each runs one model case from the table alone, so the bench can spread them over processes.

def noise_cycles(extra=0):
    tail = max(SWEEP_SETTLE + SWEEP_CYCLES, JITTER_SETTLE + JITTER_CYCLES)
    return LOCK_LIMIT + LOCK_HOLD + (CONVERGE_LIMIT + WANDER_DECISIONS) * RESET_DECISION + tail + 16 + extra


def draws(found, fcw, only=None):
    from kayra.model import noise
    return None if found is None else noise.sources_from(found, noise_cycles(), fcw, only)


def task_loop(table, fcw, temp, found, sweep=False, jitter=False, spur=False):
    """The bandwidth figure's inputs at one word after the LMS has settled, with the runs forked from there."""
    model, row = settled_loop(table, fcw, temp, found)
    if jitter:
        row["jitter"] = jitter_runs(model, table, found, row)
    elif spur:
        row["spur"] = locked_stretch(model.fork(), table, SPUR_CYCLES, jitter=False)
    if sweep:
        row["sweep"] = swept_check(model, row)
    return row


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
    peak, lol, hops, model = ramp_run(table, word, registers=registers, boundaries=calibrated.boundaries())
    return peak, lol, hops, band, fine, word


def task_droop(table, fcw, temp, depth, length, window):
    return droop_makeup(table, fcw, temp, depth, length, window)
