import math

import numpy as np
import pytest

from model.linear import Linear
from model.noise import Budget, grid, integrate, quantization_cycles, ring_timing

REFERENCE = 250e6
CARRIER = 4e9


def typical():
    return Linear(128e-6, 1.7e9, 16, 1500, 100e-12, 5e-12)


def test_white_and_falling_spectra_integrate_to_their_closed_forms():
    frequency = grid()
    assert integrate(frequency, np.full(frequency.size, 1e-30)) == pytest.approx(math.sqrt(1e-30 * 99e6), rel=1e-4)
    falling = 1e-18 / frequency ** 2
    assert integrate(frequency, falling) == pytest.approx(math.sqrt(1e-18 * (1 / 1e6 - 1 / 1e8)), rel=1e-4)


def test_garbled_spectra_fail():
    with pytest.raises(ValueError):
        integrate([1e6, 2e6], [1e-30, -1e-30])
    with pytest.raises(ValueError):
        integrate([2e6, 1e6], [1e-30, 1e-30])
    with pytest.raises(ValueError):
        integrate([1e6, 2e6], [1e-30, float("nan")])
    with pytest.raises(ValueError):
        integrate([1e6, 2e6, 3e6], [1e-30, 1e-30])


def test_ring_phase_noise_to_jitter():
    # -100 dBc/Hz at 1 MHz on 4 GHz, 1 to 100 MHz: rms phase sqrt(2 1e-10 1e12 (1e-6 - 1e-8)) rad
    frequency = grid()
    jitter = integrate(frequency, ring_timing(frequency, -100, CARRIER))
    phase = math.sqrt(2 * 1e-10 * 1e12 * (1e-6 - 1e-8))
    assert jitter == pytest.approx(phase / (2 * math.pi * CARRIER), rel=1e-3)
    assert ring_timing(1e6, -100, CARRIER, 1e6) == pytest.approx(2 * ring_timing(1e6, -100, CARRIER))


def test_quantization_at_half_the_reference():
    # third order: (2 sin(pi/2))^4 / (12 fref), one-sided
    assert quantization_cycles(REFERENCE / 2, REFERENCE) == pytest.approx(2 * 16 / (12 * REFERENCE))
    assert quantization_cycles(1e6, REFERENCE) < 1e-6 * quantization_cycles(REFERENCE / 2, REFERENCE)


def test_loop_shapes_the_ring_and_the_modulator():
    budget = Budget(typical(), CARRIER, REFERENCE)
    assert budget.ring(100e6, 1.0, on=False) == pytest.approx(1.0, rel=0.05)
    assert budget.ring(10e6, 1.0) < 0.01 * budget.ring(10e6, 1.0, on=False)
    assert budget.ring(10e3, 1.0) < 1e-3
    assert abs(budget.closed(10e3)) == pytest.approx(1.0, rel=1e-3)
    assert abs(budget.closed(200e6)) < 0.05


def test_cancellation_residual_follows_the_gain_error():
    # mid band the path's band is close to one, so the residual is the gain error itself
    middle = math.sqrt(500e3 * 200e6)
    exact = Budget(typical(), CARRIER, REFERENCE, path_gain=1.0)
    short = Budget(typical(), CARRIER, REFERENCE, path_gain=0.9)
    long = Budget(typical(), CARRIER, REFERENCE, path_gain=1.1)
    assert exact.cancellation(middle) < 0.01
    assert math.sqrt(short.cancellation(middle)) == pytest.approx(0.1, abs=0.03)
    assert math.sqrt(long.cancellation(middle)) == pytest.approx(0.1, abs=0.03)
    assert exact.cancellation(middle, on=False) == 1.0


def test_pump_noise_against_the_closed_form_in_band():
    # well inside the loop the output phase is N i / I ring cycles
    loop = typical()
    budget = Budget(loop, CARRIER, REFERENCE)
    current = 1e-22
    frequency = 20e3
    cycles = current * (loop.ratio / loop.current) ** 2
    assert budget.pump(frequency, current, on=False) * CARRIER ** 2 == pytest.approx(cycles, rel=0.02)
    assert budget.pump(10e6, current) < budget.pump(10e6, current, on=False)


def test_filter_noise_scales_with_temperature():
    budget = Budget(typical(), CARRIER, REFERENCE)
    assert budget.filter(5e6, 600, on=False) == pytest.approx(2 * budget.filter(5e6, 300, on=False))
