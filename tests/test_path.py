import math

import numpy as np
import pytest

from measure.path import (PathError, centred_lag, correction, excursion, kick_residual, modulation_gain, pair_edges,
                          step)

PERIOD = 232e-12
FREQUENCY = 50e6


def train(count=170, start=1e-9):
    return start + PERIOD * np.arange(count)


def test_pairs_each_output_edge_with_its_own_source_edge():
    source = train()
    output = source[5:] + 2.03 * PERIOD
    paired_source, paired_output = pair_edges(source, output, 1.5 * PERIOD)
    assert np.allclose(paired_output - paired_source, 2.03 * PERIOD)
    with pytest.raises(PathError):
        pair_edges(source, np.delete(output, 20), 1.5 * PERIOD)
    with pytest.raises(PathError):
        pair_edges(source, output[:2], 1.5 * PERIOD)


def test_centred_lag_pairs_an_output_near_the_window_edge():
    source = train()
    # a delay 1.5 ps short of the window's end, moving 3 ps either way
    wobble = 3e-12 * np.sin(2 * math.pi * np.arange(source.size - 5) / 16)
    output = source[5:] + 1.5 * PERIOD + PERIOD - 1.5e-12 + wobble
    with pytest.raises(PathError):
        pair_edges(source, output, 1.5 * PERIOD)
    least = centred_lag(source, output, 1.5 * PERIOD)
    assert least == pytest.approx(2.0 * PERIOD - 1.5e-12, abs=0.5e-12)
    paired_source, paired_output = pair_edges(source, output, least)
    assert np.allclose(paired_output - paired_source, 2.5 * PERIOD - 1.5e-12 + wobble[:paired_output.size], atol=1e-15)


def test_centred_lag_keeps_a_centred_output_on_its_own_edge():
    source = train()
    output = source[5:] + 2.03 * PERIOD
    least = centred_lag(source, output, 1.5 * PERIOD)
    assert least == pytest.approx(1.53 * PERIOD, abs=1e-15)
    with pytest.raises(PathError):
        centred_lag(source, output[:2], 1.5 * PERIOD)


def test_excursion_against_the_reference_line():
    source = train()
    late = source.copy()
    late[100:] += 3e-12
    x = excursion(late, 0, 10e-9)
    assert x[:40] == pytest.approx(np.zeros(40), abs=1e-18)
    assert x[120] == pytest.approx(3e-12, rel=1e-6)
    with pytest.raises(PathError):
        excursion(source, 50e-9, 60e-9)


def test_gain_of_a_tone_and_its_sign():
    times = train(200)
    omega = 2 * math.pi * FREQUENCY
    ring = 4e-12 * np.sin(omega * times) + 1e-13 * times / 1e-9
    for gain, lag in ((1.0, 0.0), (0.8, 0.2), (2.0, -0.1)):
        path = -gain * 4e-12 * np.sin(omega * times - lag) + 2e-12
        measured = modulation_gain(times, ring, path, FREQUENCY, 5e-9, 45e-9)
        assert abs(measured) == pytest.approx(gain, rel=1e-3)
        assert np.angle(measured) == pytest.approx(-lag, abs=1e-3)
    # a path of the wrong sign reads a gain near -1
    measured = modulation_gain(times, ring, ring, FREQUENCY, 5e-9, 45e-9)
    assert measured.real == pytest.approx(-1.0, rel=1e-3)


def test_tone_needs_points_and_finite_values():
    times = train(200)
    with pytest.raises(PathError):
        modulation_gain(times, np.zeros(200), np.zeros(200), FREQUENCY, 5e-9, 45e-9)
    values = np.sin(times * 1e9)
    values[50] = np.nan
    with pytest.raises(PathError):
        modulation_gain(times, values, values, FREQUENCY, 5e-9, 45e-9)
    with pytest.raises(PathError):
        modulation_gain(times, values, values, FREQUENCY, 60e-9, 70e-9)


@pytest.mark.parametrize("gain, left", [(1.0, 0.0), (2.0, -1.0), (0.0, 1.0), (0.9, 0.1)])
def test_kick_left_at_the_lane(gain, left):
    times = train(100)
    ring = np.where(times >= 10e-9, -2.5e-12, 0.0)
    path = -gain * np.where(times >= 10e-9, -2.5e-12, 0.0)
    residual, ring_step = kick_residual(times, ring, path, 10e-9, 1e-9, 4e-9)
    assert residual == pytest.approx(left, abs=1e-6)
    assert ring_step == pytest.approx(-2.5e-12, rel=1e-3)


def test_step_needs_edges_on_both_sides():
    times = train(30)
    with pytest.raises(PathError):
        step(times, np.zeros(30), 0.5e-9, 1e-9, 2e-9)
    with pytest.raises(PathError):
        kick_residual(times, np.zeros(30), np.zeros(30), 4e-9, 0.5e-9, 1e-9)


def test_correction_is_delay_less_its_mean():
    source = train(20)
    output = source + 450e-12 + np.where(source > 3e-9, 1e-12, 0.0)
    c = correction(source, output, 0, 3e-9)
    assert c[0] == pytest.approx(0.0, abs=1e-18)
    assert c[-1] == pytest.approx(1e-12, rel=1e-6)
    with pytest.raises(PathError):
        correction(source, output[:-1], 0, 3e-9)


def test_moving_kicks_leave_out_a_kick_that_barely_moved_the_ring_in_either_order():
    from measure.path import moving_kicks

    assert moving_kicks({"stage0": 0.59e-12, "stage2": 0.012e-12}) == ["stage0"]
    assert moving_kicks({"stage0": 0.012e-12, "stage2": -0.59e-12}) == ["stage2"]
    assert moving_kicks({"stage0": -1.84e-12, "stage2": -2.12e-12}) == ["stage0", "stage2"]
    # a kick at a fifth of the other is out, at a third it stays
    assert moving_kicks({"stage0": 1.0e-12, "stage2": 0.2e-12}) == ["stage0"]
    assert moving_kicks({"stage0": 1.0e-12, "stage2": 0.34e-12}) == ["stage0", "stage2"]


def test_moving_kicks_without_a_moving_kick_or_with_a_bad_value_fail():
    from measure.path import moving_kicks

    with pytest.raises(PathError):
        moving_kicks({"stage0": 0.05e-12, "stage2": 0.02e-12})
    with pytest.raises(PathError):
        moving_kicks({})
    with pytest.raises(PathError):
        moving_kicks({"stage0": float("nan"), "stage2": 1e-12})
