import math

import numpy as np
import pytest

from model.linear import Linear, figures

# second-order type-II loop: R and C only
CURRENT = 100e-6
GAIN = 1e9
RATIO = 10
CAPACITOR = 1e-9
ZETA = 0.7
OMEGA_N = math.sqrt(CURRENT * GAIN / (RATIO * CAPACITOR))
RESISTOR = 2 * ZETA / (OMEGA_N * CAPACITOR)

# third-order loop with its crossover at the geometric mean of zero and pole
R3, C1, C2 = 1500.0, 100e-12, 5e-12
B = 1 + C1 / C2
OMEGA_C = 1 / (R3 * math.sqrt(C1 * C1 * C2 / (C1 + C2)))
CURRENT_3 = 16 * (C1 + C2) * OMEGA_C ** 2 / (1.7e9 * math.sqrt(B))


def second_order():
    return Linear(CURRENT, GAIN, RATIO, RESISTOR, CAPACITOR, 0.0)


def third_order(current=CURRENT_3, **options):
    return Linear(current, 1.7e9, 16, R3, C1, C2, **options)


def test_second_order_poles():
    poles = sorted(second_order().poles(), key=lambda pole: pole.imag)
    damped = OMEGA_N * math.sqrt(1 - ZETA ** 2)
    assert poles[0] == pytest.approx(complex(-ZETA * OMEGA_N, -damped), rel=1e-9)
    assert poles[1] == pytest.approx(complex(-ZETA * OMEGA_N, damped), rel=1e-9)


def test_second_order_bandwidth():
    x = 1 + 2 * ZETA ** 2
    expected = OMEGA_N * math.sqrt(x + math.sqrt(x ** 2 + 1)) / (2 * math.pi)
    assert second_order().bandwidth() == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(1.031e6, rel=1e-3)


def test_second_order_step():
    time = np.linspace(0, 3e-6, 31)
    damped = OMEGA_N * math.sqrt(1 - ZETA ** 2)
    expected = np.exp(-ZETA * OMEGA_N * time) * (np.cos(damped * time)
                                                 - ZETA / math.sqrt(1 - ZETA ** 2) * np.sin(damped * time))
    assert np.allclose(second_order().step_error(time), expected, atol=1e-9)


def test_third_order_crossover_and_margin():
    loop = third_order()
    assert loop.crossover() == pytest.approx(OMEGA_C / (2 * math.pi), rel=1e-6)
    expected = math.degrees(math.atan(math.sqrt(B)) - math.atan(1 / math.sqrt(B)))
    assert loop.phase_margin() == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(65.38, abs=0.01)


def test_delay_and_sampling_take_phase():
    plain = third_order().phase_margin()
    delayed = third_order(delay=0.3e-9).phase_margin()
    sampled = third_order(delay=0.3e-9, reference_hz=250e6).phase_margin()
    assert plain - delayed == pytest.approx(math.degrees(OMEGA_C * 0.3e-9), rel=1e-6)
    assert plain - sampled == pytest.approx(math.degrees(OMEGA_C * 2.3e-9), rel=1e-6)


def test_typical_loop_of_the_budget():
    loop = Linear(128e-6, 1.7e9, 16, 1500, 100e-12, 5e-12, delay=0.3e-9, reference_hz=250e6)
    assert loop.bandwidth() / 1e6 == pytest.approx(4.9, abs=0.05)
    assert loop.phase_margin() == pytest.approx(61, abs=0.5)


@pytest.mark.parametrize("up, down", [(1.3, 0.9), (0.9, 1.3)])
def test_figures_take_the_lower_margin(up, down):
    bandwidth, margin = figures(up * CURRENT_3, down * CURRENT_3, 1.7e9, 16, R3, C1, C2)
    margins = {scale: third_order(scale * CURRENT_3).phase_margin() for scale in (0.9, 1.3)}
    assert margins[0.9] != pytest.approx(margins[1.3], abs=0.1)
    assert margin == pytest.approx(min(margins.values()), abs=1e-9)
    assert bandwidth == pytest.approx(third_order(1.1 * CURRENT_3).bandwidth(), rel=1e-9)


def test_rejects_a_negative_current():
    with pytest.raises(ValueError):
        Linear(-1e-6, 1.7e9, 16, R3, C1, C2)
