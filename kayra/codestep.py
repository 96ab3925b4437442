import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from kayra import measure, osc, spice

TAPS = osc.TAPS          # every tap's rising edges are judged
POINTS = 32              # planned steps of a walk, one fifth of the cycle apart on the taps
AFTER_CYCLES = 1         # judged periods after the one that holds the step
SETTLED_CYCLES = 1       # settled periods before each change
MOVE_CYCLES = 1          # spare periods after an unjudged code move
START_CYCLES = 2         # the ring starts at once from alternate levels
END_CYCLES = 1           # spare periods at the end of a walk
MARGIN = 0.1             # cycles past a segment's whole periods, so every tap keeps them
MOVE_PHASE = 0.5         # phase of every unjudged move within a fifth of the cycle
POOL_LEAST = 5           # settled periods each code needs across its walk
SETTLE_LIMIT = 0.5       # percent, largest departure of a settled period from its code's median
CALIBRATION_MARGIN = 1.25  # rough tuning line against the ring, 3 to 16% slow at every corner
GAP_LIMIT = 1.0 / 128    # largest hole left by the measured step phases in the cycle
CHUNK = 8                # points a placed deck, so that no deck drifts far from its plan
SINGLE_WALKS = ("hop",)  # walks whose every step is placed in a deck of its own
FILL_MOST = 4 * POINTS   # single steps a round of fills may take for the holes left
FILL_ROUNDS = 3          # rounds of fills, each from the holes the decks so far left
AIM_REACH = 0.05         # cycles, farthest earlier fill whose landing aims a new one
TOP, BOTTOM = 240, 15    # fine codes at which the logic hops
LINE_LOAD = 2e-15        # output flop node and its wire, behind the 1 kohm flop drive
GUIDE_SPAN = 60e-12      # kit buffer delay and bank settling after a code change
GUIDE_SPACING = 7.5e-12  # between guide corners where the maximum step is already short
DENSE_SPACING = 5e-12    # between guide corners through code changes otherwise
DENSE_ABOVE = 2.5e-12    # maximum step above which the changes need dense corners
CLOSER = 2               # guide corners this many times closer in a deck run again after a stop
PILOT_POINTS = range(2)  # points whose walks measure every code before the others are placed
PILOT_SPARE = 1          # more settled periods in each segment of a pilot walk
HOLD_TIME = 30e-9        # one hop of each band set held this long
HOLD_LIMIT = 0.1         # percent, band a held hop's periods must settle into
HOLD_TAIL = 5            # last periods of a hold that give its settled period
HOLD_PHASE = 0.5         # the held hop sits mid-period
# A thirtieth of the period moved the periods through a hop by up to 0.5% and beat with the time grid.
STEPS_PER_PERIOD = 60
LATCH_NODES = ("ia", "ib", "q", "qb", "nq", "nb", "out")  # sampler output side, still with REF held low
LATCH_INPUTS = ("sa", "sb")  # sense nodes the output side sees through its gates only


# SETTLED PERIODS

def settled_level(periods):
    """Median settled period and the largest departure from it in percent."""
    level = np.asarray(periods, dtype=float)
    if level.size == 0 or not np.all(np.isfinite(level)) or np.any(level <= 0):
        raise ValueError("settled periods must be a finite, positive, non-empty list")
    middle = float(np.median(level))
    return middle, 100.0 * float(np.max(np.abs(level / middle - 1.0)))


def settling(periods, index, limit=HOLD_LIMIT, tail=HOLD_TAIL):
    """How the periods after a change held to the end of the record settle.

    Period `index` holds the change. The settled period is the mean of the last `tail`, and the
    result is (settled period, departure of each period after the change from it in percent,
    the period after the change, counted from one, from which every one stays within `limit`).
    Periods of the tail
    that still spread by more than half the limit have not settled, which raises.
    """
    periods = np.asarray(periods, dtype=float)
    if periods.ndim != 1 or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError("periods must be a finite, positive list")
    if not (isinstance(index, (int, np.integer)) and 0 <= index) or not limit > 0 or tail < 2:
        raise ValueError("the change must hold a period of the list, with a positive limit and a tail of two")
    after = periods[index + 1:]
    if after.size < tail + 2:
        raise spice.SimulationError(f"{after.size} periods after the change, need {tail + 2}")
    settled = float(np.mean(after[-tail:]))
    departure = 100.0 * (after / settled - 1.0)
    if np.ptp(departure[-tail:]) > limit / 2:
        raise spice.SimulationError(f"the last {tail} periods of the hold spread "
                                    f"{np.ptp(departure[-tail:]):.3f}%, so it has not settled")
    outside = np.flatnonzero(np.abs(departure) > limit)
    return settled, departure, int(outside[-1]) + 2 if outside.size else 1


# ONE STEP

@dataclass(frozen=True)
class StepWindow:
    index: int         # period that holds the step
    phase: float       # step from the last rising edge, in the settled period before it

    def judged(self):
        return range(self.index - 1, self.index + AFTER_CYCLES + 1)


@dataclass(frozen=True)
class StepFigure:
    short_pct: float   # worst period of the window against the shorter settled period
    worst: int         # that period, counted from the one holding the step
    phase: float
    before: float      # s, settled periods
    after: float


