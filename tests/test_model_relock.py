import numpy as np
import pytest

from model.filter import Filter
from model.linear import Linear
from model.loop import Loop
from model.mash import Mash
from model.pump import Pump
from model.relock import channel, pattern_residual, relock_cycles, settle_count
from model.ring import Ring

REFERENCE = 250e6
C1, C2 = 100e-12, 5e-12


def builder(ratio, leakage, code=32, gain=1.7e9):
    n_int, frac = channel(ratio)
    target = ratio * REFERENCE
    ring = Ring([0.25, 0.45], [[target - 0.1 * gain, target + 0.1 * gain]], degree=1)
    pump = Pump(4e-6 * code, 4e-6 * code, code)
    vctrl = ring.lock_voltage(0, target)

    def build():
        return Loop(ring, 0, pump, code, Filter(750, 750, C1, C2, switch=18), Mash(n_int, frac), REFERENCE,
                    vctrl, leakage=leakage)
    return build, target


def test_channel():
    assert channel(17.25) == (17, 16384)
    assert channel(16.0) == (16, 0)
    assert channel(14.4) == (14, 26214)


def test_quantization_comes_off_with_the_sign_of_a_late_divider():
    moduli = [17, 18, 16, 19, 15, 20, 15, 18] * 4
    phase = np.cumsum(np.array(moduli) - 17.25) / (17.25 * REFERENCE)
    assert np.abs(phase).max() > 300e-12
    assert np.abs(pattern_residual(phase + 5e-12, moduli, 17.25, 17.25 * REFERENCE) - 5e-12).max() < 1e-18
    # the wrong sign doubles the pattern instead of removing it
    wrong = pattern_residual(-phase, moduli, 17.25, 17.25 * REFERENCE)
    assert np.abs(wrong).max() > 600e-12
    assert settle_count(np.concatenate([wrong, np.zeros(64)])) >= len(wrong) - 1


def test_known_step_is_counted():
    residual = np.concatenate([np.full(10, 30e-12), np.full(5, 19e-12), np.zeros(64)])
    assert settle_count(residual) == 10
    assert settle_count(-residual) == 10
    assert settle_count(residual + 1e-9) == 10
    assert settle_count(np.zeros(80)) == 0


def test_unsettled_tail_or_short_input_fails():
    assert settle_count(np.concatenate([np.zeros(40), np.full(40, 60e-12)])) is None
    with pytest.raises(ValueError):
        settle_count(np.zeros(64))
    with pytest.raises(ValueError):
        pattern_residual(np.zeros(5), [16] * 4, 16, 4e9)
    with pytest.raises(ValueError):
        pattern_residual([], [], 16, 4e9)
    with pytest.raises(ValueError):
        pattern_residual(np.zeros(2), [16, float("nan")], 16, 4e9)


@pytest.mark.parametrize("ratio, code", [(16.0, 32), (17.25, 8)])
def test_wake_without_droop_relocks_at_once(ratio, code):
    build, target = builder(ratio, 0.0, code)
    loop = build()
    loop.run(64)
    if ratio % 1:
        # the fractional channel's own error is far above 20 ps, and must be taken off
        assert np.abs(loop.errors[-16:]).max() > 40e-12
    assert relock_cycles(build, target) == 0


def test_fresh_pattern_starts_on_the_settled_one():
    # a modulator that kept its state through standby restarts off its pattern by the phase it had
    build, target = builder(17.25, 0.0, 8)
    assert relock_cycles(build, target, fresh=False) > 30


@pytest.mark.parametrize("step", [50e-12, 100e-12, -100e-12])
def test_injected_step_against_the_linear_loop(step):
    build, target = builder(16.0, 0.0)
    error = Linear(128e-6, 1.7e9, 16, 1500, C1, C2).step_error(np.arange(400) / REFERENCE) * abs(step)
    expected = int(np.flatnonzero(error >= 20e-12)[-1] + 1)
    assert expected > 5
    assert relock_cycles(build, target, gear_cycles=0, step=step) == expected


@pytest.mark.parametrize("ratio", [16.0, 17.25])
def test_droop_takes_cycles_that_grow_with_it(ratio):
    small = relock_cycles(*builder(ratio, 4e-9))
    large = relock_cycles(*builder(ratio, 16e-9))
    assert 0 < small < large < 100


def test_droop_of_either_sign():
    # a leak up or down moves the ring by the same amount the other way
    down = relock_cycles(*builder(16.0, 16e-9))
    up = relock_cycles(*builder(16.0, -16e-9))
    assert abs(down - up) <= 2


def test_unsettled_loop_reports_the_limit():
    # a leak of 2 uA droops vctrl far outside the band, which the loop cannot pull back in 40 cycles
    build, target = builder(16.0, 2e-6)
    assert relock_cycles(build, target, limit=40) == 40


def test_first_period_acts_as_a_phase_step_at_wake():
    # a first period 0.4 ring cycles short brings the first divider edge 100 ps early at 4 GHz, as
    # reference edges 100 ps later would; 0.4 cycles long is the step of the other sign
    build, target = builder(16.0, 0.0)
    early = relock_cycles(build, target, gear_cycles=0, first_periods={16: 15.6})
    late = relock_cycles(build, target, gear_cycles=0, first_periods={16: 16.4})
    assert early == relock_cycles(build, target, gear_cycles=0, step=-100e-12) > 5
    assert late == relock_cycles(build, target, gear_cycles=0, step=100e-12) > 5
    assert relock_cycles(build, target, gear_cycles=0, first_periods={16: 16.0}) == 0


def test_first_period_of_a_modulus_not_measured_fails():
    build, target = builder(16.0, 0.0)
    with pytest.raises(ValueError):
        relock_cycles(build, target, first_periods={17: 17.0})
