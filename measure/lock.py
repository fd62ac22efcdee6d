"""Lock of a closed-loop run, from the edges at the PFD inputs.

A run is locked when, over its last 32 reference cycles, every reference edge
pairs with exactly one divider edge within half a reference period, and the
mean phase error of each 16 cycles is under 20 ps.
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure import raw

CYCLES = 32
GROUP = 16
LIMIT = 20e-12


@dataclass
class Lock:
    locked: bool
    pairs: int
    group_means: list
    worst_mean: float
    reason: str


def rising_edges(time, signal, threshold):
    """Times where the signal rises through the threshold, by linear interpolation."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.size < 2 or time.size != signal.size:
        raise ValueError("a waveform needs at least two points and equal lengths")
    below = signal[:-1] < threshold
    above = signal[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def judge(reference_edges, divider_edges, period, end_time):
    """Pair the last reference edges with divider edges and judge the mean error."""
    reference_edges = np.asarray(reference_edges, float)
    divider_edges = np.asarray(divider_edges, float)
    complete = reference_edges[reference_edges + period / 2 <= end_time]
    if complete.size < CYCLES:
        return Lock(False, 0, [], float("nan"), f"only {complete.size} complete reference cycles")
    window = complete[-CYCLES:]
    errors = []
    for edge in window:
        near = divider_edges[(divider_edges > edge - period / 2) & (divider_edges <= edge + period / 2)]
        if near.size != 1:
            return Lock(False, len(errors), [], float("nan"),
                        f"reference edge at {edge * 1e9:.3f} ns has {near.size} divider edges within half a period")
        errors.append(near[0] - edge)
    first, last = window[0] - period / 2, window[-1] + period / 2
    inside = divider_edges[(divider_edges > first) & (divider_edges <= last)]
    if inside.size != CYCLES:
        return Lock(False, CYCLES, [], float("nan"), f"{inside.size} divider edges against {CYCLES} reference edges")
    errors = np.array(errors)
    means = [float(errors[start:start + GROUP].mean()) for start in range(0, CYCLES, GROUP)]
    worst = max(means, key=abs)
    locked = abs(worst) < LIMIT
    reason = "paired, mean error within 20 ps" if locked else f"mean error {worst * 1e12:.1f} ps over 16 cycles"
    return Lock(locked, CYCLES, means, worst, reason)


def from_raw(path, reference, divider, threshold, period):
    vectors = raw.read(path)
    time = raw.vector(vectors, "time")
    return judge(rising_edges(time, raw.vector(vectors, reference), threshold),
                 rising_edges(time, raw.vector(vectors, divider), threshold), period, float(time[-1]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--ref", default="ref")
    parser.add_argument("--fb", default="fb")
    parser.add_argument("--threshold", type=float, required=True, help="volts, usually vdd/2")
    parser.add_argument("--period", type=float, default=4e-9)
    arguments = parser.parse_args(argv)
    try:
        result = from_raw(arguments.raw, arguments.ref, arguments.fb, arguments.threshold, arguments.period)
    except (raw.RawError, ValueError) as error:
        print(f"lock measurement failed: {error}", file=sys.stderr)
        return 2
    print(f"locked = {int(result.locked)}")
    print(f"paired_cycles = {result.pairs}")
    if result.group_means:
        print(f"phase_error_ps = {result.worst_mean * 1e12:.3f}")
        for index, mean in enumerate(result.group_means):
            print(f"phase_error_group{index}_ps = {mean * 1e12:.3f}")
    print(f"* {result.reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
