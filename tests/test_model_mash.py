import pytest

import numpy as np

from model.mash import Mash, phase
from test_mash import CHANNELS, CYCLES, reference, simulate


def after_synchroniser(n_int, frac, cycles):
    """Moduli from the first period of the pattern, as the RTL testbench reads them."""
    return Mash(n_int, frac).sequence(cycles + 3)[3:]


@pytest.mark.parametrize("n_int, frac", CHANNELS)
def test_matches_the_rtl_reference(n_int, frac):
    assert after_synchroniser(n_int, frac, CYCLES) == reference(n_int, frac, CYCLES)


@pytest.mark.parametrize("n_int, frac", [(17, 16384), (15, 12345)])
def test_matches_the_rtl_under_icarus(n_int, frac, tmp_path):
    _, moduli = simulate(n_int, frac, tmp_path)
    assert after_synchroniser(n_int, frac, len(moduli)) == moduli


def test_pattern_at_the_fractional_channel():
    mash = Mash(17, 16384)
    assert [mash.modulus] + mash.sequence(19) == [17, 17, 18, 17] + [17, 18, 16, 19, 15, 20, 15, 18] * 2


def test_synchroniser_periods_carry_the_whole_part():
    # 4 x 0.6 is 2.4 ring cycles: one in each of the third and fourth periods, 0.4 in the first accumulator
    assert Mash(17, 39322).sequence(3) == [17, 18, 18]
    assert Mash(17, 65535).sequence(3) == [17, 19, 18]
    assert Mash(17, 16383).sequence(3) == [17, 17, 17]
    assert Mash(16, 0).sequence(4) == [16] * 4


@pytest.mark.parametrize("n_int, frac", [(17, 16384), (14, 26214), (17, 39322), (15, 12345), (17, 65535)])
def test_pattern_phase_has_zero_mean_from_release(n_int, frac):
    mash = Mash(n_int, frac)
    moduli = [mash.modulus] + mash.sequence(20000)
    assert abs(np.mean(phase(moduli, mash.ratio)[64:])) < 0.01


def test_phase_of_a_known_sequence():
    assert list(phase([17, 18, 16, 19], 17.5)) == [-0.5, 0.0, -1.5, 0.0]
    with pytest.raises(ValueError):
        phase([[17, 18]], 17.5)
    with pytest.raises(ValueError):
        phase([17, float("nan")], 17.5)


def test_reset_value_before_the_first_edge():
    assert Mash(17, 16384).modulus == 17


@pytest.mark.parametrize("n_int, frac", [(14, 26214), (17, 39322), (16, 1)])
def test_range_and_mean(n_int, frac):
    moduli = Mash(n_int, frac).sequence(65536)
    assert n_int - 3 <= min(moduli) and max(moduli) <= n_int + 4
    # the first stage's carries repeat exactly every 65536 cycles, the others telescope to at most 2
    assert abs(sum(moduli) - (n_int * 65536 + frac)) <= 2


@pytest.mark.parametrize("n_int, frac", [(10, 0), (28, 0), (17, 65536), (17, -1), (17.0, 0), (17, 0.5)])
def test_rejects_a_channel_outside_the_divider(n_int, frac):
    with pytest.raises(ValueError):
        Mash(n_int, frac)
