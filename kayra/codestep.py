from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kayra import measure, osc, spice

POINTS = 11              # evenly spaced points of one ring period
AFTER_CYCLES = 2         # judged periods after the one that holds the step
SETTLED_PERIODS = 2      # settled periods on each side, the last one before the step also judged
START_CYCLES = 2         # the ring starts at once from alternate levels
MOVE_CYCLES = 1          # spare periods after an unjudged code move
SPARE_CYCLES = 1         # room for each deck's shift of up to one period
MARGIN = 1.05            # calibrated line against the ring's settled periods
CALIBRATION_MARGIN = 2.0  # rough tuning line against the ring, for the calibration only
NOMINAL_RATIO = 0.01     # REF load on the period, for the calibration only
REF_EDGE = 1e-9          # first rising REF edge at the pin
RATIO_LIMIT = 0.05       # largest believable change of period with the REF state
RATIO_SPREAD = 1.0       # least summed square spread of the REF-high fraction inside windows
GAP_LIMIT = 2.0 / POINTS  # largest hole left by the measured step phases in the cycle
TOP, BOTTOM = 240, 15    # fine codes at which the logic hops
LINE_LOAD = 2e-15        # output flop node and its wire, behind the 1 kohm flop drive
GUIDE_SPAN = 60e-12      # kit buffer delay and bank settling after a code change


# EDGES AND REF STATE

def high_fractions(edges, rises, falls, high_at_start=False):
    """Fraction of each period between successive edges spent with REF high."""
    edges = measure.edge_times(edges)
    rises, falls = measure.edge_times(rises, "REF rises"), measure.edge_times(falls, "REF falls")
    if edges.size < 2:
        raise ValueError("fewer than two edges, so no period")
    toggles = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    intervals, opened = [], -np.inf if high_at_start else None
    for time, rising in toggles:
        if rising == (opened is not None):
            raise ValueError(f"REF {'rises' if rising else 'falls'} twice in a row at {time * 1e9:.4f} ns")
        if rising:
            opened = time
        else:
            intervals.append((opened, time))
            opened = None
    if opened is not None:
        intervals.append((opened, np.inf))
    starts, stops = edges[:-1], edges[1:]
    high = np.zeros(starts.size)
    for begin, end in intervals:
        high += np.clip(np.minimum(stops, end) - np.maximum(starts, begin), 0.0, None)
    return high / (stops - starts)


def normalized(periods, fractions, ratio):
    """Periods brought to the REF-low state, the load of the samplers while REF is high taken out."""
    return np.asarray(periods) / (1.0 + ratio * np.asarray(fractions))


def fit_ratio(windows):
    """Relative period change from REF low to REF high, fitted over settled spans.

    Each span is (periods, fractions) at one code. The log periods take one intercept a window
    and a common slope, so only the spread of the REF-high fraction inside each window counts.
    """
    spread, product = 0.0, 0.0
    for periods, fractions in windows:
        periods, fractions = np.asarray(periods, float), np.asarray(fractions, float)
        if periods.shape != fractions.shape or periods.size == 0:
            raise ValueError("each window needs one REF fraction a period")
        if not (np.all(np.isfinite(periods)) and np.all(periods > 0) and np.all(np.isfinite(fractions))):
            raise ValueError("periods must be finite and positive, fractions finite")
        if np.any(fractions < 0) or np.any(fractions > 1):
            raise ValueError("REF-high fractions must lie in 0..1")
        centred = fractions - fractions.mean()
        spread += float(np.sum(centred ** 2))
        product += float(np.sum(centred * (np.log(periods) - np.log(periods).mean())))
    if spread < RATIO_SPREAD:
        raise spice.SimulationError(
            f"settled windows span too little of the REF cycle to fit its load (spread {spread:.3f})")
    ratio = float(np.expm1(product / spread))
    if abs(ratio) > RATIO_LIMIT:
        raise spice.SimulationError(f"fitted REF load changes the period by {100 * ratio:.2f}%")
    return ratio


