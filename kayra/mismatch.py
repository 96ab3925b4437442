import re
from dataclasses import dataclass

import numpy as np

from kayra import measure, spice

SIGMA = 15e-3                        # V, threshold offset of every device
SEEDS = tuple(range(1, 11))
RING_STREAM = 0                      # sampler k draws from stream k + 1
PHASES = 10


# NETLIST

@dataclass(frozen=True)
class Subcircuit:
    name: str
    header: str        # the .subckt line with ports and default parameters
    body: tuple        # device and instance lines, comments dropped


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|^\$|;", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise spice.SimulationError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Every subcircuit of a netlist by lower-case name."""
    library, current = {}, None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise spice.SimulationError(f"subcircuit {current[0]} holds another: {line!r}")
            tokens = line.split()
            if len(tokens) < 2:
                raise spice.SimulationError(f"subcircuit without a name: {line!r}")
            current = (tokens[1].lower(), line, [])
        elif word == ".ends":
            if current is None:
                raise spice.SimulationError(".ends outside a subcircuit")
            library[current[0]] = Subcircuit(current[0], current[1], tuple(current[2]))
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise spice.SimulationError(f"subcircuit {current[0]} has no .ends")
    return library


def tokens_of(line):
    """Whitespace-separated tokens, keeping a braced expression and a spaced `key = value` whole."""
    tokens, depth = [], 0
    for word in line.split():
        joined = tokens and (depth > 0 or word.startswith("=") or tokens[-1].endswith("="))
        if joined:
            tokens[-1] += (" " if depth > 0 else "") + word
        else:
            tokens.append(word)
        depth += word.count("{") - word.count("}")
    if depth != 0:
        raise spice.SimulationError(f"unbalanced braces: {line!r}")
    return tokens


def instance_target(line):
    """Tokens of an X line and the index of its subcircuit name, the last token not a parameter."""
    tokens = tokens_of(line)
    names = [index for index, token in enumerate(tokens[1:], 1) if "=" not in token]
    if len(names) < 2:
        raise spice.SimulationError(f"instance without nodes or subcircuit: {line!r}")
    return tokens, names[-1]


def device_paths(library, cell, prefix=""):
    """Hierarchical names of the transistors below cell, in netlist order."""
    if cell not in library:
        raise spice.SimulationError(f"no subcircuit {cell!r} in the netlist")
    paths = []
    for line in library[cell].body:
        kind = line[0].lower()
        name = line.split()[0].lower()
        if kind == "m":
            raise spice.SimulationError(f"{cell}: {name} is not a BSIM-CMG instance, which must start with N")
        if kind == "n":
            paths.append(prefix + name)
        elif kind == "x":
            tokens, index = instance_target(line)
            paths += device_paths(library, tokens[index].lower(), f"{prefix}{name}.")
    return paths


def shifted_copies(library, cell, tag, shifts, prefix=""):
    """Definitions of a copy of cell, and of every subcircuit below it, for one instance.

    Each transistor gets its own threshold shift from `shifts` (a dict by hierarchical name).
    BSIM-CMG lowers the threshold of either polarity by delvtrand, so the instance parameter is
    the negated shift. Returns the name of the top copy and the definitions, children first.
    """
    if cell not in library:
        raise spice.SimulationError(f"no subcircuit {cell!r} in the netlist")
    original = library[cell]
    name = f"{cell}_{tag}"
    definitions, body = [], []
    for line in original.body:
        kind = line[0].lower()
        device = line.split()[0].lower()
        if kind == "n":
            if re.search(r"\bdelvtrand\s*=", line, re.I):
                raise spice.SimulationError(f"{cell}: {device} already sets delvtrand")
            body.append(f"{line} delvtrand={-shifts[prefix + device]:.6e}")
        elif kind == "x":
            tokens, index = instance_target(line)
            child, below = shifted_copies(library, tokens[index].lower(), f"{tag}_{device}", shifts,
                                          f"{prefix}{device}.")
            definitions += below
            tokens[index] = child
            body.append(" ".join(tokens))
        else:
            body.append(line)
    header = original.header.split()
    header[1] = name
    definitions.append("\n".join([" ".join(header)] + body + [f".ends {name}"]))
    return name, definitions


# SEEDED DRAWS

def threshold_shifts(seed, stream, count, sigma=SIGMA):
    """Threshold shifts in V, normal with the given sigma, the same for the same seed and stream."""
    for value, what in ((seed, "seed"), (stream, "stream"), (count, "count")):
        if not isinstance(value, (int, np.integer)) or isinstance(value, bool) or value < 0:
            raise ValueError(f"{what} must be a non-negative integer, got {value!r}")
    if not (np.isfinite(sigma) and sigma > 0):
        raise ValueError(f"sigma must be positive, got {sigma!r}")
    return np.random.default_rng([int(seed), int(stream)]).normal(0.0, sigma, int(count))


def instance_shifts(library, cell, seed, stream, sigma=SIGMA):
    """Shift of every transistor below one instance of cell, by hierarchical name."""
    paths = device_paths(library, cell)
    if not paths:
        raise spice.SimulationError(f"subcircuit {cell!r} holds no transistor")
    return dict(zip(paths, threshold_shifts(seed, stream, len(paths), sigma)))


# SAMPLER TRIP POINT

