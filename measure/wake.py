"""How closely the lane clock follows the ring after the ring starts.

Both are given as rising-edge times. Over a window that opens a few ring
cycles after the start, the lane must toggle once for every ring cycle:
no interval between lane edges much longer or shorter than the ring's
period, and its count of edges never running away from the ring's.
"""

from dataclasses import dataclass

import numpy as np


class WakeError(ValueError):
    pass


@dataclass
class Follow:
    ring_edges: int
    lane_edges: int
    period: float
    longest_gap: float
    shortest_gap: float
    slip: int
    last_lane_edge: float


def follow(ring, lane, start, stop):
    """The lane's edges against the ring's over [start, stop].

    Gaps are in ring periods, the median over the window. The open ends
    count as gaps, so a lane that stops, or never starts, shows the whole
    time without an edge. The slip is how far the count of lane edges runs
    from the ring's, less the one edge that a fixed latency may hold in
    flight.
    """
    ring, lane = np.sort(np.asarray(ring, float)), np.sort(np.asarray(lane, float))
    if not stop > start:
        raise WakeError("the window closes before it opens")
    if not np.all(np.isfinite(ring)) or not np.all(np.isfinite(lane)):
        raise WakeError("an edge time is not a number")
    ring = ring[(ring >= start) & (ring <= stop)]
    lane = lane[(lane >= start) & (lane <= stop)]
    if ring.size < 3:
        raise WakeError(f"{ring.size} ring edges in the window, too few for a period")
    period = float(np.median(np.diff(ring)))
    bounds = np.concatenate(([start], lane, [stop]))
    gaps = np.diff(bounds) / period
    inner = np.diff(lane) / period
    shortest = float(inner.min()) if inner.size else 0.0

    # running difference of the two counts, read at every edge of either
    times = np.concatenate((ring, lane))
    difference = (np.searchsorted(ring, times, side="right") - np.searchsorted(lane, times, side="right"))
    slip = max(int(difference.max() - difference.min()) - 1, 0)
    return Follow(ring_edges=int(ring.size), lane_edges=int(lane.size), period=period,
                  longest_gap=float(gaps.max()), shortest_gap=shortest, slip=slip,
                  last_lane_edge=float(lane[-1]) if lane.size else float("nan"))


@dataclass
class Window:
    start: float
    period: float
    means: dict
    ring_edges: int
    lane_edges: int


def windows(time, ring, lane, signals, first, width):
    """Consecutive windows of a run from `first`, each `width` long: the ring's mean period from a line
    through its edges, the time mean of each signal (a name to its samples on `time`) and the count of
    ring and lane edges. Only windows that end inside the run are given; each needs three ring edges."""
    time = np.asarray(time, float)
    ring, lane = np.sort(np.asarray(ring, float)), np.asarray(lane, float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise WakeError("the time vector is not a rising sequence of numbers")
    if not width > 0:
        raise WakeError("a window must have a width")
    if not (np.all(np.isfinite(ring)) and np.all(np.isfinite(lane))):
        raise WakeError("an edge time is not a number")
    for name, values in signals.items():
        values = np.asarray(values, float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise WakeError(f"{name} does not give a number at every time point")
    result = []
    for index in range(int(np.floor((time[-1] - first) / width * (1 + 1e-9)))):
        start = first + index * width
        stop = start + width
        inside = (ring >= start) & (ring < stop)
        if inside.sum() < 3:
            raise WakeError(f"the window from {start:g} s holds {inside.sum()} ring edges")
        period = float(np.polyfit(np.arange(inside.sum()), ring[inside], 1)[0])
        grid = np.linspace(start, stop, 2001)
        means = {name: float(np.trapezoid(np.interp(grid, time, np.asarray(values, float)), grid) / width)
                 for name, values in signals.items()}
        result.append(Window(start, period, means, int(inside.sum()), int(((lane >= start) & (lane < stop)).sum())))
    if not result:
        raise WakeError("the run ends before its first window")
    return result