# ONE STEP

@dataclass(frozen=True)
class StepWindow:
    index: int         # period that holds the step
    phase: float       # step from the last rising edge, fraction of that period

    def before(self):
        return range(self.index - SETTLED_PERIODS, self.index)

    def judged(self):
        return range(self.index - 1, self.index + AFTER_CYCLES + 1)

    def after(self):
        start = self.index + AFTER_CYCLES + 1
        return range(start, start + SETTLED_PERIODS)


def step_window(edges, step, previous, following, recovery):
    """Periods around a code step at time `step`, checked against the code changes beside it.

    The settled periods before the step begin at least `recovery` periods after the period that
    holds the previous change, and those after it end by the next change. A step outside the record
    or too close to its neighbours raises.
    """
    edges = measure.edge_times(edges)
    if not all(np.isfinite([step, previous, following])) or not previous < step < following:
        raise ValueError(f"step at {step} is not between its neighbours {previous} and {following}")
    index = int(np.searchsorted(edges, step, side="right")) - 1
    if index < 0 or index >= edges.size - 1:
        raise spice.SimulationError(f"step at {step * 1e9:.4f} ns lies outside the rising edges of the record")
    window = StepWindow(index, float((step - edges[index]) / (edges[index + 1] - edges[index])))
    previous_index = int(np.searchsorted(edges, previous, side="right")) - 1
    following_index = int(np.searchsorted(edges, following, side="right")) - 1
    first, last = window.before()[0], window.after()[-1]
    if first < previous_index + 1 + recovery or last + 1 > following_index or last + 1 >= edges.size:
        raise spice.SimulationError(
            f"step at {step * 1e9:.4f} ns: periods {first}..{last} do not fit between the change in period "
            f"{previous_index} (with {recovery} to recover) and the one in period {following_index} "
            f"of {edges.size - 1}")
    return window


@dataclass(frozen=True)
class StepFigure:
    short_pct: float   # worst period of the window against the shorter settled period
    worst: int         # that period, counted from the one holding the step
    phase: float
    before: float      # s, settled periods at REF low
    after: float


def short_pct(periods, fractions, window, ratio):
    """Shortfall in percent of each judged period against the shorter settled period, worst first."""
    periods = np.asarray(periods, dtype=float)
    fractions = np.asarray(fractions, dtype=float)
    if periods.shape != fractions.shape:
        raise ValueError("one REF fraction is needed for each period")
    if window.after()[-1] >= periods.size or window.before()[0] < 0:
        raise ValueError("the window runs past the periods given")
    if not (np.all(np.isfinite(periods)) and np.all(periods > 0)):
        raise ValueError("periods must be finite and positive")
    level = normalized(periods, fractions, ratio)
    before = float(np.mean(level[list(window.before())]))
    after = float(np.mean(level[list(window.after())]))
    judged = list(window.judged())
    shortfall = 100.0 * (1.0 - level[judged] / min(before, after))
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


# SCHEDULE

@dataclass(frozen=True)
class Plan:
    name: str
    fine_band: int     # band of the fine steps
    hop_band: int      # hops go between this band and the next slower one

    def codes(self, hop):
        """Codes in order, and what each change is: a judged step (kind, direction) or an unjudged move."""
        fine, low, high = self.fine_band, self.hop_band, self.hop_band + 1
        if not 0 < hop < TOP - BOTTOM:
            raise ValueError(f"band step of {hop} fine codes leaves no hop inside the fine range")
        codes = [(fine, 127), (fine, 128), (fine, 127), (high, BOTTOM), (low, BOTTOM + hop),
                 (low, TOP), (high, TOP - hop)]
        changes = [None, ("fine", "127->128"), ("fine", "128->127"), None, ("hop", f"{high}->{low}"),
                   None, ("hop", f"{low}->{high}")]
        return codes, changes


PLANS = (Plan("middle", fine_band=16, hop_band=15), Plan("fastest", fine_band=0, hop_band=0))