def decisions(time, output, edges, delay, vdd, resolved=0.2):
    """Sampler output read `delay` after each rising REF edge, as 0 or 1.

    An output still within `resolved` of mid-supply at that time has not decided, and raises.
    """
    edges = np.atleast_1d(np.asarray(edges, dtype=float))
    if edges.size == 0:
        raise ValueError("no REF edge to read a decision at")
    if not (np.isfinite(delay) and delay > 0):
        raise ValueError(f"read delay must be positive, got {delay!r}")
    time, output = np.asarray(time, dtype=float), np.asarray(output, dtype=float)
    if not np.all(np.isfinite(output)):
        raise ValueError("non-finite sample in the sampler output")
    at = edges + delay
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise ValueError(f"decision time outside the record ({time[0]} to {time[-1]} s)")
    volts = np.interp(at, time, output)
    unresolved = np.abs(volts / vdd - 0.5) < 0.5 - resolved
    if np.any(unresolved):
        raise ValueError(f"sampler output undecided at {at[unresolved]} s: {volts[unresolved]} V")
    return (volts > vdd / 2).astype(int)


def bisect_trips(decide, low, high, steps, count):
    """Trip levels of `count` samplers by bisection, each step one decision of every sampler.

    decide(levels) returns one decision (1 when the input was above the trip point) for each
    sampler. Both ends of each final bracket must have been tried, so a trip point outside
    low..high, where every decision agrees, raises rather than ending at the edge of the span.
    """
    if not (np.isfinite(low) and np.isfinite(high) and high > low):
        raise ValueError(f"search span {low!r}..{high!r} is not a rising pair of finite levels")
    if steps < 1 or count < 1:
        raise ValueError("a search needs at least one step and one sampler")
    lows, highs = np.full(count, float(low)), np.full(count, float(high))
    seen_low, seen_high = np.zeros(count, bool), np.zeros(count, bool)
    for _ in range(steps):
        levels = 0.5 * (lows + highs)
        bits = np.asarray(decide(levels))
        if bits.shape != (count,) or not np.all(np.isin(bits, (0, 1))):
            raise ValueError(f"expected {count} decisions of 0 or 1, got {bits!r}")
        above = bits.astype(bool)
        highs = np.where(above, levels, highs)
        lows = np.where(above, lows, levels)
        seen_high |= above
        seen_low |= ~above
    missing = np.flatnonzero(~(seen_low & seen_high))
    if missing.size:
        raise ValueError(f"samplers {missing.tolist()} decided the same way at every level; "
                         f"their trip points lie outside {low:.4f}..{high:.4f} V")
    return 0.5 * (lows + highs)


# PHASE QUANTISER

def decision_edges():
    """Node and direction of the ten decisions in one period, from the rising edge of p0.

    Node k is inverted k times from p0, so the first half cycle has rising edges on even nodes
    and falling edges on odd ones, and the second half the opposite.
    """
    return [(j % 5, "rise" if (j % 5 + j // 5) % 2 == 0 else "fall") for j in range(PHASES)]


def decision_times(time, nodes, trips, start, stop, skip=0):
    """The ten decision times of one period and the next rising decision of p0.

    Each node's crossings are taken at its own sampler's trip level. The period begins at the
    rising crossing of p0 that follows `skip` others after start, and every crossing used must
    lie before stop.
    """
    if len(nodes) != 5 or len(trips) != 5:
        raise ValueError("five node waveforms and five trip levels are needed")
    if not np.all(np.isfinite(trips)):
        raise ValueError("non-finite trip level")
    first = measure.crossings(time, nodes[0], trips[0], "rise")
    first = first[first >= start]
    if first.size < skip + 2 or first[skip + 1] > stop:
        raise spice.SimulationError(
            f"no whole period of p0 after {skip} rising crossings between {start * 1e9:.3f} and "
            f"{stop * 1e9:.3f} ns")
    origin = first[skip]
    times = [origin]
    for k, edge in decision_edges()[1:]:
        found = measure.crossings(time, nodes[k], trips[k], edge)
        found = found[found > origin]
        if found.size == 0 or found[0] > stop:
            raise spice.SimulationError(f"no {edge} crossing of p{k} at {trips[k]:.4f} V within the period")
        times.append(found[0])
    times.append(first[skip + 1])
    return np.array(times)


def quantiser_dnl(times):
    """DNL in LSB of each of the ten spacings, from eleven decision times spanning one period.

    The times follow the decision order, so a swapped pair shows as a negative spacing and a
    DNL below -1 rather than being sorted away.
    """
    times = np.asarray(times, dtype=float)
    if times.shape != (PHASES + 1,):
        raise ValueError(f"{PHASES + 1} decision times are needed, got shape {times.shape}")
    if not np.all(np.isfinite(times)):
        raise ValueError("non-finite decision time")
    period = times[-1] - times[0]
    if not period > 0:
        raise ValueError("the period is not positive")
    return np.diff(times) / (period / PHASES) - 1.0


def worst(results):
    """Key, spacing index and DNL of the largest DNL magnitude over a dict of DNL arrays."""
    if not results:
        raise ValueError("no results to pick from")
    best = None
    for key, values in results.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"result {key!r} is empty or not finite")
        index = int(np.argmax(np.abs(values)))
        if best is None or abs(values[index]) > abs(best[2]):
            best = (key, index, float(values[index]))
    return best
