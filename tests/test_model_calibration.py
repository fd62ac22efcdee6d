import math

import pytest

from model import calibration

VDD = 0.7
RATIO = 16
REFERENCE = 250e6
TARGET = RATIO * REFERENCE
GAIN = 1.7e9


def straight_bands(centres, gain=GAIN):
    """count(band, vctrl, cycles) for bands f = centre + gain (vctrl - 0.35)."""
    def count(band, vctrl, cycles):
        return math.floor(cycles * (centres[band] + gain * (vctrl - 0.35)) / (RATIO * REFERENCE))
    return count


def centre_for(vctrl):
    """Band centre that puts the lock point of the target at vctrl."""
    return TARGET - GAIN * (vctrl - 0.35)


def test_band_search_keeps_the_highest_band_not_above_target():
    counts = [900, 950, 1000, 1020, 1060, 1100, 1150, 1200]
    probed = []

    def count(band):
        probed.append(band)
        return counts[band]

    assert calibration.band_search(count) == 3
    assert probed == [4, 2, 3]


def test_band_search_at_the_ends_and_on_target():
    assert calibration.band_search(lambda band: 2000) == 0
    assert calibration.band_search(lambda band: 10) == 7
    assert calibration.band_search(lambda band: [900, 950, 1000, 1024, 1060, 1100, 1150, 1200][band]) == 3


def test_gain_and_lock_voltage_from_counts():
    assert calibration.ring_gain(3900, 4300, 16, 250e6, 0.28, 0.42) == pytest.approx(400 * 16 * 250e6 / (4096 * 0.14))
    assert calibration.ring_gain(3900, 4300, 16, 250e6, 0.28, 0.42) == pytest.approx(2.790e9, rel=1e-3)
    assert calibration.lock_voltage(3900, 4300, 0.28, 0.42) == pytest.approx(0.28 + 196 * 0.14 / 400)


def test_counts_that_do_not_rise_are_refused():
    with pytest.raises(ValueError):
        calibration.ring_gain(4300, 3900, 16, 250e6, 0.28, 0.42)
    with pytest.raises(ValueError):
        calibration.lock_voltage(4000, 4000, 0.28, 0.42)
    with pytest.raises(ValueError):
        calibration.ring_gain(3900, 4300, 16, 250e6, 0.42, 0.28)


def test_pump_code():
    assert calibration.pump_code(16, 1.7e9) == 32
    assert calibration.pump_code(17.25, 4.1029e9) == 14
    assert calibration.pump_code(16, 3.4e9) == 16
    assert calibration.pump_code(16, 0.1e9) == 63
    assert calibration.pump_code(16, 100e9) == 1
    # 16 x 0.90625 is exactly 14.5, which rounds up
    assert calibration.pump_code(16, 2.0, gain_nominal=0.90625) == 15
    with pytest.raises(ValueError):
        calibration.pump_code(16, 0.0)


def test_pump_code_reads_the_gain_at_the_nominal_supply():
    # counts over taps of 0.2 vdd read as if vdd were 0.7 V
    assert calibration.pump_code(16, 1.7e9, vdd=0.665) == 34
    assert calibration.pump_code(16, 1.7e9, vdd=0.735) == 30
    assert calibration.pump_code(16, 1.7e9 * 0.7 / 0.665, vdd=0.665) == 32


def test_calibration_code_follows_the_supply():
    centres = [TARGET + GAIN * 0.1 * (band - 3) - 0.05e9 for band in range(8)]
    low = calibration.calibrate(straight_bands(centres), RATIO, REFERENCE, 0.665)
    high = calibration.calibrate(straight_bands(centres), RATIO, REFERENCE, 0.735)
    assert low.code == calibration.pump_code(RATIO, low.gain, vdd=0.665)
    assert high.code == calibration.pump_code(RATIO, high.gain, vdd=0.735)
    assert low.code > high.code


def lock_at(fractions, gains=None):
    """count(band, vctrl, cycles) for straight bands that lock at the given fractions of vdd."""
    gains = gains or [GAIN] * len(fractions)
    centres = [TARGET - gain * (fraction * VDD - 0.35) for fraction, gain in zip(fractions, gains)]
    return straight_bands(centres) if len(set(gains)) == 1 else (
        lambda band, vctrl, cycles: math.floor(cycles * (centres[band] + gains[band] * (vctrl - 0.35))
                                               / (RATIO * REFERENCE)))


def spaced(fraction_of_band_3, spacing=0.1 / VDD):
    return [fraction_of_band_3 - spacing * (band - 3) for band in range(8)]


def test_lock_position():
    # d = 256 puts the position at e + 128
    assert calibration.lock_position(4044, 4300) == 180
    assert calibration.lock_position(4097, 4353) == 127
    assert calibration.lock_position(4096 - 358, 4096 - 358 + 256) == 486
    assert calibration.lock_position(4096 - 359, 4096 - 359 + 256) is None
    assert calibration.lock_position(4096 + 128, 4096 + 128 + 256) == 0
    assert calibration.lock_position(4096 + 129, 4096 + 129 + 256) is None
    with pytest.raises(ValueError):
        calibration.lock_position(4300, 4044)


