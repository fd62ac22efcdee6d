import math

import numpy as np

from model.noise import Budget, grid, integrate, ring_timing

CELSIUS = 273.15
OFFSET = 10e6


class SourceError(ValueError):
    pass


def value(sources, name):
    if name not in sources:
        raise SourceError(f"noise source {name} is missing")
    number = sources[name]
    if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
        raise SourceError(f"noise source {name} must be a number, not {number!r}")
    return float(number)


def log_interpolate(frequency, points):
    """Spectrum through measured (frequency, value) points, straight in log-log, extended at the end slopes."""
    corners = np.log(np.array([point[0] for point in points]))
    values = np.array([point[1] for point in points])
    if np.any(values <= 0) or np.any(np.diff(corners) <= 0):
        raise SourceError("a measured spectrum needs positive values at rising frequencies")
    logs = np.log(values)
    slopes = np.diff(logs) / np.diff(corners)
    x = np.log(np.asarray(frequency, float))
    inside = np.interp(x, corners, logs)
    below = logs[0] + slopes[0] * (x - corners[0])
    above = logs[-1] + slopes[-1] * (x - corners[-1])
    return np.exp(np.where(x < corners[0], below, np.where(x > corners[-1], above, inside)))


def spectra(budget, sources, temperature, path=None, on=True, frequency=None, stages=None):
    """Output timing spectrum (s^2/Hz) of each source at one channel. stages is the budget whose path
    gain the ring stages' own noise sees, where it differs from the control-borne noise's."""
    frequency = grid() if frequency is None else frequency
    stage = ring_timing(frequency, value(sources, "ring_stage_dbc_1mhz"), budget.carrier,
                        value(sources, "ring_stage_flicker_corner_hz"))
    mirror = value(sources, "ring_mirror_hz2_per_hz") * (1 + value(sources, "ring_mirror_flicker_corner_hz") / frequency)
    bias = log_interpolate(frequency, [(1e6, value(sources, "bias_hz2_per_hz_1mhz")),
                                       (1e7, value(sources, "bias_hz2_per_hz_10mhz")),
                                       (1e8, value(sources, "bias_hz2_per_hz_100mhz"))])
    pump = value(sources, "pump_noise_a2_per_hz") * (1 + value(sources, "pump_flicker_corner_hz") / frequency)
    terms = {
        "ring_stages": (stages or budget).ring(frequency, stage, on),
        "ring_mirror": budget.frequency_noise(frequency, mirror, on),
        "bias": budget.frequency_noise(frequency, bias, on),
        "pump": budget.pump(frequency, pump, on),
        "filter": budget.filter(frequency, temperature + CELSIUS, on),
        "modulator": budget.modulator(frequency, on=on),
    }
    if path is not None:
        terms["path"] = np.broadcast_to(np.asarray(path(frequency) if callable(path) else path, float),
                                        frequency.shape) if on else np.zeros(frequency.shape)
    return frequency, terms


def budgets(loop, carrier, reference_hz, path_gain, latency, stage_gain):
    """The budget that control-borne noise sees, and the one the ring stages' own noise sees where
    their path gain differs."""
    budget = Budget(loop, carrier, reference_hz, path_gain=path_gain, latency=latency)
    stages = None if stage_gain is None else Budget(loop, carrier, reference_hz, path_gain=stage_gain,
                                                    latency=latency)
    return budget, stages


def estimate(loop, carrier, reference_hz, sources, temperature, path_gain, path=None, latency=0.0, stage_gain=None):
    """rms jitter (s) of each source and in all, 1 to 100 MHz, with the cancellation on and off,
    and the phase noise lowered by cancellation at 10 MHz in dB. path is the path's own noise at the
    output (s^2/Hz), a value or a function of frequency. stage_gain is the path's gain on a kick into a
    ring stage, which the stages' own noise sees, where it differs from path_gain."""
    budget, stages = budgets(loop, carrier, reference_hz, path_gain, latency, stage_gain)
    result = {}
    for on in (True, False):
        frequency, terms = spectra(budget, sources, temperature, path, on, stages=stages)
        total = sum(terms.values())
        suffix = "" if on else "_off"
        for name, spectrum in terms.items():
            result[name + suffix] = integrate(frequency, spectrum)
        result["total" + suffix] = integrate(frequency, total)
    spot = np.array([OFFSET])
    on_terms = spectra(budget, sources, temperature, path, True, spot, stages)[1]
    off_terms = spectra(budget, sources, temperature, path, False, spot, stages)[1]
    result["improvement_db"] = 10 * math.log10(float(sum(off_terms.values())[0]) / float(sum(on_terms.values())[0]))
    return result


def table(loop, carrier, reference_hz, sources, temperature, path_gain, frequency, path=None, latency=0.0,
          stage_gain=None):
    """Output timing spectrum (s^2/Hz) of each source with the cancellation on and off, and their totals,
    at the given offsets; the terms that estimate() integrates."""
    budget, stages = budgets(loop, carrier, reference_hz, path_gain, latency, stage_gain)
    columns = {}
    for on in (True, False):
        terms = spectra(budget, sources, temperature, path, on, np.asarray(frequency, float), stages)[1]
        suffix = "_on" if on else "_off"
        for name, spectrum in terms.items():
            columns[name + suffix] = spectrum
        columns["total" + suffix] = sum(terms.values())
    return columns
