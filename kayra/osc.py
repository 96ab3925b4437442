import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from dataclasses import dataclass

import numpy as np

from kayra import measure, spice

BANDS = 31               # highest band code, every unit on
BAND_BITS = 5
FINE_MAX = 255
BUFFER = "BUFx2_ASAP7_75t_R"
LINES = [f"b{i}" for i in range(BAND_BITS)] + [f"f{i}" for i in range(12)]
# Each band line has the kit buffer of the top level, sized to its cell, so a deck whose band
# lines switch sees the carry's edges in their real order. BUFx16f is left out because its
# ports come in another order; these five are VSS VDD A Y.
LINE_BUFFERS = {"b0": BUFFER, "b1": "BUFx3_ASAP7_75t_R", "b2": "BUFx6f_ASAP7_75t_R",
                "b3": "BUFx12_ASAP7_75t_R", "b4": "BUFx24_ASAP7_75t_R",
                **{f"f{i}": BUFFER for i in range(12)}}
BUFFERS = sorted(set(LINE_BUFFERS.values()))
NODES = [f"p{k}" for k in range(5)]
TAPS = [f"t{k}" for k in range(5)]

TAP_LOAD = 1.5e-15       # div2, retimer, counter one-shot and outbuf inputs
SAMPLER_LOAD = 0.3e-15   # read-out register input behind each sampler
EDGE = 10e-12            # code line source edges
LINE_DRIVE = 1e3         # logic output flop into each kit buffer
REF_PERIOD = 4e-9        # 250 MHz
REF_EDGE = 30e-12
PAD_SOURCE = 50.0
PAD_LOAD = 50e-15        # reference pin with its ESD
REF_LOAD = 2e-15         # parity flop and retimer clocks beside the samplers
STEPS_PER_PERIOD = 60
SETTLE_CYCLES = 2
# After a code switch with REF held, the first cycle moved by up to 10%, and cycles starting one
# period later were within 0.03% of the settled period at tt, 0 C, after a release of every fine
# line at band 0. After the 15 to 16 band carry one period still leaves about 0.07%, and 300 ps
# left 0.15%, so no code settles for less than a period.
HELD_SETTLE = 1         # cycles after a code switch while REF is held
RELEASE_SETTLE = 0.0    # s, more after a switch that releases a line
MEASURE_CYCLES = 2
START_CYCLES = 4         # extra cycles for the first code, while the ring starts up
EDGE_GUARD = 80e-12      # receiver delay after a REF edge at the pin, enough after a falling one
GUIDE_STEP = 2e-12
GUIDE_SPACING = 7.5e-12  # coarse guide, steps of at most 3 ps between its points
CORE_SPAN = 40e-12       # REF ramp at the pin and the receiver's switching, guided at GUIDE_STEP
COARSE_GUIDE = {"guide_step": GUIDE_SPACING, "decision_step": GUIDE_SPACING, "core_step": GUIDE_STEP}
RANGE_MARGIN = 1.15      # measured windows over the rough line moved to the run's temperature
DECISION_SPAN = 500e-12  # longest sampler decision followed after a rising REF edge
# A rising edge starts the samplers' decisions, which shorten the period by about 0.1 ps for
# 450 ps at tt, band 0 (2 ps run over whole REF periods), so no period is measured in that time.
RISE_GUARD = DECISION_SPAN
DRIVES = ("buffer", "source")
BUFFER_OUTPUT = 2e3      # ohm, in place of the kit buffer where a bench drives the lines from sources
SPAN_CYCLES = 0.2        # extra window so that one node edge repeats inside it
SWITCH_SPAN = 30e-12     # followed after a code line edge from a source
ROUGH_TEMPS = {"tt": 25.0, "ss": 105.0, "ff": 0.0}  # temperature of each corner's rough line
PERIOD_PER_KELVIN = 1e-3  # ring slowing with temperature, 0.105 %/K at tt from 0 to 105 C


# CODES

def line_levels(band, fine):
    """Levels of b0..b4 and f0..f11 for one code: binary band, binary plus thermometer fine."""
    if not (isinstance(band, (int, np.integer)) and 0 <= band <= BANDS):
        raise ValueError(f"band code {band!r} outside 0..{BANDS}")
    if not (isinstance(fine, (int, np.integer)) and 0 <= fine <= FINE_MAX):
        raise ValueError(f"fine code {fine!r} outside 0..{FINE_MAX}")
    binary, thermometer = fine % 32, fine // 32
    bands = [bool(band >> i & 1) for i in range(BAND_BITS)]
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

    def scaled(self, factor):
        """The same line with every period stretched by a factor."""
        if not (np.isfinite(factor) and factor > 0):
            raise ValueError(f"scale factor must be finite and positive, got {factor!r}")
        return OscFit(self.t0 * factor, self.a_band * factor, self.a_fine * factor, self.a_cross * factor)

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


