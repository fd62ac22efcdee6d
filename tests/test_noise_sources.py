import math

import numpy as np
import pytest

from measure import raw
from measure.noise_sources import (NoiseError, crossings, devices, flicker_corner, frequency_noise, kick_phase,
                                   periodic, phase_steps, rising, sensitivity, transient_steps, white_current_dbc,
                                   white_dbc, windowed)

PERIOD = 232e-12
CHARGE = 2e-15


def known(phase):
    # lags early in the cycle, leads late in it, with a DC part
    return 3e13 * np.sin(2 * math.pi * phase) - 1e13


def edge_trains(phases, cycles_apart=2, tail=0.3):
    """Reference and kicked edges (rising and falling) of an ideal ring, each kick leaving the known step."""
    count = 8 + cycles_apart * len(phases) + 6
    reference = np.arange(2 * count) * PERIOD / 2
    kicks = np.array([(8 + cycles_apart * index + phase) * PERIOD for index, phase in enumerate(phases)])
    steps = -known(np.asarray(phases)) * CHARGE * PERIOD / (2 * math.pi)
    kicked = reference.copy()
    for kick, step in zip(kicks, steps):
        after = reference > kick
        # part of the step lands on the first half cycle, as a kicked node's swing recovers
        settle = 1 - tail * np.exp(-(reference[after] - kick) / (0.2 * PERIOD))
        kicked[after] += step * settle
    return reference, kicked, kicks, steps


def test_edge_train_recovers_the_sensitivity_and_its_sign():
    phases = np.arange(32) / 32
    reference, kicked, kicks, steps = edge_trains(phases)
    measured = phase_steps(reference, kicked, kicks, PERIOD)
    assert measured == pytest.approx(steps, rel=1e-3, abs=1e-18)
    found = sensitivity(measured, CHARGE, PERIOD)
    assert found == pytest.approx(known(phases), rel=1e-3, abs=1e9)
    # a kick that delays the edges is a phase lag
    assert steps[24] > 0 and found[24] < 0 < found[8]
    assert kick_phase(kicks, reference[::2], PERIOD) == pytest.approx(phases, abs=1e-9)


def test_evenly_spaced_kicks_with_long_tails_read_their_whole_step():
    # each kick leaves 35% of its step on a tail of 1.5 periods; four lead-in kicks come first
    count, lead, step = 60, 4, 300e-15
    reference = np.arange(2 * count) * PERIOD / 2
    kicks = (6 + np.arange(lead + 8) * (1 + 1 / 32) + 0.1) * PERIOD
    kicked = reference.copy()
    for kick in kicks:
        after = reference > kick
        kicked[after] += step * (1 - 0.35 * np.exp(-(reference[after] - kick) / (1.5 * PERIOD)))
    spans = np.full(kicks.size, 1 + 1 / 32)
    measured = phase_steps(reference, kicked, kicks, PERIOD, 0.6, spans)
    assert measured[lead:] == pytest.approx(np.full(8, step), rel=0.02)
    # the first kick has no predecessors and reads short by its own tail
    assert measured[0] < 0.85 * step
    with pytest.raises(NoiseError):
        phase_steps(reference, kicked, kicks, PERIOD, 0.6, spans[:-1])


def test_crossings_of_a_sine():
    time = np.linspace(0, 2 * PERIOD, 4001)
    signal = np.sin(2 * math.pi * time / PERIOD + 0.3)
    edges = crossings(time, signal)
    assert edges.size == 4
    up = rising(time, signal)
    assert up == pytest.approx((np.arange(2) + 1 - 0.3 / (2 * math.pi)) * PERIOD, rel=1e-5)


def test_white_current_gives_the_closed_form():
    # one node, sensitivity constant 1e14 rad/C, 1e-22 A^2/Hz: L = 10 log10(1e28 1e-22 / (2 (2 pi 1e6)^2))
    assert white_current_dbc(1e-22, np.full(32, 1e14), 1e6) == pytest.approx(-78.974, abs=0.01)
    # a sine of amplitude 1e14 has half the mean square, 3 dB lower, and L falls 20 dB a decade
    sine = 1e14 * np.sin(2 * math.pi * np.arange(32) / 32)
    assert white_current_dbc(1e-22, sine, 1e6) == pytest.approx(-78.974 - 10 * math.log10(2), abs=0.01)
    assert white_current_dbc(1e-22, sine, 1e7) == pytest.approx(white_current_dbc(1e-22, sine, 1e6) - 20, abs=1e-9)
    assert white_dbc(2 * (2 * math.pi * 1e6) ** 2 * 1e-10, 1e6) == pytest.approx(-100)