def short_pct(periods, window, before, after):
    """Shortfall of the worst judged period, in percent of the shorter settled period."""
    periods = np.asarray(periods, dtype=float)
    if periods.ndim != 1 or not (np.all(np.isfinite(periods)) and np.all(periods > 0)):
        raise ValueError("periods must be finite and positive")
    if not (np.isfinite(before) and np.isfinite(after) and before > 0 and after > 0):
        raise ValueError("settled periods must be finite and positive")
    judged = list(window.judged())
    if judged[0] < 0 or judged[-1] >= periods.size:
        raise ValueError(f"periods {judged[0]}..{judged[-1]} lie outside the {periods.size} measured")
    shortfall = 100.0 * (1.0 - periods[judged] / min(before, after))
    worst = int(np.argmax(shortfall))
    return StepFigure(float(shortfall[worst]), judged[worst] - window.index, window.phase, before, after)


def worst_of(found):
    """The (point, figure) pair with the largest shortfall."""
    found = list(found)
    if not found:
        raise ValueError("no step figures")
    if not all(np.isfinite(figure.short_pct) for _, figure in found):
        raise ValueError("a step figure is not a finite number")
    return max(found, key=lambda item: item[1].short_pct)


def largest_gap(phases):
    """Largest hole between phases around the cycle, as a fraction of it."""
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0 or not np.all(np.isfinite(phases)):
        raise ValueError("phases must be a finite, non-empty list")
    ordered = np.sort(np.mod(phases, 1.0))
    return float(np.max(np.diff(np.append(ordered, ordered[0] + 1.0))))


# WALKS

@dataclass(frozen=True)
class Change:
    kind: str          # "fine" or "hop"
    direction: str
    point: int


@dataclass(frozen=True)
class Walk:
    name: str
    codes: list        # (band, fine) held in each segment
    changes: list      # Change into each segment, None for the first one and for unjudged moves


@dataclass(frozen=True)
class Plan:
    name: str
    fine_band: int     # band of the fine steps, None for a plan of hops only
    hop_band: int      # hops go between this band and the next slower one

    def hop_codes(self, hop):
        """Codes before and after each hop with its re-centre: faster band first, then slower."""
        low, high = self.hop_band, self.hop_band + 1
        if not 0 < hop < TOP - BOTTOM:
            raise ValueError(f"band step of {hop} fine codes leaves no hop inside the fine range")
        return (high, BOTTOM), (low, BOTTOM + hop), (low, TOP), (high, TOP - hop)

    def walks(self, hop, points=range(POINTS)):
        """The fine walk, 127 and 128 in turn, and the hop walk, both hops with a move after each."""
        found = []
        if self.fine_band is not None:
            fine = self.fine_band
            codes, changes = [(fine, 127)], [None]
            for point in points:
                codes += [(fine, 128), (fine, 127)]
                changes += [Change("fine", "127->128", point), Change("fine", "128->127", point)]
            found.append(Walk("fine", codes, changes))

        start, faster, top, slower = self.hop_codes(hop)
        low, high = self.hop_band, self.hop_band + 1
        codes, changes = [start], [None]
        for point in points:
            codes += [faster, top, slower, start]
            changes += [Change("hop", f"{high}->{low}", point), None, Change("hop", f"{low}->{high}", point), None]
        found.append(Walk("hop", codes[:-1], changes[:-1]))
        return found


# The 15|16 hop carries every band bit, 7|8 every bit but the top one, whose re-centre is a larger
# share of the period, and 0|1 is the fastest hop.
PLANS = (Plan("middle", fine_band=16, hop_band=15), Plan("fastest", fine_band=0, hop_band=0),
         Plan("quarter", fine_band=None, hop_band=7))


def target_phase(change, phases=None):
    """Planned phase of a change on t0: its own point within the first fifth, or where `phases` puts it."""
    if phases is not None:
        return phases[change.kind, change.direction, change.point]
    return (change.point + 0.5) / POINTS / len(TAPS)


def rest_phases(walk, times, edges, points):
    """Phases of the other points, spread evenly round the cycle from the first pilot point's.

    The five stages are alike and the code lines reach them together, so a step lands on the taps
    a fifth of the cycle apart, and a step's phase counts modulo a fifth. The pilot's points land
    wherever its rough tuning line puts them, which at a fifth's scale can be anywhere, so the
    rest take an even grid of their own, offset half a spacing from the first pilot point. The
    phases returned lie in the first fifth.
    """
    fifth = 1.0 / len(TAPS)
    rest = [point for point in range(POINTS) if point not in points]
    found = {}
    for position in range(1, len(walk.codes)):
        change = walk.changes[position]
        if change is not None:
            found.setdefault((change.kind, change.direction), {})[change.point] = \
                ring_phase(edges, times[position - 1]) % fifth / fifth
    phases = {}
    for (kind, direction), landed in found.items():
        if sorted(landed) != sorted(points):
            raise ValueError(f"the pilot walk lacks points of {kind} {direction}")
        first = landed[min(points)]
        for number, point in enumerate(rest):
            phases[kind, direction, point] = float((first + (number + 0.5) / len(rest)) % 1.0 * fifth)
    return phases


