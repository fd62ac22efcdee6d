"""Cycle checks of a short transistor run that starts in lock.

Every reference edge must pair with exactly one divider edge within half a
reference period, every divider period must hold as many ring cycles as the
modulus on the divider's pins before its first edge, and the charge that the
filter holds must move the way the mean phase error asks (up when the divider
is late).
"""

from dataclasses import dataclass, field

import numpy as np


class CycleError(ValueError):
    pass


@dataclass
class Cycles:
    paired: int
    errors: list
    periods_checked: int
    periods_matching: int
    mismatches: list = field(default_factory=list)
    mean_error: float = float("nan")
    correction: float = float("nan")
    right_sign: bool = False
    ok: bool = False
    reason: str = ""


def frequency(edges):
    """Mean frequency of a run of edges, from a straight line through edge time against edge count."""
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise CycleError(f"{edges.size} edges are too few for a frequency")
    if np.any(np.diff(edges) <= 0):
        raise CycleError("edge times must rise")
    period = np.polyfit(np.arange(edges.size), edges, 1)[0]
    return 1.0 / period


def pair(reference_edges, divider_edges, period):
    """Error of the one divider edge within half a period of each reference edge (divider late is positive)."""
    errors = []
    for edge in np.asarray(reference_edges, float):
        near = divider_edges[(divider_edges > edge - period / 2) & (divider_edges <= edge + period / 2)]
        if near.size != 1:
            return errors, f"reference edge at {edge * 1e9:.3f} ns has {near.size} divider edges within half a period"
        errors.append(float(near[0] - edge))
    return errors, ""


def ring_cycles(divider_edges, ring_edges):
    """Ring edges in each divider period (d[k], d[k + 1]]."""
    divider_edges = np.asarray(divider_edges, float)
    ring_edges = np.asarray(ring_edges, float)
    return [int(np.count_nonzero((ring_edges > start) & (ring_edges <= stop)))
            for start, stop in zip(divider_edges[:-1], divider_edges[1:])]


def word(time, bits, instants, threshold):
    """Value of a bus at each instant; bits are waveforms, most significant first."""
    value = np.zeros(len(instants), dtype=int)
    for waveform in bits:
        level = np.interp(instants, time, waveform)
        value = 2 * value + (level > threshold).astype(int)
    return value


def held_voltage(vctrl, top, bottom, c_series, c_shunt):
    """Voltage of the charge that the filter holds, C2 on vctrl and C1 across its two ends, over C1 + C2."""
    return (c_shunt * np.asarray(vctrl) + c_series * (np.asarray(top) - np.asarray(bottom))) / (c_series + c_shunt)


def judge(reference_edges, divider_edges, ring_edges, moduli, period, held_start, held_end, least_error=5e-12):
    """Judge a run that starts in lock.

    moduli[k] is the value on the divider's pins before divider edge k, which
    sets the period from edge k to edge k + 1. held_start and held_end are the
    filter's held voltage before the first and after the last paired edge.
    """
    reference_edges = np.asarray(reference_edges, float)
    divider_edges = np.asarray(divider_edges, float)
    if reference_edges.size < 2 or divider_edges.size < 2:
        raise CycleError(f"{reference_edges.size} reference and {divider_edges.size} divider edges are too few")
    if len(moduli) != divider_edges.size:
        raise CycleError(f"{len(moduli)} moduli against {divider_edges.size} divider edges")

    errors, reason = pair(reference_edges, divider_edges, period)
    result = Cycles(paired=len(errors), errors=errors, periods_checked=0, periods_matching=0)
    if reason:
        result.reason = reason
        return result

    counts = ring_cycles(divider_edges, ring_edges)
    result.periods_checked = len(counts)
    for index, (count, modulus) in enumerate(zip(counts, moduli)):
        if count == modulus:
            result.periods_matching += 1
        else:
            result.mismatches.append((index, int(modulus), count))

    result.mean_error = float(np.mean(errors))
    result.correction = float(held_end - held_start)
    result.right_sign = abs(result.mean_error) >= least_error and np.sign(result.correction) == np.sign(result.mean_error)
    result.ok = result.periods_matching == result.periods_checked and result.right_sign
    if result.mismatches:
        index, modulus, count = result.mismatches[0]
        result.reason = f"divider period {index} held {count} ring cycles against a modulus of {modulus}"
    elif abs(result.mean_error) < least_error:
        result.reason = f"mean error {result.mean_error * 1e12:.1f} ps is too small to show the correction's sign"
    elif not result.right_sign:
        result.reason = (f"held voltage moved {result.correction * 1e3:+.3f} mV against a mean error of "
                         f"{result.mean_error * 1e12:+.1f} ps")
    else:
        result.reason = "paired, counts match the moduli, correction of the right sign"
    return result