def segment_cycles(changes, position):
    """Ring cycles the code at `position` must hold, before the deck's shift."""
    if position == 0:
        need = START_CYCLES + SETTLED_PERIODS
    elif changes[position] is None:
        need = 1 + MOVE_CYCLES + SETTLED_PERIODS
    else:
        need = 1 + AFTER_CYCLES + SETTLED_PERIODS
    return need + SPARE_CYCLES


def base_times(codes, changes, estimate, margin=MARGIN):
    """Times of the code changes of the first deck and its stop time."""
    times, now = [], 0.0
    for position, code in enumerate(codes):
        now += segment_cycles(changes, position) * margin * estimate.period(*code)
        times.append(now)
    return times[:-1], times[-1]


def shifts(changes, periods, point):
    """Delays of each code change that put every judged step `point` elevenths of a cycle later.

    `periods` holds the settled period of each code in the first deck. Delaying a change holds the
    code before it longer, which moves the ring's phase in all later codes, so each step's delay
    makes up for the ones before it. Unjudged moves stay where they are.
    """
    if len(periods) != len(changes) or not 0 <= point < POINTS:
        raise ValueError("one period a code and a point in 0..10 are needed")
    delays, lag = [], 0.0
    for position in range(1, len(changes)):
        delay = 0.0
        if changes[position] is not None:
            delay = periods[position - 1] * ((point / POINTS - lag) % 1.0)
        lag += delay * (1.0 / periods[position - 1] - 1.0 / periods[position])
        delays.append(delay)
    return delays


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


def settled_in(edges, fractions, start, stop, skip, ratio=NOMINAL_RATIO):
    """Mean of the last SETTLED_PERIODS periods in [start, stop] after `skip` whole ones, at REF low."""
    inside = np.flatnonzero((edges[:-1] >= start) & (edges[1:] <= stop))
    if inside.size < skip + SETTLED_PERIODS:
        raise spice.SimulationError(f"{inside.size} whole periods in {start * 1e9:.3f}..{stop * 1e9:.3f} ns, "
                                    f"need {skip + SETTLED_PERIODS}")
    chosen = inside[-SETTLED_PERIODS:]
    return float(np.mean(normalized(np.diff(edges)[chosen], fractions[chosen], ratio)))


def calibrate(plan, folder, corner, estimate, options):
    low, high = plan.hop_band, plan.hop_band + 1
    codes = [(low, TOP), (high, TOP), (high, BOTTOM)]
    lengths = [(START_CYCLES if index == 0 else 1 + MOVE_CYCLES) + SETTLED_PERIODS + SPARE_CYCLES
               for index in range(len(codes))]
    times = list(np.cumsum([n * CALIBRATION_MARGIN * estimate.period(*code) for n, code in zip(lengths, codes)]))
    deck = run_deck(Deck(plan, -1, codes, [None] * len(codes), times[:-1], times[-1]),
                    Path(folder) / f"{plan.name}_line", corner, osc.step_for(codes, estimate), options)
    bounds = [0.0] + times
    periods = [settled_in(deck.edges, deck.fractions, bounds[i], bounds[i + 1],
                          START_CYCLES if i == 0 else MOVE_CYCLES) for i in range(len(codes))]
    return Line(low, bottom=periods[2], top=periods[1], top_fast=periods[0])


# DECKS

@dataclass
class Deck:
    plan: Plan
    point: int
    codes: list
    changes: list
    times: list
    stop: float
    edges: np.ndarray = None
    fractions: np.ndarray = None


def change_guide(times):
    """A source whose corners put 1 ps time points through each code change and the bank's response.

    A middle-band tt deck at a 6.8 ps maximum step stopped with a time step too small 24 ps after
    all twelve fine lines switched, and ran through with these points.
    """
    points = [t for time in times for t in np.arange(time - 5e-12, time + GUIDE_SPAN, 1e-12)]
    return ["* TIME POINTS THROUGH THE CODE CHANGES",
            "Vchange change 0 PWL(0 0 " + " ".join(f"{t:.5e} 0" for t in points) + ")",
            "Rchange change 0 1k"]