def segment_keys(walk):
    """The change that opens each segment, by the codes on both sides of it, and the ring's start."""
    return [("start", tuple(walk.codes[0]))] + [(tuple(walk.codes[position - 1]), tuple(walk.codes[position]))
                                                for position in range(1, len(walk.codes))]


def schedule(walk, period, corrections=None, phases=None, spare=0, spacing=None):
    """Change times of a walk and its stop time, from a period for each code.

    The ring's phase on t0 is carried from change to change. Each segment runs its whole periods,
    `spare` more and MARGIN, so that every tap holds them wherever its edges fall, and then on to
    the next change's phase, which may move by whole multiples of `spacing` cycles (a fifth unless
    given, since the taps repeat a step a fifth apart). Every unjudged move lands at one phase, so
    that the pilot measures the cycles its transient adds, which change with the phase once a bank
    takes a line only in each stage's window.

    The ring starts with a rising edge near time zero. Corrections, in cycles by segment key, are
    what the ring ran beyond the plan in a segment of a pilot walk, from the periods that hold a
    change and the unsettled period after it.
    """
    if not (isinstance(spare, (int, np.integer)) and spare >= 0):
        raise ValueError(f"spare periods must be a whole number, not negative, got {spare!r}")
    spacing = 1.0 / len(TAPS) if spacing is None else spacing
    if not 0 < spacing <= 1:
        raise ValueError(f"phase spacing must lie in (0, 1], got {spacing!r}")
    corrections = corrections or {}
    keys = segment_keys(walk)
    time, phase, times = 0.0, 0.0, []
    for position in range(1, len(walk.codes) + 1):
        if position == 1:
            whole = START_CYCLES + SETTLED_CYCLES + 1 + spare
        else:
            change = walk.changes[position - 1]
            whole = 1 + (AFTER_CYCLES if change is not None else MOVE_CYCLES) + SETTLED_CYCLES + spare
        least = phase + whole + MARGIN
        if position == len(walk.codes):
            target = least + END_CYCLES
        elif walk.changes[position] is None:
            target = least + (MOVE_PHASE / len(TAPS) - least) % spacing
        else:
            target = least + (target_phase(walk.changes[position], phases) - least) % spacing
        run = target - phase - corrections.get(keys[position - 1], 0.0)
        if run < 0:
            raise ValueError(f"a correction of {corrections[keys[position - 1]]:.2f} cycles leaves no segment")
        time += run * period(*walk.codes[position - 1])
        phase = target
        times.append(time)
    # the ring takes a change at the source's mid-swing
    return [time - osc.EDGE / 2 for time in times[:-1]], times[-1]


def ring_phase(edges, time):
    """Cycles the ring has run from its first rising edge to a time.

    The share of the period under way is taken in the whole period before it, since a change at
    that time stretches or cuts the period that holds it.
    """
    edges = measure.edge_times(edges)
    index = int(np.searchsorted(edges, time, side="right")) - 1
    if index < 1 or index >= edges.size - 1:
        raise spice.SimulationError(f"{time * 1e9:.4f} ns lies outside the rising edges of the record")
    return index + (time - edges[index]) / (edges[index] - edges[index - 1])


def corrections_of(decks, period):
    """Mean of what the ring ran beyond the plan in each kind of segment of the pilot decks, in cycles."""
    found = {}
    for deck in decks:
        keys = segment_keys(deck.walk)
        time, phase = 0.0, 0.0
        for position, moment in enumerate(deck.times):
            actual = ring_phase(deck.edges["t0"], moment)
            planned = (moment - time) / period(*deck.walk.codes[position])
            found.setdefault(keys[position], []).append(actual - phase - planned)
            time, phase = moment, actual
    return {key: float(np.mean(values)) for key, values in found.items()}


@dataclass(frozen=True)
class WalkWindows:
    steps: dict        # position -> StepWindow of every judged change
    pools: dict        # code -> period indices settled at that code
    short_segments: int  # segments left with no settled period by the ring's drift from the plan


def walk_windows(edges, times, walk):
    """Step windows and settled periods of a walk from the ring's rising edges and the change times.

    A change is taken at the source's mid-swing. The periods of a segment count as settled from
    its recovery to the period before the next change. A judged window that reaches the next
    change, or a change outside the record, raises.
    """
    edges = measure.edge_times(edges)
    times = np.asarray(times, dtype=float)
    if times.size != len(walk.codes) - 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError("one increasing, finite change time is needed for each change of the walk")
    moments = times + osc.EDGE / 2
    holding = np.searchsorted(edges, moments, side="right") - 1
    if holding[0] < START_CYCLES + 1 or holding[-1] + AFTER_CYCLES + 1 >= edges.size - 1:
        raise spice.SimulationError("a code change lies outside the rising edges of the record")
    bounds = list(holding) + [edges.size - 1]

    steps, pools, short = {}, {}, 0
    for position, code in enumerate(walk.codes):
        change = walk.changes[position]
        if position == 0:
            first = START_CYCLES
        else:
            index = int(holding[position - 1])
            first = index + 1 + (AFTER_CYCLES if change is not None else MOVE_CYCLES)
            if change is not None:
                if index + AFTER_CYCLES >= bounds[position]:
                    raise spice.SimulationError(
                        f"{walk.name} walk: the step at {moments[position - 1] * 1e9:.4f} ns in period {index} "
                        f"leaves no room before the next change in period {bounds[position]}")
                phase = (moments[position - 1] - edges[index]) / (edges[index] - edges[index - 1])
                steps[position] = StepWindow(index, float(phase))
        span = range(first, int(bounds[position]))
        if len(span) == 0:
            short += 1
        pools.setdefault(tuple(code), []).extend(span)
    return WalkWindows(steps, pools, short)


