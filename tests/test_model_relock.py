import numpy as np
import pytest

from model.filter import Filter
from model.loop import Loop
from model.mash import Mash
from model.pump import Pump
from model.relock import channel, relock_cycles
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


def test_no_droop_relocks_at_once_on_both_channels():
    # the fractional channel's own error is far above 20 ps, and must be taken off
    build, target = builder(17.25, 0.0)
    loop = build()
    loop.run(64)
    assert np.abs(loop.errors[-16:]).max() > 40e-12
    assert relock_cycles(build, target) == 0
    build, target = builder(16.0, 0.0)
    assert relock_cycles(build, target) == 0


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


def test_fractional_channel_relocks_like_the_integer_one():
    # with the modulator's pattern taken off, the same droop costs about the same cycles
    integer = relock_cycles(*builder(16.0, 4e-9))
    fractional = relock_cycles(*builder(17.25, 4e-9))
    assert abs(integer - fractional) <= 3
