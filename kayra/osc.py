import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from dataclasses import dataclass

import numpy as np

from kayra import measure, spice

BANDS = 31
FINE_MAX = 255
BUFFER = "BUFx2_ASAP7_75t_R"
LINES = [f"b{i}" for i in range(BANDS)] + [f"f{i}" for i in range(12)]
NODES = [f"p{k}" for k in range(5)]
TAPS = [f"t{k}" for k in range(5)]

SAMPLER_NFIN = 2      # sense amplifier input device
TAP_LOAD = 1.5e-15    # div2, retimer, counter one-shot and outbuf inputs
EDGE = 10e-12         # code line source edges
MAX_STEP = 2e-12
SETTLE_CYCLES = 2
MEASURE_CYCLES = 4
START_CYCLES = 4      # extra cycles for the first code, while the ring starts up


# CODES

def line_levels(band, fine):
    """Levels of b0..b30 and f0..f11 for one code: thermometer band, binary plus thermometer fine."""
    if not (isinstance(band, (int, np.integer)) and 0 <= band <= BANDS):
        raise ValueError(f"band code {band!r} outside 0..{BANDS}")
    if not (isinstance(fine, (int, np.integer)) and 0 <= fine <= FINE_MAX):
        raise ValueError(f"fine code {fine!r} outside 0..{FINE_MAX}")
    binary, thermometer = fine % 32, fine // 32
    bands = [i < band for i in range(BANDS)]
    low_bits = [bool(binary >> i & 1) for i in range(5)]
    high = [i < thermometer for i in range(7)]
    return bands + low_bits + high


# PERIOD FIT

@dataclass(frozen=True)
class OscFit:
    t0: float          # s
    a_band: float      # s per band code
    a_fine: float      # s per fine code
    a_cross: float = 0.0  # s per band code per fine code

    def period(self, band, fine):
        return self.t0 + self.a_band * band + self.a_fine * fine + self.a_cross * band * fine

    def frequency(self, band, fine):
        return 1.0 / self.period(band, fine)

    def band_step(self, band=16, fine=128):
        """Fine codes worth one band step (H)."""
        return (self.a_band + self.a_cross * fine) / self.fine_step(band)

    def fine_step(self, band):
        return self.a_fine + self.a_cross * band

    def codes_for(self, freq_hz):
        """(band, fine) for a frequency: the band whose fine code lies nearest mid-scale."""
        target = 1.0 / freq_hz
        best = None
        for band in range(BANDS + 1):
            fine = round((target - self.t0 - self.a_band * band) / self.fine_step(band))
            if 0 <= fine <= FINE_MAX and (best is None or abs(fine - 128) < abs(best[1] - 128)):
                best = (band, fine)
        if best is None:
            raise ValueError(f"{freq_hz / 1e9:.3f} GHz is outside the tuning range")
        return best


