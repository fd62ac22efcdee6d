"""Phase noise of the ring from its impulse sensitivity and its device noise, and the pump's windowed noise.

The sensitivity h(tau) of a node is the phase step (rad) per unit charge (C)
injected into it at phase tau of the cycle, positive when the ring advances.
With every switching node held at one point of the cycle, the sum of each hold
current times its node's sensitivity is the ring's frequency noise in rad/s at
that point. White noise averages its power over the cycle; flicker, which is
slow, averages each device's amplitude first (the sensitivity's DC part).
"""

import math

import numpy as np


class NoiseError(ValueError):
    pass


def crossings(time, signal):
    """Times of every zero crossing of a signal, rising and falling, by linear interpolation."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise NoiseError("a waveform needs one value at each of two or more times")
    if not np.all(np.isfinite(signal)) or np.any(np.diff(time) <= 0):
        raise NoiseError("a waveform must be finite on rising times")
    before, after = signal[:-1], signal[1:]
    index = np.nonzero(((before < 0) & (after >= 0)) | ((before > 0) & (after <= 0)))[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising(time, signal):
    """Rising zero crossings alone."""
    edges = crossings(time, signal)
    signal = np.asarray(signal, float)
    return edges[np.interp(edges + 1e-15, time, signal) > np.interp(edges - 1e-15, time, signal)]


def period(edges):
    """Mean period of a train of rising edges, by a straight-line fit."""
    edges = np.asarray(edges, float)
    if edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise NoiseError("a period needs three or more rising edge times")
    return float(np.polyfit(np.arange(edges.size), edges, 1)[0])


def _displacement(reference, kicked, kicks, period):
    """Edge trains of a quiet and a kicked run as arrays, and each edge's displacement, once checked."""
    reference = np.asarray(reference, float)
    kicked = np.asarray(kicked, float)
    kicks = np.asarray(kicks, float)
    if reference.size != kicked.size or reference.size < 4:
        raise NoiseError(f"the runs have {reference.size} and {kicked.size} edges; they must match")
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must rise")
    if period <= 0:
        raise NoiseError("a period must be positive")
    displacement = kicked - reference
    if np.max(np.abs(displacement)) > period / 4:
        raise NoiseError("an edge moved by more than a quarter period; the edge trains do not pair")
    return reference, kicks, displacement


def phase_steps(reference, kicked, kicks, period, window=0.75, spans=None):
    """Timing step (s, later positive) that each kick leaves on the edge train.

    reference and kicked are the edge times of the unkicked and the kicked runs,
    kicks the kick times in rising order. A kick's step is the mean displacement
    over the edges in the window of periods before the next kick (or the run's
    last edge) less the same before the kick itself. Where spans (periods) are
    given, the later window ends that long after the kick if the next kick
    comes later, so the last kick of an evenly spaced group takes no more of
    the group's tails than the others do.
    """
    reference, kicks, displacement = _displacement(reference, kicked, kicks, period)

    def settled(stop):
        chosen = (reference < stop) & (reference > stop - window * period)
        if not np.any(chosen):
            raise NoiseError(f"no edge in the window before {stop * 1e9:.4f} ns")
        return float(np.mean(displacement[chosen]))

    ends = np.append(kicks[1:], reference[-1] + 1e-15)
    if spans is not None:
        spans = np.asarray(spans, float)
        if spans.shape != kicks.shape or np.any(spans <= window):
            raise NoiseError("each kick needs a span longer than the window")
        ends = np.minimum(ends, kicks + spans * period)
    return np.array([settled(end) - settled(kick) for kick, end in zip(kicks, ends)])


def transient_steps(reference, kicked, kicks, period):
    """Summed displacement (s) that each kick leaves on a delay line's edges in the period after it.

    A line forgets a kick within a cycle, so each kick's figure is the sum over the edges in the
    period after it of their displacement less the mean displacement over the period before it,
    which holds what earlier kicks left on the ring that drives the line.
    """
    reference, kicks, displacement = _displacement(reference, kicked, kicks, period)
    steps = []
    for kick in kicks:
        before = (reference >= kick - period) & (reference < kick)
        after = (reference >= kick) & (reference < kick + period)
        if not np.any(before) or not np.any(after):
            raise NoiseError(f"no edge within a period on each side of the kick at {kick * 1e9:.4f} ns")
        steps.append(float(np.sum(displacement[after] - np.mean(displacement[before]))))
    return np.array(steps)


