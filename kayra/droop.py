from dataclasses import dataclass

import numpy as np

from kayra import measure, osc, spice

START_CYCLES = 1         # ring start-up periods left out before the settled ones
CYCLES = 2               # periods judged after the drop starts
SPREAD = 0.3             # least spread of REF-high fractions that a line through them needs


@dataclass(frozen=True)
class Stretch:
    before: tuple        # (period in s, REF-high fraction, clear of REF edges) of each settled period
    periods: tuple       # s, the periods that end at the first CYCLES rising edges after the drop
    fractions: tuple     # REF-high fraction of each of those
    references: tuple    # s, settled period before the drop in the same REF state
    stretches: tuple     # %

    @property
    def pct(self):
        return max(self.stretches)


# EDGES

def ring_rises(time, node, supply):
    """Rising edges of a ring node at mid-swing of the supply it runs from, sample by sample."""
    time = np.asarray(time, dtype=float)
    node = np.asarray(node, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if node.shape != supply.shape:
        raise ValueError(f"node has {node.size} samples and supply {supply.size}")
    if supply.size and np.min(supply) <= 0:
        raise ValueError("the supply must stay positive")
    return measure.crossings(time, node - 0.5 * supply, 0.0, "rise")


def reference_edges(time, ref, supply):
    """Rising and falling edges of REF at mid-swing of the supply."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(ref, dtype=float) - 0.5 * np.asarray(supply, dtype=float)
    return (measure.crossings(time, difference, 0.0, "rise"),
            measure.crossings(time, difference, 0.0, "fall"))


def held_high(time, ref, supply):
    """REF edges of a record in which REF was held high: one rise at the record's start.

    REF at or below mid-swing of the supply anywhere in the record raises, because the periods
    would then not all share one REF state.
    """
    time = np.asarray(time, dtype=float)
    ref = np.asarray(ref, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if not (time.size >= 2 and ref.shape == time.shape and supply.shape == time.shape):
        raise ValueError(f"time, REF and supply need one sample each, at least two: "
                         f"{time.size}, {ref.size}, {supply.size}")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(supply))):
        raise ValueError("non-finite REF or supply sample")
    low = np.flatnonzero(ref <= 0.5 * supply)
    if low.size:
        raise spice.SimulationError(f"REF held high fell to mid-swing at {time[low[0]] * 1e9:.4f} ns")
    return np.array([time[0]]), np.array([])


def high_fraction(begin, end, ref_rises, ref_falls):
    """Share of [begin, end] during which REF is high. REF is low before its first edge if that rises."""
    rises = measure.edge_times(ref_rises, "REF rises")
    falls = measure.edge_times(ref_falls, "REF falls")
    if not (np.isfinite(begin) and np.isfinite(end) and end > begin):
        raise ValueError(f"interval {begin}..{end} is empty or not finite")
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    levels = [level for _, level in edges]
    if any(a == b for a, b in zip(levels, levels[1:])):
        raise ValueError("REF rises and falls do not alternate")
    level = 1 - levels[0] if levels else 0
    high, now = 0.0, begin
    for moment, after in edges:
        if moment >= end:
            break
        if moment > now:
            high += level * (moment - now)
            now = moment
        level = after
    high += level * (end - now)
    return high / (end - begin)


# STRETCH

def clear_of_edges(begin, end, ref_rises, ref_falls, guard=osc.EDGE_GUARD):
    """True when no REF edge falls inside a period or within the sampler's decision time before it."""
    edges = np.concatenate([measure.edge_times(ref_rises, "REF rises"), measure.edge_times(ref_falls, "REF falls")])
    return not np.any((edges > begin - guard) & (edges < end))


def reference_period(before, fraction, clear):
    """Settled period before the drop for a period with the given REF-high fraction.

    A period clear of REF edges takes the mean of the settled periods clear of edges in its own
    REF state. Any other takes a line through all settled periods against their REF-high fractions,
    which needs periods in both states.
    """
    periods = np.array([period for period, _, _ in before], dtype=float)
    fractions = np.array([share for _, share, _ in before], dtype=float)
    clears = np.array([flag for _, _, flag in before], dtype=bool)
    if clear:
        same = clears & (np.abs(fractions - fraction) < 0.5)
        if np.any(same):
            return float(np.mean(periods[same]))
    if len(periods) < 2 or np.ptp(fractions) < SPREAD:
        raise spice.SimulationError(
            f"no settled period before the drop in the REF state of a period {fraction:.2f} high"
            f"{'' if clear else ' across a REF edge'}, and their REF-high fractions "
            f"{np.round(fractions, 2).tolist()} give no line")
    slope, intercept = np.polyfit(fractions, periods, 1)
    return float(intercept + slope * fraction)


def stretch(rises, drop, ref_rises, ref_falls, skip=START_CYCLES, cycles=CYCLES):
    """Stretch of the periods that end at the first `cycles` rising edges after the drop starts.

    Each is compared with the settled period before the drop in its own REF state, because the
    samplers load the ring more while REF is high. Settled periods follow the first `skip` of the
    run and end by the drop.
    """
    rises = measure.edge_times(rises, "ring rises")
    if not np.isfinite(drop):
        raise ValueError("drop time must be finite")
    if skip < 0 or cycles < 1:
        raise ValueError(f"skip {skip} and cycles {cycles} must be at least 0 and 1")
    after = np.flatnonzero(rises > drop)
    if len(after) < cycles:
        raise spice.SimulationError(f"{len(after)} rising edges after the drop, need {cycles}")
    if after[0] < 1:
        raise spice.SimulationError("no rising edge before the drop")

    def state(begin, end):
        return (high_fraction(begin, end, ref_rises, ref_falls),
                clear_of_edges(begin, end, ref_rises, ref_falls))

    before = [(float(rises[i + 1] - rises[i]),) + state(rises[i], rises[i + 1])
              for i in range(skip, after[0] - 1)]
    if not before:
        raise spice.SimulationError(f"no settled period before the drop after the first {skip}")
    ends = after[:cycles]
    periods = rises[ends] - rises[ends - 1]
    states = [state(rises[i - 1], rises[i]) for i in ends]
    references = [reference_period(before, *found) for found in states]
    stretches = [100.0 * (period / reference - 1.0) for period, reference in zip(periods, references)]
    return Stretch(before=tuple(before), periods=tuple(float(p) for p in periods),
                   fractions=tuple(share for share, _ in states), references=tuple(references),
                   stretches=tuple(stretches))


def least(stretches):
    """The code with the smallest stretch, and that stretch in %."""
    if not stretches:
        raise ValueError("no stretches to compare")
    values = {code: float(value) for code, value in stretches.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError(f"a stretch is not finite: {values}")
    code = min(values, key=values.get)
    return code, values[code]