def fit(codes, freqs, tolerance=0.005):
    """Least-squares period-linear fit, with a band x fine term only when needed within tolerance."""
    codes = np.asarray(codes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if codes.ndim != 2 or codes.shape[1] != 2 or len(codes) != len(freqs):
        raise ValueError("codes must be (band, fine) pairs, one for each frequency")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError("frequencies must be finite and positive")
    periods = 1.0 / freqs
    band, fine = codes[:, 0], codes[:, 1]
    columns = [np.ones_like(band), band, fine]
    for with_cross in (False, True):
        matrix = np.column_stack(columns + ([band * fine] if with_cross else []))
        if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
            raise ValueError("codes do not span band, fine" + (" and their product" if with_cross else ""))
        coefficients = np.linalg.lstsq(matrix, periods, rcond=None)[0]
        error = np.max(np.abs(matrix @ coefficients - periods) / periods)
        if error <= tolerance:
            break
    return OscFit(*coefficients)


def fit_error(result, codes, freqs):
    """Worst relative period error of a fit over the measured points."""
    return max(abs(result.period(b, f) * freq - 1.0) for (b, f), freq in zip(codes, freqs))


# WAVEFORM MEASURES

def mean_period(time, volts, level, start, stop, cycles):
    """Mean period over the rising crossings inside [start, stop]; at least `cycles` cycles must fit."""
    edges = measure.crossings(time, volts, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < cycles + 1:
        raise spice.SimulationError(
            f"{len(edges)} rising crossings of {level:.3f} V in {start * 1e9:.3f}..{stop * 1e9:.3f} ns, "
            f"need {cycles + 1}")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def transition_times(time, volts, low, high, start, stop):
    """Mean 20-80% style rise and fall times between two levels inside a window."""
    rise_low = measure.crossings(time, volts, low, "rise")
    rise_high = measure.crossings(time, volts, high, "rise")
    fall_high = measure.crossings(time, volts, high, "fall")
    fall_low = measure.crossings(time, volts, low, "fall")
    rises = _paired(rise_low, rise_high, start, stop)
    falls = _paired(fall_high, fall_low, start, stop)
    if len(rises) == 0 or len(falls) == 0:
        raise spice.SimulationError("no complete rising and falling edge in the window")
    return float(np.mean(rises)), float(np.mean(falls))


def _paired(first, second, start, stop):
    durations = []
    for begin in first[(first >= start) & (first <= stop)]:
        later = second[second > begin]
        if len(later) and later[0] <= stop:
            durations.append(later[0] - begin)
    return np.array(durations)


def edge_phases(time, nodes, level, start, stop):
    """Mid-swing edges of all nodes after the first rising edge of p0, as fractions of the period.

    Node k is inverted k times from p0, so its rising edges are listed for even k and its
    falling edges for odd k, and the second half of the cycle from the opposite edges.
    """
    reference = measure.crossings(time, nodes[0], level, "rise")
    reference = reference[(reference >= start) & (reference <= stop)]
    if len(reference) < 2:
        raise spice.SimulationError("fewer than two rising edges of p0 in the window")
    origin, period = reference[0], reference[1] - reference[0]
    phases = []
    for half in (0, 1):
        for k, volts in enumerate(nodes):
            edge = "rise" if (k + half) % 2 == 0 else "fall"
            edges = measure.crossings(time, volts, level, edge)
            edges = edges[edges >= origin - 1e-15]
            if len(edges) == 0:
                raise spice.SimulationError(f"no edge of p{k} after the reference edge")
            phases.append((edges[0] - origin) / period)
    return np.array(phases), period


def phase_spacing(phases):
    """Spacing of the ten sorted phases in fractions of the period (ideal 0.1 each)."""
    ordered = np.sort(np.mod(phases, 1.0))
    return np.diff(np.append(ordered, ordered[0] + 1.0))


def cpu_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    return float(found[-1]) if found else None


# BENCH

def schedule(codes, estimate, settle=SETTLE_CYCLES, measure=MEASURE_CYCLES, margin=1.6):
    """Start, measurement start and end time of each code inside one transient."""
    windows, now = [], 0.0
    for index, (band, fine) in enumerate(codes):
        period = margin * estimate.period(band, fine)
        lead = settle + (START_CYCLES if index == 0 else 0)
        windows.append((now, now + lead * period, now + (lead + measure + 1) * period))
        now = windows[-1][2]
    return windows


def line_sources(codes, windows):
    """One PWL source for each code line, switching with 10 ps edges at the start of each code."""
    sources = []
    for number, line in enumerate(LINES):
        levels = [line_levels(int(b), int(f))[number] for b, f in codes]
        points = [(0.0, levels[0])]
        for (start, _, _), before, after in zip(windows[1:], levels, levels[1:]):
            if after != before:
                points += [(start, before), (start + EDGE, after)]
        if len(points) == 1:
            sources.append(f"V{line} {line}_in 0 {{{'vdd' if levels[0] else 0}}}")
        else:
            pwl = " ".join(f"{t:.4e} {{{'vdd' if v else 0}}}" for t, v in points)
            sources.append(f"V{line} {line}_in 0 PWL({pwl})")
    return sources


def bench_deck(codes, windows, header, netlist, save_nodes=("p0",), data="waves.txt"):
    stop = windows[-1][2]
    lines = [header, netlist, "", "* SUPPLY", "Vdd vdd 0 {vdd}", "", "* CODE LINES"]
    lines += line_sources(codes, windows)
    lines += [f"X{line} 0 vdd {line}_in {line} {BUFFER}" for line in LINES]
    lines += ["", "* RING", "Xring " + " ".join(NODES + TAPS + LINES) + " vdd 0 ring", ""]
    lines.append("* SAMPLER INPUTS AND TAP LOADS")
    for k in range(5):
        lines.append(f"Ns{k} 0 p{k} 0 0 nmos_lvt l=20n nfin={SAMPLER_NFIN}")
        lines.append(f"Cs{k} p{k} 0 {{wire_c}}")
        lines.append(f"Ct{k} t{k} 0 {TAP_LOAD:.3e}")
        lines.append(f"Ctw{k} t{k} 0 {{wire_c}}")
    # the ring needs an asymmetric start to leave its metastable point quickly
    lines.append(".ic " + " ".join(f"v(p{k})={{{'vdd' if k % 2 else 0}}}" for k in range(5)))
    lines.append(spice.TRANSIENT_OPTIONS)
    vectors = " ".join(f"v({node})" for node in save_nodes)
    lines += [".control", f"save {vectors}", f"tran 1p {stop:.4e} 0 {MAX_STEP:.0e} uic",
              f"wrdata {data} {vectors}", "let tran_end = time[length(time)-1]", "print tran_end",
              "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def supply_of(header):
    found = re.findall(r"^\s*\.param\s+.*\bvdd\s*=\s*([0-9.eE+-]+)", header, re.M | re.I)
    if not found:
        raise spice.SimulationError("header sets no vdd")
    return float(found[-1])


def run_codes(codes, folder, corner="tt", estimate=None, margin=1.6, name="osc", save_nodes=("p0",),
              **options):
    """Run one transient through a list of codes and return the waveforms, windows, supply and log."""
    codes = [(int(b), int(f)) for b, f in codes]
    if not codes:
        raise ValueError("no codes to measure")
    for band, fine in codes:
        line_levels(band, fine)
    estimate = estimate or NOMINAL
    header = spice.corner_header(corner, **options)
    netlist = spice.netlist_text(["ring", BUFFER])
    windows = schedule(codes, estimate, margin=margin)
    data = f"{name}.txt"
    deck = bench_deck(codes, windows, header, netlist, save_nodes, data)
    log = spice.run(deck, folder, name, stop_ns=windows[-1][2] * 1e9)
    waves = spice.read_wrdata(f"{folder}/{data}", list(save_nodes))
    return waves, windows, supply_of(header), log


def frequencies(codes, folder, corner="tt", estimate=None, margin=1.6, jobs=1, **options):
    """Frequency in Hz of each (band, fine) code, measured on p0.

    With jobs above 1 the codes are split into that many transients run side by side, each in
    its own folder. The estimate (an OscFit) times the margin must not undershoot any period,
    or too few cycles fit in a window and the measure raises.
    """
    codes = list(codes)
    if jobs > 1 and len(codes) > 1:
        chunks = [codes[index::jobs] for index in range(min(jobs, len(codes)))]
        with ThreadPoolExecutor(max_workers=len(chunks)) as pool:
            parts = list(pool.map(
                lambda item: frequencies(item[1], Path(folder) / f"part{item[0]}", corner, estimate,
                                         margin, 1, **options),
                enumerate(chunks)))
        found = {}
        for chunk, part in zip(chunks, parts):
            found.update(zip(map(tuple, chunk), part))
        return [found[tuple(code)] for code in codes]
    waves, windows, vdd, _ = run_codes(codes, folder, corner, estimate, margin, **options)
    return [1.0 / mean_period(waves["time"], waves["p0"], vdd / 2, begin, end, MEASURE_CYCLES)
            for _, begin, end in windows]


@dataclass(frozen=True)
class NodeShape:
    period: float      # s
    rise: float        # s, 20-80% of p0..p4, mean
    fall: float        # s
    rises: tuple       # s, each node
    falls: tuple
    phases: tuple      # ten mid-swing edges from the rising edge of p0, fractions of the period
    spacing: tuple     # sorted spacing of those edges, fractions of the period


def node_shape(band, fine, folder, corner="tt", estimate=None, margin=1.6, **options):
    """Edge times and phase spacing of p0..p4 at one code."""
    waves, windows, vdd, _ = run_codes([(band, fine)], folder, corner, estimate, margin, name="shape",
                                       save_nodes=NODES, **options)
    return shape_of(waves, windows[0], vdd)


def shape_of(waves, window, vdd):
    _, begin, end = window
    time = waves["time"]
    period = mean_period(time, waves["p0"], vdd / 2, begin, end, MEASURE_CYCLES)
    edges = [transition_times(time, waves[node], 0.2 * vdd, 0.8 * vdd, begin, end) for node in NODES]
    phases, _ = edge_phases(time, [waves[node] for node in NODES], vdd / 2, begin, end)
    return NodeShape(period=period,
                     rise=float(np.mean([rise for rise, _ in edges])),
                     fall=float(np.mean([fall for _, fall in edges])),
                     rises=tuple(rise for rise, _ in edges),
                     falls=tuple(fall for _, fall in edges),
                     phases=tuple(phases),
                     spacing=tuple(phase_spacing(phases)))


# Rough tt tuning line, used only to size the measurement windows (the schedule adds margin).
NOMINAL = OscFit(t0=120e-12, a_band=18e-12, a_fine=0.13e-12)
