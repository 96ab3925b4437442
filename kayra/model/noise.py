import copy
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kayra import measure, osc, spice
from kayra.model.plant import Draw

BOLTZMANN = 1.380649e-23
KICKS = 20
KICK_CHARGE = 1e-15           # C, under a tenth of the node's swing charge
KICK_WIDTH = 4e-12
KICK_SPACING = 2.55           # ring periods; 0.55 a kick steps the phase through every twentieth
KICK_START = 14               # ring periods before the first kick; the period still drifts for ten
ISF_STEPS_PER_PERIOD = 80
GLITCH = 0.15                 # of a period, the closest two true edges of p0 can come
BIAS_POINTS = 10
RAIL_MARGIN = 1e-3            # V, between a bias point and either rail
BIAS_NUDGES = (2e-3, 6e-3, 12e-3)   # V toward mid-supply, for a bias point whose operating point fails
NOISE_SWEEP = (1e3, 1e10, 5)  # Hz from, to, points a decade
WHITE_FIT = (10e6, 1e9)
FLICKER_FIT = (1e3, 1e5)
PAD_CAP = 50e-15              # reference pin's pad and ESD capacitance
SOURCE_OHM = 50.0
REF_EDGE = 30e-12
REF_LOAD = 8e-15              # five samplers, the parity flop and the retimer
RECEIVER_BAND = (1e6, 1e10)
LEVEL_BAND = (1e3, 1e10)


# RING IMPULSE SENSITIVITY

def kick_times(period, kicks=KICKS, start=KICK_START, spacing=KICK_SPACING):
    return [period * (start + index * spacing) for index in range(kicks)]


def kick_source(times, node="p0", charge=KICK_CHARGE, width=KICK_WIDTH):
    """A current source of triangular pulses into the node, each carrying the given charge."""
    peak = 2 * charge / width
    points = ["0 0"]
    for t in times:
        points += [f"{t:.5e} 0", f"{t + width / 2:.5e} {peak:.5e}", f"{t + width:.5e} 0"]
    return f"Ikick 0 {node} PWL({' '.join(points)})"


def isf_deck(code, period, header, netlist, data="isf.txt"):
    """Ring bench at one code, with the kicks on p0 and the reference held low.

    The reference is held so that no sampler kickback moves the ring's phase between kicks; the
    samplers then load the ring in their reset state. The code lines never switch, so they are
    held from sources through the kit buffer's output resistance rather than by the buffers.
    """
    times = kick_times(period)
    stop = times[-1] + (KICK_SPACING + 1) * period
    # the first REF edge is put at the stop, so the bench adds no time points through REF edges
    deck = osc.bench_deck([code], [(0.0, 0.0, stop)], header, netlist, save_nodes=("p0", "p4"), data=data,
                          max_step=period / ISF_STEPS_PER_PERIOD, ref_edge=stop, drive="source")
    deck, count = re.subn(r"^Vref ref_src 0 .*$", "Vref ref_src 0 0", deck, flags=re.M)
    if count != 1:
        raise spice.SimulationError("ring bench deck has no reference source to hold")
    deck = deck.replace("\n.control\n", "\n" + kick_source(times) + "\n.control\n", 1)
    return deck, times, stop


def clean_edges(rises, falls, gap):
    """Rising and falling crossings with every glitch removed.

    A kick that lands on an edge can push the node back across mid-supply for a moment. Two
    crossings closer than the gap are dropped together, so the edge counts once, at its last crossing.
    """
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    kept = []
    for event in events:
        if kept and event[0] - kept[-1][0] < gap:
            kept.pop()
            continue
        kept.append(event)
    return (np.array([t for t, rising in kept if rising]), np.array([t for t, rising in kept if not rising]))