# CALIBRATION

@dataclass(frozen=True)
class Line:
    """Settled periods of a band pair, linear in the fine code, from three codes on the ring."""
    band: int          # faster band of the pair
    bottom: float      # s, slower band at the bottom hop code
    top: float         # s, slower band at the top hop code
    top_fast: float    # s, faster band at the top hop code

    def slope(self):
        return (self.top - self.bottom) / (TOP - BOTTOM)

    def period(self, band, fine):
        if band not in (self.band, self.band + 1):
            raise ValueError(f"band {band} is outside the calibrated pair {self.band}, {self.band + 1}")
        slower = self.bottom + self.slope() * (fine - BOTTOM)
        return slower - (self.top - self.top_fast if band == self.band else 0.0)

    def hop(self):
        """Fine codes worth one band step (H), at the top hop code."""
        if not (self.slope() > 0 and self.top > self.top_fast):
            raise spice.SimulationError("the period does not grow with the fine code and the band")
        return int(round((self.top - self.top_fast) / self.slope()))


def settled_in(edges, start, stop, skip):
    """Mean of the last two whole periods in [start, stop] after `skip` whole ones."""
    inside = np.flatnonzero((edges[:-1] >= start) & (edges[1:] <= stop))
    if inside.size < skip + 2:
        raise spice.SimulationError(f"{inside.size} whole periods in {start * 1e9:.3f}..{stop * 1e9:.3f} ns, "
                                    f"need {skip + 2}")
    return float(np.mean(np.diff(edges)[inside[-2:]]))


def calibrate(plan, folder, corner, estimate, options):
    low, high = plan.hop_band, plan.hop_band + 1
    codes = [(low, TOP), (high, TOP), (high, BOTTOM)]
    lengths = [(START_CYCLES if index == 0 else 1 + MOVE_CYCLES) + 3 for index in range(len(codes))]
    times = list(np.cumsum([n * CALIBRATION_MARGIN * estimate.period(*code) for n, code in zip(lengths, codes)]))
    walk = Walk("line", codes, [None] * len(codes))
    # Only settled periods are measured here, so the lines need no kit buffers. With them the middle
    # set's deck at ss took 18 Newton iterations a point through the switch of every band line.
    deck = run_deck(Deck(plan, walk, times[:-1], times[-1]), Path(folder) / f"{plan.name}_line", corner,
                    step_for(codes, estimate), options, buffers=False)
    bounds = [0.0] + times
    periods = [settled_in(deck.edges["t0"], bounds[i], bounds[i + 1], START_CYCLES if i == 0 else MOVE_CYCLES)
               for i in range(len(codes))]
    return Line(low, bottom=periods[2], top=periods[1], top_fast=periods[0])


# DECKS

def step_for(codes, line):
    """Maximum time step of a deck: the bench's own fraction of the shortest period among its codes."""
    return osc.step_for([(int(band), int(fine)) for band, fine in codes], line, STEPS_PER_PERIOD)


@dataclass
class Deck:
    plan: Plan
    walk: Walk
    times: list
    stop: float
    edges: dict = None  # tap -> rising edge times
    closer: int = 1    # guide corners closer than usual, once the deck had to run again


def guide_times(changes, stop, max_step, closer=1):
    """Corners of the guide source through each code change.

    Every corner is a breakpoint, after which the solver cuts its step to a tenth of the distance to
    the next one and doubles it back, so corners 5 ps apart give steps of 0.5 to 2 ps and cost about
    four points each. The fastest decks, at steps under 2.5 ps, ran through every change with
    corners 7.5 ps apart.
    """
    spacing = (DENSE_SPACING if max_step > DENSE_ABOVE else GUIDE_SPACING) / closer
    points = sorted(t for time in changes for t in np.arange(time - 5e-12, time + GUIDE_SPAN, spacing)
                    if 0 < t < stop)
    kept = []
    for t in points:
        if not kept or t - kept[-1] >= spacing / 2:
            kept.append(t)
    return kept


def static_lines(codes):
    """Code lines that hold one level through every code of a deck."""
    levels = np.array([osc.line_levels(int(b), int(f)) for b, f in codes])
    return [line for line, column in zip(osc.LINES, levels.T) if column.all() or not column.any()]