def deck_text(deck, header, netlist, max_step):
    windows = [(start, start, end) for start, end in zip([0.0] + deck.times, deck.times + [deck.stop])]
    text = osc.bench_deck(deck.codes, windows, header, netlist, ("p0", "ref"), "codestep.txt", max_step,
                          REF_EDGE)
    extra = ["* CODE LINE LOADS"] + [f"Cl{line} {line}_in 0 {LINE_LOAD:.1e}" for line in osc.LINES]
    extra += change_guide(deck.times)
    anchor = "\n* RING\nXring "
    if text.count(anchor) != 1:
        raise spice.SimulationError("the bench deck has no single ring instance to insert the line loads before")
    return text.replace(anchor, "\n" + "\n".join(extra) + "\n" + anchor, 1)


def run_deck(deck, folder, corner, max_step, options):
    header = spice.corner_header(corner, **options)
    netlist = spice.netlist_text(["ring", "sampler", "refrx", osc.BUFFER])
    spice.run(deck_text(deck, header, netlist, max_step), folder, "codestep", stop_ns=deck.stop * 1e9)
    waves = spice.read_wrdata(Path(folder) / "codestep.txt", ["p0", "ref"])
    vdd = osc.supply_of(header)
    time = waves["time"]
    deck.edges = measure.crossings(time, waves["p0"], vdd / 2, "rise")
    rises = measure.crossings(time, waves["ref"], vdd / 2, "rise")
    falls = measure.crossings(time, waves["ref"], vdd / 2, "fall")
    deck.fractions = high_fractions(deck.edges, rises, falls, bool(waves["ref"][0] > vdd / 2))
    return deck


def deck_windows(deck):
    """Step window of every judged change of a deck, keyed by its position."""
    changes, times = deck.changes, [0.0] + deck.times + [deck.stop]
    windows = {}
    for position in range(1, len(changes)):
        if changes[position] is None:
            continue
        before = changes[position - 1]
        recovery = (START_CYCLES if position == 1 else
                    MOVE_CYCLES if before is None else AFTER_CYCLES)
        # code changes land at the source's mid-swing
        step = times[position] + osc.EDGE / 2
        previous = times[position - 1] + (osc.EDGE / 2 if position > 1 else 0.0)
        windows[position] = step_window(deck.edges, step, previous, times[position + 1], recovery)
    return windows


def settled_periods(deck):
    """Mean settled period of each code of a deck, straight from the edges."""
    periods = np.diff(deck.edges)
    windows = deck_windows(deck)
    means = []
    for position in range(len(deck.codes)):
        if position + 1 in windows:
            span = windows[position + 1].before()
        elif position in windows:
            span = windows[position].after()
        else:
            raise spice.SimulationError(f"code {deck.codes[position]} has no judged step beside it")
        means.append(float(np.mean(periods[list(span)])))
    return means


@dataclass(frozen=True)
class PlanResult:
    plan: Plan
    hop: int
    ratio: float
    figures: dict      # (kind, direction) -> list of (point, StepFigure)
    recentre: tuple    # settled period change across each hop in fine codes, into the slower band first
    residual: float    # largest departure of a settled period from its span's mean at REF low, percent


def settled_spans(deck, windows):
    """Periods of each code of a deck clear of every change, from its recovery to the next change."""
    times = [0.0] + deck.times
    holding = [int(np.searchsorted(deck.edges, time + osc.EDGE / 2, side="right")) - 1 for time in times]
    spans = []
    for position, change in enumerate(deck.changes):
        if position == 0:
            first = START_CYCLES
        else:
            first = holding[position] + 1 + (MOVE_CYCLES if change is None else AFTER_CYCLES)
        last = holding[position + 1] - 1 if position + 1 < len(times) else windows[position].after()[-1]
        spans.append(range(first, last + 1))
    return spans


