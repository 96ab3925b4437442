import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from kayra import measure, osc, readout, spice  # noqa: E402
from kayra import metastability  # noqa: E402
import standins  # noqa: E402

TARGETS = (2.5e9, 5.0e9)
GRID_STEP = 2e-12            # nominal spacing of the walk's grid
WINDOW = 10e-12              # half width of the dense walk around each phase where the rule can change
WARMUP = 1                   # reference cycles before the first decoded one
START = 0.25e-9              # first REF edge, after the 50 ps supply ramp
FIXED_STEP = 3e-12           # the loop bench's delay decks, and the walk before it followed the retimer's tau
OUTPUT_LOAD = 0.5e-15        # logic input on each read-out bit
BITS = [f"o{i}" for i in range(11)]
TUNING_TOLERANCE = 0.03      # frequency error of the first code that still counts as near
SHAPE_CYCLES = 4             # ring cycles measured after the start-up and settling ones
SHAPE_MARGIN = 1.3           # shape window over the rough line, for a ring slower than it

# Four whole ring cycles a reference cycle is the least the counter allows. REF stays high for
# 2.125 ring cycles and low for at least as long, which keeps CKR high and low for at least two
# cycles each (the one-shot's arming window needs them) even where the retimer's decisions on the
# rising and falling REF edges differ. An even count with no fraction left a one-cycle CKR pulse
# at two points of a 5.0 GHz walk at ss.
CYCLES_PER_REFERENCE = 4
HIGH_CYCLES = 2.125
LEAST_ADVANCE = 0.25         # ring cycles REF moves past the four whole ones on each reference cycle

# WALK POINTS
# The count, the parity and the retimer's rule change only near five phases of the ring cycle: the
# rise of t0 (the count at REF), the toggle of q (the parity P), the retimer's decision near the
# fall of t0 (CKR moves by one whole t0 fall) and the sampler boundaries 3|4 and 8|9 (where m
# switches between following F and following P). Elsewhere a sampler boundary moves F by a tenth
# and nothing else, and the count follows CKR, which moves only in whole t0 falls. So the walk
# keeps its 2 ps grid within WINDOW of each of those phases and one point in each gap between.


def cycles_per_reference(period):
    """Whole oscillator cycles in one bench reference period, the unwrap's command word."""
    if not period > 0:
        raise ValueError(f"ring period must be positive, got {period!r}")
    return CYCLES_PER_REFERENCE


# Trapezoidal steps through a regenerating latch turn singular at twice its time constant, where
# 2C/h meets the loop's transconductance, and Newton then stops at delmin/8. So the walk's maximum
# step is a fixed share of 2 tau of the fastest latch in the deck, the retimer's first flop, measured
# at the corner. At tt (tau 2.0 ps) 4 ps stopped the deck at the first REF edge and 3.5 ps ran,
# and ff (tau 1.6 ps) keeps the 3 ps it ran at before. Steps past 3.5 ps took over eight Newton
# iterations a point even where they ran, and at ss (tau 2.8 ps) 4.5 ps stopped 37 ps after a
# REF edge, so 3.5 ps is the most at any corner.
STEP_PER_TAU = 1.85
LARGEST_STEP = 3.5e-12

# At ss and 0 C every slice stopped with a time step too small at 3.5 ps, at times spread over the
# run, and ran through at 3.0 ps. A walk that stops so is run once more at a smaller step.
RETRY_SHARE = 0.85
TOO_SMALL = "Timestep too small"


def walk_max_step(tau):
    """Maximum transient step of the walk from the retimer's regeneration time constant."""
    if not (math.isfinite(tau) and tau > 0):
        raise ValueError(f"regeneration time constant must be positive, got {tau!r}")
    return min(LARGEST_STEP, round(STEP_PER_TAU * tau / 1e-13) * 1e-13)


def walk_points(period):
    """Points of the walk's grid over one ring period."""
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"ring period must be positive, got {period!r}")
    return max(1, int(round(period / GRID_STEP)))


def walk_step(period):
    """Grid spacing: the ring period over the point count, so the grid closes on itself."""
    return period / walk_points(period)


def circular_distance(a, b):
    """Distance between two phases in ring cycles, the shorter way round."""
    return abs((a - b + 0.5) % 1.0 - 0.5)