def kick_response(time, p0, vdd, times, period_estimate):
    """Phase of each kick in the cycle (from the rising edge of p0) and the delay it caused in s.

    The period and the phase offset of each stretch between kicks are fitted together to the
    rising and falling edges of p0, skipping one cycle after each kick while the swing recovers.
    """
    rises, falls = clean_edges(measure.crossings(time, p0, vdd / 2, "rise"),
                               measure.crossings(time, p0, vdd / 2, "fall"), GLITCH * period_estimate)
    bounds = [times[0] - (KICK_START - 3) * period_estimate] + list(times) + [times[-1] + KICK_SPACING * period_estimate]
    rises, falls = rises[rises >= bounds[0]], falls[falls >= bounds[0]]
    if len(rises) < 2 or len(falls) < 2:
        raise spice.SimulationError("too few edges of p0 after the ring settled")
    falls = falls[falls > rises[0]]
    anchor = rises[0]
    # edges are numbered in order, since a kick moves an edge by far less than a period
    numbered = [(edge, float(n)) for n, edge in enumerate(rises)] + [(edge, n + 0.5) for n, edge in enumerate(falls)]
    rows, values, columns = [], [], len(times) + 2
    for segment in range(len(times) + 1):
        start = bounds[segment] + (1.0 if segment else 0.0) * period_estimate
        stop = bounds[segment + 1] - 0.02 * period_estimate
        for edge, cycles in numbered:
            if start <= edge < stop:
                row = np.zeros(columns)
                row[0], row[1 + segment] = cycles, 1.0
                rows.append(row)
                values.append(edge - anchor)
    matrix = np.array(rows)
    counts = np.count_nonzero(matrix[:, 1:], axis=0)
    if np.any(counts < 2):
        raise spice.SimulationError("a stretch between kicks holds fewer than two edges of p0")
    solution = np.linalg.lstsq(matrix, np.array(values), rcond=None)[0]
    period, offsets = solution[0], solution[1:]
    delays = np.diff(offsets)
    before = [rises[rises <= t] for t in times]
    if any(len(b) == 0 for b in before):
        raise spice.SimulationError("a kick comes before the first rising edge of p0")
    phases = np.array([((t + KICK_WIDTH / 2 - b[-1]) / period) % 1.0 for t, b in zip(times, before)])
    residual = matrix @ solution - np.array(values)
    return phases, delays, float(period), float(np.sqrt(np.mean(residual**2)))


def bias_points(time, p_in, p_out, vdd, start, period, count=BIAS_POINTS):
    """Stage input and output voltages at evenly spaced phases of one clean cycle."""
    rises = measure.crossings(time, p_out, vdd / 2, "rise")
    rises = rises[rises >= start]
    if len(rises) < 2:
        raise spice.SimulationError("no clean cycle of the stage output before the kicks")
    phases = np.arange(count) / count
    at = rises[0] + phases * period
    # A node that overshoots the rail would hold a device at reversed drain bias, where the device
    # model's channel noise is not valid. A node held exactly at the rail fails too (a flat 87 uV/rtHz
    # at ss), so bias points stay a millivolt inside.
    v_in = np.clip(np.interp(at, time, p_in), RAIL_MARGIN, vdd - RAIL_MARGIN)
    v_out = np.clip(np.interp(at, time, p_out), RAIL_MARGIN, vdd - RAIL_MARGIN)
    return phases, v_in, v_out


# STAGE NOISE AT A BIAS POINT