def judge(decks, hop):
    """Figures of every judged step of one plan, with the REF load fitted over all its decks."""
    windows = [(deck, deck_windows(deck)) for deck in decks]
    settled = []
    for deck, found in windows:
        periods = np.diff(deck.edges)
        for span in settled_spans(deck, found):
            if len(span) > 1:
                settled.append((periods[list(span)], deck.fractions[list(span)]))
    ratio = fit_ratio(settled)
    residual = 0.0
    for periods, fractions in settled:
        level = normalized(periods, fractions, ratio)
        residual = max(residual, 100.0 * float(np.max(np.abs(level / np.mean(level) - 1.0))))

    figures, recentre = {}, []
    for deck, found in windows:
        periods = np.diff(deck.edges)
        for position, window in found.items():
            figure = short_pct(periods, deck.fractions, window, ratio)
            figures.setdefault(deck.changes[position], []).append((deck.point, figure))
        recentre.append(hop_error(deck, found, periods, ratio))
    return PlanResult(decks[0].plan, hop, ratio, figures, tuple(np.mean(recentre, axis=0)), residual)


def hop_error(deck, windows, periods, ratio):
    """Settled period after each hop less the one before it, in fine codes, into the slower band first.

    The fine slope comes from the two codes of the deck that share the slower band.
    """
    level = normalized(periods, deck.fractions, ratio)
    mean = {position: (float(np.mean(level[list(w.before())])), float(np.mean(level[list(w.after())])))
            for position, w in windows.items()}
    hops = [p for p in windows if deck.changes[p][0] == "hop"]
    if len(hops) != 2:
        raise ValueError("a deck holds one hop each way")
    faster, slower = hops
    bottom, top = mean[faster][0], mean[slower][1]
    slope = (top - bottom) / (deck.codes[slower][1] - deck.codes[faster - 1][1])
    if not slope > 0:
        raise spice.SimulationError("the period does not grow with the fine code on the slower band")
    return [(mean[slower][1] - mean[slower][0]) / slope, (mean[faster][1] - mean[faster][0]) / slope]


def run_plan(plan, folder, corner, estimate, options):
    line = calibrate(plan, folder, corner, estimate, options)
    hop = line.hop()
    codes, changes = plan.codes(hop)
    times, stop = base_times(codes, changes, line)
    max_step = osc.step_for(codes, line)
    first = run_deck(Deck(plan, 0, codes, changes, times, stop), Path(folder) / f"{plan.name}_0",
                     corner, max_step, options)
    periods = settled_periods(first)

    # The shifted decks depend only on the first, so they run side by side as far as the slots allow.
    def shifted(point):
        moved = [time + delay for time, delay in zip(times, shifts(changes, periods, point))]
        return run_deck(Deck(plan, point, codes, changes, moved, stop), Path(folder) / f"{plan.name}_{point}",
                        corner, max_step, options)

    with ThreadPoolExecutor(max_workers=POINTS - 1) as pool:
        decks = [first] + list(pool.map(shifted, range(1, POINTS)))
    return judge(decks, hop)


def check_phases(result):
    for key, found in result.figures.items():
        if len(found) != POINTS:
            raise spice.SimulationError(f"{result.plan.name} {key}: {len(found)} points, need {POINTS}")
        gap = largest_gap([figure.phase for _, figure in found])
        if gap > GAP_LIMIT:
            raise spice.SimulationError(
                f"{result.plan.name} {key}: step phases leave {gap:.3f} of the cycle untried")


def run_corner(folder, corner="tt", estimate=None, **options):
    estimate = estimate or osc.estimate_for(corner)
    with ThreadPoolExecutor(max_workers=len(PLANS)) as pool:
        results = list(pool.map(lambda plan: run_plan(plan, folder, corner, estimate, options), PLANS))
    for result in results:
        check_phases(result)
    return results
