"""Reference spur and supply power of a locked run, from its edges and supply current."""

import numpy as np


class SpurError(ValueError):
    pass


def timing_ripple(edges, period):
    """Amplitude in seconds of the edges' timing modulation at 1 / period.

    Edge time against edge count is fitted by a straight line and a sinusoid
    at the reference rate together, so neither a constant frequency error nor
    a window of part periods leaks into the ripple.
    """
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 8:
        raise SpurError(f"{edges.size} edges are too few for a spur")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise SpurError("edge times must be finite and rise")
    if period <= 0:
        raise SpurError("the reference period must be positive")
    if edges[-1] - edges[0] < period:
        raise SpurError("the edges span less than one reference period")
    count = np.arange(edges.size)
    angle = 2 * np.pi * (edges - edges[0]) / period
    basis = np.column_stack([np.ones(edges.size), count, np.cos(angle), np.sin(angle)])
    scale = edges[-1] - edges[0]
    solution = np.linalg.lstsq(basis, (edges - edges[0]) / scale, rcond=None)[0]
    return float(np.hypot(solution[2], solution[3]) * scale)


def spur_dbc(edges, period):
    """Level of each reference sideband against the carrier, in dBc, for narrow-band phase modulation."""
    edges = np.asarray(edges, float)
    ripple = timing_ripple(edges, period)
    carrier = (edges.size - 1) / (edges[-1] - edges[0])
    deviation = 2 * np.pi * carrier * ripple
    if deviation <= 0:
        return -np.inf
    return 20 * np.log10(deviation / 2)


def mean_power(time, current, vdd, start, stop):
    """Power drawn from a supply whose source current is `current` (negative while it delivers), over [start, stop]."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.size < 2 or time.size != current.size:
        raise SpurError("a supply current needs at least two points and a time for each")
    if not np.all(np.isfinite(current)):
        raise SpurError("the supply current holds a value that is not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise SpurError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    charge = np.sum((values[1:] + values[:-1]) / 2 * np.diff(times))
    return -vdd * charge / (stop - start)


def held_power(time, current, vdd, windows, voltages, at):
    """Power at the control voltage `at`, on the line through the mean power of two windows held at `voltages`."""
    if len(windows) != 2 or len(voltages) != 2:
        raise SpurError("two windows, each with its held voltage, are needed")
    low, high = (float(value) for value in voltages)
    if not np.isfinite([low, high, at]).all() or low == high:
        raise SpurError("the held voltages must be finite and differ")
    powers = [mean_power(time, current, vdd, start, stop) for start, stop in windows]
    return powers[0] + (powers[1] - powers[0]) * (at - low) / (high - low)
