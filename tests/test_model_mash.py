import pytest

from model.mash import Mash
from test_mash import CHANNELS, CYCLES, reference, simulate


@pytest.mark.parametrize("n_int, frac", CHANNELS)
def test_matches_the_rtl_reference(n_int, frac):
    assert Mash(n_int, frac).sequence(CYCLES) == reference(n_int, frac, CYCLES)


@pytest.mark.parametrize("n_int, frac", [(17, 16384), (15, 12345)])
def test_matches_the_rtl_under_icarus(n_int, frac, tmp_path):
    _, moduli = simulate(n_int, frac, tmp_path)
    assert Mash(n_int, frac).sequence(len(moduli)) == moduli


def test_pattern_at_the_fractional_channel():
    assert Mash(17, 16384).sequence(16) == [17, 18, 16, 19, 15, 20, 15, 18] * 2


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