def test_first_band_up_from_the_search_ends_it_between_036_and_042():
    count = lock_at(spaced(0.54))
    assert calibration.band_search(lambda band: count(band, 0.35, 1024)) == 3
    result = calibration.calibrate(count, RATIO, REFERENCE, VDD)
    assert (result.band, result.cal_fail) == (4, False)
    assert [band for band, _ in result.steps] == [4]
    assert result.lock_voltage == pytest.approx((0.54 - 0.1 / VDD) * VDD, abs=1e-3)
    assert result.gain == pytest.approx(GAIN, rel=0.01)
    assert result.code == calibration.pump_code(RATIO, result.gain)


def test_pair_keeps_the_nearer_lower_band():
    # band 4 at 0.47 vdd and band 5 at 0.399 vdd
    result = calibration.calibrate(lock_at(spaced(0.47 + 0.05 / VDD, 0.05 / VDD)), RATIO, REFERENCE, VDD)
    assert (result.band, result.cal_fail) == (5, False)
    assert [band for band, _ in result.steps] == [4, 5]


def test_pair_keeps_the_nearer_upper_band():
    # band 4 at 0.45 vdd and band 5 at 0.379 vdd
    result = calibration.calibrate(lock_at(spaced(0.45 + 0.05 / VDD, 0.05 / VDD)), RATIO, REFERENCE, VDD)
    assert (result.band, result.cal_fail) == (4, False)
    assert [band for band, _ in result.steps] == [4, 5]


def test_lower_band_under_036_gives_way_to_the_upper():
    # band 4 at 0.45 vdd is farther from 0.42 vdd than band 5 at 0.307 vdd, which lies under 0.36
    result = calibration.calibrate(lock_at(spaced(0.45 + 0.1 / VDD)), RATIO, REFERENCE, VDD)
    assert (result.band, result.cal_fail) == (4, False)
    # the same from below: the first band lies under 0.36 vdd, so the one under it is counted
    result = calibration.calibrate(lock_at(spaced(0.33 + 0.12 / VDD, 0.12 / VDD)), RATIO, REFERENCE, VDD)
    assert (result.band, result.cal_fail) == (3, False)
    assert [band for band, _ in result.steps] == [4, 3]


def test_code_comes_from_the_kept_band():
    fractions = spaced(0.45 + 0.1 / VDD)
    gains = [GAIN] * 8
    gains[5] = 2.5e9
    result = calibration.calibrate(lock_at(fractions, gains), RATIO, REFERENCE, VDD)
    assert result.band == 4
    assert result.gain == pytest.approx(GAIN, rel=0.01)
    assert result.code == calibration.pump_code(RATIO, result.gain)


@pytest.mark.parametrize("lower, band", [(127, 4), (128, 5)])
def test_tie_keeps_the_upper_band(lower, band):
    # positions 180 and 127 sum to 307, twice 153.6 rounded down
    def count(band, vctrl, cycles):
        if cycles == calibration.SEARCH_CYCLES:
            return 1000 if band <= 3 else 1050
        start = {4: 4044, 5: 4096 + 128 - lower}[band]
        return start if vctrl < 0.3 else start + 256
    result = calibration.calibrate(count, RATIO, REFERENCE, VDD)
    assert result.band == band
    assert [step for step, _ in result.steps] == [4, 5]


def test_no_early_end_after_an_uncounted_search_band():
    # every band is fast at vcal_mid, so the search ends on band 0 without counting it
    fractions = [0.40 - 0.02 * band for band in range(8)]
    count = lock_at(fractions, [GAIN] * 8)
    assert calibration.band_search(lambda band: count(band, 0.35, 1024)) == 0
    result = calibration.calibrate(count, RATIO, REFERENCE, VDD)
    assert [band for band, _ in result.steps] == [1, 0]
    assert result.band == 0


@pytest.mark.parametrize("fraction, fails", [(0.67, False), (0.69, True)])
def test_top_band_just_inside_and_outside_reach(fraction, fails):
    centres = [centre_for(fraction * VDD) - GAIN * 0.1 * (7 - band) for band in range(8)]
    result = calibration.calibrate(straight_bands(centres), RATIO, REFERENCE, VDD)
    assert result.band == 7
    assert result.cal_fail is fails
    assert (result.code is None) is fails
    assert result.lock_voltage == pytest.approx(fraction * VDD, abs=2e-3)


@pytest.mark.parametrize("fraction, fails", [(0.31, False), (0.29, True)])
def test_bottom_band_just_inside_and_outside_reach(fraction, fails):
    centres = [centre_for(fraction * VDD) + GAIN * 0.1 * band for band in range(8)]
    result = calibration.calibrate(straight_bands(centres), RATIO, REFERENCE, VDD)
    assert result.band == 0
    assert result.cal_fail is fails
    assert [band for band, _ in result.steps] == [1, 0]


def test_unreachable_target_sets_cal_fail():
    centres = [2.0e9 + 0.1e9 * band for band in range(8)]
    result = calibration.calibrate(straight_bands(centres), RATIO, REFERENCE, VDD)
    assert result.cal_fail and result.code is None
    assert result.band == 7 and result.steps == [(7, result.lock_voltage)]


def test_target_between_two_bands_sets_cal_fail():
    # band 3 locks above 0.68 vdd and band 4 below 0.30 vdd
    centres = [3.0e9, 3.2e9, 3.4e9, centre_for(0.50), centre_for(0.19), 4.6e9, 4.8e9, 5.0e9]
    result = calibration.calibrate(straight_bands(centres), RATIO, REFERENCE, VDD)
    assert result.cal_fail and result.code is None
    assert [band for band, _ in result.steps] == [4, 3]
