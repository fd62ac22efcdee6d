"""Timing of the cancellation path in a transistor run.

The ring's timing excursion x is read at tap P0 against a straight line of
edges, positive when an edge comes late. The path's correction c is the
delay from each P0 edge to the lane edge that it launched, less its mean
before any stimulus. The lane's excursion is x + c, so a path of gain one
leaves c = -x, and the gain is -c / x.
"""

import math

import numpy as np


class PathError(ValueError):
    pass


def _times(values, name):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise PathError(f"{name} needs three or more rising, finite edge times")
    return values


def _launched(source, output, least_lag):
    """The output edges that follow a source edge, and the index of the last source edge at least
    least_lag before each."""
    source = _times(source, "the source")
    output = _times(output, "the output")
    launched = np.searchsorted(source, output - least_lag, side="right") - 1
    keep = launched >= 0
    if np.count_nonzero(keep) < 3:
        raise PathError("fewer than three output edges follow a source edge")
    return source, output[keep], launched[keep]


def pair_edges(source, output, least_lag):
    """Each output edge with the source edge that launched it, the last one at least least_lag before it."""
    source, output, launched = _launched(source, output, least_lag)
    pairs = source[launched], output
    if np.any(np.diff(launched) != 1):
        raise PathError("the output skips or repeats a source edge")
    return pairs


def centred_lag(source, output, least_lag):
    """The least lag that puts the output's mean lag in the middle of its one-period pairing window.

    With least_lag alone, an output whose delay lies near least_lag plus a whole period pairs with
    either of two source edges as its timing moves, and the pairing skips or repeats a source edge.
    """
    source, output, launched = _launched(source, output, least_lag)
    period = float(np.median(np.diff(source)))
    lag = output - source[launched] - least_lag
    angle = 2 * math.pi * lag / period
    mean = math.atan2(float(np.mean(np.sin(angle))), float(np.mean(np.cos(angle)))) % (2 * math.pi)
    return least_lag + mean / (2 * math.pi) * period - period / 2


def excursion(source, start, stop):
    """Timing excursion of each edge against the straight line through the edges in [start, stop)."""
    source = _times(source, "the source")
    index = np.arange(source.size)
    window = (source >= start) & (source < stop)
    if np.count_nonzero(window) < 3:
        raise PathError("fewer than three edges in the reference window")
    slope, offset = np.polyfit(index[window], source[window], 1)
    return source - (offset + slope * index)


def correction(source, output, start, stop):
    """Delay from source to output less its mean over the edges in [start, stop)."""
    source = _times(source, "the source")
    output = np.asarray(output, float)
    if output.shape != source.shape:
        raise PathError("source and output edges must pair one to one")
    delay = output - source
    window = (source >= start) & (source < stop)
    if np.count_nonzero(window) < 3:
        raise PathError("fewer than three edges in the reference window")
    return delay - np.mean(delay[window])


def tone(times, values, frequency, start, stop):
    """Complex amplitude of a tone at frequency over [start, stop), with a quadratic drift removed.

    The amplitude is a - jb for a cos(w t) + b sin(w t), t from start.
    """
    times = np.asarray(times, float)
    values = np.asarray(values, float)
    window = (times >= start) & (times < stop)
    if times.shape != values.shape or np.count_nonzero(window) < 8:
        raise PathError("a tone fit needs eight or more points in its window")
    if not np.all(np.isfinite(values[window])):
        raise PathError("a tone fit needs finite values")
    t = times[window] - start
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.ones_like(t), t, t * t, np.cos(omega * t), np.sin(omega * t)])
    solution = np.linalg.lstsq(basis, values[window], rcond=None)[0]
    return complex(solution[3], -solution[4])


def modulation_gain(times, ring, path, frequency, start, stop):
    """The path's correction against the ring's excursion at one frequency, as -c / x."""
    ring_tone = tone(times, ring, frequency, start, stop)
    if abs(ring_tone) == 0:
        raise PathError("the ring shows no excursion at the modulation frequency")
    return -tone(times, path, frequency, start, stop) / ring_tone


def step(times, values, at, settle, span):
    """Size of a step at time at: the mean over [at + settle, at + settle + span) less the mean over the
    span before it. A line through the points before would carry the start-up's last slope forward."""
    times = np.asarray(times, float)
    values = np.asarray(values, float)
    before = (times >= at - span) & (times < at)
    after = (times >= at + settle) & (times < at + settle + span)
    if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
        raise PathError(f"too few edges around the step at {at * 1e9:.3f} ns")
    return float(np.mean(values[after]) - np.mean(values[before]))


def kick_residual(times, ring, path, at, settle, span):
    """Timing left at the lane by a kick, as a fraction of the ring's own step, and the ring's step."""
    ring_step = step(times, ring, at, settle, span)
    if ring_step == 0:
        raise PathError(f"the kick at {at * 1e9:.3f} ns moves the ring by nothing")
    path_step = step(times, path, at, settle, span)
    return (ring_step + path_step) / ring_step, ring_step


def moving_kicks(ring_steps, least=0.1e-12, share=0.25):
    """Names of the kicks that moved the ring: by at least `least` and by `share` of the largest step.

    A kick that lands where its stage has no sensitivity moves the ring by almost nothing, and its
    residual is then a ratio of two small numbers.
    """
    if not ring_steps:
        raise PathError("no kick to judge")
    sizes = {name: abs(float(value)) for name, value in ring_steps.items()}
    if not all(math.isfinite(size) for size in sizes.values()):
        raise PathError("a kick's ring step is not a number")
    largest = max(sizes.values())
    moving = [name for name, size in sizes.items() if size >= least and size >= share * largest]
    if not moving:
        raise PathError(f"no kick moved the ring by {least * 1e12:g} ps or more")
    return moving