def test_flicker_adds_amplitudes_with_their_sign():
    points = 8
    steady = [{"a": (4.0, 1.0), "b": (4.0, 1.0)} for _ in range(points)]
    signs = {"a": np.ones(points), "b": np.array([1, -1] * (points // 2))}
    white, flicker = frequency_noise(steady, signs)
    assert white == {"a": 3.0, "b": 3.0}
    assert flicker["a"] == pytest.approx(1.0)
    assert flicker["b"] == pytest.approx(0.0)
    assert flicker_corner(3.0, 1.0, 1e6) == pytest.approx(1e6 / 3)
    assert flicker_corner(3.0, 12.0, 1e6, exponent=2) == pytest.approx(2e6)


def test_pump_window_scales_white_by_the_duty_and_flicker_by_its_square():
    white, corner = windowed(1e-22, 4e-22, 1e6, 1.0, 0.0125)
    assert white == pytest.approx(1.25e-24)
    assert corner == pytest.approx(4e6 * 0.0125)
    with pytest.raises(NoiseError):
        windowed(1e-22, 4e-22, 1e6, 1.0, 0.0)


def test_periodic_interpolation_wraps():
    phases = np.arange(4) / 4
    assert periodic(phases, [0, 1, 0, -1], 0.875) == pytest.approx(-0.5)
    assert periodic(phases, [0, 1, 0, -1], -0.125) == pytest.approx(-0.5)


def test_device_contributions_split_flicker_from_the_total():
    vectors = {"frequency": np.array([1e6]), "onoise_spectrum": np.array([5.0]),
               "onoise_n.xring.n27": np.array([2.0]), "onoise_n.xring.n27_1overf": np.array([1.0]),
               "onoise_n.xring.n27_id": np.array([math.sqrt(3.0)])}
    assert devices(vectors) == {"n.xring.n27": (4.0, 1.0)}


def test_missing_or_garbled_inputs_fail():
    with pytest.raises(NoiseError):
        crossings([0, 1e-12, 2e-12], [1, float("nan"), -1])
    with pytest.raises(NoiseError):
        crossings([0, 2e-12, 1e-12], [1, 0, -1])
    reference, kicked, kicks, _ = edge_trains(np.arange(4) / 4)
    with pytest.raises(NoiseError):
        phase_steps(reference, kicked[:-1], kicks, PERIOD)
    with pytest.raises(NoiseError):
        phase_steps(reference, kicked, kicks[::-1], PERIOD)
    with pytest.raises(NoiseError):
        phase_steps(reference, kicked + PERIOD / 2, kicks, PERIOD)
    with pytest.raises(NoiseError):
        devices({"frequency": np.array([1e6]), "onoise_spectrum": np.array([1.0])})
    with pytest.raises(NoiseError):
        frequency_noise([{"a": (1.0, 2.0)}] * 4, {"a": np.ones(4)})
    with pytest.raises(NoiseError):
        frequency_noise([{"a": (1.0, 0.5)}] * 3 + [{"b": (1.0, 0.5)}], {"a": np.ones(4)})
    with pytest.raises(NoiseError):
        white_dbc(0.0, 1e6)
    with pytest.raises(raw.RawError):
        raw.read("no/such/noise0.raw")


def line_trains(sizes, persistent):
    """Edges of a delay line (both crossings) whose kicks each delay the two edges of the next period
    by the given sizes and leave a persistent shift on the driving ring."""
    count = 8 + 2 * len(sizes) + 6
    reference = np.arange(2 * count) * PERIOD / 2
    kicks = np.array([(8 + 2 * index + 0.3) * PERIOD for index in range(len(sizes))])
    kicked = reference.copy()
    for kick, size in zip(kicks, sizes):
        kicked[(reference >= kick) & (reference < kick + PERIOD)] += size
        kicked[reference >= kick + PERIOD] += persistent
    return reference, kicked, kicks


def test_line_steps_sum_the_next_period_and_drop_what_earlier_kicks_left():
    sizes = np.array([40e-15, -25e-15, 10e-15, 0.0])
    reference, kicked, kicks = line_trains(sizes, persistent=-3e-15)
    steps = transient_steps(reference, kicked, kicks, PERIOD)
    # two edges a period, each moved by the size over the persistent shift already there
    assert steps == pytest.approx(2 * sizes, abs=1e-19)
    later = transient_steps(reference, kicked + 5e-15 * (reference > kicks[1]), kicks, PERIOD)
    assert later[2] == pytest.approx(2 * sizes[2], abs=1e-19)


def test_line_steps_refuse_unpaired_or_missing_edges():
    reference, kicked, kicks = line_trains(np.array([40e-15, 10e-15]), persistent=0.0)
    with pytest.raises(NoiseError):
        transient_steps(reference, kicked[:-1], kicks, PERIOD)
    with pytest.raises(NoiseError):
        transient_steps(reference, kicked, kicks[::-1], PERIOD)
    with pytest.raises(NoiseError):
        transient_steps(reference, kicked, np.array([reference[-1] + PERIOD]), PERIOD)
    with pytest.raises(NoiseError):
        transient_steps(reference, kicked + PERIOD / 3, kicks, PERIOD)
