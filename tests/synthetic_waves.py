import numpy as np

PS = 1e-12
VDD = 0.7
RAMP = 10 * PS


def steps(time, at, values, first=0.0):
    """Holds each value from its time on, with a linear ramp centred on that time."""
    knots, levels, level = [time[0]], [first], first
    for moment, value in zip(at, values):
        knots += [moment - RAMP / 2, moment + RAMP / 2]
        levels += [level, value]
        level = value
    knots.append(time[-1])
    levels.append(level)
    return np.interp(time, knots, levels)


def pulses(time, rises, width):
    at = np.sort(np.concatenate([rises, np.asarray(rises) + width]))
    return steps(time, at, [VDD, 0.0] * len(rises))
