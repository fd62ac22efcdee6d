"""Duty cycle of a clock from its crossings of a threshold."""

import numpy as np

from measure import raw


class DutyError(ValueError):
    pass


def crossings(time, signal, threshold):
    """Rising and falling crossing times, by linear interpolation between points."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.ndim != 1 or time.size < 2 or time.size != signal.size:
        raise DutyError("a waveform needs at least two points and equal lengths")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise DutyError("the waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise DutyError("time does not increase")
    above = signal >= threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    instants = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    return instants[rising], instants[~rising]


def cycles(time, signal, threshold, start=0.0):
    """High time and period of each whole cycle, rising edge to rising edge, after start."""
    rising, falling = crossings(time, signal, threshold)
    rising, falling = rising[rising >= start], falling[falling >= start]
    if rising.size < 2:
        raise DutyError(f"fewer than two rising edges after {start:.4g} s")
    highs, periods = [], []
    for first, second in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < second)]
        if inside.size != 1:
            raise DutyError(f"{inside.size} falling edges between rising edges at {first:.6g} and {second:.6g} s")
        highs.append(inside[0] - first)
        periods.append(second - first)
    return np.array(highs), np.array(periods)


def duty(time, signal, threshold, count, start=0.0):
    """Mean duty cycle in percent over the first count whole cycles after start, and their mean period."""
    highs, periods = cycles(time, signal, threshold, start)
    if highs.size < count:
        raise DutyError(f"{highs.size} whole cycles after {start:.4g} s, {count} needed")
    highs, periods = highs[:count], periods[:count]
    return 100 * float(np.mean(highs / periods)), float(np.mean(periods))


def from_raw(path, node, threshold, count, start=0.0):
    """duty() of one node of a transient raw file."""
    vectors = raw.read(path)
    return duty(raw.vector(vectors, "time"), raw.vector(vectors, node), threshold, count, start)