def stage_noise_deck(code, v_in, v_out, header, netlist, data="noise.txt"):
    """The ring with p4 and p0 held at one bias point of stage 0; the noise current into p0.

    p0 is held by a voltage source, so the noise of every device on that node flows through it, and
    a noiseless current-controlled source turns that current into the analysed voltage. The other
    stages settle to the static levels that follow from p0.
    """
    levels = osc.line_levels(*code)
    start, stop, points = NOISE_SWEEP
    lines = ["ring stage noise at one bias point", header, netlist, "", "Vdd vdd 0 {vdd}",
             f"Vin p4 0 {v_in:.6f} ac 1", f"Vhold hold 0 {v_out:.6f}", "Vsense p0 hold 0", "Hsense sense 0 Vsense 1"]
    lines += [f"V{line} {line} 0 {'{vdd}' if on else 0}" for line, on in zip(osc.LINES, levels)]
    lines += [f"Ct{k} t{k} 0 {osc.TAP_LOAD:.3e}" for k in range(5)]
    lines.append("Xring " + " ".join(osc.NODES + osc.TAPS + osc.LINES) + " vdd 0 ring")
    lines += [".control", f"noise v(sense) Vin dec {points} {start:g} {stop:g}", "setplot noise1",
              f"wrdata {data} onoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


def stage_noise(code, v_in, v_out, header, netlist, folder, vdd):
    """White and flicker levels at one bias point, and the output level the deck held.

    The windowed band switches leave a few bias points whose operating point fails in every stepping
    method (NaN at every node), while a point a few mV nearer mid-supply converges (2 mV at ff, 6 mV at
    tt, band 8, fine 97). Such a point runs again at each nudge in turn, so the noise is taken at most
    12 mV from the waveform's level.
    """
    held = v_out
    for nudge in (0.0,) + BIAS_NUDGES:
        v_out = held + math.copysign(nudge, vdd / 2 - held)
        try:
            spice.run(stage_noise_deck(code, v_in, v_out, header, netlist), folder,
                      "noise" if nudge == 0 else f"noise_nudged_{nudge * 1e3:.0f}mv")
            break
        except spice.SimulationError as exc:
            if "operating point" not in str(exc) or nudge == BIAS_NUDGES[-1]:
                raise
    return (*white_and_flicker(*read_spectrum(Path(folder) / "noise.txt")), v_out)


def read_spectrum(path):
    data = spice.read_wrdata(path, ["psd"])
    return data["time"], data["psd"] ** 2


def white_and_flicker(freqs, psd):
    """White level W (A^2/Hz) and flicker coefficient K (A^2) of S(f) = W + K/f."""
    freqs, psd = np.asarray(freqs, dtype=float), np.asarray(psd, dtype=float)
    if freqs.shape != psd.shape or freqs.size < 4 or not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise ValueError("noise spectrum must be positive and finite at four or more frequencies")
    high = (freqs >= WHITE_FIT[0]) & (freqs <= WHITE_FIT[1])
    low = (freqs >= FLICKER_FIT[0]) & (freqs <= FLICKER_FIT[1])
    if not (high.any() and low.any()):
        raise ValueError("noise spectrum does not cover both fit ranges")
    white = float(np.median(psd[high]))
    flicker = float(np.median((psd[low] - white) * freqs[low]))
    return white, max(flicker, 0.0)


# RING FM NOISE

def on_grid(isf_phase, isf_delay, bias_phase, white, flicker, charge=KICK_CHARGE, points=200):
    """Delay per unit charge h (s/C) and the stage's white and flicker noise on one phase grid."""
    order = np.argsort(isf_phase)
    phase = np.asarray(isf_phase)[order]
    h = np.asarray(isf_delay)[order] / charge                     # s per C
    grid = (np.arange(points) + 0.5) / points
    h_grid = np.interp(grid, phase, h, period=1.0)
    white_grid = np.interp(grid, bias_phase, white, period=1.0)
    flicker_grid = np.interp(grid, bias_phase, flicker, period=1.0)
    return h_grid, white_grid, flicker_grid


def period_jitter(h_grid, white_grid, period, stages=5):
    """Variance in s^2 of one ring period from white current noise, (W/2) h^2 integrated over it."""
    return stages * float(np.mean(white_grid / 2 * h_grid**2)) * period


def flicker_gain(h_grid, flicker_grid, stages=5):
    """g^2 summed over stages, so that the timing PSD from flicker is g^2 / (4 pi^2 f^3)."""
    return stages * float(np.mean(h_grid * np.sqrt(flicker_grid)))**2


# RECEIVER AND SAMPLERS

def receiver_deck(header, netlist, v_in=None, data="rx.txt"):
    """The receiver from a 50 ohm source into its pad, driving the clock inputs it serves.

    Without v_in the deck sweeps the source to find the switching threshold; with it, the deck
    runs a noise analysis at that point.
    """
    source = "Vsrc src 0 0" if v_in is None else f"Vsrc src 0 {v_in:.6f} ac 1"
    lines = ["reference receiver noise", header, netlist, "", "Vdd vdd 0 {vdd}", source,
             f"Rsrc src ref_in {SOURCE_OHM:g}", f"Cpad ref_in 0 {PAD_CAP:.3e}",
             "Xrx ref_in ref vdd 0 refrx", f"Cload ref 0 {REF_LOAD:.3e}", "Cwref ref 0 {wire_c}", ".control"]
    if v_in is None:
        lines += ["dc Vsrc 0 0.8 0.5m", f"wrdata {data} v(ref)"]
    else:
        start, stop = RECEIVER_BAND
        lines += [f"noise v(ref) Vsrc dec 10 {start:g} {stop:g} 1", "setplot noise2",
                  "print inoise_total onoise_total"]
    lines += ["let tran_end = 0", "print tran_end", ".endc", ".end", ""]
    return "\n".join(lines)


def threshold(volts_in, volts_out, vdd):
    crossing = measure.crossings(volts_in, volts_out, vdd / 2, "rise")
    if len(crossing) != 1:
        raise spice.SimulationError(f"receiver output crosses mid-supply {len(crossing)} times on the sweep")
    return float(crossing[0])


def total_from_log(log, name):
    """An integrated noise total from a noise log, in V rms as ngspice prints it."""
    found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not found:
        raise spice.SimulationError(f"noise log holds no {name}")
    value = float(found[-1])
    if not (math.isfinite(value) and value > 0):
        raise spice.SimulationError(f"{name} = {value} is not a positive noise power")
    return value


def sampler_deck(header, netlist, v_in):
    """A sampler in reset with its input at the threshold; noise of its threshold reference."""
    start, stop = LEVEL_BAND
    lines = ["sampler threshold noise", header, netlist, "", "Vdd vdd 0 {vdd}", "Vref ref 0 0",
             f"Vin in 0 {v_in:.6f} ac 1", "Xs ref in out vdd 0 sampler", "Cout out 0 {wire_c}", ".control",
             f"noise v(Xs.level) Vin dec 10 {start:g} {stop:g} 1", "setplot noise2", "print onoise_total",
             "let tran_end = 0", "print tran_end", ".endc", ".end", ""]
    return "\n".join(lines)


def node_slew(time, volts, vdd, start):
    """Mean |dV/dt| at mid-supply over the crossings after start."""
    slopes = []
    derivative = np.gradient(volts, time)
    for edge in ("rise", "fall"):
        for t in measure.crossings(time, volts, vdd / 2, edge):
            if t >= start:
                slopes.append(abs(np.interp(t, time, derivative)))
    if not slopes:
        raise spice.SimulationError("no crossing to take a slew from")
    return float(np.mean(slopes))


# SOURCES FOR THE CYCLE MODEL

@dataclass
class NoiseSources:
    """Per-cycle draws of every source, generated up front from fixed seeds."""

    cycles: int
    period: float                   # s, ring period at the operating code
    fcw: float
    white_var: float = 0.0          # s^2 per ring period
    flicker_g2: float = 0.0         # timing PSD g^2 / (4 pi^2 f^3)
    reference_sigma: float = 0.0    # s, each reference edge
    sampler_sigma: float = 0.0      # s, each sampler decision
    seed: int = 11
    f_ref: float = 250e6
    draws: list = field(default_factory=list, repr=False)

    def __post_init__(self):
        for name in ("white_var", "flicker_g2", "reference_sigma", "sampler_sigma"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} = {value} must be finite and not negative")
        if not (self.cycles > 0 and self.period > 0 and self.fcw > 0):
            raise ValueError("cycles, period and fcw must be positive")
        white, flicker, reference, sampler = (np.random.default_rng([self.seed, k]) for k in range(4))
        t_ref = 1 / self.f_ref
        delay = white.normal(0, math.sqrt(self.white_var * t_ref / self.period), self.cycles)
        if self.flicker_g2 > 0:
            rate = flicker_series(flicker, self.cycles, self.f_ref)      # unit 1/f noise
            delay = delay + math.sqrt(self.flicker_g2) * rate * t_ref
        # plain lists, since a run reads one sample of each a cycle and numpy scalars are slow to read
        self._ring = (-delay / self.period).tolist()
        self._reference = (reference.normal(0, 1, self.cycles) * self.reference_sigma).tolist()
        self._sampler = (sampler.normal(0, 1, self.cycles) * self.sampler_sigma).tolist()
        self._next = 0

    def __deepcopy__(self, memo):
        # the draws are never written, so a copy shares them and keeps its own place
        clone = copy.copy(self)
        memo[id(self)] = clone
        return clone

    @property
    def drawn(self):
        return self._next

    def seek(self, index):
        """Draw next from cycle index, for a run that takes over another's place in the record."""
        if not (int(index) == index and 0 <= index <= self.cycles):
            raise ValueError(f"cycle {index} is outside the record of {self.cycles}")
        self._next = int(index)

    def draw(self):
        if self._next >= self.cycles:
            raise IndexError("noise record exhausted; make it as long as the run")
        k = self._next
        self._next += 1
        return Draw(self._ring[k], self._reference[k], self._sampler[k])


SOURCE_NAMES = ("ring_white", "ring_flicker", "receiver", "samplers")


def own_period(fcw, f_ref=250e6):
    """Ring period in s at a command word's lock point."""
    if not (math.isfinite(fcw) and fcw > 0):
        raise ValueError(f"command word {fcw} must be finite and positive")
    return 1 / (f_ref * fcw)


def sources_from(found, cycles, fcw, only=None):
    """Draws for a run at one command word from measured sources, every source or only the one named.

    The ring's sources were measured at one code. Its white noise is taken as a period variance that
    grows in proportion to the period, so the ring's timing wander per reference cycle stays as
    measured while its wander in UI follows the period of the command word's own code.
    """
    period = own_period(fcw)
    measured = found["period"]
    if not (math.isfinite(measured) and measured > 0):
        raise ValueError(f"measured ring period {measured} s must be finite and positive")
    values = {"ring_white": ("white_var", found["white_var_s2"] * period / measured),
              "ring_flicker": ("flicker_g2", found["flicker_g2"]),
              "receiver": ("reference_sigma", found["receiver_sigma_s"]),
              "samplers": ("sampler_sigma", found["sampler_sigma_s"])}
    if only is not None and only not in values:
        raise ValueError(f"unknown noise source {only!r}")
    chosen = {key: value for name, (key, value) in values.items() if only is None or name == only}
    return NoiseSources(cycles=cycles, period=period, fcw=fcw, **chosen)


def flicker_series(random, count, f_sample):
    """Samples of noise whose one-sided PSD is 1/f, shaped in frequency from white noise."""
    size = 1 << max(4, (count - 1).bit_length())
    spectrum = np.fft.rfft(random.normal(0, 1, size))
    freqs = np.fft.rfftfreq(size, 1 / f_sample)
    # white unit-variance samples have a one-sided PSD of 2 / f_sample
    shape = np.zeros_like(freqs)
    shape[1:] = np.sqrt(f_sample / 2 / freqs[1:])
    return np.fft.irfft(spectrum * shape, size)[:count]


# MEASUREMENT

def measure_sources(code, period_estimate, folder, header=None, netlist=None):
    """Every noise source of the loop at one code: ring ISF and stage noise, receiver, samplers."""
    folder = Path(folder)
    header = header or spice.corner_header()
    netlist = netlist or spice.netlist_text(["ring", "sampler", "refrx", osc.BUFFER])
    vdd = osc.supply_of(header)

    # impulse sensitivity
    deck, times, stop = isf_deck(code, period_estimate, header, netlist)
    spice.run(deck, folder / "isf", "isf", stop_ns=stop * 1e9)
    waves = spice.read_wrdata(folder / "isf" / "isf.txt", ["p0", "p4"])
    phases, delays, period, residual = kick_response(waves["time"], waves["p0"], vdd, times, period_estimate)
    clean = times[0] - (KICK_START - 3) * period_estimate
    slew = node_slew(waves["time"][waves["time"] < times[0]], waves["p0"][waves["time"] < times[0]], vdd, clean)

    # stage noise at the cycle's bias points
    bias_phase, v_in, v_out = bias_points(waves["time"], waves["p4"], waves["p0"], vdd, clean, period)
    white, flicker = [], []
    for index, (a, b) in enumerate(zip(v_in, v_out)):
        w, k, v_out[index] = stage_noise(code, a, b, header, netlist, folder / f"bias{index}", vdd)
        white.append(w)
        flicker.append(k)
    h_grid, white_grid, flicker_grid = on_grid(phases, delays, bias_phase, np.array(white), np.array(flicker))

    # receiver at its threshold
    spice.run(receiver_deck(header, netlist), folder / "rx_dc", "rx")
    sweep = spice.read_wrdata(folder / "rx_dc" / "rx.txt", ["ref"])
    v_threshold = threshold(sweep["time"], sweep["ref"], vdd)
    log = spice.run(receiver_deck(header, netlist, v_threshold), folder / "rx_noise", "rx")
    receiver_sigma = total_from_log(log, "inoise_total") / (vdd / REF_EDGE)

    # sampler threshold reference
    log = spice.run(sampler_deck(header, netlist, vdd / 2), folder / "sampler", "sampler")
    sampler_sigma = total_from_log(log, "onoise_total") / slew

    return {
        "code": list(code), "period": period, "kick_charge": KICK_CHARGE, "isf_fit_rms_s": residual,
        "isf": [[float(a), float(b)] for a, b in zip(phases, delays)],
        "bias": [[float(x) for x in row] for row in zip(bias_phase, v_in, v_out, white, flicker)],
        "white_var_s2": period_jitter(h_grid, white_grid, period),
        "flicker_g2": flicker_gain(h_grid, flicker_grid),
        "receiver_sigma_s": receiver_sigma, "receiver_threshold_v": v_threshold,
        "sampler_sigma_s": sampler_sigma, "node_slew_v_per_s": slew,
    }