def kick_phase(kicks, reference_rising, period):
    """Phase (0 to 1) of each kick after the last rising reference edge before it."""
    reference_rising = np.asarray(reference_rising, float)
    phases = []
    for kick in np.asarray(kicks, float):
        earlier = reference_rising[reference_rising <= kick]
        if earlier.size == 0:
            raise NoiseError(f"kick at {kick * 1e9:.4f} ns comes before the first reference edge")
        phases.append(((kick - earlier[-1]) / period) % 1.0)
    return np.array(phases)


def sensitivity(steps, charge, period):
    """Phase (rad) per charge (C) from timing steps: a later edge is a phase lag."""
    if charge == 0 or period <= 0:
        raise NoiseError("a sensitivity needs a charge and a period")
    return -2 * math.pi * np.asarray(steps, float) / period / charge


def periodic(phases, values, at):
    """Periodic linear interpolation of a function sampled at phases in [0, 1)."""
    phases = np.asarray(phases, float)
    values = np.asarray(values, float)
    if phases.size < 4 or phases.shape != values.shape:
        raise NoiseError("a periodic function needs four or more samples")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    wrapped = np.concatenate([phases - 1, phases, phases + 1])
    return np.interp(np.asarray(at, float) % 1.0, wrapped, np.tile(values, 3))


def white_dbc(frequency_psd, offset):
    """L(f) in dBc/Hz of a white frequency noise (rad^2/s^2/Hz, one-sided): S_phi = S / (2 pi f)^2, L = S_phi / 2."""
    if not math.isfinite(frequency_psd) or frequency_psd <= 0:
        raise NoiseError("the white frequency noise must be positive")
    return 10 * math.log10(frequency_psd / (2 * (2 * math.pi * offset) ** 2))


def white_current_dbc(current_psd, sensitivity_values, offset):
    """L(f) of a white noise current (A^2/Hz) into a node of the given sensitivity over the cycle (rad/C)."""
    values = np.asarray(sensitivity_values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError("the sensitivity must be finite over the cycle")
    return white_dbc(float(np.mean(values ** 2)) * current_psd, offset)


def devices(vectors, frequency_index=0):
    """{device: (total power, flicker power)} at one frequency of an ngspice noise plot's contributions."""
    totals, flicker = {}, {}
    for name, values in vectors.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        key = name[len("onoise_"):]
        if key.endswith("_1overf"):
            flicker[key[: -len("_1overf")]] = float(values[frequency_index]) ** 2
        elif "_" not in key.split(".")[-1]:
            totals[key] = float(values[frequency_index]) ** 2
    if not totals:
        raise NoiseError("the noise plot has no device contributions")
    return {key: (total, flicker.get(key, 0.0)) for key, total in totals.items()}


def frequency_noise(points, signs):
    """White and flicker frequency noise (rad^2/s^2/Hz) from the device powers at each point of the cycle.

    points is a list, one per point, of {device: (total, flicker)}; signs holds for
    each device and point the sign of its flicker amplitude at the output (the
    sign of its weight difference times the sign of its current). White power is
    averaged over the points; each device's flicker amplitude is averaged with its
    sign before it is squared.
    """
    if len(points) < 4:
        raise NoiseError("the cycle needs four or more points")
    names = set(points[0])
    if any(set(point) != names for point in points):
        raise NoiseError("every point must list the same devices")
    white, flicker = {}, {}
    for name in names:
        totals = np.array([point[name][0] for point in points])
        slow = np.array([point[name][1] for point in points])
        if np.any(~np.isfinite(totals)) or np.any(totals < 0) or np.any(slow > totals * (1 + 1e-9) + 1e-300):
            raise NoiseError(f"device {name} has garbled noise powers")
        white[name] = float(np.mean(totals - slow))
        flicker[name] = float(np.mean(np.asarray(signs[name], float) * np.sqrt(slow))) ** 2
    return white, flicker


def flicker_corner(white, flicker, offset, exponent=1.0):
    """Offset at which a flicker power, measured at the given offset and falling as 1/f^exponent, equals the white."""
    if white <= 0 or flicker < 0 or exponent <= 0:
        raise NoiseError("a corner needs a positive white level and a flicker level")
    return offset * (flicker / white) ** (1 / exponent)


def windowed(white, flicker, offset, exponent, duty):
    """A noise current that flows for a fraction duty of every reference period, averaged over the period.

    White power scales with the duty. Flicker is slow, so its amplitude scales
    with the duty and its power with the square. Returns the averaged white
    level and its flicker corner.
    """
    if not 0 < duty <= 1:
        raise NoiseError(f"a duty of {duty} is not a fraction of the period")
    return duty * white, flicker_corner(duty * white, duty ** 2 * flicker, offset, exponent)