def held_sampler(netlist):
    """The sampler as `sampler_held`, without its output side: the latch, its buffers and the output.

    With REF held low the pair's drains and sa, sb stay precharged, so nothing on the output side
    moves or reaches the ring. Every device with its gate or drain on an output node goes. One that
    reaches the rest other than by a gate on sa or sb, or a kept device left on an output node,
    raises.
    """
    found = re.findall(r"^\.subckt\s+sampler\s.*?^\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
    if len(found) != 1:
        raise spice.SimulationError("the netlist has no single sampler subcircuit")
    kept, dropped = [], []
    for line in found[0].splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Nn" and len(fields) > 4 and \
                (fields[1].lower() in LATCH_NODES or fields[2].lower() in LATCH_NODES):
            dropped.append([node.lower() for node in fields[1:5]])
            continue
        kept.append(fields)
    devices = [fields for fields in kept if fields and fields[0][0] in "Nn"]
    inside = set(LATCH_NODES) | {"vdd", "vss"}
    reaching = [nodes for nodes in dropped
                if not (set(nodes[:1] + nodes[2:]) <= inside and nodes[1] in inside | set(LATCH_INPUTS))]
    if not dropped or reaching or any(node.lower() in LATCH_NODES for fields in devices for node in fields[1:5]):
        raise spice.SimulationError("the sampler's output side does not stand apart from its pair")
    lines = [" ".join(fields) for fields in kept]
    lines[0] = re.sub(r"^\.subckt\s+sampler\b", ".subckt sampler_held", lines[0], flags=re.I)
    return "\n".join(lines) + "\n"


def deck_text(deck, header, netlist, max_step, held=True, buffers=True, closer=1):
    codes = deck.walk.codes
    windows = [(start, start, end) for start, end in zip([0.0] + list(deck.times), list(deck.times) + [deck.stop])]
    # REF is held low through the walk, so the samplers load the ring alike in every period
    if held:
        netlist = netlist + "\n" + held_sampler(netlist)
    text = osc.bench_deck(codes, windows, header, netlist, tuple(TAPS), "codestep.txt", max_step, toggles=[])

    # held samplers
    if held:
        for k in range(len(osc.NODES)):
            instance = f"Xs{k} ref p{k} s{k} vdd 0 sampler\n"
            if text.count(instance) != 1:
                raise spice.SimulationError(f"the bench deck has no single sampler on p{k}")
            text = text.replace(instance, instance.replace(" sampler\n", " sampler_held\n"), 1)

    # guide corners
    found = re.findall(r"^Vguide .*$", text, re.M)
    if len(found) != 1:
        raise spice.SimulationError("the bench deck has no single guide source to replace")
    corners = guide_times(deck.times, deck.stop, max_step, closer)
    guide = "Vguide guide 0 PWL(0 0 " + " ".join(f"{t:.5e} 0" for t in corners) + ")"
    text = text.replace(found[0], guide, 1)

    # A line that never switches is held through the buffer's output resistance instead of the
    # kit buffer, because the buffers are a large share of the deck's cost and only its level matters.
    # Without buffers every line is driven so, for decks that judge no period near a switch.
    for line in static_lines(codes) if buffers else osc.LINES:
        instance = f"X{line} 0 vdd {line}_in {line} {osc.LINE_BUFFERS[line]}"
        if text.count(instance) != 1:
            raise spice.SimulationError(f"the bench deck has no single buffer on line {line}")
        text = text.replace(instance, f"R{line}hold {line}_in {line} {osc.BUFFER_OUTPUT:g}", 1)

    extra = ["* CODE LINE LOADS"] + [f"Cl{line} {line}_in 0 {LINE_LOAD:.1e}" for line in osc.LINES]
    anchor = "\n* RING\nXring "
    if text.count(anchor) != 1:
        raise spice.SimulationError("the bench deck has no single ring instance to insert the line loads before")
    return text.replace(anchor, "\n" + "\n".join(extra) + "\n" + anchor, 1)


def run_deck(deck, folder, corner, max_step, options, held=True, buffers=True):
    header = spice.corner_header(corner, **options)
    netlist = spice.netlist_text(["ring", "sampler", "refrx", *osc.BUFFERS])
    try:
        spice.run(deck_text(deck, header, netlist, max_step, held, buffers), folder, "codestep",
                  stop_ns=deck.stop * 1e9)
    except spice.SimulationError as exc:
        if "timestep too small" not in str(exc).lower():
            raise
        # Newton can fail where the kit buffers and the bank switch together, at change times that
        # moved by a few picoseconds. The ff middle hop walk that stopped so ran through with corners
        # twice as close, and only the periods around each change see them.
        deck.closer = CLOSER
        spice.run(deck_text(deck, header, netlist, max_step, held, buffers, CLOSER), folder, "codestep_closer",
                  stop_ns=deck.stop * 1e9)
    waves = spice.read_wrdata(Path(folder) / "codestep.txt", TAPS)
    deck.edges = {tap: measure.crossings(waves["time"], waves[tap], osc.supply_of(header) / 2, "rise")
                  for tap in TAPS}
    return deck


# JUDGING

@dataclass(frozen=True)
class Hold:
    before: tuple      # code ahead of the held hop
    after: tuple       # code held after it
    change: int        # period that holds the hop
    settled: float     # s, mean of the hold's last periods
    departure: tuple   # percent, each period after the hop against the settled period
    cycles: int        # period after the hop, from one, from which all stay within HOLD_LIMIT

    def second_pct(self):
        """Departure of the second period after the hop from the settled period, in percent."""
        return float(abs(self.departure[1]))


@dataclass(frozen=True)
class PlanResult:
    plan: Plan
    hop: int
    figures: dict      # (kind, direction) -> list of (point, StepFigure)
    recentre: tuple    # settled period change across each hop in fine codes, into the slower band first
    residual: float    # largest departure of a settled period from its code's median, percent
    short_segments: int
    hold: Hold = None
    decks: tuple = ()  # every walk deck, then the held hop's
    line: Line = None


def tap_windows(decks):
    """(deck, tap, windows) for every tap of every deck."""
    found = []
    for deck in decks:
        if deck.edges is None or sorted(deck.edges) != sorted(TAPS):
            raise spice.SimulationError(f"{deck.plan.name} {deck.walk.name} walk: the deck lacks a tap's edges")
        for tap in TAPS:
            found.append((deck, tap, walk_windows(deck.edges[tap], deck.times, deck.walk)))
    return found


def settled_levels(plan, found, least=POOL_LEAST):
    """Each code's settled period over all decks and taps given, and the largest departure from it in percent."""
    groups = {}
    for deck, tap, windows in found:
        periods = np.diff(deck.edges[tap])
        for code, pool in windows.pools.items():
            key = (deck.walk.name, code)
            groups[key] = np.concatenate([groups.get(key, np.array([])), periods[pool]])
    for (name, code), periods in groups.items():
        if periods.size < least:
            raise spice.SimulationError(f"{plan.name} {name} walk: code {code} has {periods.size} settled "
                                        f"periods, need {least}")
    levels, residual = {}, 0.0
    for key, periods in groups.items():
        levels[key], departure = settled_level(periods)
        residual = max(residual, departure)
    return levels, residual


def judge(plan, decks, hop):
    """Figures of every judged step of one plan on every tap, against each code's settled period.

    A figure is labelled by its point and tap, and its phase is the step's on that tap's own cycle.
    """
    found = tap_windows(decks)
    levels, residual = settled_levels(plan, found)
    if residual > SETTLE_LIMIT:
        raise spice.SimulationError(f"{plan.name}: a settled period departs {residual:.2f}% from its code's "
                                    f"median, so the walk does not settle between steps")

    figures = {}
    for deck, tap, windows in found:
        periods = np.diff(deck.edges[tap])
        for position, window in windows.steps.items():
            before = levels[deck.walk.name, tuple(deck.walk.codes[position - 1])]
            after = levels[deck.walk.name, tuple(deck.walk.codes[position])]
            change = deck.walk.changes[position]
            figure = short_pct(periods, window, before, after)
            figures.setdefault((change.kind, change.direction), []).append(((change.point, tap), figure))
    recentre = hop_error(plan, hop, {code: level for (name, code), level in levels.items() if name == "hop"})
    short = sum(windows.short_segments for _, _, windows in found)
    return PlanResult(plan, hop, figures, recentre, residual, short)


# HELD HOP

def released_units(before, after):
    """Band units whose cells a code change releases, each band line weighing its binary cell."""
    return sum(2 ** int(line[1:]) for line in osc.released(before, after) if line.startswith("b"))


def held_hop(plan, hop):
    """The hop of a band set that releases the most band units, whose plates settle slowest.

    Returns its codes before and after and its direction; a tie goes to the hop into the faster band.
    """
    start, faster, top, slower = plan.hop_codes(hop)
    hops = [(start, faster), (top, slower)]
    counts = [released_units(before, after) for before, after in hops]
    before, after = hops[int(counts[1] > counts[0])]
    return before, after, f"{before[0]}->{after[0]}"


def hold_walk(plan, hop):
    before, after, direction = held_hop(plan, hop)
    return Walk("hold", [before, after], [None, Change("settle", direction, 0)])


def hold_schedule(walk, period, hold=HOLD_TIME):
    """Change time and stop of a held hop: the hop mid-period after the start, then `hold` seconds."""
    whole = START_CYCLES + SETTLED_CYCLES + 1
    change = (whole + HOLD_PHASE) * period(*walk.codes[0])
    return [change], change + hold


def judge_hold(deck):
    """Settling of the periods after the held hop, to the end of its record."""
    edges = measure.edge_times(deck.edges["t0"])
    moment = deck.times[0] + osc.EDGE / 2
    index = int(np.searchsorted(edges, moment, side="right")) - 1
    if index < START_CYCLES or index >= edges.size - 1:
        raise spice.SimulationError("the held hop lies outside the rising edges of the record")
    settled, departure, cycles = settling(np.diff(edges), index)
    return Hold(tuple(deck.walk.codes[0]), tuple(deck.walk.codes[1]), index, settled, tuple(departure), cycles)


def hop_error(plan, hop, levels):
    """Settled period after each hop less the one before it, in fine codes, into the slower band first.

    The fine slope comes from the two codes of the walk that share the faster band.
    """
    start, faster, top, slower = plan.hop_codes(hop)
    if not all(code in levels for code in (start, faster, top, slower)):
        raise ValueError("the hop walk lacks a settled period of one of its codes")
    slope = (levels[top] - levels[faster]) / (TOP - BOTTOM - hop)
    if not slope > 0:
        raise spice.SimulationError("the period does not grow with the fine code on the faster band")
    return (levels[slower] - levels[top]) / slope, (levels[faster] - levels[start]) / slope


def hole_phases(found, limit=GAP_LIMIT):
    """Phases that split every hole wider than `limit` between the given phases into holes within it."""
    ordered = np.sort(np.mod(np.asarray(found, dtype=float), 1.0))
    if ordered.size == 0 or not np.all(np.isfinite(ordered)):
        raise ValueError("phases must be a finite, non-empty list")
    arcs = np.diff(np.append(ordered, ordered[0] + 1.0))
    phases = []
    for start, arc in zip(ordered, arcs):
        count = int(np.ceil(arc / limit)) - 1
        phases += [float((start + number * arc / (count + 1)) % 1.0) for number in range(1, count + 1)]
    return phases


def aimed(phase, landings, reach=AIM_REACH):
    """The phase to plan for a step to land at `phase`, from the nearest (planned, landed) pair within reach.

    A step's phase is taken in the period holding it, which its own transient stretches or cuts, so
    a step lands off its plan by an amount that changes slowly round the cycle.
    """
    if not landings:
        return phase
    planned, landed = np.array(landings, dtype=float).T
    distance = np.abs((landed - phase + 0.5) % 1.0 - 0.5)
    nearest = int(np.argmin(distance))
    if distance[nearest] > reach:
        return phase
    return float((phase + planned[nearest] - landed[nearest]) % 1.0)


def single_steps(walk):
    """Every judged change of a walk as a walk of its own, from the code before it."""
    return [Walk(walk.name, [walk.codes[position - 1], walk.codes[position]], [None, walk.changes[position]])
            for position in range(1, len(walk.codes)) if walk.changes[position] is not None]


def fill_walks(plan, hop, name, figures, first, landings=None, limit=GAP_LIMIT):
    """One walk of a single judged step for every hole the decks so far left, with its phase on t0.

    A step after another step lands where that one's transient leaves the ring, which the plan can
    only estimate, so each fill step is the first change of its own walk, from the code before it.
    Earlier fills' (planned, landed) phases on t0 by direction, in `landings`, aim the new ones.
    Points are numbered from `first`. Returns (walk, phases) pairs, none where nothing is left.
    """
    landings = landings or {}
    walk = next(each for each in plan.walks(hop, [first]) if each.name == name)
    found = []
    for single in single_steps(walk):
        change = single.changes[1]
        key = (change.kind, change.direction)
        for phase in hole_phases([figure.phase for _, figure in figures[key]], limit):
            step = replace(change, point=first + len(found))
            phases = {key + (step.point,): aimed(phase, landings.get(key, []))}
            found.append((replace(single, changes=[None, step]), phases))
    if len(found) > FILL_MOST:
        raise spice.SimulationError(f"{plan.name} {name} walk: the decks left {len(found)} holes wider than "
                                    f"{limit:.4f} of the cycle, more than the {FILL_MOST} a round fills")
    return found


def start_corrections(corrections, walks):
    """Corrections with a start for the first code of every walk, the mean of those measured where missing.

    The ring starts alike from alternate levels at every code, so its start runs nearly the same
    share of a cycle beyond the plan (0.583 and 0.589 cycles short at ss, 0 C, on two codes).
    """
    known = [value for key, value in corrections.items() if key[0] == "start"]
    if not known:
        raise ValueError("no start correction measured")
    filled = dict(corrections)
    for walk in walks:
        filled.setdefault(("start", tuple(walk.codes[0])), float(np.mean(known)))
    return filled


def run_plan(plan, folder, corner, estimate, options):
    line = calibrate(plan, folder, corner, estimate, options)
    hop = line.hop()

    def walked(walk, period, corrections, phases, part, spare=0, spacing=None):
        times, stop = schedule(walk, period, corrections, phases, spare, spacing)
        return run_deck(Deck(plan, walk, times, stop), Path(folder) / f"{plan.name}_{walk.name}_{part}", corner,
                        step_for(walk.codes, line), options)

    def held():
        walk = hold_walk(plan, hop)
        times, stop = hold_schedule(walk, line.period)
        return run_deck(Deck(plan, walk, times, stop), Path(folder) / f"{plan.name}_hold", corner,
                        step_for(walk.codes, line), options)

    # The straight line misses the fine bank's bow by up to 0.5%, and the periods that hold a hop
    # run up to 1% off, which moved the steps 0.02 to 0.03 of a period a round at tt. The pilot walks
    # measure every code and segment, and the rest are placed from them. On the binary bank the
    # period that holds a 16->15 hop ran 8 to 12% long at tt, so the uncorrected pilot fell a
    # quarter period behind its plan and lost the settled period before a hop placed just after
    # an edge; each pilot segment therefore gets a spare period. Single steps then go into every
    # hole the others left. The held hop is the longest run, so it starts first.
    with ThreadPoolExecutor(max_workers=6) as pool:
        holding = pool.submit(held)
        pilots = list(pool.map(lambda walk: walked(walk, line.period, None, None, "pilot", PILOT_SPARE),
                               plan.walks(hop, PILOT_POINTS)))
        levels, _ = settled_levels(plan, tap_windows(pilots), least=1)
        rest = [point for point in range(POINTS) if point not in PILOT_POINTS]

        def plans_of(pilot):
            def period(*code):
                return levels[pilot.walk.name, code]

            return period, corrections_of([pilot], period)

        # A hop's own transient moves the ring by up to a few hundredths of a cycle as its phase
        # changes, which no plan knows, and the steps after it drifted across the cycle (ss, 0 C),
        # so every hop step is the first change of its own deck. A fine step moves the ring far
        # less, and its decks take every few points round the cycle, so that neighbouring points
        # sit at nearly the same place in their decks and drift alike.
        count = -(-len(rest) // CHUNK)
        jobs = []
        for pilot in pilots:
            period, corrections = plans_of(pilot)
            phases = rest_phases(pilot.walk, pilot.times, pilot.edges["t0"], PILOT_POINTS)
            walks = [next(each for each in plan.walks(hop, rest[number::count]) if each.name == pilot.walk.name)
                     for number in range(count)]
            if pilot.walk.name in SINGLE_WALKS:
                walks = [single for walk in walks for single in single_steps(walk)]
                corrections = start_corrections(corrections, walks)
            jobs += [pool.submit(walked, walk, period, corrections, phases, f"rest{number}")
                     for number, walk in enumerate(walks)]
        decks = [job.result() for job in jobs]

        # Each round of fills measures the start of the codes it began at, and where its steps
        # landed against their plan, for the next one.
        fills, planned, first = [], {}, POINTS
        for number in range(FILL_ROUNDS):
            placed = judge(plan, pilots + decks + fills, hop)
            landings = {}
            for key, found in placed.figures.items():
                for (point, tap), figure in found:
                    if tap == "t0" and point in planned:
                        landings.setdefault(key, []).append((planned[point], figure.phase))
            jobs = []
            for pilot in pilots:
                period, corrections = plans_of(pilot)
                found = fill_walks(plan, hop, pilot.walk.name, placed.figures, first, landings)
                first += len(found)
                measured = [deck for deck in fills if deck.walk.name == pilot.walk.name]
                corrections.update(corrections_of(measured, period))
                corrections = start_corrections(corrections, [walk for walk, _ in found])
                for step, (walk, phases) in enumerate(found):
                    planned.update({key[2]: phase for key, phase in phases.items()})
                    jobs.append(pool.submit(walked, walk, period, corrections, phases, f"fill{number}_{step}",
                                            spacing=1.0))
            if not jobs:
                break
            fills += [job.result() for job in jobs]
        hold = judge_hold(holding.result())
    result = judge(plan, pilots + decks + fills, hop)
    return replace(result, hold=hold, decks=tuple(pilots + decks + fills + [holding.result()]), line=line)


def check_phases(result):
    """Every planned point on every tap, and no hole in the cycle wider than GAP_LIMIT."""
    wanted = {(point, tap) for point in range(POINTS) for tap in TAPS}
    for key, found in result.figures.items():
        labels = {label for label, _ in found}
        if not wanted <= labels or len(labels) != len(found):
            raise spice.SimulationError(f"{result.plan.name} {key}: {len(wanted - labels)} of the planned "
                                        f"points and taps missing, or one judged twice")
        gap = largest_gap([figure.phase for _, figure in found])
        if gap > GAP_LIMIT:
            raise spice.SimulationError(
                f"{result.plan.name} {key}: step phases leave {gap:.4f} of the cycle untried")


def run_corner(folder, corner="tt", estimate=None, **options):
    estimate = estimate or osc.estimate_for(corner)
    with ThreadPoolExecutor(max_workers=len(PLANS)) as pool:
        results = list(pool.map(lambda plan: run_plan(plan, folder, corner, estimate, options), PLANS))
    for result in results:
        check_phases(result)
    return results


# AGAINST THE WHOLE SAMPLERS

def replay(results, folder, corner, held=False, **options):
    """Every deck of a run again, with the whole samplers unless `held`, judged as the bench judges.

    The held hops run first, and the ratio of their settled periods to the run's scales the change
    times of the walks, so each step lands at nearly the phase it had in the run.
    """
    def rerun(result, deck, name, scale=1.0):
        times = [scale * time for time in deck.times]
        again = Deck(result.plan, deck.walk, times, scale * deck.stop)
        return run_deck(again, Path(folder) / f"{result.plan.name}_{name}", corner,
                        step_for(deck.walk.codes, result.line), options, held)

    with ThreadPoolExecutor(max_workers=4 * len(results)) as pool:
        holds = list(pool.map(lambda result: judge_hold(rerun(result, result.decks[-1], "hold")), results))
        scales = [hold.settled / result.hold.settled for hold, result in zip(holds, results)]
        jobs = [pool.submit(rerun, result, deck, f"{deck.walk.name}_{number}", scale)
                for result, scale in zip(results, scales) for number, deck in enumerate(result.decks[:-1])]
        decks = [job.result() for job in jobs]
    replayed, start = [], 0
    for result, hold in zip(results, holds):
        count = len(result.decks) - 1
        judged = judge(result.plan, decks[start:start + count], result.hop)
        replayed.append(replace(judged, hold=hold, line=result.line))
        start += count
    return replayed