class FitError(ValueError):
    """A fit whose worst point misses the measured period by more than its tolerance."""


def fit(codes, freqs, tolerance=0.005):
    """Least-squares period-linear fit, with a band x fine term only when needed within tolerance.

    A fit that still misses a point by more than the tolerance, as a fit across bands does where
    the period is convex in the band code, raises FitError.
    """
    codes = np.asarray(codes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if codes.ndim != 2 or codes.shape[1] != 2 or len(codes) != len(freqs):
        raise ValueError("codes must be (band, fine) pairs, one for each frequency")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError("frequencies must be finite and positive")
    if not (np.isfinite(tolerance) and tolerance > 0):
        raise ValueError(f"tolerance must be finite and positive, got {tolerance!r}")
    periods = 1.0 / freqs
    band, fine = codes[:, 0], codes[:, 1]
    columns = [np.ones_like(band), band, fine]
    for with_cross in (False, True):
        matrix = np.column_stack(columns + ([band * fine] if with_cross else []))
        if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
            raise ValueError("codes do not span band, fine" + (" and their product" if with_cross else ""))
        coefficients = np.linalg.lstsq(matrix, periods, rcond=None)[0]
        misses = np.abs(matrix @ coefficients - periods) / periods
        if misses.max() <= tolerance:
            return OscFit(*(float(value) for value in coefficients))
    worst = int(np.argmax(misses))
    raise FitError(f"period-linear fit misses band {int(band[worst])} fine {int(fine[worst])} by "
                   f"{100 * misses[worst]:.2f}% of the period, past its tolerance of {100 * tolerance:.2f}%")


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
    """Start, REF edge and end time of each code inside one transient.

    Half of the measured cycles fall before a REF edge and half after it, because the samplers
    load the ring differently while REF is high and low. REF toggles every half period, so a code
    whose window would end past the next edge waits for the one after and settles meanwhile.
    """
    side = max(1, measure // 2)
    windows, now, edge = [], 0.0, None
    for index, (band, fine) in enumerate(codes):
        period = margin * estimate.period(band, fine)
        lead = settle + (START_CYCLES if index == 0 else 0)
        earliest = now + (lead + side + 1) * period
        if edge is None:
            edge = earliest
        else:
            edge += REF_PERIOD / 2 * max(1, np.ceil((earliest - edge) / (REF_PERIOD / 2) - 1e-9))
        windows.append((now, edge, edge + (side + 1.5) * period + EDGE_GUARD))
        now = windows[-1][2]
    return windows


def estimate_for(corner):
    """Rough tuning line of a corner, used only to size windows and time steps."""
    return ESTIMATES.get(corner, NOMINAL)


def estimate_at(corner, temp):
    """Rough tuning line of a corner moved from the corner's own temperature to another."""
    return estimate_for(corner).scaled(1.0 + PERIOD_PER_KELVIN * (temp - ROUGH_TEMPS.get(corner, 25.0)))


def step_for(codes, estimate, steps=STEPS_PER_PERIOD):
    """Maximum time step: a sixtieth (or 1/steps) of the shortest period expected among the codes."""
    if not steps > 0:
        raise ValueError(f"steps per period must be positive, got {steps!r}")
    return min(estimate.period(band, fine) for band, fine in codes) / steps


def straddling_period(time, volts, level, start, edge, stop, skip, side):
    """Mean period of `side` whole cycles just before a REF edge and `side` just after it.

    The cycles before the edge must follow at least `skip` rising crossings after start, and
    those after it start EDGE_GUARD after the edge, clear of the samplers' decision, and end
    by stop. A window too short for the ring raises.
    """
    edges = measure.crossings(time, volts, level, "rise")
    before = edges[(edges >= start) & (edges <= edge)]
    after = edges[(edges >= edge + EDGE_GUARD) & (edges <= stop)]
    if len(before) < skip + side + 1 or len(after) < side + 1:
        raise spice.SimulationError(
            f"{len(before)} rising crossings of {level:.3f} V in {start * 1e9:.3f}..{edge * 1e9:.3f} ns "
            f"and {len(after)} after the REF edge up to {stop * 1e9:.3f} ns, need "
            f"{skip + side + 1} and {side + 1}")
    return 0.5 * ((before[-1] - before[-1 - side]) + (after[side] - after[0])) / side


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
            sources.append(f"V{line} {line}_src 0 {{{'vdd' if levels[0] else 0}}}")
        else:
            pwl = " ".join(f"{t:.4e} {{{'vdd' if v else 0}}}" for t, v in points)
            sources.append(f"V{line} {line}_src 0 PWL({pwl})")
    return sources


def reference_lines(delay):
    """REF at 250 MHz from a 50 ohm source into the pin, through the receiver to the samplers.

    The delay is the mid-swing time of the first rising edge at the pin.
    """
    high = REF_PERIOD / 2 - REF_EDGE
    return ["* REFERENCE",
            f"Vref ref_src 0 PULSE(0 {{vdd}} {delay - REF_EDGE / 2:.4e} {REF_EDGE:.0e} {REF_EDGE:.0e} "
            f"{high:.4e} {REF_PERIOD:.0e})",
            f"Rref ref_src ref_in {PAD_SOURCE:g}",
            f"Cpad ref_in 0 {PAD_LOAD:.3e}",
            "Xrefrx ref_in ref vdd 0 refrx",
            f"Cref ref 0 {REF_LOAD:.3e}",
            "Cwref ref 0 {wire_c}"]


def guide_lines(first_edge, stop, switches=(), step=GUIDE_STEP, decision_step=None, core_step=None):
    """A source whose corners put time points through each REF edge and the decisions after it.

    At a sixtieth of a 380 ps period a tt run stopped with a time step too small 20 ps into a
    REF edge, and the same run passed with 3 ps steps or with these points. A run at ss and 0 C
    stopped 300 ps after a rising edge, past those points, so rising edges are followed longer,
    at `decision_step` (2.5 steps unless given). The first CORE_SPAN after each edge may take
    points at its own `core_step`. Code switches in `switches` get points through their line
    edges too.

    Each corner is a breakpoint, where ngspice drops to first order and restarts at a tenth of
    the spacing, doubling from there, so points 2 ps apart cost about five steps each. Points
    GUIDE_SPACING apart hold the step under 3 ps for a quarter of the steps. They carried the
    decisions and code switches of every run, but a tt run at 0 C stopped 20 ps into a rising edge
    at node ref_in with them, so the ramp itself keeps 2 ps points. A sine on a capacitor holding
    the step near 3 ps by its truncation error, with no breakpoints, stopped a tt run 18 ps into
    a rising edge too.
    """
    edges, edge, rising = [], first_edge, True
    while edge < stop:
        edges.append((edge, rising))
        edge += REF_PERIOD / 2
        rising = not rising
    return edge_guide(edges, stop, switches, step, decision_step, core_step)


def edge_guide(edges, stop, switches=(), step=GUIDE_STEP, decision_step=None, core_step=None):
    """Guide source through the given (time, rising) REF edges and code switches, as in guide_lines."""
    decision_step = 2.5 * step if decision_step is None else decision_step
    core_step = step if core_step is None else core_step
    points = []
    for switch in switches:
        points += list(np.arange(switch - step, switch + EDGE + SWITCH_SPAN, step))
    for edge, rising in edges:
        points += list(np.arange(edge - 20e-12, edge + CORE_SPAN, core_step))
        points += list(np.arange(edge + CORE_SPAN, edge + EDGE_GUARD + 40e-12, step))
        if rising:
            points += list(np.arange(edge + EDGE_GUARD + 40e-12, edge + DECISION_SPAN, decision_step))
    points = np.unique(np.round(np.array([t for t in points if 0 < t < stop]), 16))
    if not len(points):
        return []
    points = points[np.append(True, np.diff(points) > min(step, decision_step, core_step) / 4)]
    return ["* TIME POINTS THROUGH THE REF EDGES AND CODE SWITCHES",
            "Vguide guide 0 PWL(0 0 " + " ".join(f"{t:.5e} 0" for t in points) + ")",
            "Rguide guide 0 1k"]


def held_reference_lines(toggles):
    """REF at the pin held low, then toggled at each mid-swing time given, with 30 ps edges.

    The pin, its 50 ohm source and the receiver are those of reference_lines.
    """
    toggles = [float(t) for t in toggles]
    if any(t <= REF_EDGE for t in toggles) or np.any(np.diff(toggles) <= REF_EDGE):
        raise ValueError("REF toggles must be positive, rising in time and an edge apart")
    if not toggles:
        source = "Vref ref_src 0 0"
    else:
        points, level = ["0 0"], 0
        for toggle in toggles:
            points += [f"{toggle - REF_EDGE / 2:.5e} {{{'vdd' if level else 0}}}",
                       f"{toggle + REF_EDGE / 2:.5e} {{{0 if level else 'vdd'}}}"]
            level = 1 - level
        source = "Vref ref_src 0 PWL(" + " ".join(points) + ")"
    return ["* REFERENCE, HELD STILL BETWEEN TOGGLES", source,
            f"Rref ref_src ref_in {PAD_SOURCE:g}",
            f"Cpad ref_in 0 {PAD_LOAD:.3e}",
            "Xrefrx ref_in ref vdd 0 refrx",
            f"Cref ref 0 {REF_LOAD:.3e}",
            "Cwref ref 0 {wire_c}"]


def bench_deck(codes, windows, header, netlist, save_nodes=("p0",), data="waves.txt", max_step=2e-12,
               ref_edge=None, drive="buffer", guide_step=GUIDE_STEP, decision_step=None, core_step=None,
               toggles=None, guide_switches=True):
    """Deck of a code walk. REF runs at 250 MHz from ref_edge, or with toggles given is held
    low and toggled only at those times. Without guide_switches the code switches get no time
    points of their own."""
    if drive not in DRIVES:
        raise ValueError(f"code line drive must be one of {DRIVES}, got {drive!r}")
    stop = windows[-1][2]
    ref_edge = windows[0][1] if ref_edge is None else ref_edge
    lines = [header, netlist, "", "* SUPPLY", "Vdd vdd 0 {vdd}", ""]
    # Without a buffer to soften them, the 10 ps line edges stopped a tt run at a 7 ps step
    # while all twelve fine lines switched, and the same run passed at 3 ps. Behind the kit
    # buffers a coarse tuning deck at ss stopped 32 ps after the same switch at a 10 ps step.
    switches = [start for start, _, _ in windows[1:]] if guide_switches else []
    if toggles is None:
        lines += reference_lines(ref_edge)
        lines += guide_lines(ref_edge, stop, switches, guide_step, decision_step, core_step)
    else:
        lines += held_reference_lines(toggles)
        edges = [(toggle, number % 2 == 0) for number, toggle in enumerate(toggles)]
        lines += edge_guide(edges, stop, switches, guide_step, decision_step, core_step)
    lines += ["", "* CODE LINES"]
    lines += line_sources(codes, windows)
    for line in LINES:
        if drive == "buffer":
            lines += [f"R{line} {line}_src {line}_in {LINE_DRIVE:g}",
                      f"Cw{line}_in {line}_in 0 {{wire_c}}",
                      f"X{line} 0 vdd {line}_in {line} {LINE_BUFFERS[line]}"]
        else:
            lines.append(f"R{line} {line}_src {line} {BUFFER_OUTPUT:g}")
        lines.append(f"Cw{line} {line} 0 {{wire_c}}")
    lines += ["", "* RING", "Xring " + " ".join(NODES + TAPS + LINES) + " vdd 0 ring", ""]
    lines.append("* SAMPLERS AND TAP LOADS")
    for k in range(5):
        lines += [f"Xs{k} ref p{k} s{k} vdd 0 sampler",
                  f"Cs{k} s{k} 0 {SAMPLER_LOAD:.3e}",
                  f"Csw{k} s{k} 0 {{wire_c}}",
                  f"Ct{k} t{k} 0 {TAP_LOAD:.3e}",
                  f"Ctw{k} t{k} 0 {{wire_c}}"]
    # The operating point holds the ring nodes at alternate levels, so every other net starts
    # settled and the ring starts at once. A start from uic stopped 9 ps in on a tt ring deck.
    lines.append(".ic " + " ".join(f"v(p{k})={{{'vdd' if k % 2 else 0}}}" for k in range(5)))
    # Each sampler's output latch is held too, because the operating point leaves it at its
    # metastable point even with a nodeset, and Newton failed where it resolved at tt.
    lines.append(".ic " + " ".join(f"v(xs{k}.q)=0 v(xs{k}.qb)={{vdd}}" for k in range(5)))
    lines.append(spice.TRANSIENT_OPTIONS)
    vectors = " ".join(f"v({node})" for node in save_nodes)
    lines += [".control", f"save {vectors}", f"tran 1p {stop:.4e} 0 {max_step:.3e}",
              f"wrdata {data} {vectors}", "let tran_end = time[length(time)-1]", "print tran_end",
              "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def supply_of(header):
    found = re.findall(r"^\s*\.param\s+.*\bvdd\s*=\s*([0-9.eE+-]+)", header, re.M | re.I)
    if not found:
        raise spice.SimulationError("header sets no vdd")
    return float(found[-1])


def run_codes(codes, folder, corner="tt", estimate=None, margin=1.6, name="osc", save_nodes=("p0",),
              windows=None, ref_edge=None, max_step=None, drive="buffer", guide_step=GUIDE_STEP,
              decision_step=None, core_step=None, toggles=None, guide_switches=True, **options):
    """Run one transient through a list of codes and return the waveforms, windows, supply and log.

    Windows, the first REF edge and the maximum step may be given, otherwise the codes straddle
    REF edges at a sixtieth of their shortest period.
    """
    codes = [(int(b), int(f)) for b, f in codes]
    if not codes:
        raise ValueError("no codes to measure")
    for band, fine in codes:
        line_levels(band, fine)
    estimate = estimate or estimate_for(corner)
    header = spice.corner_header(corner, **options)
    netlist = spice.netlist_text(["ring", "sampler", "refrx", *(BUFFERS if drive == "buffer" else [])])
    windows = windows or schedule(codes, estimate, margin=margin)
    data = f"{name}.txt"
    deck = bench_deck(codes, windows, header, netlist, save_nodes, data,
                      max_step or step_for(codes, estimate), ref_edge, drive, guide_step, decision_step,
                      core_step, toggles, guide_switches)
    log = spice.run(deck, folder, name, stop_ns=windows[-1][2] * 1e9)
    waves = spice.read_wrdata(f"{folder}/{data}", list(save_nodes))
    return waves, windows, supply_of(header), log


def window_periods(waves, windows, vdd, node="p0"):
    """Settled period of each code window, from rising crossings at mid-supply around its REF edge."""
    periods = []
    for index, (start, edge, end) in enumerate(windows):
        skip = SETTLE_CYCLES + (START_CYCLES if index == 0 else 0)
        periods.append(straddling_period(waves["time"], waves[node], vdd / 2, start, edge, end, skip,
                                         max(1, MEASURE_CYCLES // 2)))
    return periods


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
    return [1.0 / period for period in window_periods(waves, windows, vdd)]


# RANGE AND OVERLAP

@dataclass(frozen=True)
class Span:
    begin: float       # s
    end: float         # s
    high: bool         # REF high at the pin


def cycle_period(time, nodes, level, start, stop, cycles=1):
    """Mean period over every whole cycle inside [start, stop], from both edges of every node.

    Ten edges share out a ring period, so a window a tenth of a period longer than `cycles`
    periods holds that many cycles of at least one edge. Fewer raise.
    """
    total, count, most = 0.0, 0, 0
    for volts in nodes:
        for edge in measure.EDGES:
            found = measure.crossings(time, volts, level, edge)
            found = found[(found >= start) & (found <= stop)]
            if len(found) >= 2:
                total += found[-1] - found[0]
                count += len(found) - 1
            most = max(most, len(found) - 1)
    if most < cycles:
        raise spice.SimulationError(
            f"no node edge repeats {cycles} times in {start * 1e9:.3f}..{stop * 1e9:.3f} ns")
    return total / count


def state_frequencies(waves, spans, vdd, cycles=1):
    """Frequency of each code in each REF state it was measured in, {high: Hz}."""
    nodes = [waves[node] for node in NODES]
    found = []
    for group in spans:
        found.append({})
        for span in group:
            if span.high in found[-1]:
                raise ValueError("a code is measured twice in one REF state")
            found[-1][span.high] = 1.0 / cycle_period(waves["time"], nodes, vdd / 2, span.begin, span.end,
                                                      cycles)
    return found


# HELD REFERENCE

def released(before, after):
    """Code lines that switch off from one code to the next, each leaving its plate to settle."""
    return [line for line, old, new in zip(LINES, line_levels(*before), line_levels(*after)) if old and not new]


def held_schedule(codes, estimate, margin=RANGE_MARGIN, settle=HELD_SETTLE, cycles=1, both=(),
                  release=RELEASE_SETTLE, start=START_CYCLES, span=SPAN_CYCLES):
    """Windows, measuring spans and REF toggles for a run of codes with REF held still.

    Each code settles for `settle` estimated periods after its switch, and for `release` more
    when the switch releases a line, then is measured in the REF state of the moment over
    `cycles` plus `span` periods stretched by the margin. The first code waits `start` periods
    more while the ring starts. A code in `both` is measured once more after REF toggles, past
    the samplers' decisions, so the run gives the period step between the states there, and the
    codes after it keep the new state.
    """
    codes = [(int(b), int(f)) for b, f in codes]
    if not codes:
        raise ValueError("no codes to schedule")
    for code in codes:
        line_levels(*code)
    if not (settle >= 0 and release >= 0 and start >= 0 and margin >= 1 and cycles >= 1):
        raise ValueError("settling must not be negative, the margin at least 1 and at least one cycle measured")
    if not span > 0:
        raise ValueError(f"the spare span must be positive, got {span!r}")
    windows, spans, toggles, now, high = [], [], [], 0.0, False
    for index, code in enumerate(codes):
        period = estimate.period(*code)
        lead = (settle + (start if index == 0 else 0)) * period
        if index and released(codes[index - 1], code):
            lead += release
        length = (cycles + span) * margin * period
        group = [Span(now + lead, now + lead + length, high)]
        if code in both:
            toggles.append(group[-1].end)
            high = not high
            begin = toggles[-1] + (RISE_GUARD if high else EDGE_GUARD)
            group.append(Span(begin, begin + length, high))
        windows.append((now, group[0].begin, group[-1].end))
        spans.append(group)
        now = group[-1].end
    return windows, spans, toggles


def band_parts(estimate, spread):
    """Runs of adjacent bands, (first, last), each no wider than `spread` in estimated period.

    A part runs from its fastest code, fine 0 of its first band, to fine FINE_MAX of its last,
    and its transient steps at a sixtieth of the fastest, so a narrow part wastes fewer steps.
    """
    if not spread > 1:
        raise ValueError(f"a part must span more than one period, got {spread!r}")
    parts, first = [], 0
    for band in range(1, BANDS + 1):
        if estimate.period(band, FINE_MAX) > spread * estimate.period(first, 0):
            parts.append((first, band - 1))
            first = band
    return parts + [(first, BANDS)]


def walk_cost(codes, estimate, settle=HELD_SETTLE):
    """Time points of a held walk at a sixtieth of its fastest period, for ordering runs longest first."""
    codes = list(codes)
    if not codes:
        raise ValueError("no codes to cost")
    time = sum((settle + 1 + SPAN_CYCLES) * estimate.period(*code) for code in codes)
    return (time + START_CYCLES * estimate.period(*codes[0])) / step_for(codes, estimate)


def held_frequencies(codes, folder, corner="tt", estimate=None, margin=RANGE_MARGIN, both=(), drive="source",
                     name="osc", rescale=1.1, settle=HELD_SETTLE, release=RELEASE_SETTLE, steps=STEPS_PER_PERIOD,
                     bare_step=0.0, start=START_CYCLES, span=SPAN_CYCLES, max_step=None, **options):
    """Frequencies of a run of codes in one transient with REF held still, {high: Hz} for each code.

    Returns them with the rough line the windows were sized from. REF stays low at the pin and
    toggles only after each code in `both`. The maximum step is max_step if given, otherwise 1/steps
    of the shortest expected period of the line the windows use, and at a step of bare_step or less
    the code switches get no time points of their own.
    A ring slower than its rough line leaves windows too short, so the transient then runs once
    more on the line stretched to its first code's own period, with `rescale` to spare.
    """
    estimate = estimate or estimate_for(corner)
    for attempt in range(2):
        windows, spans, toggles = held_schedule(codes, estimate, margin, settle, both=both, release=release,
                                                start=start, span=span)
        step = max_step or step_for(codes, estimate, steps)
        waves, _, vdd, _ = run_codes(codes, folder, corner, estimate, name=name, save_nodes=NODES,
                                     windows=windows, drive=drive, toggles=toggles, max_step=step,
                                     guide_switches=step > bare_step, **options)
        try:
            return state_frequencies(waves, spans, vdd), estimate
        except spice.SimulationError:
            if attempt:
                raise
        start, _, end = windows[0]
        ratio = mean_period(waves["time"], waves["p0"], vdd / 2, start, end, 2) / estimate.period(*codes[0])
        if ratio < 1.0:
            raise spice.SimulationError(f"{folder}: windows failed on a ring {ratio:.2f} times its rough period")
        estimate = estimate.scaled(rescale * ratio)


def both_states(states):
    """Frequency a loop sees over a whole reference period: the mean of the REF high and low states."""
    if set(states) != {False, True}:
        raise ValueError(f"both REF states are needed, got {sorted(states)}")
    values = [states[False], states[True]]
    if not all(np.isfinite(values)) or min(values) <= 0:
        raise ValueError("frequencies must be finite and positive")
    return 0.5 * (values[0] + values[1])


def state_steps(found):
    """(mean period, period in REF high less period in REF low) of each code measured in both states, by period."""
    points = []
    for states in found:
        if set(states) == {False, True}:
            low, high = 1.0 / states[False], 1.0 / states[True]
            if not (np.isfinite(low) and np.isfinite(high)) or min(low, high) <= 0:
                raise ValueError("frequencies must be finite and positive")
            points.append((0.5 * (low + high), high - low))
    if not points:
        raise ValueError("no code was measured in both REF states")
    return sorted(points)


def state_mean(states, steps):
    """Frequency over a whole reference period of a code measured in one or both REF states.

    A code seen in one state gets its other state's period from the step between the states,
    interpolated in mean period between the codes measured in both (held flat beyond them). The
    samplers add about the same delay at every code, about a picosecond a period at tt.
    """
    if set(states) == {False, True}:
        return both_states(states)
    if len(states) != 1 or not set(states) <= {False, True}:
        raise ValueError(f"a code needs a REF state, got {sorted(states)}")
    (high, frequency), = states.items()
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError("frequencies must be finite and positive")
    period = 1.0 / frequency
    means, differences = zip(*steps)
    sign = -1.0 if high else 1.0
    # look the step up at the code's mean period, found from a first look-up at its own
    step = float(np.interp(period, means, differences))
    step = float(np.interp(period + sign * step / 2, means, differences))
    other = period + sign * step
    if other <= 0:
        raise ValueError(f"a REF step of {step * 1e12:.2f} ps leaves no period")
    return both_states({high: frequency, not high: 1.0 / other})


# HELD WALK OF ANY CODES

# The osc bench's cut walk, which ring_check compared with a settled walk and with 2 ps runs
WALK = {"margin": 1.05, "span": 0.15, "steps": 50, "start": 2, "bare_step": 3e-12}
WALK_SPREAD = 1.5       # longest over shortest estimated period in one transient


def walk_parts(codes, estimate, spread=WALK_SPREAD):
    """Codes in (band, fine) order, cut into runs whose estimated periods span at most `spread`."""
    codes = sorted({(int(b), int(f)) for b, f in codes})
    if not codes:
        raise ValueError("no codes to walk")
    if not spread > 1:
        raise ValueError(f"a part must span more than one period, got {spread!r}")
    parts, fastest = [[codes[0]]], estimate.period(*codes[0])
    for code in codes[1:]:
        period = estimate.period(*code)
        if max(period, fastest) > spread * min(period, fastest):
            parts.append([])
            fastest = period
        parts[-1].append(code)
        fastest = min(fastest, period)
    return parts


def walk_part(codes, folder, corner, estimate, toggled=(), **options):
    """{code: {high: Hz}} of one held walk, REF toggled after each code in `toggled`.

    The step is a fiftieth of the fastest estimated period and stays there if the windows are
    stretched to a slow ring. A walk that stops on too small a time step runs once more at half the step.
    """
    settings = dict(WALK)
    step = step_for(codes, estimate, settings.pop("steps"))
    both = [code for code in codes if code in set(toggled)]
    try:
        found, _ = held_frequencies(codes, folder, corner, estimate, both=both, drive="source", max_step=step,
                                    **COARSE_GUIDE, **settings, **options)
    except spice.SimulationError as exc:
        if "Timestep too small" not in str(exc):
            raise
        found, _ = held_frequencies(codes, Path(folder) / "half_step", corner, estimate, both=both, drive="source",
                                    max_step=step / 2, **COARSE_GUIDE, **settings, **options)
    return dict(zip(codes, found))


def walk_means(parts):
    """Frequency over a whole reference period of every code of a walk's parts.

    The REF-state step comes from the codes measured in both states in any part.
    """
    steps = state_steps([states for part in parts for states in part.values()])
    return {code: state_mean(states, steps) for part in parts for code, states in part.items()}


def _band_table(ranges, gaps):
    """ranges and gaps as arrays, checked for shape and for finite positive frequencies."""
    ranges = np.asarray(ranges, dtype=float)
    gaps = np.asarray(gaps, dtype=float)
    if ranges.shape != (BANDS + 1, 2) or gaps.shape != (BANDS, 2):
        raise ValueError(f"need {BANDS + 1} band ranges and {BANDS} pairs, got {ranges.shape} and {gaps.shape}")
    if not (np.all(np.isfinite(ranges)) and np.all(np.isfinite(gaps))) or min(ranges.min(), gaps.min()) <= 0:
        raise ValueError("frequencies must be finite and positive")
    return ranges, gaps


def band_overlaps(ranges, gaps):
    """Overlap of each pair of adjacent bands, in % of the wider of their two fine ranges.

    ranges holds (f at fine 0, f at fine FINE_MAX) for bands 0 to BANDS, and gaps holds
    (f of band b at fine FINE_MAX, f of band b + 1 at fine 0) for each pair. A band's range and
    its pair's gap may come from different transients, so each is taken relative to the code
    they share before the two are divided, and a factor on all of one's frequencies drops out.
    """
    ranges, gaps = _band_table(ranges, gaps)
    widths = ranges[:, 0] - ranges[:, 1]
    if np.any(widths <= 0):
        raise ValueError(f"fine {FINE_MAX} is not slower than fine 0 in bands {list(np.flatnonzero(widths <= 0))}")
    gap = gaps[:, 1] - gaps[:, 0]
    lower = (gap / gaps[:, 0]) / (widths[:-1] / ranges[:-1, 1])
    upper = (gap / gaps[:, 1]) / (widths[1:] / ranges[1:, 0])
    return 100.0 * np.where(widths[1:] > widths[:-1], upper, lower)


def band_steps(ranges, gaps):
    """Period step from fine 0 of each band to fine 0 of the next, in mean band steps.

    ranges and gaps are as band_overlaps takes them. Each step is the band's own fine range plus
    the gap to the next band, so both of its parts come from one transient.
    """
    ranges, gaps = _band_table(ranges, gaps)
    steps = (1 / ranges[:-1, 1] - 1 / ranges[:-1, 0]) + (1 / gaps[:, 1] - 1 / gaps[:, 0])
    if not np.sum(steps) > 0:
        raise ValueError("the period does not grow from band 0 to the last band")
    return steps / np.mean(steps)


def least_overlap(overlaps):
    """Smallest overlap and the lower band of its pair."""
    overlaps = np.asarray(overlaps, dtype=float)
    if overlaps.ndim != 1 or overlaps.size == 0 or not np.all(np.isfinite(overlaps)):
        raise ValueError("overlaps must be a non-empty list of finite numbers")
    lowest = int(np.argmin(overlaps))
    return float(overlaps[lowest]), lowest


# CARRY STEPS

# Every carry of the binary cells and three of the seven alike carries into a thermometer cell
CARRIES = ((1, 2), (3, 4), (7, 8), (15, 16), (31, 32), (127, 128), (223, 224))
CARRY_BAND = 0        # shortest period, so the carries cost the fewest cycles
CARRY_MARGIN = RANGE_MARGIN


@dataclass(frozen=True)
class CarrySteps:
    band: int
    mean: float        # s per fine code, over the whole fine range
    steps: tuple       # (from, to, step in mean fine steps) for each carry

    def worst(self):
        """The carry step farthest from one mean step."""
        return max(self.steps, key=lambda item: abs(item[2] - 1.0))


def carry_codes(carries=CARRIES):
    """Fine codes a carry measurement needs: both ends and both sides of every carry."""
    codes = {0, FINE_MAX}
    for low, high in carries:
        if not (0 <= low < high <= FINE_MAX) or isinstance(low, float) or isinstance(high, float):
            raise ValueError(f"carry {low}->{high} is not a rising pair of fine codes")
        codes.update((low, high))
    return sorted(codes)


def pair_ratios(pairs, periods, carries=CARRIES):
    """Mean fine step (s per code) and each carry's step in mean fine steps.

    Periods come two to a pair, lower code first, and a step is the upper period less the lower.
    The pairs must hold (0, 255) for the mean step and every carry asked for.
    """
    pairs = [(int(low), int(high)) for low, high in pairs]
    periods = np.asarray(periods, dtype=float)
    if periods.shape != (2 * len(pairs),) or len(set(pairs)) != len(pairs):
        raise ValueError("two periods are needed for each distinct pair of codes")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError("periods must be finite and positive")
    differences = dict(zip(pairs, periods[1::2] - periods[0::2]))
    missing = [pair for pair in [(0, FINE_MAX)] + list(carries) if pair not in differences]
    if missing:
        raise ValueError(f"no periods for the pairs {missing}")
    mean = differences[(0, FINE_MAX)] / FINE_MAX
    if mean <= 0:
        raise ValueError("the period does not grow from fine 0 to fine 255")
    return mean, tuple((low, high, float(differences[(low, high)] / mean)) for low, high in carries)


def carry_steps(folder, corner="tt", band=CARRY_BAND, carries=CARRIES, estimate=None, jobs=1,
                margin=CARRY_MARGIN, **options):
    """Carry steps of the fine bank at one band, measured on the transistor ring with REF held low.

    Every code sees the samplers in the same state, so the period step between the REF states
    drops out of each difference. The carries are shared out over `jobs` transients run side by
    side, each with its own mean step from codes 0 and 255, and the mean step reported is the
    mean of theirs.
    """
    carry_codes(carries)
    estimate = estimate or estimate_for(corner)
    count = min(max(1, jobs), len(carries))
    shares = [list(carries[index::count]) for index in range(count)]

    # The mean step's pair runs last, because fine 255 to the first carry's low code releases
    # nearly every fine line, and one cycle after that release the 1-to-2 and 3-to-4 carries at ss
    # read 0.12 mean steps high; the same error on fine 0 moves the mean step by 0.05%.
    def run(item):
        index, share = item
        pairs = list(share) + [(0, FINE_MAX)]
        codes = [(band, fine) for pair in pairs for fine in pair]
        windows, spans, _ = held_schedule(codes, estimate, margin, cycles=MEASURE_CYCLES)
        waves, _, vdd, _ = run_codes(codes, Path(folder) / f"part{index}", corner, estimate, margin,
                                     name="carry", save_nodes=NODES, windows=windows, toggles=[], **options)
        nodes = [waves[node] for node in NODES]
        periods = [cycle_period(waves["time"], nodes, vdd / 2, group[0].begin, group[0].end, MEASURE_CYCLES)
                   for group in spans]
        return pairs, periods

    with ThreadPoolExecutor(max_workers=count) as pool:
        results = list(pool.map(run, enumerate(shares)))

    means, differences = [], {}
    for share, (pairs, periods) in zip(shares, results):
        mean, steps = pair_ratios(pairs, periods, share)
        means.append(mean)
        differences.update({(low, high): step * mean for low, high, step in steps})
    mean = float(np.mean(means))
    return CarrySteps(band=band, mean=mean,
                      steps=tuple((low, high, float(differences[(low, high)] / mean)) for low, high in carries))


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


# ROUGH TUNING LINES
# Fits of bands 0, 16 and 31 at fine 0 and 255 at each corner's own supply and temperature,
# used only to size windows and steps
NOMINAL = OscFit(t0=125e-12, a_band=16.3e-12, a_fine=0.160e-12, a_cross=-0.30e-15)
ESTIMATES = {
    "tt": NOMINAL,
    "ss": OscFit(t0=167e-12, a_band=27.3e-12, a_fine=0.284e-12, a_cross=0.30e-15),
    "ff": OscFit(t0=101e-12, a_band=10.0e-12, a_fine=0.096e-12, a_cross=0.083e-15),
}
