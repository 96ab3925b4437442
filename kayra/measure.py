import numpy as np

EDGES = ("rise", "fall")


def edge_times(values, name="edge times"):
    """A one-dimensional array of finite, strictly increasing times, or ValueError."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be a one-dimensional array of finite times")
    if values.size > 1 and np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} are not strictly increasing")
    return values


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if time.size == 0:
        raise ValueError("empty waveform")
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples and value {value.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("non-finite sample in waveform")
    if time.size > 1 and np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, value


def crossings(time, value, level, edge):
    """Times at which value crosses level in the given direction, linearly interpolated."""
    if edge not in EDGES:
        raise ValueError(f"unknown edge {edge!r}; expected one of {EDGES}")
    if not np.isfinite(level):
        raise ValueError("level must be finite")
    time, value = _waveform(time, value)

    # A sample lying exactly on the level gives one crossing, at that sample.
    above = value >= level if edge == "rise" else value < level
    index = np.flatnonzero(~above[:-1] & above[1:])
    before, after = value[index], value[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(time, value, level, edge="rise"):
    """Intervals between successive crossings of one direction."""
    edges = crossings(time, value, level, edge)
    if edges.size < 2:
        raise ValueError(f"{edges.size} {edge} crossings of {level}, need at least two")
    return np.diff(edges)


def frequency(time, value, level, skip=0):
    """Mean frequency over the rising crossings after the first skip of them."""
    if skip < 0:
        raise ValueError("skip must not be negative")
    edges = crossings(time, value, level, "rise")[skip:]
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising crossings after skipping {skip}, need at least two")
    return (edges.size - 1) / (edges[-1] - edges[0])


def count_edges(edge_times, start, stop):
    """Number of edges in the interval (start, stop]."""
    edge_times = np.asarray(edge_times, dtype=float)
    if not np.all(np.isfinite(edge_times)):
        raise ValueError("non-finite edge time")
    if not stop >= start:
        raise ValueError(f"stop {stop} is before start {start}")
    return int(np.count_nonzero((edge_times > start) & (edge_times <= stop)))


def levels_at(time, value, at_times, threshold):
    """Logic level (0 or 1) of the waveform at each of at_times."""
    time, value = _waveform(time, value)
    at_times = np.atleast_1d(np.asarray(at_times, dtype=float))
    if not np.all(np.isfinite(at_times)):
        raise ValueError("non-finite sampling time")
    if np.any(at_times < time[0]) or np.any(at_times > time[-1]):
        raise ValueError(f"sampling time outside the waveform ({time[0]} to {time[-1]})")
    return (np.interp(at_times, time, value) > threshold).astype(int)


def bits_at(waves, names, at_times, threshold):
    """Integer word at each of at_times, bit i taken from the signal names[i]."""
    if len(names) == 0:
        raise ValueError("no signal names")
    if "time" not in waves:
        raise ValueError("waveforms carry no time base")
    words = np.zeros(np.atleast_1d(at_times).size, dtype=np.int64)
    for bit, name in enumerate(names):
        if name not in waves:
            raise ValueError(f"no waveform named {name!r}")
        words |= levels_at(waves["time"], waves[name], at_times, threshold).astype(np.int64) << bit
    return words
