import math

import numpy as np
import pytest

from model.filter import Filter
from model.linear import Linear
from model.loop import Loop, step_response
from model.mash import Mash
from model.pump import Pump
from model.ring import Ring

REFERENCE = 250e6
C1, C2 = 100e-12, 5e-12


def typical(ratio=16, gain=1.7e9):
    """One straight band through ratio x 250 MHz at 0.35 V, pump of 128 uA at code 32."""
    target = ratio * REFERENCE
    ring = Ring([0.25, 0.45], [[target - 0.1 * gain, target + 0.1 * gain]], degree=1)
    return ring, Pump(128e-6, 128e-6, 32)


def test_filter_matches_a_fine_numerical_solution():
    lpf = Filter(750, 750, C1, C2)
    lpf.settle(0.35)
    current, end = 50e-6, 20e-9
    vctrl, vc1 = 0.35, 0.35
    step = 1e-12
    for _ in range(round(end / step)):
        def slope(vctrl, vc1):
            branch = (vctrl - vc1) / 1500
            return (current - branch) / C2, branch / C1
        k1 = slope(vctrl, vc1)
        k2 = slope(vctrl + step / 2 * k1[0], vc1 + step / 2 * k1[1])
        k3 = slope(vctrl + step / 2 * k2[0], vc1 + step / 2 * k2[1])
        k4 = slope(vctrl + step * k3[0], vc1 + step * k3[1])
        vctrl += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        vc1 += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
    lpf.advance(current, end / 2)
    lpf.advance(current, end / 2)
    assert lpf.vctrl == pytest.approx(vctrl, abs=1e-9)
    assert lpf.vc1 == pytest.approx(vc1, abs=1e-9)


def test_filter_asymptote_and_gear():
    lpf = Filter(750, 750, C1, C2)
    lpf.settle(0.3)
    current, time = 10e-6, 1e-6
    vctrl, _ = lpf.solve(current, time)
    assert vctrl == pytest.approx(0.3 + current * time / (C1 + C2) + current * 1500 * (C1 / (C1 + C2)) ** 2, rel=1e-9)
    lpf.gear = True
    geared, _ = lpf.solve(current, time)
    assert geared - 0.3 - current * time / (C1 + C2) == pytest.approx((vctrl - 0.3 - current * time / (C1 + C2)) / 2)


def test_divider_uses_the_modulus_presented_before_its_edge():
    ring, pump = typical(17.25)
    loop = Loop(ring, 0, pump, 32, Filter(750, 750, C1, C2), Mash(17, 16384), REFERENCE, 0.35)
    loop.run(12)
    assert loop.moduli[:9] == [17, 17, 18, 17, 17, 18, 16, 19, 15]
    periods = np.diff([0.0] + loop.divider_edges[:9]) * 17.25 * REFERENCE
    assert np.allclose(periods, loop.moduli[:9], rtol=0.01)


@pytest.mark.parametrize("step", [5e-12, -5e-12])
def test_phase_step_against_the_linear_loop(step):
    ring, pump = typical()
    vctrl = ring.lock_voltage(0, 16 * REFERENCE)

    def build():
        return Loop(ring, 0, pump, 32, Filter(750, 750, C1, C2), Mash(16, 0), REFERENCE, vctrl)

    response = step_response(build, step, 60, warm=4)
    expected = Linear(128e-6, 1.7e9, 16, 1500, C1, C2).step_error(np.arange(60) / REFERENCE) * step
    assert response[0] == pytest.approx(step, rel=1e-6)
    assert np.max(np.abs(response - expected)) < 0.05 * abs(step)


def test_charge_offset_moves_the_settled_error():
    ring, _ = typical()
    offset = 0.64e-15
    errors = np.linspace(-300e-12, 300e-12, 13)
    pump = Pump(4e-6 * 14, 4e-6 * 14, 14, (errors, 4e-6 * 14 * errors + offset, 14))
    loop = Loop(ring, 0, pump, 14, Filter(750, 750, C1, C2), Mash(16, 0), REFERENCE,
                ring.lock_voltage(0, 16 * REFERENCE))
    loop.run(400)
    assert np.mean(loop.errors[-16:]) == pytest.approx(-offset / (4e-6 * 14), rel=0.02)


def test_standby_droop():
    ring, pump = typical()
    leakage = 0.4e-9
    loop = Loop(ring, 0, pump, 32, Filter(750, 750, C1, C2), Mash(16, 0), REFERENCE, 0.35, leakage=leakage)
    loop.run(4)
    held = loop.filter.held()
    loop.standby(100e-6)
    assert held - loop.filter.held() == pytest.approx(leakage * 100e-6 / (C1 + C2), rel=1e-9)
    assert held - loop.filter.held() == pytest.approx(0.381e-3, rel=0.01)


def wake_errors(gear_cycles):
    ring, pump = typical()
    vctrl = ring.lock_voltage(0, 16 * REFERENCE)
    loop = Loop(ring, 0, pump, 32, Filter(750, 750, C1, C2, switch=18), Mash(16, 0), REFERENCE, vctrl,
                leakage=4e-9)
    loop.run(8)
    loop.standby(100e-6)
    start = len(loop.errors)
    loop.wake(16, 16 * REFERENCE, gear_cycles)
    assert loop.filter.gear == bool(gear_cycles) and loop.boost == (4 if gear_cycles else 1)
    loop.run(100)
    assert not loop.filter.gear and loop.boost == 1 and loop.slips == 0
    return np.array(loop.errors[start:])


def test_wake_after_droop():
    geared, plain = wake_errors(64), wake_errors(0)

    # 3.81 mV of droop is 6.48 MHz slow, so 16 ring cycles arrive 6.48 ps late
    late = 16 / (16 * REFERENCE) * 1.7e9 * 4e-9 * 100e-6 / (C1 + C2) / (16 * REFERENCE)
    assert geared[0] == pytest.approx(late, rel=0.02)
    assert plain[0] == pytest.approx(late, rel=0.02)

    assert np.abs(geared).max() < 0.6 * np.abs(plain).max()
    assert np.abs(geared[24:]).max() < 20e-12 < np.abs(plain[24:]).max()
    assert np.abs(geared[-16:]).max() < 1e-12
