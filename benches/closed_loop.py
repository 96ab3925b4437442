import json
import os
import re
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kayra import agreement, cosim, measure, osc, spice  # noqa: E402
from kayra.model import zdomain  # noqa: E402
import readout  # noqa: E402
import standins  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
F_TARGET = 4.0e9
FCW_START = 16.0
FCW_STEP = 16.25
SETTLE_PRESET_UI = 0.4        # settling run, from the preset start
TRANSISTOR_PRESET_UI = 0.2    # transistor run, inside the lock band
BANDWIDTH = 10e6              # the setting the transistor loop uses
BANDWIDTH_NORMAL = 3.5e6
LOCK_UI = 0.25
LOCK_CYCLES = 20
EARLIEST_REF = 2.5e-9         # the first reference edge comes after the ring has run 7 cycles
PRE_STOP = 2.4e-9             # end of the run that finds the ring's phase before the first edge
RING_START = 1.0e-9           # the ring has left its initial condition
REF_DELAY = 25e-12            # source edge start to the samplers' reference edge
RESET_RELEASE = 1.0e-9
ALIGN_EDGE = 1                # reference edge answered on the aligning CKR edge, after two reset-sync edges
PLL_STATE = cosim.STATES.index("pll")
SETTLE_STEP_CYCLE = 12        # logic cycle from which FCW is 16.25
SETTLE_CYCLES = 88
TRANSISTOR_CYCLES = 10        # PLL-mode cycles judged after the aligning one
CORRECTION_UI = 0.1           # least fall of the waveform phase error over the transistor cycles
CODE_SETTLE = 100e-12         # from CKR to a new code acting on the ring
MAX_STEP = 3e-12               # whole-top tuning decks
# The ff transistor run stopped at 27.6 ns with a time step of delmin/8 at 3 ps, while the bank
# lines switched after CKR, since the held plates came in.
TRANSISTOR_MAX_STEP = 2e-12
SETTLE_MAX_STEP = 3e-12        # settling run; 5 ps stopped with a time step too small
DELAY_CYCLES = 4               # reference cycles of the divider delay deck after its warm-up
DELAY_REF_PERIODS = 7.25       # ring periods in one reference period of that deck
LINES_B = [f"b{i}" for i in range(5)]
LINES_F = [f"f{i}" for i in range(12)]
BITS = [f"o{i}" for i in range(11)]
DELAY_NAMES = ("Q_DELAY", "RIPPLE_DELAY", "FLOP_DELAY", "PARITY_DELAY", "SHOT_DELAY")

# Coarse tuning on the ring deck, two transients of one band each
COARSE_CODES = [(0, 0), (16, 0), (0, 255), (16, 255)]

# Local tuning on the whole top
AIM_SPAN = 32                 # one thermometer line either side of the ring-deck code, which misses by up to 30
LOCAL_SPAN = 8                # either side of the aimed code, about the transistor loop's own excursion
TOP_FIRST_WINDOW = 1.0e-9
TOP_SETTLE = 0.4e-9           # code change to the start of its window
TOP_GAP = 0.3e-9              # window end to the next code change, so each window ends on its own code
TOP_REF_START = 0.6e-9

# Transistor run. An early reference pulse gives the first reset-sync edge, so the aligning word
# answers the first edge of the 250 MHz train instead of the second.
EARLY_REF = 0.8e-9
EARLY_HIGH = 0.7e-9
EARLY_RELEASE = 0.6e-9
TRANSISTOR_RING_START = 1.6e-9   # after the early pulse, whose high phase slows the ring
TRANSISTOR_PRE_STOP = 2.8e-9
TRANSISTOR_EARLIEST_REF = 2.9e-9
LAST_CKR_ROOM = 1.2e-9        # last judged reference edge to the end of the run
TRAIN_TOLERANCE = 0.02        # relative, a reference or CKR interval taken as one period


def say(text):
    print(text, flush=True)


# RING NEAR 4 GHZ

def coarse_tuning(folder, corner, record):
    """Period-linear fit of the ring deck at two bands, which picks the band, the local codes and H."""
    freqs = osc.frequencies(COARSE_CODES, folder / "coarse", corner, jobs=2)
    record["coarse"] = [[band, fine, freq] for (band, fine), freq in zip(COARSE_CODES, freqs)]
    return osc.fit(COARSE_CODES, freqs)


def local_codes(band, fine, span, count=3):
    """Codes of one band spread over fine - span to fine + span, kept inside the fine range."""
    centre = min(max(int(fine), span), osc.FINE_MAX - span)
    return [(band, int(code)) for code in np.linspace(centre - span, centre + span, count).round()]


def top_windows(count, first=TOP_FIRST_WINDOW, settle=TOP_SETTLE, gap=TOP_GAP):
    """(code change, window start, window end) for each code, each window one reference period long.

    A whole reference period weights the samplers' two REF states as the loop sees them; the
    ring on the whole top runs about 1% slower while REF is high.
    """
    windows, change = [], 0.0
    for index in range(count):
        begin = first if index == 0 else change + settle
        windows.append((change, begin, begin + T_REF))
        change = begin + T_REF + gap
    return windows


def top_ring_deck(header, netlist, top, codes, windows):
    """The whole top with its codes set from sources at the logic's output pins, as in the transistor run."""
    stop = windows[-1][2] + TOP_GAP
    lines = ["loop ring tuning on the whole top", header, netlist, top, "",
             standins.SUPPLY] + standins.reference_pin(TOP_REF_START, T_REF)
    lines.append("Xtop vdd 0 ref_in clk_out " + " ".join(LINES_B + LINES_F) + " ckr "
                 + " ".join(BITS) + " wdclk kayra")
    lines.append("Cclock clk_out 0 100f")  # root of the core clock tree
    lines += code_line_pins(LINES_B + LINES_F)
    lines.append("* CODES AT THE LOGIC OUTPUT FLOPS")
    switches = [(change, change, change) for change, _, _ in windows]
    lines += [source.replace("_src 0 ", "_q 0 ", 1) for source in osc.line_sources(codes, switches)]
    start = " ".join(f"v(xtop.p{k})={{{'vdd' if k % 2 else 0}}}" for k in range(5))
    saved = [f"xtop.p{k}" for k in range(5)] + ["xtop.t0"]
    vectors = " ".join(f"v({name})" for name in saved)
    lines += [f".ic {start}", spice.TRANSIENT_OPTIONS, ".control", f"save {vectors}",
              f"tran 1p {stop:.4e} 0 {MAX_STEP:.0e} uic", f"wrdata waves.txt {vectors}",
              "let tran_end = time[length(time)-1]", "print tran_end", ".endc", ".end", ""]
    return "\n".join(lines), stop, saved


