import math

import numpy as np

from kayra.model import zdomain

F_REF = 250e6
JITTER_BAND = (10e3, 100e6)


def _record(name, values, minimum=2):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise ValueError(f"{name} needs a one-dimensional record of at least {minimum} samples")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a non-finite sample")
    return values


def _flags(name, values, length):
    flags = np.asarray(values)
    if flags.shape != (length,):
        raise ValueError(f"{name} must have one flag for each sample ({length})")
    if not np.all((flags == 0) | (flags == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return flags.astype(bool)


# LOOP AFTER CALIBRATION

def calibrated_loop(kp, ki, k_true, sigma_ui, scale=1.0, delay=0.25, step_ui=0.1):
    """The z-domain loop that the calibrated gains give on the real ring near lock.

    kp and ki are fine LSB per UI of phase error as the controller set them, k_true the fine step
    in UI per reference cycle per fine LSB at the chosen codes, sigma_ui the in-lock rms phase
    wander that sets the quantiser's small-signal gain, and scale the in-lock scale on the two
    quantiser levels around the lock point.
    """
    for name, value in (("kp", kp), ("ki", ki), ("k_true", k_true), ("scale", scale)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value} must be finite and positive")
    gain = scale * zdomain.quantiser_gain(sigma_ui, step_ui)
    return zdomain.Loop(kp * k_true * gain, ki * k_true * gain, delay)


def converged_at(readings, window, tolerance, minimum=0):
    """Count of readings after which the scale has converged, or None.

    The readings are the in-lock scale after each LMS decision. The scale has converged, from the
    minimum count on, once the mean of the last `window` readings lies within tolerance (of the two
    windows' mean) of the mean of the `window` before them.
    """
    values = np.asarray(readings, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("scale readings must be finite and positive")
    if not (int(window) == window and window >= 1 and 0 < tolerance < 1 and minimum >= 0):
        raise ValueError("window must be a whole number, tolerance a fraction and minimum not negative")
    window = int(window)
    for count in range(max(int(minimum), 2 * window), values.size + 1):
        last = values[count - window:count].mean()
        before = values[count - 2 * window:count - window].mean()
        if abs(last - before) <= tolerance * (last + before) / 2:
            return count
    return None


def swept_bandwidth(frequencies, magnitudes):
    """The -3 dB point of a swept closed-loop magnitude, interpolated in log frequency.

    The crossing is the first fall through 1/sqrt(2) after the last point at or above it that
    precedes a point below, scanning up in frequency. None when the sweep never falls through.
    """
    freqs = _record("frequencies", frequencies)
    gain = _record("magnitudes", magnitudes)
    if freqs.size != gain.size or np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise ValueError("frequencies must be positive, increasing and match the magnitudes")
    if np.any(gain < 0):
        raise ValueError("magnitudes cannot be negative")
    level = 1 / math.sqrt(2)
    for index in range(freqs.size - 1):
        if gain[index] >= level > gain[index + 1]:
            share = (gain[index] - level) / (gain[index] - gain[index + 1])
            low, high = math.log(freqs[index]), math.log(freqs[index + 1])
            return math.exp(low + share * (high - low))
    return None


def fitted_loop(frequencies, responses, start):
    """The z-domain loop whose closed-loop response fits complex swept gains best.

    beta and gamma are fitted in log form from the start loop, with its delay kept. Each point
    weighs by its own error relative to the response there.
    """
    from scipy.optimize import least_squares

    freqs = _record("frequencies", frequencies, 2)
    measured = np.asarray(responses, dtype=complex)
    if measured.shape != freqs.shape or not np.all(np.isfinite(measured)) or np.any(measured == 0):
        raise ValueError("responses must be finite, nonzero and match the frequencies")
    if not (start.beta > 0 and start.gamma > 0):
        raise ValueError("the start loop needs positive gains")

    def residual(logs):
        loop = zdomain.Loop(math.exp(logs[0]), math.exp(logs[1]), start.delay, start.f_ref)
        error = loop.closed_loop(freqs) / measured - 1
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, [math.log(start.beta), math.log(start.gamma)],
                           bounds=([math.log(1e-5)] * 2, [math.log(2.0)] * 2))
    if not result.success:
        raise ValueError(f"the loop fit did not converge: {result.message}")
    return zdomain.Loop(math.exp(result.x[0]), math.exp(result.x[1]), start.delay, start.f_ref)


def bandwidth_and_margin(loops):
    """Least and greatest bandwidth in MHz and least phase margin in degrees over a set of loops."""
    loops = list(loops)
    if not loops:
        raise ValueError("no loops to judge")
    widths = [loop.bandwidth() / 1e6 for loop in loops]
    margins = [loop.phase_margin() for loop in loops]
    return min(widths), max(widths), min(margins)


def sine_gain(drive, response, frequency, f_sample=F_REF):
    """Complex gain of response over drive at one frequency, from a least-squares sine fit."""
    drive = _record("drive", drive, 8)
    response = _record("response", response, 8)
    if drive.size != response.size:
        raise ValueError("drive and response differ in length")
    if not 0 < frequency < f_sample / 2:
        raise ValueError("frequency must lie between 0 and half the sample rate")
    n = np.arange(drive.size)
    basis = np.column_stack([np.cos(2 * np.pi * frequency / f_sample * n),
                             np.sin(2 * np.pi * frequency / f_sample * n), np.ones(drive.size), n])
    fit = [np.linalg.lstsq(basis, signal, rcond=None)[0] for signal in (drive, response)]
    drive_c, response_c = (complex(c[0], -c[1]) for c in fit)
    if abs(drive_c) == 0:
        raise ValueError("the drive holds no component at that frequency")
    return response_c / drive_c


# LOCK AND LOSS OF LOCK

def lock_time(times, lock):
    """Time of the last rising edge of lock, after which it holds to the end of the record."""
    times = _record("times", times)
    flags = _flags("lock", lock, times.size)
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must increase")
    if not flags[-1]:
        return math.inf
    falls = np.nonzero(~flags)[0]
    return float(times[0] if len(falls) == 0 else times[falls[-1] + 1])


def rising_edges(flag):
    flags = np.asarray(flag)
    flags = _flags("flag", flags, flags.size)
    return int(np.sum(flags[1:] & ~flags[:-1]) + (1 if flags.size and flags[0] else 0))


def peak_phase_error(phase_error_ui, start=0):
    """Largest excursion of the phase error from its mean over the first `start` samples."""
    error = _record("phase error", phase_error_ui)
    if not 0 <= start < error.size:
        raise ValueError("start must lie inside the record")
    origin = float(np.mean(error[:start])) if start > 0 else 0.0
    return float(np.max(np.abs(error[start:] - origin)))


# DROOP MAKE-UP

def makeup_share(times, phase_error_ui, droop_start, droop_end, window):
    """Share in % of the cycles lost in a droop that are made up by the end of the window.

    The loss is the phase error's largest move away from its value at the droop's start, in the
    direction the droop drove it, up to the end of the window.
    """
    times = _record("times", times, 4)
    error = _record("phase error", phase_error_ui, 4)
    if error.size != times.size or np.any(np.diff(times) <= 0):
        raise ValueError("times must increase and match the phase error")
    if not times[0] <= droop_start < droop_end < droop_end + window <= times[-1]:
        raise ValueError("the droop and its window must lie inside the record")
    before = float(np.interp(droop_start, times, error))
    at_end = float(np.interp(droop_end, times, error))
    span = (times >= droop_start) & (times <= droop_end + window)
    direction = math.copysign(1.0, at_end - before)
    lost = float(np.max(direction * (error[span] - before)))
    if lost <= 0:
        raise ValueError("the droop lost no phase")
    left = direction * (float(np.interp(droop_end + window, times, error)) - before)
    return 100.0 * (lost - left) / lost


# JITTER AND SPURS

def phase_spectrum(phase_s, f_sample=F_REF, segment=2**15):
    """One-sided PSD in s^2/Hz of a phase record in seconds, Hann-windowed and averaged."""
    phase = _record("phase", phase_s, segment)
    count = phase.size // segment
    window = np.hanning(segment)
    norm = f_sample * np.sum(window**2)
    total = np.zeros(segment // 2 + 1)
    for index in range(count):
        piece = phase[index * segment:(index + 1) * segment]
        piece = piece - np.polyval(np.polyfit(np.arange(segment), piece, 1), np.arange(segment))
        total += np.abs(np.fft.rfft(piece * window))**2
    psd = 2 * total / count / norm
    psd[0] /= 2
    if segment % 2 == 0:
        psd[-1] /= 2
    return np.fft.rfftfreq(segment, 1 / f_sample), psd


def integrated_jitter(phase_s, band=JITTER_BAND, f_sample=F_REF, segment=2**15):
    """RMS jitter in s from a phase record sampled at f_sample, integrated over band."""
    low, high = band
    if not 0 < low < high <= f_sample / 2:
        raise ValueError("band must lie inside the Nyquist range")
    if f_sample / segment > low:
        raise ValueError(f"segment of {segment} samples resolves {f_sample / segment:.0f} Hz, above {low:.0f} Hz")
    freqs, psd = phase_spectrum(phase_s, f_sample, segment)
    step = freqs[1] - freqs[0]
    edges_low, edges_high = freqs - step / 2, freqs + step / 2
    overlap = np.clip(np.minimum(edges_high, high) - np.maximum(edges_low, low), 0, None)
    return float(np.sqrt(np.sum(psd * overlap)))


def spur_dbc(times, phase_ui, frequency=F_REF, per_cycle=64):
    """Sideband in dBc at an offset `frequency` from a piecewise-linear phase path in UI."""
    times = _record("times", times, 4)
    phase = _record("phase", phase_ui, 4)
    if phase.size != times.size or np.any(np.diff(times) <= 0):
        raise ValueError("times must increase and match the phase")
    cycles = math.floor((times[-1] - times[0]) * frequency)
    if cycles < 8:
        raise ValueError("the path spans fewer than 8 cycles of the spur")
    grid = times[0] + np.arange(cycles * per_cycle) / (per_cycle * frequency)
    path = np.interp(grid, times, phase)
    path = path - np.polyval(np.polyfit(grid - grid[0], path, 1), grid - grid[0])
    angle = 2 * np.pi * frequency * (grid - grid[0])
    amplitude = 2 * abs(np.mean(path * np.exp(-1j * angle)))
    radians = 2 * np.pi * amplitude
    # narrow-band phase modulation puts half the peak deviation in each sideband
    return 20 * math.log10(max(radians / 2, 1e-15))