def walk_selection(period, phases, window=WINDOW):
    """Grid phases of the walk and the phase each belongs to, sorted by phase.

    phases maps a name to its place in the ring cycle (0 to 1, from the rise of t0). Grid points
    within `window` of a phase belong to it; each run of grid points between windows gives its
    middle point, labelled "gap".
    """
    points = walk_points(period)
    if not phases:
        raise ValueError("no phases to walk around")
    for name, place in phases.items():
        if not math.isfinite(place):
            raise ValueError(f"phase {name} is not finite: {place!r}")
    reach = window / period + 1e-9
    label = {}
    for index in range(points):
        near = [(circular_distance(index / points, place), name) for name, place in phases.items()]
        distance, name = min(near)
        if distance <= reach:
            label[index] = name
    if not label:
        raise ValueError("no grid point falls inside a window")
    if len(label) < points:
        # runs of unselected points, taken circularly from just after a selected one
        first = next(index for index in range(points) if index in label and (index + 1) % points not in label)
        run = []
        for step in range(1, points + 1):
            index = (first + step) % points
            if index in label:
                if run:
                    label[run[len(run) // 2]] = "gap"
                    run = []
            else:
                run.append(index)
    return [(index / points, label[index]) for index in sorted(label)]


def walk_order(places, least=LEAST_ADVANCE):
    """Visiting order of the walk's phases and the advance past four cycles before each.

    From each point the walk goes to the unvisited one reached soonest once REF has moved at least
    `least` of a ring cycle, so every advance lies in least to least + 1 cycles.
    """
    if not places:
        raise ValueError("a walk needs at least one point")
    remaining = sorted(places)
    current = remaining.pop(0)
    order, advances = [current], [least]
    while remaining:
        gaps = [(place - current - least) % 1.0 for place in remaining]
        pick = int(np.argmin(gaps))
        advances.append(least + gaps[pick])
        current = remaining.pop(pick)
        order.append(current)
    return order, advances


def reference_edges(period, advances, start=START):
    """Times of the REF source's mid-edges, each advance past four ring cycles after the last."""
    times = [start]
    for advance in advances[1:]:
        if not least_advance_ok(advance):
            raise ValueError(f"advance of {advance} ring cycles leaves REF low too short")
        times.append(times[-1] + (CYCLES_PER_REFERENCE + advance) * period)
    return np.array(times)


def least_advance_ok(advance):
    return math.isfinite(advance) and LEAST_ADVANCE - 1e-9 <= advance < LEAST_ADVANCE + 1 + 1e-9


def reference_wave(edges, period, edge=standins.REF_EDGE, high=None):
    """A PWL REF, high for HIGH_CYCLES ring cycles from each mid-edge unless another high time is given."""
    high = HIGH_CYCLES * period if high is None else high
    points = [(0.0, "0")]
    for time in edges:
        points += [(time - edge / 2, "0"), (time + edge / 2, "{vdd}"),
                   (time + high - edge / 2, "{vdd}"), (time + high + edge / 2, "0")]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise ValueError("REF edges overlap")
    return "PWL(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


# RING AT THIS CORNER

def scaled(estimate, ratio):
    """A tuning line whose periods are all ratio times those of the estimate."""
    return osc.OscFit(estimate.t0 * ratio, estimate.a_band * ratio, estimate.a_fine * ratio,
                      estimate.a_cross * ratio)


def nearest_code(fit, target):
    try:
        return fit.codes_for(target), True
    except ValueError:
        return ((0, 0) if target > fit.frequency(0, 0) else (osc.BANDS, osc.FINE_MAX)), False


def window_shape(waves, window, skip, vdd):
    """Period and stand-in shape of the transistor ring over one code window."""
    start, _, end = window
    time = waves["time"]
    rises = measure.crossings(time, waves["p0"], vdd / 2, "rise")
    rises = rises[(rises >= start) & (rises <= end)]
    if len(rises) < skip + 3:
        raise spice.SimulationError(f"{len(rises)} rising edges of p0 in the shape window, need {skip + 3}")
    begin = rises[skip]
    period = (rises[-1] - begin) / (len(rises) - 1 - skip)
    edges = [osc.transition_times(time, waves[node], 0.2 * vdd, 0.8 * vdd, begin, end) for node in osc.NODES]
    t0_rise, _ = osc.transition_times(time, waves["t0"], 0.2 * vdd, 0.8 * vdd, begin, end)
    rise = float(np.mean([rise for rise, _ in edges]))
    fall = float(np.mean([fall for _, fall in edges]))
    start_of_tap = waves["time"] >= begin
    trimmed = {name: values[start_of_tap & (waves["time"] <= end)] for name, values in waves.items()}
    ring = standins.RingShape(rise_ps=0.5 * (rise + fall) * 1e12,
                              tap_delay_ps=standins.tap_delay(trimmed, vdd, begin) * 1e12,
                              tap_rise_ps=t0_rise * 1e12)
    return float(period), ring


def shape_window(code, estimate):
    """Start, unused REF time and end of the one window of a shape run."""
    skip = osc.START_CYCLES + osc.SETTLE_CYCLES
    return 0.0, 0.0, (skip + SHAPE_CYCLES + 1) * SHAPE_MARGIN * estimate.period(*code)


def measured_shape(code, estimate, folder, corner):
    """Period and stand-in shape of the transistor ring at one code.

    The code lines are held from sources through the kit buffer's output resistance and REF is
    held low, as in the oscillator bench, since nothing switches in the run.
    """
    window = shape_window(code, estimate)
    waves, _, vdd, _ = osc.run_codes([code], folder, corner, estimate=estimate, name="shape",
                                     save_nodes=tuple(osc.NODES) + ("t0",), windows=[window], drive="source",
                                     toggles=[])
    return window_shape(waves, window, osc.START_CYCLES + osc.SETTLE_CYCLES, vdd)


def ring_shape(target, folder, corner, estimate=None):
    """Code, frequency, whether the range reached it, and stand-in shape of the ring at one target.

    The code comes from the corner's rough tuning line. Where the ring misses the target by more
    than TUNING_TOLERANCE, the line is scaled by the miss and one more code is measured.
    """
    estimate = estimate or osc.estimate_for(corner)
    code, reached = nearest_code(estimate, target)
    period, ring = measured_shape(code, estimate, Path(folder) / "first", corner)
    if reached and abs(target * period - 1.0) > TUNING_TOLERANCE:
        line = scaled(estimate, period / estimate.period(*code))
        retry, reached = nearest_code(line, target)
        if retry != code:
            code = retry
            period, ring = measured_shape(code, line, Path(folder) / "corrected", corner)
    return code, 1.0 / period, reached, ring


def ring_shapes(targets, folder, corner, estimate=None):
    """ring_shape at each target, one transient a target side by side.

    Both codes in one transient cost 1.5 times as much at tt, because the whole transient then
    steps at a sixtieth of the faster code's period.
    """
    with ThreadPoolExecutor(max_workers=len(targets)) as pool:
        found = pool.map(lambda target: ring_shape(target, Path(folder) / f"{target / 1e9:.1f}", corner, estimate),
                         targets)
        return dict(zip(targets, found))


# READ-OUT DECK

def block_deck(header, netlist, ring, period, reference, phase0, title, saved, stop, max_step):
    """Read-out blocks on transistors with a ring stand-in, REF from the given source wave."""
    lines = [title, header, netlist, "", standins.SUPPLY, "", "* REFERENCE PIN"]
    lines += spice.driven_pin("ref", "ref_in", reference, 50.0, standins.PAD_C)
    lines += ["Xrefrx ref_in ref vdd 0 refrx", ""]
    ring_lines, initial = standins.ring_lines(ring, period * 1e12, phase0)
    lines += ring_lines
    lines += ["", "* READ-OUT BLOCKS"]
    lines += [f"Xs{k} ref p{k} s{k} vdd 0 sampler" for k in range(5)]
    lines += ["Xdiv2 t0 ref q p vdd 0 div2",
              "Xcounter q t0 ckr s0 s1 s2 s3 s4 p " + " ".join(BITS) + " wdclk vdd 0 counter",
              "Xretimer t0 ref ckr vdd 0 retimer", "", "* LOGIC INPUTS"]
    lines += [f"C{bit} {bit} 0 {OUTPUT_LOAD:.2e}" for bit in BITS + ["ckr"]]
    vectors = " ".join(f"v({name})" for name in saved)
    lines += [f".ic v(phi)={initial['phi']:.6f}", spice.TRANSIENT_OPTIONS, ".control",
              f"save {vectors}", f"tran 1p {stop:.4e} 0 {max_step:.2e} uic",
              f"wrdata walk.txt {vectors}", "let tran_end = time[length(time)-1]",
              "print tran_end", ".endc", ".end", ""]
    return "\n".join(lines)


def walk_deck(header, netlist, ring, period, edges, phase0, title, extra_saved=(), max_step=FIXED_STEP):
    """Read-out blocks on transistors with a ring stand-in and REF rising at the given mid-edges."""
    # one more edge after the walk gives its last cycle the second CKR edge the word is read before
    edges = list(edges) + [edges[-1] + (CYCLES_PER_REFERENCE + LEAST_ADVANCE) * period]
    stop = edges[-1] + (CYCLES_PER_REFERENCE + 0.5) * period
    saved = ["t0", "ref", "ckr"] + BITS + list(extra_saved)
    deck = block_deck(header, netlist, ring, period, reference_wave(edges, period), phase0, title, saved, stop,
                      max_step)
    return deck, saved, stop


def retry_step(max_step):
    """The smaller maximum step of a walk's second run, on a 0.1 ps grid."""
    if not (math.isfinite(max_step) and max_step >= 1e-12):
        raise ValueError(f"maximum step must be at least 1 ps, got {max_step!r}")
    return math.floor(RETRY_SHARE * max_step / 1e-13) * 1e-13


def run_walk(deck_for, folder, max_step, priority="long"):
    """Waveforms of one walk transient and the maximum step it ran at.

    deck_for(step) gives the deck, its saved vectors and its stop time.
    """
    for step in (max_step, retry_step(max_step)):
        deck, saved, stop = deck_for(step)
        try:
            spice.run(deck, folder, "walk", stop_ns=stop * 1e9, priority=priority)
        except spice.SimulationError as exc:
            if TOO_SMALL not in str(exc) or step != max_step:
                raise
            continue
        return spice.read_wrdata(Path(folder) / "walk.txt", saved), step


# PILOT: WHERE THE RULE CAN CHANGE
# Two short runs of the walk's deck with REF high for PROBE_HIGH a cycle. The first measures the
# receiver delay and the timing of t0 and q. The second puts REF at PROBE_COUNT offsets around the
# data crossing behind each decision the walk must straddle and reads which value each decision
# took, because the samplers and the parity flop decide several picoseconds away from the REF
# crossing. q rises and falls 6 to 13 ps apart after t0 and the parity flop turns at a place of its
# own for each, so it is probed on the ring cycles the first run shows q rising or falling, and the
# walk keeps a window for each. The counter runs through both runs out of step, and only the
# decisions are read.

PILOT_EDGES = 3              # REF edges of the timing run
PILOT_CYCLES = 5             # ring cycles of the timing run from its first REF edge
PROBE_HIGH = 150e-12         # REF high in the pilots, past the slowest sampler decision
PROBE_SPACING = 300e-12      # least time from one pilot REF edge to the next
PROBE_STEP = 4e-12           # between the probes of one decision
PROBE_COUNT = 5              # probes of a decision in one run
PROBE_ROUNDS = 3             # runs, the later ones only for decisions not yet straddled
# Near where each decision turned in the first pilots at tt, REF at the receiver less q's median
# toggle after t0 or less the node crossing. The first run's probes are centred there.
PROBE_CENTRES = {"q rise": -4e-12, "q fall": 2e-12, "3|4": -2e-12, "8|9": -6e-12}
READ_LEAD = 5e-12            # decisions read this long before REF falls at the receiver
DECISIONS = ("q rise", "q fall", "3|4", "8|9")


def sampler_boundary(low):
    """Stand-in phase (0 at the rise of p0) where the samplers' word turns from F = low to low + 1."""
    if low not in range(10):
        raise ValueError(f"F must be 0 to 9, got {low!r}")
    # node k crosses mid-supply at k/10 and k/10 + 1/2, and F = 0 begins where p0 falls
    return (0.5 + (low + 1) / 10) % 1.0


def boundary_node(low):
    """Ring node that crosses at the sampler boundary low|low + 1, and the direction it crosses in."""
    place = sampler_boundary(low)
    node = int(round(10 * place)) % 5
    # even nodes rise at k/10 and odd ones fall there, since odd nodes are inverted
    rising = (node % 2 == 0) == (place < 0.5 - 1e-9)
    return f"p{node}", "rise" if rising else "fall"


def pilot_timing(waves, vdd, edges, period, phase0):
    """Receiver delay, t0's rise as a stand-in phase, and the delay from t0 rising to q toggling."""
    time = waves["time"]
    refs = measure.crossings(time, waves["ref"], vdd / 2, "rise")
    delays = [refs[refs > edge][0] - edge for edge in edges if np.any(refs > edge)]
    if len(delays) < len(edges) - 1 or not delays:
        raise spice.SimulationError("a REF edge of the pilot reached no receiver output")
    t0_rises = measure.crossings(time, waves["t0"], vdd / 2, "rise")
    t0_rises = t0_rises[t0_rises > edges[0]]
    t0_falls = measure.crossings(time, waves["t0"], vdd / 2, "fall")
    toggles = np.sort(np.concatenate([measure.crossings(time, waves["q"], vdd / 2, edge)
                                      for edge in ("rise", "fall")]))
    if len(t0_rises) < 4 or len(toggles) < 4:
        raise spice.SimulationError("too few t0 rises or q toggles in the pilot")
    places = (phase0 + t0_rises / period) % 1.0
    rise_place = float((np.angle(np.mean(np.exp(2j * np.pi * places))) / (2 * np.pi)) % 1.0)
    q_delays = [toggle - t0_rises[t0_rises < toggle][-1] for toggle in toggles if np.any(t0_rises < toggle)]
    high = [fall - t0_rises[t0_rises < fall][-1] for fall in t0_falls if np.any(t0_rises < fall)]
    timing = {"receiver": float(np.median(delays)), "t0_rise": rise_place, "q_delay": float(np.median(q_delays)),
              "t0_high": float(np.median(high))}
    for direction in ("rise", "fall"):
        found = [(toggle - t0_rises[t0_rises < toggle][-1], t0_rises[t0_rises < toggle][-1])
                 for toggle in measure.crossings(time, waves["q"], vdd / 2, direction) if np.any(t0_rises < toggle)]
        if not found:
            raise spice.SimulationError(f"no q {direction} after a t0 rise in the pilot")
        timing[f"q_{direction}_delay"] = float(np.median([delay for delay, _ in found]))
        timing[f"q_{direction}_after"] = float(found[0][1])
    return timing


def rule_phases(timing, period, decision_lead, decisions=None):
    """Place of each phase where the rule can change, in ring cycles after the rise of t0 at REF.

    decisions gives how far REF must cross at the receiver past the t0 rise for the parity flop to
    take q's new value ("q rise", "q fall"), and past the node crossing for the samplers to take
    the new tenth ("3|4", "8|9"). Without them the q windows sit on q's median toggles and the
    sampler windows on the node crossings.
    """
    decisions = decisions or {}
    rise = timing["t0_rise"]
    toggles = {name: decisions.get(name, timing.get(f"q_{name[2:]}_delay", timing["q_delay"]))
               for name in ("q rise", "q fall")}
    return {
        "t0 rise": 0.0,
        "q rise": (toggles["q rise"] / period) % 1.0,
        "q fall": (toggles["q fall"] / period) % 1.0,
        "retimer": ((timing["t0_high"] - decision_lead) / period) % 1.0,
        "3|4": (sampler_boundary(3) - rise + decisions.get("3|4", 0.0) / period) % 1.0,
        "8|9": (sampler_boundary(8) - rise + decisions.get("8|9", 0.0) / period) % 1.0,
    }


def source_phase(place, timing, period):
    """Stand-in phase of the REF source's mid-edge that puts the receiver's output at `place`."""
    return (timing["t0_rise"] + place - timing["receiver"] / period) % 1.0


def pilot_deck(header, netlist, ring, period, edges, stop, title, max_step):
    """The walk's deck with REF high for PROBE_HIGH from each mid-edge and the stand-in from phase 0."""
    saved = ["t0", "ref", "q", "p"] + [f"p{k}" for k in range(5)] + [f"s{k}" for k in range(5)]
    wave = reference_wave(edges, period, high=PROBE_HIGH)
    return block_deck(header, netlist, ring, period, wave, 0.0, title, saved, stop, max_step), saved, stop


def pilot(header, netlist, ring, period, folder, max_step):
    """A few REF edges on the walk's deck, from which the rule's phases are placed."""
    edges = START + max(period, PROBE_SPACING) * np.arange(PILOT_EDGES)
    stop = max(edges[-1] + PROBE_SPACING, START + PILOT_CYCLES * period)
    waves, _ = run_walk(lambda step: pilot_deck(header, netlist, ring, period, edges, stop, "read-out pilot", step),
                        folder, max_step, priority="short")
    return pilot_timing(waves, osc.supply_of(header), edges, period, 0.0)


def decision_data(timing, period):
    """Phase in pairs of ring cycles (q toggles once a cycle) of the data crossing behind each
    decision, in the stand-in's time from phase 0, and the places it may be probed at."""
    pair = 2 * period
    up = timing["q_rise_after"] / pair
    return {"q rise": [(up + timing["q_rise_delay"] / pair) % 1.0],
            "q fall": [(up + 0.5 + timing["q_fall_delay"] / pair) % 1.0],
            "3|4": [sampler_boundary(3) / 2, sampler_boundary(3) / 2 + 0.5],
            "8|9": [sampler_boundary(8) / 2, sampler_boundary(8) / 2 + 0.5]}


def probe_offsets(centre, count=PROBE_COUNT, step=PROBE_STEP):
    """Offsets of one decision's probes, `step` apart around `centre`."""
    return [centre + (index - (count - 1) / 2) * step for index in range(count)]


def probe_plan(timing, period, offsets):
    """Source mid-edges of a probe run in time order, each with its decision and intended offset.

    offsets maps each decision to probe to its offsets, REF at the receiver less q's median toggle
    in its direction or less the node crossing.
    """
    if not offsets or not all(offsets.values()):
        raise ValueError("no probe offsets")
    pair = 2 * period
    data = decision_data(timing, period)
    wanted = {}
    for name, chosen in offsets.items():
        places = data[name]
        for index, offset in enumerate(chosen):
            place = places[index % len(places)]
            wanted[round((place + offset / pair) % 1.0, 9)] = (name, offset)
    if len(wanted) < sum(len(chosen) for chosen in offsets.values()):
        raise ValueError("two probes fall on one phase")
    order, advances = walk_order(list(wanted), least=PROBE_SPACING / pair)
    arrival = START + timing["receiver"]
    crossing = arrival + ((order[0] - arrival / pair) % 1.0) * pair
    plan = []
    for place, advance in zip(order, [0.0] + advances[1:]):
        crossing += advance * pair
        plan.append((crossing - timing["receiver"], *wanted[place]))
    return plan


def nearest(crossings, time):
    if not len(crossings):
        raise spice.SimulationError("no data crossing in the probe run")
    return float(crossings[np.argmin(np.abs(crossings - time))])


def probe_readings(waves, vdd, plan):
    """For each probe: the decision it met and whether it took the new value, with REF's crossing at
    the receiver less the t0 rise before q's toggle (q rise, q fall) or less the node crossing."""
    time = waves["time"]
    rises = measure.crossings(time, waves["ref"], vdd / 2, "rise")
    falls = measure.crossings(time, waves["ref"], vdd / 2, "fall")
    t0_rises = measure.crossings(time, waves["t0"], vdd / 2, "rise")
    readings = []
    for edge, name, _ in plan:
        after = rises[rises > edge]
        if not len(after) or not np.any(falls > after[0]):
            raise spice.SimulationError(f"the probe REF edge at {edge * 1e9:.4f} ns reached no receiver output")
        crossing = after[0]
        read = falls[falls > crossing][0] - READ_LEAD
        if name.startswith("q "):
            up = nearest(measure.crossings(time, waves["q"], vdd / 2, "rise"), crossing)
            down = nearest(measure.crossings(time, waves["q"], vdd / 2, "fall"), crossing)
            toggle, new = (up, 1) if abs(up - crossing) < abs(down - crossing) else (down, 0)
            before = t0_rises[t0_rises < toggle]
            if not len(before):
                raise spice.SimulationError("a probed q toggle follows no t0 rise")
            taken = int(measure.bits_at(waves, ["p"], [read], vdd / 2)[0]) == new
            readings.append(("q rise" if new else "q fall", float(crossing - before[-1]), bool(taken)))
            continue
        low = int(name.split("|")[0])
        node, direction = boundary_node(low)
        toggle = nearest(measure.crossings(time, waves[node], vdd / 2, direction), crossing)
        word = int(measure.bits_at(waves, [f"s{k}" for k in range(5)], [read], vdd / 2)[0])
        fraction = readout.fraction_from_samples(word)
        if fraction not in (low, (low + 1) % 10):
            raise spice.SimulationError(f"probe of {name} read F = {fraction}")
        readings.append((name, float(crossing - toggle), fraction == (low + 1) % 10))
    return readings


def decision_offsets(readings, names=DECISIONS):
    """Offset of REF at which each decision turns, midway between the probes either side, in s.

    A decision whose probes all took one value is left out; one whose probes took the new value
    before the old fails.
    """
    found = {}
    for name in names:
        probes = [(offset, taken) for probe, offset, taken in readings if probe == name]
        old = [offset for offset, taken in probes if not taken]
        new = [offset for offset, taken in probes if taken]
        if old and new and max(old) > min(new):
            raise spice.SimulationError(f"the probes of {name} took the new value before the old one")
        if old and new:
            found[name] = 0.5 * (max(old) + min(new))
    return found


def next_offsets(readings, names, count=PROBE_COUNT, step=PROBE_STEP):
    """Offsets for another run, past the last probe on the side each unstraddled decision lies."""
    offsets = {}
    for name in names:
        probes = [(offset, taken) for probe, offset, taken in readings if probe == name]
        if not probes:
            raise spice.SimulationError(f"no probe met the decision {name}")
        # an intended offset, so the new probes continue the former ones' grid
        if all(taken for _, taken in probes):
            low = min(intended for intended, _ in probes)
            offsets[name] = [low - step * (index + 1) for index in range(count)]
        else:
            high = max(intended for intended, _ in probes)
            offsets[name] = [high + step * (index + 1) for index in range(count)]
    return offsets


def probe(header, netlist, ring, period, timing, folder, max_step):
    """Decision offsets at one target, from runs of REF edges around each decision."""
    vdd = osc.supply_of(header)
    offsets = {name: probe_offsets(centre) for name, centre in PROBE_CENTRES.items()}
    placed, measured = [], []
    for round_index in range(PROBE_ROUNDS):
        plan = probe_plan(timing, period, offsets)
        edges = np.array([edge for edge, _, _ in plan])
        stop = edges[-1] + PROBE_SPACING
        waves, _ = run_walk(lambda step: pilot_deck(header, netlist, ring, period, edges, stop, "read-out probes",
                                                    step), Path(folder) / f"run{round_index}", max_step,
                            priority="short")
        readings = probe_readings(waves, vdd, plan)
        measured += readings
        # the next run continues the grid of the offsets the probes were placed at
        placed += [(name, intended, taken) for (_, name, intended), (_, _, taken) in zip(plan, readings)]
        found = decision_offsets(measured)
        missing = [name for name in DECISIONS if name not in found]
        if not missing:
            return found
        offsets = next_offsets([reading for reading in placed if reading[0] in missing], missing)
    raise spice.SimulationError(f"the probes did not straddle {', '.join(missing)} in {PROBE_ROUNDS} runs")


# DECODE AGAINST THE WAVEFORM

def reference_cycles(waves, vdd):
    """Each reference edge with the read-out word that answers it, from the waveform."""
    time = waves["time"]
    refs = measure.crossings(time, waves["ref"], vdd / 2, "rise")
    ckrs = measure.crossings(time, waves["ckr"], vdd / 2, "rise")
    cycles = []
    for index, edge in enumerate(refs):
        after = ckrs[ckrs > edge]
        if len(after) < 2:
            break
        # the word is read just before the next CKR edge, as the logic does
        word = measure.bits_at(waves, BITS, [after[1] - 20e-12], vdd / 2)[0]
        cycles.append((index, edge, int(word)))
    return cycles


def true_phase(waves, vdd, edge):
    """Oscillator cycles up to a time, from the t0 waveform."""
    rises = measure.crossings(waves["time"], waves["t0"], vdd / 2, "rise")
    return standins.oscillator_phase(rises, edge)


def walk_readings(waves, vdd, cycles_per_ref, warmup=WARMUP):
    """F, m, the CKR delay and the decoded and true phases of every reference cycle after the warm-up.

    The last warm-up cycle only starts the unwrap, so its phase is not taken from the waveform;
    the phase error is each decoded phase's distance from the waveform's after the common
    whole-cycle offset.
    """
    cycles = reference_cycles(waves, vdd)[warmup - 1 if warmup else 0:]
    if len(cycles) < 3:
        raise spice.SimulationError(f"only {len(cycles)} reference cycles decoded")
    ckrs = measure.crossings(waves["time"], waves["ckr"], vdd / 2, "rise")
    rows, decoded, truth = [], [], []
    count = None
    for _, edge, word in cycles:
        reading = readout.read(word, 0 if count is None else count, cycles_per_ref)
        if count is None:
            count = reading.c_ref
            continue
        count = reading.N
        decoded.append(count + reading.F / 10)
        truth.append(true_phase(waves, vdd, edge))
        rows.append({"edge": edge, "F": reading.F, "m": reading.m, "P": readout.fields(word).P,
                     "ckr_delay": float(ckrs[ckrs > edge][0] - edge)})
    errors = standins.phase_errors(decoded, truth)
    for row, error, phase in zip(rows, errors, truth):
        row["error"] = float(error)
        row["truth"] = float(phase)
    return rows


def slice_errors(waves, vdd, cycles_per_ref, warmup=WARMUP):
    """Decoded phase against the waveform for every reference cycle after the warm-up."""
    return np.array([row["error"] for row in walk_readings(waves, vdd, cycles_per_ref, warmup)])


def last_change(points, centre, signal, period):
    """Where signal last changes between neighbouring points, in s from centre, or None."""
    ordered = sorted((((place - centre + 0.5) % 1.0 - 0.5), row) for place, row in points)
    found = None
    for (first, before), (second, after) in zip(ordered, ordered[1:]):
        if signal(before) != signal(after):
            found = 0.5 * (first + second) * period
    return found


def window_changes(rows, labels, phases, period, window=WINDOW):
    """Where each change falls on the waveform, against the phase its window was placed on.

    rows carry each walked cycle's readings and labels its (phase, window name), in walk order.
    Every walked point within `window` of a window's phase counts for it, whatever its label, since
    overlapping windows label each point for the nearer phase only. Returns, for each window, the
    distance in s of the change from the window's phase (positive when later), or None when no
    change falls between two of its points.
    """
    reach = window / period + 1e-9
    near = {name: [(place, row) for row, (place, _) in zip(rows, labels) if circular_distance(place, centre) <= reach]
            for name, centre in phases.items()}
    signals = {"t0 rise": lambda row: row["truth"] % 1.0 < 0.5,
               "retimer": lambda row: round(row["ckr_delay"] / period),
               "3|4": lambda row: row["F"] >= 4,
               "8|9": lambda row: row["F"] == 9}
    found = {name: last_change(near[name], phases[name], signal, period) for name, signal in signals.items()}

    # q rises after every other t0 rise, so the points of one count parity cross only one of the
    # two parity flips, and the earlier flip is taken as q's rise when its window comes first
    taken = lambda row: (row["P"] + int(math.floor(row["truth"]))) % 2  # noqa: E731
    shift = {name: (phases[name] - phases["q rise"] + 0.5) % 1.0 - 0.5 for name in ("q rise", "q fall")}
    middle = phases["q rise"] + 0.5 * shift["q fall"]
    both = near["q rise"] + [point for point in near["q fall"] if point not in near["q rise"]]
    flips = sorted(change for change in
                   (last_change([(place, row) for place, row in both if int(math.floor(row["truth"])) % 2 == odd],
                                middle, taken, period) for odd in (0, 1)) if change is not None)
    centres = {name: ((phases[name] - middle + 0.5) % 1.0 - 0.5) * period for name in ("q rise", "q fall")}
    windows = sorted(centres, key=centres.get)
    found.update({name: None for name in windows})
    if len(flips) == 2:
        found.update({name: flip - centres[name] for name, flip in zip(windows, flips)})
    elif flips:
        name = min(windows, key=lambda name: abs(flips[0] - centres[name]))
        found[name] = flips[0] - centres[name]
    return found


# ONE TARGET

def target_walk(header, netlist, ring, target, folder, max_step, decision_lead):
    """Pilot and walk at one target: the labels, readings and the pilot's timing."""
    period = 1.0 / target
    timing = pilot(header, netlist, ring, period, Path(folder) / "pilot", max_step)
    decisions = probe(header, netlist, ring, period, timing, Path(folder) / "probes", max_step)
    phases = rule_phases(timing, period, decision_lead, decisions)
    selection = walk_selection(period, phases)
    order, advances = walk_order([place for place, _ in selection])
    label = dict(selection)
    # warm-up cycles lead into the first point at the least advance
    leading = [(order[0] - LEAST_ADVANCE * (WARMUP - index)) % 1.0 for index in range(WARMUP)]
    places = leading + order
    steps = [LEAST_ADVANCE] * (WARMUP + 1) + advances[1:]
    edges = reference_edges(period, steps)
    phase0 = (source_phase(places[0], timing, period) - edges[0] / period) % 1.0
    deck_for = (lambda step: walk_deck(header, netlist, ring, period, edges, phase0,
                                       f"read-out walk at {target / 1e9:.1f} GHz", max_step=step))
    waves, step = run_walk(deck_for, Path(folder) / "walk", max_step)
    rows = walk_readings(waves, osc.supply_of(header), cycles_per_reference(period))
    if len(rows) != len(order):
        raise spice.SimulationError(f"{len(rows)} reference cycles decoded at {target / 1e9:.1f} GHz, "
                                    f"walked {len(order)}")
    labels = [(place, label[place]) for place in order]
    return {"rows": rows, "labels": labels, "phases": phases, "timing": timing, "decisions": decisions, "step": step,
            "advances": advances, "points": len(order)}


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", f"build/bench/readout/{corner}"))
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.corner_header(corner)
    netlist = spice.netlist_text(["refrx", "sampler", "div2", "counter", "retimer"])
    names = {target: f"{target / 1e9:.1f}" for target in TARGETS}

    # RING AT EACH TARGET AND RETIMER
    with ThreadPoolExecutor(max_workers=2) as pool:
        regeneration = pool.submit(metastability.measure, corner, folder / "retimer")
        shapes = ring_shapes(TARGETS, folder / "shapes", corner)
        regeneration = regeneration.result()
    max_step = walk_max_step(regeneration["tau"])
    decision_lead = regeneration["fits"]["rise"]["decision_lead"]

    # the retimer's figures go out before the walk, so a walk that fails still leaves them
    print(f"# retimer: {regeneration['flops']} flops, first flop at 5.0 GHz, rising reference edges bisected "
          f"to the decision point; two flops would give {regeneration['mtbf_two_flops_years']:.3g} years")
    print(f"tau_ps = {regeneration['tau'] * 1e12:.3f}")
    print(f"resolution_ps = {regeneration['t_res'] * 1e12:.1f}")
    print(f"mtbf_years = {regeneration['mtbf_years']:.4g}", flush=True)
    samples = [sample for fit in regeneration["fits"].values() for sample in fit["samples"]]
    (folder / "retimer" / "samples.json").write_text(json.dumps(samples, indent=1))

    # PILOT AND WALK AT EACH TARGET
    with ThreadPoolExecutor(max_workers=len(TARGETS)) as pool:
        walks = dict(zip(TARGETS, pool.map(
            lambda target: target_walk(header, netlist, shapes[target][3], target,
                                       folder / f"walk_{names[target]}", max_step, decision_lead), TARGETS)))

    # DECODED COUNT AGAINST THE WAVEFORM
    total_errors, worst = 0, 0.0
    for target in TARGETS:
        code, measured, reached, ring = shapes[target]
        walk = walks[target]
        period = 1.0 / target
        errors = np.array([row["error"] for row in walk["rows"]])
        count = int(np.sum(errors > 0.5))
        total_errors += count
        worst = max(worst, float(np.max(errors)))
        tag = names[target].replace(".", "g")
        timing = walk["timing"]
        print(f"# {names[target]} GHz: ring stand-in fitted to the transistor ring at band {code[0]} "
              f"fine {code[1]} ({measured / 1e9:.3f} GHz{'' if reached else ', nearest end of the range'}), "
              f"edge {ring.rise_ps:.1f} ps, tap delay {ring.tap_delay_ps:.1f} ps")
        print(f"# {names[target]} GHz pilot: receiver {timing['receiver'] * 1e12:.1f} ps, t0 to q "
              f"{timing['q_delay'] * 1e12:.1f} ps, t0 high {timing['t0_high'] * 1e12:.1f} ps, retimer decision "
              f"{decision_lead * 1e12:.1f} ps before the t0 fall")
        decisions = walk["decisions"]
        print(f"# {names[target]} GHz decisions, ps of REF at the receiver past the t0 rise for q's and past the "
              f"node crossing for the samplers': " + ", ".join(
                  f"{name} {offset * 1e12:.1f}" for name, offset in decisions.items())
              + f" (q rises {timing['q_rise_delay'] * 1e12:.1f} and falls {timing['q_fall_delay'] * 1e12:.1f} ps "
              f"after t0)")
        print(f"# {names[target]} GHz windows, ps after the t0 rise at REF: " + ", ".join(
            f"{name} {place * period * 1e12:.1f}" for name, place in walk["phases"].items()))
        gaps = sum(1 for _, label in walk["labels"] if label == "gap")
        print(f"# {names[target]} GHz: {walk['points']} points of {walk_points(period)} on a "
              f"{walk_step(period) * 1e12:.3f} ps grid ({gaps} in the gaps), REF moving "
              f"{min(walk['advances']):.3f} to {max(walk['advances']):.3f} ring cycles past four a reference "
              f"cycle, one transient at a maximum step of {walk['step'] * 1e12:.1f} ps")
        changes = window_changes(walk["rows"], walk["labels"], walk["phases"], period)
        print(f"# {names[target]} GHz changes seen on the waveform, ps from the middle of their window: " + ", ".join(
            f"{name} {'none' if offset is None else f'{offset * 1e12:.1f}'}" for name, offset in changes.items()))
        print(f"count_errors_{tag} = {count}")
        print(f"cycles_{tag} = {len(errors)}")

    print(f"# walk at a maximum step of {max_step * 1e12:.1f} ps, {STEP_PER_TAU} tau of the retimer's first flop")
    print(f"worst_phase_error_ui = {worst:.3f}")
    print(f"count_errors = {total_errors}")

    print(spice.cpu_line())


if __name__ == "__main__":
    main()
