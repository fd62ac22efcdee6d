import math

import numpy as np
import pytest

from model.jitter import SourceError, estimate, log_interpolate
from model.linear import Linear
from model.noise import Budget, grid, integrate

CARRIER = 4.3125e9
REFERENCE = 250e6
QUIET = {"ring_stage_dbc_1mhz": -300.0, "ring_stage_flicker_corner_hz": 0.0, "ring_mirror_hz2_per_hz": 1e-30,
         "ring_mirror_flicker_corner_hz": 0.0, "bias_hz2_per_hz_1mhz": 1e-30, "bias_hz2_per_hz_10mhz": 1e-32,
         "bias_hz2_per_hz_100mhz": 1e-34, "pump_noise_a2_per_hz": 1e-40, "pump_flicker_corner_hz": 0.0}


def loop():
    return Linear(128e-6, 1.7e9, 17.25, 1500, 100e-12, 5e-12)


def test_log_interpolation_of_a_straight_spectrum():
    points = [(1e6, 1e4), (1e7, 1e2), (1e8, 1.0)]
    assert log_interpolate([3e6, 3e7, 3e8, 5e5], points) == pytest.approx([1e4 / 9, 1e2 / 9, 1 / 9, 4e4], rel=1e-9)
    with pytest.raises(SourceError):
        log_interpolate([1e6], [(1e6, 1.0), (1e7, -1.0)])


def test_missing_or_garbled_source_fails():
    for name in QUIET:
        sources = dict(QUIET)
        del sources[name]
        with pytest.raises(SourceError):
            estimate(loop(), CARRIER, REFERENCE, sources, 25, 1.0)
    with pytest.raises(SourceError):
        estimate(loop(), CARRIER, REFERENCE, QUIET | {"pump_noise_a2_per_hz": float("nan")}, 25, 1.0)


def test_bias_alone_matches_its_own_integral():
    # a white frequency noise of 1e4 Hz^2/Hz, through the loop's error function, with the path off
    sources = QUIET | {"bias_hz2_per_hz_1mhz": 1e4, "bias_hz2_per_hz_10mhz": 1e4, "bias_hz2_per_hz_100mhz": 1e4}
    result = estimate(loop(), CARRIER, REFERENCE, sources, 25, 1.0)
    frequency = grid()
    budget = Budget(loop(), CARRIER, REFERENCE)
    expected = integrate(frequency, np.abs(budget.error(frequency)) ** 2 * 1e4 / (2 * np.pi * frequency) ** 2
                         / CARRIER ** 2)
    assert result["bias_off"] == pytest.approx(expected, rel=1e-6)
    # far above the loop, white FM of 1e4 Hz^2/Hz is sqrt(1e4 (1/1e6 - 1/1e8)) / (2 pi f0) of timing
    assert result["bias_off"] == pytest.approx(math.sqrt(1e4 * (1e-6 - 1e-8)) / (2 * math.pi * CARRIER), rel=0.5)
    # the auxiliary line's rails do not follow nbias, so the path reads and cancels it
    assert result["bias"] < 0.5 * result["bias_off"]


def test_terms_add_as_powers_and_cancellation_lowers_the_modulator():
    sources = QUIET | {"ring_stage_dbc_1mhz": -92.0, "pump_noise_a2_per_hz": 3e-23}
    result = estimate(loop(), CARRIER, REFERENCE, sources, 25, 1.0)
    parts = [result[name] for name in ("ring_stages", "ring_mirror", "bias", "pump", "filter", "modulator")]
    assert result["total"] == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-6)
    # the path's 200 MHz pole leaves about f / 200 MHz where the modulator's noise peaks, near 100 MHz
    assert 0.15 < result["modulator"] / result["modulator_off"] < 0.35
    assert result["ring_stages"] < 0.5 * result["ring_stages_off"]


def test_a_short_path_cancels_less():
    full = estimate(loop(), CARRIER, REFERENCE, QUIET, 25, 1.0)
    short = estimate(loop(), CARRIER, REFERENCE, QUIET, 25, 0.5)
    assert short["modulator"] > 2 * full["modulator"]
    assert full["improvement_db"] > 6
    assert short["improvement_db"] < full["improvement_db"]


def test_path_noise_counts_only_with_the_path_on():
    result = estimate(loop(), CARRIER, REFERENCE, QUIET, 25, 1.0, path=1e-33)
    assert result["path"] == pytest.approx(math.sqrt(1e-33 * 99e6), rel=1e-4)
    assert result["path_off"] == 0.0


def kick_left(gain, latency=0.0):
    """Timing left at the output at 10 MHz, where the band's two corners cancel in phase."""
    budget = Budget(loop(), CARRIER, REFERENCE, path_gain=gain, latency=latency)
    return complex(1 - budget.transfer(np.array([10e6]))[0])


def test_path_transfer_on_a_kick():
    # a gain of one cancels the kick, two leaves it with the opposite sign, zero leaves it whole
    assert abs(kick_left(1.0)) < 0.01
    assert kick_left(2.0).real == pytest.approx(-1.0, abs=0.02)
    assert kick_left(0.0) == pytest.approx(1.0)
    # a gain of the wrong sign doubles it
    assert kick_left(-1.0).real == pytest.approx(2.0, abs=0.02)


def test_latency_leaves_part_of_the_kick():
    late = abs(kick_left(1.0, latency=1e-9))
    assert late == pytest.approx(2 * math.sin(math.pi * 10e6 * 1e-9), rel=0.1)
    assert late > abs(kick_left(1.0))


def test_stage_noise_sees_its_own_gain():
    sources = QUIET | {"ring_stage_dbc_1mhz": -92.0}
    matched = estimate(loop(), CARRIER, REFERENCE, sources, 25, 1.0)
    # a kick gain of 2 leaves the stages' noise whole, with the opposite sign
    over = estimate(loop(), CARRIER, REFERENCE, sources, 25, 1.0, stage_gain=2.0)
    assert over["ring_stages"] > 5 * matched["ring_stages"]
    assert over["ring_stages"] == pytest.approx(over["ring_stages_off"], rel=0.1)
    assert over["modulator"] == pytest.approx(matched["modulator"], rel=1e-9)