def phase_at(t0_rises, times):
    """Oscillator cycles at each time, interpolated between the t0 rises around it."""
    rises = np.asarray(t0_rises, dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if rises.ndim != 1 or len(rises) < 2 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise spice.SimulationError("t0 rises must be at least two finite, increasing times")
    if not np.all(np.isfinite(times)) or times.min() < rises[0] or times.max() > rises[-1]:
        raise spice.SimulationError("a time lies outside the t0 edges found")
    return np.interp(times, rises, np.arange(len(rises), dtype=float))


def window_frequency(t0_rises, begin, end):
    """Mean frequency in Hz over [begin, end], with the fractions of a cycle at both ends."""
    if not end > begin:
        raise ValueError(f"window {begin}..{end} is empty")
    first, last = phase_at(t0_rises, [begin, end])
    return (last - first) / (end - begin)


def local_line(codes, periods, target=1 / F_TARGET):
    """Fine code nearest the target period on a line through the local periods, its period and the slope."""
    fines = np.array([fine for _, fine in codes], dtype=float)
    periods = np.asarray(periods, dtype=float)
    if len(fines) < 2 or periods.shape != fines.shape:
        raise ValueError("need a period for each of at least two codes")
    if len({band for band, _ in codes}) != 1 or len(np.unique(fines)) != len(fines):
        raise ValueError("local codes must be distinct fine codes of one band")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError("periods must be finite and positive")
    slope, intercept = np.polyfit(fines, periods, 1)
    if slope <= 0:
        raise spice.SimulationError(f"the period falls as the fine code rises ({slope:.3e} s a code)")
    fine = int(min(max(round((target - intercept) / slope), 0), osc.FINE_MAX))
    return fine, float(intercept + slope * fine), float(slope)


def top_periods(folder, header, netlist, top, codes):
    """Period of the whole top's ring at each code over one reference period, and the waveforms."""
    windows = top_windows(len(codes))
    deck, stop, saved = top_ring_deck(header, netlist, top, codes, windows)
    spice.run(deck, folder, "top", stop * 1e9)
    waves = spice.read_wrdata(Path(folder) / "waves.txt", saved)
    waves = {name.replace("xtop.", ""): values for name, values in waves.items()}
    rises = measure.crossings(waves["time"], waves["t0"], osc.supply_of(header) / 2, "rise")
    return [1 / window_frequency(rises, begin, end) for _, begin, end in windows], waves, windows


def anchored_code(fine, period, slope, target=1 / F_TARGET):
    """Code nearest the target on a line of the given slope through one measured code, and its period.

    A least-squares line through the local codes misses the middle one where the steps on its two
    sides differ, by 0.19 ps at tt (about a code), so the line is pinned to the measured middle.
    """
    if not (np.isfinite(period) and period > 0 and np.isfinite(slope) and slope > 0):
        raise ValueError(f"period {period} and slope {slope} must be finite and positive")
    code = int(min(max(fine + round((target - period) / slope), 0), osc.FINE_MAX))
    return code, float(period + slope * (code - fine))


def ring_near_target(folder, corner, record, header, netlist, top):
    """Codes for 4.0 GHz, the local fine step and the ring's shape, measured on the whole top.

    The ring-deck fit picks the band. A first whole-top deck aims the fine code to a few codes,
    and a second measures the period at that code and the step around it, which is what the
    transistor loop works with; a line over a wider span would carry the carries of the fine
    bank into the preset frequency.
    """
    coarse = coarse_tuning(folder, corner, record)
    band, guess = coarse.codes_for(F_TARGET)
    say(f"# ring-deck fit: 4.0 GHz at band {band} fine {guess}, H = {coarse.band_step(band, guess):.1f} fine codes")

    aim_codes = local_codes(band, guess, AIM_SPAN, 2)
    aim_periods, _, _ = top_periods(folder / "aim", header, netlist, top, aim_codes)
    record["aim"] = [[b, f, 1 / period] for (b, f), period in zip(aim_codes, aim_periods)]
    aimed, _, _ = local_line(aim_codes, aim_periods)

    codes = local_codes(band, aimed, LOCAL_SPAN)
    periods, waves, windows = top_periods(folder / "local", header, netlist, top, codes)
    record["local"] = [[b, f, 1 / period] for (b, f), period in zip(codes, periods)]
    _, _, slope = local_line(codes, periods)
    fine, period = anchored_code(codes[1][1], periods[1], slope)
    ring = window_shape(waves, osc.supply_of(header), windows[1])
    for tag, used, found in (("aim", aim_codes, aim_periods), ("local", codes, periods)):
        say(f"# whole-top {tag} deck at band {band}, one reference period a code: "
            + ", ".join(f"fine {f} {1 / value / 1e9:.4f} GHz" for (_, f), value in zip(used, found)))
    return coarse, (band, fine), slope, period, ring


def window_shape(waves, vdd, window):
    """Node and tap edges of the ring inside one window, for the behavioural ring."""
    _, begin, end = window
    inside = (waves["time"] >= begin) & (waves["time"] <= end)
    part = {name: values[inside] for name, values in waves.items()}
    edges = [osc.transition_times(part["time"], part[node], 0.2 * vdd, 0.8 * vdd, begin, end)
             for node in osc.NODES]
    tap_rise, _ = osc.transition_times(part["time"], part["t0"], 0.2 * vdd, 0.8 * vdd, begin, end)
    rise = float(np.mean([value for value, _ in edges]))
    fall = float(np.mean([value for _, value in edges]))
    return standins.RingShape(rise_ps=0.5 * (rise + fall) * 1e12,
                              tap_delay_ps=standins.tap_delay(part, vdd, begin) * 1e12,
                              tap_rise_ps=tap_rise * 1e12)


def carry_distance(fine):
    """Fine codes from a code to the nearest step at which the binary lines carry into a thermometer line."""
    if not 0 <= fine <= osc.FINE_MAX:
        raise ValueError(f"fine code {fine} outside 0..{osc.FINE_MAX}")
    binary = fine % 32
    below = binary + 1 if fine >= 32 else osc.FINE_MAX
    above = 32 - binary if fine < 224 else osc.FINE_MAX
    return min(below, above)


def local_fit(coarse, codes, slope, period):
    """The tuning fit with the local fine step, passing through the period measured at the codes.

    The intercept must follow the new fine slope. Shifted before the slope was replaced, it left
    the behavioural ring a fraction of a percent off at its preset code.
    """
    band, fine = codes
    a_fine = slope - coarse.a_cross * band
    t0 = period - coarse.a_band * band - a_fine * fine - coarse.a_cross * band * fine
    return osc.OscFit(t0=t0, a_band=coarse.a_band, a_fine=a_fine, a_cross=coarse.a_cross)


def gains(slope, frequency, bandwidth):
    """KP and KI in fine LSB per 1/80 UI from the measured fine step."""
    if not (np.isfinite(slope) and slope > 0 and np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"fine step {slope} s and frequency {frequency} Hz must be finite and positive")
    k = frequency**2 * slope / F_REF          # UI per reference cycle per fine LSB
    loop = zdomain.setting(bandwidth)
    return loop.beta / k / 80, loop.gamma / k / 80, k, loop


# DIVIDER AND FLOP DELAYS

def delays_after(causes, effects, limit):
    """Delay of each effect edge from the latest cause edge before it, where that is within limit."""
    causes = np.sort(np.asarray(causes, dtype=float))
    effects = np.sort(np.asarray(effects, dtype=float))
    if not (np.all(np.isfinite(causes)) and np.all(np.isfinite(effects))):
        raise ValueError("non-finite edge time")
    index = np.searchsorted(causes, effects, side="left") - 1
    known = index >= 0
    delays = effects[known] - causes[index[known]]
    delays = delays[delays <= limit]
    if delays.size == 0:
        raise spice.SimulationError(f"no effect edge within {limit * 1e12:.0f} ps of a cause edge")
    return delays


def divider_delays(waves, vdd, period):
    """Mean delays in ps of the transistor divider, ripple stages, read-out and parity flops."""
    time = waves["time"]

    def edges(name, kind):
        if kind == "both":
            return np.sort(np.concatenate([measure.crossings(time, waves[name], vdd / 2, edge)
                                           for edge in measure.EDGES]))
        return measure.crossings(time, waves[name], vdd / 2, kind)

    def many(names):
        return np.sort(np.concatenate([edges(name, "both") for name in names]))

    stages = [("q", "xcounter.r0"), ("xcounter.r0", "xcounter.r1"), ("xcounter.r1", "xcounter.r2"),
              ("xcounter.r2", "xcounter.r3")]
    ripple = np.concatenate([delays_after(edges(before, "fall"), edges(after, "both"), period)
                             for before, after in stages])
    found = {
        "Q_DELAY": delays_after(edges("t0", "rise"), edges("q", "both"), period / 2),
        "RIPPLE_DELAY": ripple,
        "FLOP_DELAY": delays_after(edges("ckr", "rise"), many(BITS[:7]), 150e-12),
        "PARITY_DELAY": delays_after(edges("ref", "rise"), edges("p", "both"), 150e-12),
        "SHOT_DELAY": delays_after(edges("t0", "fall"), many(BITS[7:]), period / 2),
    }
    return {name: max(1, int(round(float(np.mean(values)) * 1e12))) for name, values in found.items()}


def measure_delays(header, netlist, ring, period, folder):
    """The read-out slice deck of the read-out bench, at the preset period, with inner nodes saved.

    The reference period is an odd count of ring periods and a quarter, so the parity and the
    read-out word change on most reference edges whatever the ring's frequency.
    """
    extra = ("q", "p", "xcounter.r0", "xcounter.r1", "xcounter.r2", "xcounter.r3")
    deck, saved, stop = readout.slice_deck(header, netlist, ring, period, DELAY_REF_PERIODS * period,
                                           readout.WARMUP, DELAY_CYCLES, extra_saved=extra)
    spice.run(deck, folder, "slice", stop_ns=stop * 1e9)
    waves = spice.read_wrdata(Path(folder) / "slice.txt", saved)
    return divider_delays(waves, osc.supply_of(header), period)


def delay_defines(delays, path):
    """A file of defines that benches/settle.sv needs to compile."""
    missing = [name for name in DELAY_NAMES if name not in delays]
    if missing:
        raise ValueError(f"delays missing: {missing}")
    Path(path).write_text("".join(f"`define {name} {int(delays[name])}\n" for name in DELAY_NAMES))
    return Path(path)


# LOGIC IN D_COSIM

@dataclass(frozen=True)
class Setting:
    """What the logic starts from: codes, gains of both settings, the tuning's K and H."""

    band: int
    fine: int
    k: float              # UI per reference cycle per fine LSB
    h: float              # fine codes per band
    fast: zdomain.Loop    # 10 MHz setting
    normal: zdomain.Loop  # 3.5 MHz setting

    def gains(self, loop):
        return loop.beta / self.k / 80, loop.gamma / self.k / 80


def logic_defines(setting, preset_ui, fcw_step=FCW_START, step_cycle=1000000):
    """The preset start: logic in PLL mode from the aligning edge, at the 10 MHz setting."""
    kp, ki = setting.gains(setting.fast)
    kp_normal, ki_normal = setting.gains(setting.normal)
    return {"FCW_START": FCW_START, "FCW_STEP": fcw_step, "STEP_CYCLE": step_cycle, "START_MODE": 1,
            "GAIN_SELECT": 1, "ALPHA_10MHZ": setting.fast.beta, "RHO_10MHZ": setting.fast.gamma,
            "ALPHA_NORMAL": setting.normal.beta, "RHO_NORMAL": setting.normal.gamma,
            "KP_10MHZ": kp, "KI_10MHZ": ki, "KP_NORMAL": kp_normal, "KI_NORMAL": ki_normal,
            "K_PRESET": setting.k, "H_PRESET": setting.h, "PRESET_BAND": setting.band,
            "PRESET_FINE": setting.fine, "PRESET_PHASE": 8 * int(round(preset_ui * 10)),
            "LOG_FILE": "cycles.log"}


def reference_source(ref_start):
    return standins.reference_pin(ref_start, T_REF) + [reset_source(RESET_RELEASE)]


def reset_source(release):
    return f"Vrst rst 0 PWL(0 {{vdd}} 50p {{vdd}} 60p 0 {release:.4e} 0 {release + 20e-12:.4e} {{vdd}})"


def early_reference(ref_start, stop, edge=standins.REF_EDGE):
    """The early pulse, then the 250 MHz train from ref_start, from 50 ohm into the pad of ref_in.

    The pulse is a second PULSE source in series under the train's. A PWL source with the same
    corners stopped the tt and ss runs at a falling reference edge with a time step of delmin/8.
    """
    if ref_start < EARLY_REF + EARLY_HIGH + 2 * edge + 0.5e-9:
        raise ValueError(f"the train at {ref_start * 1e9:.3f} ns starts too soon after the early pulse")
    train = f"PULSE(0 {{vdd}} {ref_start:.4e} {edge:.1e} {edge:.1e} {T_REF / 2 - edge:.4e} {T_REF:.4e})"
    pin = spice.driven_pin("ref", "ref_in", train, 50.0, standins.PAD_C, ground="ref_early")
    pin = [line.replace("Cref ref_in ref_early", "Cref ref_in 0") for line in pin]
    early = f"Vearly ref_early 0 PULSE(0 {{vdd}} {EARLY_REF:.4e} {edge:.1e} {edge:.1e} {EARLY_HIGH:.4e} {stop + T_REF:.4e})"
    return ["* REFERENCE PIN", early] + pin + [reset_source(EARLY_RELEASE)]


# STARTING PHASE

def target_phase(preset_ui):
    """Ring phase past a t0 rise, at the aligning edge, that gives a true error of preset_ui.

    The logic places R on the F = 1|2 boundary of a whole cycle, so the error on the aligning
    edge is a whole number of cycles plus 0.15 UI less the ring's phase.
    """
    return (0.15 - preset_ui) % 1.0


def aligned_start(t0_rises, preset_ui, earliest=EARLIEST_REF, delay=REF_DELAY, align_edge=ALIGN_EDGE,
                  ring_start=RING_START):
    """First reference edge at or after earliest that puts the aligning edge at the target phase.

    align_edge counts the periods from that first edge to the one the aligning word answers. The
    ring runs free at its preset code until the logic moves it after the aligning edge, so its
    phase is extrapolated from its own t0 edges.
    """
    rises = np.asarray(t0_rises, dtype=float)
    rises = rises[rises >= ring_start]
    if len(rises) < 4 or not np.all(np.isfinite(rises)):
        raise spice.SimulationError(f"{len(rises)} t0 edges after {ring_start * 1e9:.1f} ns, need 4")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    wanted = earliest + align_edge * T_REF + delay
    cycles = np.ceil((wanted - rises[-1]) / period - target_phase(preset_ui))
    return rises[-1] + (cycles + target_phase(preset_ui)) * period - align_edge * T_REF - delay


def start_of_run(deck_for, folder, saved, t0, vdd, preset_ui, earliest=EARLIEST_REF, pre_stop=PRE_STOP,
                 **placing):
    """Run the deck up to just before the first edge it places, and place that edge."""
    deck, _, _ = deck_for(folder, earliest, pre_stop)
    spice.run(deck, folder, "start", pre_stop * 1e9, priority="first")
    waves = spice.read_wrdata(Path(folder) / "waves.txt", saved)
    rises = measure.crossings(waves["time"], waves[t0], vdd / 2, "rise")
    return aligned_start(rises, preset_ui, earliest, **placing)


def code_line_pins(lines):
    """Logic output flops driving the code-line buffers, so no bridge edge meets a bare gate."""
    out = ["* LOGIC OUTPUT PINS"]
    for line in lines:
        out += [f"Rq_{line} {line}_q {line} 1k",          # output stage of a kit flop
                f"Cq_{line} {line} 0 {{wire_c}}"]         # its wire to the buffer input
    return out


def stop_time(ref_start, cycles):
    """Room for the two reset-sync edges, the aligning edge and the cycles after it.

    One reference cycle more than that count is simulated, because at ss the slower dividers put
    the last CKR edge past a stop that fits tt and ff.
    """
    return ref_start + (cycles + ALIGN_EDGE + 2) * T_REF + 0.5e-9


def transistor_stop(ref_start, cycles):
    """The last judged CKR edge follows the reference edge `cycles` periods after the aligning word's."""
    return ref_start + (cycles + 1) * T_REF + LAST_CKR_ROOM


# SETTLING RUN: behavioural ring and dividers

def settle_deck(header, netlist, fit, ring, period, vvp, run_folder, cycles, ref_start, stop=None):
    stop = stop or stop_time(ref_start, cycles)
    period_expr = standins.code_period_expr(fit, LINES_B, LINES_F)
    ring_lines, initial = standins.ring_lines(ring, period * 1e12, 0.0, period_expr=period_expr)
    lines = ["loop settling run with behavioural ring and dividers", header, netlist, "",
             standins.SUPPLY] + reference_source(ref_start) + ["Xrefrx ref_in ref vdd 0 refrx", ""]
    lines += ring_lines
    lines += ["", "* SAMPLERS AND RETIMER"]
    lines += [f"Xs{k} ref p{k} s{k} vdd 0 sampler" for k in range(5)]
    lines += ["Xretimer t0 ref ckr vdd 0 retimer",
              "Cckr ckr 0 4f",          # read-out register clock inputs of the counter cell
              "Ct0 t0 0 1.5f"]
    lines += cosim.instance_lines(vvp, run_folder,
                                  inputs=["ckr", "rst", "ref", "t0", "s0", "s1", "s2", "s3", "s4"])
    saved = ["t0", "ref", "ckr", "phi"]
    vectors = " ".join(f"v({name})" for name in saved)
    lines += [f".ic v(phi)={initial['phi']}", spice.TRANSIENT_OPTIONS, ".control",
              f"save {vectors}", f"tran 1p {stop:.4e} 0 {SETTLE_MAX_STEP:.0e} uic",
              f"wrdata waves.txt {vectors}", "let tran_end = time[length(time)-1]", "print tran_end",
              ".endc", ".end", ""]
    return "\n".join(lines), stop, saved


# TRANSISTOR RUN: whole top

def transistor_deck(header, netlist, top, vvp, run_folder, cycles, ref_start, stop=None):
    stop = stop or transistor_stop(ref_start, cycles)
    lines = ["loop on transistors, whole top", header, netlist, top, "",
             standins.SUPPLY] + early_reference(ref_start, stop)
    lines.append("Xtop vdd 0 ref_in clk_out " + " ".join(LINES_B + LINES_F) + " ckr "
                 + " ".join(BITS) + " wdclk kayra")
    lines.append("Cclock clk_out 0 100f")  # root of the core clock tree
    lines += code_line_pins(LINES_B + LINES_F)
    lines += cosim.instance_lines(vvp, run_folder, rst_n="rst", wdclk="wdclk",
                                  b=[f"{line}_q" for line in LINES_B],
                                  f=[f"{line}_q" for line in LINES_F])
    start = " ".join(f"v(xtop.p{k})={{{'vdd' if k % 2 else 0}}}" for k in range(5))
    saved = ["xtop.t0", "xtop.ref", "ckr"]
    vectors = " ".join(f"v({name})" for name in saved)
    lines += [f".ic {start}", spice.TRANSIENT_OPTIONS, ".control", f"save {vectors}",
              f"tran 1p {stop:.4e} 0 {TRANSISTOR_MAX_STEP:.0e} uic", f"wrdata waves.txt {vectors}",
              "let tran_end = time[length(time)-1]", "print tran_end", ".endc", ".end", ""]
    return "\n".join(lines), stop, saved


# CYCLE LOG

def acting(table):
    """Cycles from the aligning edge on, the first logged in PLL mode."""
    for index, row in enumerate(table):
        if row["state"] == PLL_STATE:
            return table[index:]
    raise spice.SimulationError("the logic never entered PLL mode")


def step_index(cycles):
    """Position among the acting cycles of the first whose reference phase advanced at FCW 16.25."""
    return reference_steps([row["R80"] for row in cycles], aligned=0)


def lock_figures(table):
    cycles = acting(table)
    if len(cycles) < LOCK_CYCLES + step_index(cycles):
        raise spice.SimulationError(f"only {len(cycles)} cycles after the loop closed")
    errors = np.array([row["e80"] / 80 for row in cycles])
    last = errors[-LOCK_CYCLES:]
    locked = int(np.all(np.abs(last) < LOCK_UI))
    return locked, errors


# WAVEFORM AGAINST THE LOGIC

def matched_cycles(rows, t0_rises, refs, ckrs):
    """Each logged cycle with the reference edge its word answers and the ring's phase there.

    The word used at CKR edge j was loaded at edge j-1 and answers the last reference edge
    before that one.
    """
    matched = []
    for row in rows:
        edge_time = row["time_ps"] * 1e-12
        earlier = ckrs[ckrs < edge_time - 10e-12]
        if len(earlier) == 0:
            continue
        ref = refs[refs < earlier[-1]]
        if len(ref) == 0:
            continue
        matched.append((row, ref[-1], standins.oscillator_phase(t0_rises, ref[-1])))
    return matched


def edges_of(waves, vdd, t0, ref, ckr):
    time = waves["time"]
    return (measure.crossings(time, waves[t0], vdd / 2, "rise"),
            measure.crossings(time, waves[ref], vdd / 2, "rise"),
            measure.crossings(time, waves[ckr], vdd / 2, "rise"))


def count_errors(rows, t0_rises, refs, ckrs, least=TRANSISTOR_CYCLES):
    """Cycles whose decoded phase differs from the waveform's by half a cycle or more."""
    matched = matched_cycles(rows, t0_rises, refs, ckrs)
    if len(matched) < least:
        raise spice.SimulationError(f"only {len(matched)} cycles could be matched to the waveform, "
                                    f"need {least}")
    decoded = [row["N"] + row["F"] / 10 for row, _, _ in matched]
    truth = [phase for _, _, phase in matched]
    return int(np.sum(standins.phase_errors(decoded, truth) >= 0.5)), len(matched)


def waveform_errors(rows, t0_rises, refs, ckrs):
    """Phase error R - V - 0.05 in UI at each matched reference edge, V taken from the t0 edges.

    The waveform's count has its own origin, so the whole-cycle offset to the logic's count is
    the median over the cycles, as in the count check.
    """
    matched = matched_cycles(rows, t0_rises, refs, ckrs)
    if len(matched) < 2:
        raise spice.SimulationError(f"only {len(matched)} cycles could be matched to the waveform")
    decoded = np.array([row["N"] + row["F"] / 10 for row, _, _ in matched])
    truth = np.array([phase for _, _, phase in matched])
    offset = np.median(np.round(decoded - truth))
    reference = np.array([row["R80"] / 80 for row, _, _ in matched])
    return reference - (truth + offset) - 0.05


def correction_figure(errors, least=CORRECTION_UI):
    """1 when the waveform's phase error moves from its first value toward zero by at least `least` UI."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("need at least two finite phase errors")
    if errors[0] == 0:
        raise ValueError("a first error of zero gives no direction to correct")
    fall = np.sign(errors[0]) * (errors[0] - errors[-1])
    return int(fall >= least), float(fall)


# RING FROM ITS OWN WAVEFORM

def code_periods(t0_rises, ckrs, rows, band, settle=CODE_SETTLE):
    """Mean t0 period between successive CKR edges at one band, with the fine code that held there.

    Intervals after a band hop are left out, because the hop re-centres the fine code, and so is
    every interval that is not one reference period long (the start-up edge of CKR, the early
    reference pulse), because the REF states would not be weighted as in the loop.
    """
    periods, codes = [], []
    logged = {row["time_ps"]: row for row in rows}
    times = np.array(sorted(logged)) * 1e-12
    for begin, end in zip(ckrs[:-1], ckrs[1:]):
        if abs(end - begin - T_REF) > TRAIN_TOLERANCE * T_REF:
            continue
        after = times[(times > begin - 20e-12) & (times < begin + settle)]
        if len(after) == 0:
            continue
        inside = t0_rises[(t0_rises > begin + settle) & (t0_rises <= end)]
        if len(inside) < 3:
            continue
        row = logged[int(round(after[0] * 1e12))]
        if row["band"] != band:
            continue
        periods.append((inside[-1] - inside[0]) / (len(inside) - 1))
        codes.append(row["fine"])
    return np.array(periods), np.array(codes)


def fine_gain(periods, codes):
    """K in UI per reference cycle per fine LSB from periods at several fine codes."""
    periods = np.asarray(periods, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if periods.shape != codes.shape or periods.ndim != 1:
        raise ValueError("periods and codes must be 1-D arrays of one length")
    if not (np.all(np.isfinite(periods)) and np.all(periods > 0) and np.all(np.isfinite(codes))):
        raise ValueError("periods must be finite and positive, codes finite")
    if len(np.unique(codes)) < 2:
        raise spice.SimulationError("the fine code took a single value, so K cannot be measured")
    slope = np.polyfit(codes, periods, 1)[0]
    return slope / np.mean(periods) ** 2 / F_REF


def free_running(t0_rises, refs, stop):
    """Mean t0 frequency in Hz over the last unbroken run of whole reference periods that ends by stop.

    Whole periods weight the samplers' two REF states as the loop sees them.
    """
    refs = np.sort(np.asarray(refs, dtype=float))
    if not np.all(np.isfinite(refs)):
        raise ValueError("non-finite reference edge")
    refs = refs[refs <= stop]
    last = len(refs) - 1
    first = last
    while first > 0 and abs(refs[first] - refs[first - 1] - T_REF) <= TRAIN_TOLERANCE * T_REF:
        first -= 1
    if last < 1 or first == last:
        raise spice.SimulationError(f"no whole reference period ends by {stop * 1e9:.2f} ns")
    return window_frequency(t0_rises, refs[first], refs[last])


def first_move(rows, preset_fine):
    """Time of the first CKR edge after which the fine code left its preset."""
    for row in rows:
        if row["fine"] != preset_fine:
            return row["time_ps"] * 1e-12
    raise spice.SimulationError("the fine code never left its preset")


def ring_report(tag, t0_rises, refs, ckrs, rows, setting, set_frequency):
    """Print the run's own K and free-running frequency beside the values the gains were set from."""
    say(f"# {tag}: ring measured on its own waveform, beside the tuning values the codes and "
        f"gains were set from ({set_frequency / 1e9:.4f} GHz, K {setting.k:.5f})")
    found = {}
    try:
        found["frequency"] = free_running(t0_rises, refs, first_move(rows, setting.fine))
        say(f"{tag}_free_ghz = {found['frequency'] / 1e9:.4f}")
        say(f"{tag}_free_offset_pct = {(found['frequency'] / set_frequency - 1) * 100:.3f}")
    except spice.SimulationError as exc:
        say(f"# {tag}: free-running frequency not measured: {exc}")
    try:
        found["k"] = fine_gain(*code_periods(t0_rises, ckrs, rows, setting.band))
        say(f"{tag}_fine_step_ui = {found['k']:.6f}")
        say(f"{tag}_fine_step_ratio = {found['k'] / setting.k:.3f}")
    except spice.SimulationError as exc:
        say(f"# {tag}: K not measured: {exc}")
    return found


# MODEL AGREEMENT

def registers(defines):
    """The controller's register values for the wrapper's defines, converted as the wrapper does."""
    preset = defines["PRESET_PHASE"]
    whole = preset // 80
    tenths = (preset - 80 * whole) // 8
    return {"fcw": int(round(defines["FCW_START"] * 16)), "mode": defines["GAIN_SELECT"] << 1,
            "start": defines["START_MODE"],
            "alpha_normal": int(round(defines["ALPHA_NORMAL"] * 2**20)),
            "rho_normal": int(round(defines["RHO_NORMAL"] * 2**20)),
            "alpha_fast": int(round(defines["ALPHA_10MHZ"] * 2**20)),
            "rho_fast": int(round(defines["RHO_10MHZ"] * 2**20)),
            "kp_normal": int(round(defines["KP_NORMAL"] * 2**24)),
            "ki_normal": int(round(defines["KI_NORMAL"] * 2**24)),
            "kp_fast": int(round(defines["KP_10MHZ"] * 2**24)),
            "ki_fast": int(round(defines["KI_10MHZ"] * 2**24)),
            "k": int(round(defines["K_PRESET"] * 327680)), "h": int(round(defines["H_PRESET"] * 16)),
            "preset_band": defines["PRESET_BAND"], "preset_fine": defines["PRESET_FINE"],
            "preset_phase": (whole & 0xFF) << 4 | tenths}


def reference_steps(r80s, aligned=ALIGN_EDGE + 1, fcw_start=FCW_START):
    """Index of the first cycle after the aligning one whose reference phase advanced by more than FCW_START."""
    r80s = np.asarray(r80s, dtype=np.int64)
    advance = np.diff(r80s[aligned:]) % 2**32
    later = np.flatnonzero(advance > round(fcw_start * 80))
    if len(later) == 0:
        raise spice.SimulationError("the reference phase never advanced faster than FCW 16")
    return aligned + int(later[0]) + 1


def model_table(fit, frequency, setting, vdd, corner, source):
    """The settling run's own ring as a model table, its period at the preset code set to the
    frequency measured in that run."""
    from kayra.model.tables import OscTable

    shifted = osc.OscFit(t0=fit.t0 + 1 / frequency - fit.period(setting.band, setting.fine),
                         a_band=fit.a_band, a_fine=fit.a_fine, a_cross=fit.a_cross)
    # the supply stays at the table's own value, where the sensitivity has no effect
    return OscTable(corner=corner, cold=shifted, hot=shifted, supply_sensitivity=-1.0, vdd=vdd, source=source)


def model_response(table, defines, setting, phase_ui, cycles, vdd):
    """The bit-true controller around the plant from the settling run's start, one row a CKR edge."""
    from kayra.model.cycle import CycleModel
    from kayra.model.plant import Plant

    temp = table.temperatures[0]
    model = CycleModel(table, temp, registers(defines), vdd=vdd)
    # the ring runs at the preset codes from the start, as in the settling run
    model.plant = Plant(table, temp, vdd, phase_ui=phase_ui, codes=(setting.band, setting.fine))
    model.held = model.plant.word()
    model.codes = model.plant.codes
    model.watchdog_phase = model.plant.phase_ui
    write = ("fcw", int(round(defines["FCW_STEP"] * 16)))
    states = [model.step(write=write if index == defines["STEP_CYCLE"] - 3 else None) for index in range(cycles)]
    return [state.e80 / 80 for state in states], [state.R80 for state in states]


def model_agreement(settle, setting, local, vdd, corner, record, defines):
    """agree_pct of the model started where the settling run started."""
    rows, t0_rises, refs, found = settle
    rows = [row for row in rows if row["time_ps"] * 1e-12 > refs[0]]
    if len(rows) - len(acting(rows)) != ALIGN_EDGE + 1:
        raise spice.SimulationError("the settling run did not align on the CKR edge after the second reference edge")
    if "frequency" not in found:
        raise spice.SimulationError("the settling run gave no free-running frequency to start the model from")
    source = (f"loop bench settling run at {corner}: behavioural ring fit of the transistor tuning, "
              f"{found['frequency'] / 1e9:.4f} GHz measured at band {setting.band} fine {setting.fine}")
    table = model_table(local, found["frequency"], setting, vdd, corner, source)
    first = refs[0]
    phase = standins.oscillator_phase(t0_rises, first)
    model_e, model_r80 = model_response(table, defines, setting, phase, len(rows), vdd)
    run_step = reference_steps([row["R80"] for row in rows])
    model_step = reference_steps(model_r80)
    if model_step != run_step:
        raise spice.SimulationError(f"FCW stepped at CKR edge {run_step} in the run and {model_step} in the model")
    run_e = [row["e80"] / 80 for row in rows[run_step:]]
    figure = agreement.agree_pct(run_e, model_e[run_step:])
    record["model_e_ui"] = model_e[run_step:]
    say("# agree_pct: model (bit-true controller around the plant, with the settling run's codes, "
        f"gains and measured frequency, started from its ring phase at the first reference edge) against "
        f"the settling run, e over {len(run_e)} cycles from the FCW step; peak "
        f"{max(abs(value) for value in run_e):.3f} UI in the run and {max(abs(value) for value in model_e[run_step:]):.3f} "
        "UI in the model")
    say(f"agree_pct = {figure:.1f}")
    return figure


# BENCH

def settle_figures(folder, saved, vdd, record, setting, set_frequency):
    rows = cosim.read_cycles(folder / "cycles.log")
    locked, errors = lock_figures(rows)
    cycles = acting(rows)
    step = step_index(cycles)
    record["settle_e_ui"] = [float(value) for value in errors]
    record["step_cycle"] = step
    say("# locked: settling run, behavioural ring and dividers fitted to the transistor blocks at this "
        "corner, receiver, samplers and retimer on transistors, RTL in d_cosim from the preset start, "
        f"{len(cycles)} reference cycles in PLL mode, FCW 16 to 16.25 from cycle {step}")
    say(f"settle_peak_ui = {np.max(np.abs(errors[step:])):.3f}")
    say(f"settle_last_ui = {np.max(np.abs(errors[-LOCK_CYCLES:])):.3f}")
    say(f"locked = {locked}")
    waves = spice.read_wrdata(folder / "waves.txt", saved)
    t0_rises, refs, ckrs = edges_of(waves, vdd, "t0", "ref", "ckr")
    wave_errors = waveform_errors(cycles, t0_rises, refs, ckrs)
    record["settle_wave_e_ui"] = [float(value) for value in wave_errors]
    say("# settling run phase error on the waveform up to the step (UI): "
        + " ".join(f"{value:.3f}" for value in wave_errors[:step + 1]))
    found = ring_report("settle", t0_rises, refs, ckrs, rows, setting, set_frequency)
    return rows, t0_rises, refs, found


def transistor_figures(folder, saved, vdd, setting, set_frequency, record):
    rows = cosim.read_cycles(folder / "cycles.log")
    waves = spice.read_wrdata(folder / "waves.txt", saved)
    t0_rises, refs, ckrs = edges_of(waves, vdd, "xtop.t0", "xtop.ref", "ckr")
    judged = acting(rows)[:TRANSISTOR_CYCLES + 1]
    errors_found, matched = count_errors(judged, t0_rises, refs, ckrs, TRANSISTOR_CYCLES + 1)
    wave_errors = waveform_errors(judged, t0_rises, refs, ckrs)
    correction, fall = correction_figure(wave_errors)
    record["transistor_e_ui"] = [float(value) for value in wave_errors]
    say("# count_errors and correction_ok: whole transistor top with the RTL in d_cosim, the aligning "
        f"cycle and {matched - 1} cycles in PLL mode from band {setting.band} fine {setting.fine}, "
        f"started {TRANSISTOR_PRESET_UI} UI from lock; the error is measured on the t0 and reference "
        "edges against the logic's reference phase")
    say("# waveform phase error (UI): " + " ".join(f"{value:.3f}" for value in wave_errors))
    say("# logic's e (UI): " + " ".join(f"{row['e80'] / 80:.3f}" for row in judged))
    say(f"transistor_cycles = {matched}")
    say(f"count_errors = {errors_found}")
    say(f"transistor_first_e_ui = {wave_errors[0]:.3f}")
    say(f"correction_fall_ui = {fall:.3f}")
    say(f"correction_ok = {correction}")
    ring_report("transistor", t0_rises, refs, ckrs, rows, setting, set_frequency)


def loop_bench(folder, corner):
    header = spice.corner_header(corner)
    netlist = spice.netlist_text(["refrx", "ring", "div2", "counter", "sampler", "retimer", "outbuf",
                                  osc.BUFFER])
    top = (ROOT / "spice" / "kayra.sp").read_text()
    vdd = osc.supply_of(header)

    record = {"corner": corner}
    coarse, codes, slope, period, ring = ring_near_target(folder / "ring", corner, record, header, netlist, top)
    frequency = 1 / period
    kp, ki, k, loop = gains(slope, frequency, BANDWIDTH)
    setting = Setting(band=codes[0], fine=codes[1], k=k, h=coarse.band_step(*codes), fast=loop,
                      normal=zdomain.setting(BANDWIDTH_NORMAL))
    say(f"# ring at band {codes[0]} fine {codes[1]}: {frequency / 1e9:.4f} GHz, "
        f"K = {k:.5f} UI per cycle per fine LSB, H = {setting.h:.1f} fine codes, edge {ring.rise_ps:.1f} ps, "
        f"tap {ring.tap_delay_ps:.1f} ps, KP {kp:.4f} and KI {ki:.5f} fine LSB per 1/80 UI")
    say(f"# fine {codes[1]} lies {carry_distance(codes[1])} codes from the nearest carry into the "
        "thermometer fine lines")
    say(f"ring_ghz = {frequency / 1e9:.4f}")
    say(f"fine_step_ui = {k:.6f}")
    say(f"z_bandwidth_mhz = {loop.bandwidth() / 1e6:.3f}")
    record["codes"] = list(codes)
    record["set"] = {"frequency": frequency, "k": k, "kp": kp, "ki": ki, "h": setting.h}

    local = local_fit(coarse, codes, slope, period)

    settle_dir, transistor_dir = folder / "settle", folder / "transistor"
    settle_defines = logic_defines(setting, SETTLE_PRESET_UI, FCW_STEP, SETTLE_STEP_CYCLE)

    def settling_run():
        delays = measure_delays(header, netlist, ring, period, folder / "delays")
        say("# divider and flop delays of the settling run, measured on transistors at this corner (ps): "
            + ", ".join(f"{name} {value}" for name, value in delays.items()))
        record["delays_ps"] = delays
        defines = delay_defines(delays, folder / "delays" / "delays.svh")
        vvp = cosim.build(settle_dir, settle_defines,
                          extra=[defines, ROOT / "benches" / "dividers.sv", ROOT / "benches" / "settle.sv"],
                          top="loop_settle")

        def deck_for(run_folder, ref_start, stop=None):
            return settle_deck(header, netlist, local, ring, period, vvp, run_folder, SETTLE_CYCLES, ref_start,
                               stop)

        ref_start = start_of_run(deck_for, settle_dir / "start", ["t0", "ref", "ckr", "phi"], "t0", vdd,
                                 SETTLE_PRESET_UI)
        deck, stop, saved = deck_for(settle_dir, ref_start)
        spice.run(deck, settle_dir, "settle", stop * 1e9, priority="long")
        return saved

    def transistor_run():
        vvp = cosim.build(transistor_dir, logic_defines(setting, TRANSISTOR_PRESET_UI))

        def deck_for(run_folder, ref_start, stop=None):
            return transistor_deck(header, netlist, top, vvp, run_folder, TRANSISTOR_CYCLES, ref_start, stop)

        # The samplers read the ring nodes, which lead t0 by the tap delay. Without it the aligning
        # word sat on the F = 9|0 boundary at tt and the logic started 0.1 UI short of the preset.
        ref_start = start_of_run(deck_for, transistor_dir / "start", ["xtop.t0", "xtop.ref", "ckr"],
                                 "xtop.t0", vdd, TRANSISTOR_PRESET_UI, TRANSISTOR_EARLIEST_REF,
                                 TRANSISTOR_PRE_STOP, align_edge=0, ring_start=TRANSISTOR_RING_START,
                                 delay=REF_DELAY + ring.tap_delay_ps * 1e-12)
        deck, stop, saved = deck_for(transistor_dir, ref_start)
        spice.run(deck, transistor_dir, "transistor", stop * 1e9, priority="long")
        return saved

    failures = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {pool.submit(transistor_run): "transistor", pool.submit(settling_run): "settle"}
        for job in as_completed(jobs):
            name = jobs[job]
            try:
                saved = job.result()
                if name == "settle":
                    settle = settle_figures(settle_dir, saved, vdd, record, setting, frequency)
                    model_agreement(settle, setting, local, vdd, corner, record, settle_defines)
                else:
                    transistor_figures(transistor_dir, saved, vdd, setting, frequency, record)
            except Exception as exc:  # each run's figures stand alone
                failures.append(name)
                say(f"# {name} run failed: {exc}")
                traceback.print_exc()
            (folder / "summary.json").write_text(json.dumps(record, indent=1))

    say("# CPU seconds of each ngspice run, from its process: " + ", ".join(
        f"{name} {seconds:.0f}" for name, seconds in run_cpu(folder).items()))
    if failures:
        raise spice.SimulationError(f"runs failed: {', '.join(failures)}")


def run_cpu(folder):
    """CPU seconds that spice.run wrote at the end of each log under folder, by the log's own path."""
    found = {}
    for log in sorted(Path(folder).rglob("*.log")):
        values = re.findall(r"^cpu_seconds_of_process = ([0-9.]+)$", log.read_text(errors="replace"), re.M)
        if values:
            found[str(log.relative_to(folder).with_suffix(""))] = float(values[-1])
    return found


def main(argv):
    if len(argv) != 2 or argv[1] not in ("loop",):
        print("usage: closed_loop.py loop", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bench" / "loop" / corner))
    folder.mkdir(parents=True, exist_ok=True)
    # The tuning decks lead to the two longest runs of CI, so they take slots ahead of every other bench.
    spice.DEFAULT_PRIORITY = "first"
    try:
        loop_bench(folder, corner)
    finally:
        say(spice.cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
