"""Band table figures, the worst loop figure of several channels, and figures read from a bench log."""

import math
import re

import numpy as np

from measure import cycles

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S*)\s*$")


class TuningError(ValueError):
    pass


def settled_frequency(edges, skip=6, count=5):
    """Frequency over `count` rising edges after the first `skip`, which the ring needs to settle from its start."""
    edges = np.asarray(edges, float)
    if edges.size < skip + count:
        raise TuningError(f"{edges.size} rising edges, {skip + count} needed")
    return cycles.frequency(edges[skip:skip + count])


def check_table(table):
    """A band table: one row a band, one column a control voltage, rising along each row."""
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 2:
        raise TuningError(f"a band table needs two bands and two control voltages at least, not shape {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise TuningError("every frequency of the band table must be positive and finite")
    if np.any(np.diff(table, axis=1) <= 0):
        raise TuningError("a band's frequency must rise with the control voltage")
    return table


def band_edges(table):
    """Lowest and highest frequency over every band, the first and last column being the window's ends."""
    table = check_table(table)
    return float(table[:, 0].min()), float(table[:, -1].max())


def overlaps(table):
    """Overlap of each pair of adjacent bands, in percent of the narrower span; negative for a gap."""
    table = check_table(table)
    result = []
    for lower, upper in zip(table[:-1], table[1:]):
        shared = min(lower[-1], upper[-1]) - max(lower[0], upper[0])
        narrower = min(lower[-1] - lower[0], upper[-1] - upper[0])
        result.append(100 * shared / narrower)
    return result


def least_overlap(table):
    values = overlaps(table)
    index = int(np.argmin(values))
    return values[index], index


def fit_residual(ring, vctrl, table):
    """Largest and rms relative difference of the fitted band curves from the measured points, in percent."""
    table = check_table(table)
    fitted = np.array([[ring.frequency(band, value) for value in vctrl] for band in range(table.shape[0])])
    residual = np.abs(fitted / table - 1) * 100
    return float(residual.max()), float(np.sqrt(np.mean(residual ** 2)))


def edge_margin(value, low, high):
    """Distance to the nearer limit, negative outside."""
    return min(value - low, high - value)


def worst_inside(values, low, high):
    """Index of the value farthest outside, or nearest an edge of, the range from low to high."""
    if not values:
        raise TuningError("no values to judge")
    if any(not math.isfinite(value) for value in values):
        raise TuningError(f"a value is not finite: {values!r}")
    return min(range(len(values)), key=lambda index: edge_margin(values[index], low, high))


def figures(text, names):
    """The named figures of a bench log, each as a finite number; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise TuningError(f"figure {match[1]} is not a number: {match[2]!r}") from None
            if not math.isfinite(value):
                raise TuningError(f"figure {match[1]} is {match[2]}")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise TuningError(f"figures missing from the log: {', '.join(missing)}")
    return found
