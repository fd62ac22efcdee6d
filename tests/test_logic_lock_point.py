import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import lock_point  # noqa: E402
from model.filter import Filter  # noqa: E402
from model.plant import Plant  # noqa: E402
from model.pump import Pump  # noqa: E402
from model.ring import Ring  # noqa: E402

VDD = 0.7
GAIN = 2e9


def plant(curvature=0.0):
    """Eight bands 0.2 GHz apart, 4.0 GHz at 0.35 V in band 3, GAIN at 0.35 V, f'' = -2 curvature."""
    vctrl = np.linspace(0.2, 0.5, 7)
    bands = [[4.0e9 + 0.2e9 * (band - 3) + GAIN * (v - 0.35) - curvature * (v - 0.35) ** 2 for v in vctrl]
             for band in range(8)]
    return Plant(Ring(vctrl, bands, degree=2), Pump(128e-6, 128e-6, 32), Filter(750, 750, 100e-12, 5e-12), VDD)


def test_straight_bands_have_no_gain_error():
    band, fraction, error, counted = lock_point.lock_point(plant(), VDD, 4.05e9)
    assert band == 4 and counted == 1
    assert fraction == pytest.approx((0.35 - 0.15e9 / GAIN) / VDD, abs=1e-6)
    assert abs(error) < 0.005


@pytest.mark.parametrize("curvature", [2e9, -2e9])
def test_curved_bands_give_the_chord_against_the_slope(curvature):
    band, fraction, error, _ = lock_point.lock_point(plant(curvature), VDD, 4.05e9)
    vctrl = fraction * VDD
    # the chord from 0.28 to 0.42 V is the slope at 0.35 V
    expected = GAIN / (GAIN - 2 * curvature * (vctrl - 0.35)) - 1
    assert abs(expected) > 0.05
    assert error == pytest.approx(expected, abs=0.005)


def test_sweep_takes_the_worst_of_either_sign():
    result = lock_point.sweep(plant(2e9), VDD, [3.9e9, 4.0e9, 4.1e9])
    assert result["gain_error_min_pct"] < result["gain_error_max_pct"]
    assert result["channels"] == 3 and result["cal_fail"] == 0


def test_out_of_reach_fails():
    with pytest.raises(ValueError):
        lock_point.crossing(plant(), 0, 9e9)
    with pytest.raises(SystemExit):
        lock_point.sweep(plant(), VDD, [20e9])
