import numpy as np
import pytest

from measure import spur

CARRIER = 4e9
REFERENCE = 4e-9


def edges(ripple, count=64, offset=0.0, phase=0.3, drift=0.0):
    ideal = np.arange(count) / CARRIER
    return 1e-9 + ideal * (1 + drift) + ripple * np.sin(2 * np.pi * ideal / REFERENCE + phase) + offset


def test_ripple_known_answer():
    assert spur.timing_ripple(edges(1e-12), REFERENCE) == pytest.approx(1e-12, rel=1e-3)


def test_spur_level_of_a_known_ripple():
    # 1 ps at 4 GHz is 0.0251 rad of deviation, each sideband 20 log10(0.01257)
    assert spur.spur_dbc(edges(1e-12), REFERENCE) == pytest.approx(-38.01, abs=0.05)


def test_twice_the_ripple_is_six_db_higher():
    low = spur.spur_dbc(edges(0.5e-12), REFERENCE)
    high = spur.spur_dbc(edges(1e-12), REFERENCE)
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_frequency_error_and_part_period_do_not_leak():
    steady = spur.timing_ripple(edges(1e-12), REFERENCE)
    assert spur.timing_ripple(edges(1e-12, drift=2e-3), REFERENCE) == pytest.approx(steady, rel=5e-3)
    assert spur.timing_ripple(edges(1e-12, count=56), REFERENCE) == pytest.approx(1e-12, rel=5e-3)


def test_ripple_at_another_rate_is_not_read():
    ideal = np.arange(64) / CARRIER
    other = 1e-9 + ideal + 1e-12 * np.sin(2 * np.pi * ideal / (REFERENCE / 2))
    assert spur.timing_ripple(other, REFERENCE) < 0.02e-12


def test_too_few_or_garbled_edges_fail():
    with pytest.raises(spur.SpurError):
        spur.timing_ripple(edges(1e-12, count=4), REFERENCE)
    garbled = edges(1e-12)
    garbled[10] = np.nan
    with pytest.raises(spur.SpurError):
        spur.timing_ripple(garbled, REFERENCE)
    with pytest.raises(spur.SpurError):
        spur.timing_ripple(edges(1e-12)[::-1], REFERENCE)
    with pytest.raises(spur.SpurError):
        spur.timing_ripple(edges(1e-12, count=10), REFERENCE)


def test_power_of_a_known_current():
    time = np.linspace(0, 4e-9, 401)
    # 10 mA drawn, so the source current is -10 mA, plus a ripple that averages out over the window
    current = -10e-3 + 2e-3 * np.sin(2 * np.pi * time / 1e-9)
    assert spur.mean_power(time, current, 0.7, 0.0, 4e-9) == pytest.approx(7e-3, rel=1e-4)
    # a source that takes current in gives negative power, not a magnitude
    assert spur.mean_power(time, -current, 0.7, 0.0, 4e-9) == pytest.approx(-7e-3, rel=1e-4)


def test_power_window_between_samples():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3])
    # over 0.5 to 2.5 ns: 0.5 ns at 1 mA, a ramp averaging 2 mA, 0.5 ns at 3 mA
    assert spur.mean_power(time, current, 1.0, 0.5e-9, 2.5e-9) == pytest.approx(2e-3, rel=1e-9)


def test_power_with_bad_input_fails():
    time = np.linspace(0, 4e-9, 11)
    with pytest.raises(spur.SpurError):
        spur.mean_power(time, np.full(10, -1e-3), 0.7, 0.0, 4e-9)
    with pytest.raises(spur.SpurError):
        spur.mean_power(time, np.full(11, -1e-3), 0.7, 0.0, 5e-9)
    bad = np.full(11, -1e-3)
    bad[3] = np.inf
    with pytest.raises(spur.SpurError):
        spur.mean_power(time, bad, 0.7, 0.0, 4e-9)


def test_held_power_on_the_line_between_windows():
    time = np.linspace(0, 8e-9, 801)
    # 20 mA held at 0.40 V up to 4 ns, 22 mA at 0.43 V after it
    current = np.where(time < 4e-9, -20e-3, -22e-3)
    windows = [(1e-9, 3.5e-9), (4.5e-9, 7e-9)]
    at = spur.held_power(time, current, 0.7, windows, (0.40, 0.43), 0.41)
    assert at == pytest.approx(0.7 * (20e-3 + 2e-3 / 3), rel=1e-6)
    # the windows taken in the other order give the same line
    assert spur.held_power(time, current, 0.7, windows[::-1], (0.43, 0.40), 0.41) == pytest.approx(at, rel=1e-9)
    assert spur.held_power(time, current, 0.7, windows, (0.40, 0.43), 0.43) == pytest.approx(0.7 * 22e-3, rel=1e-6)


def test_held_power_with_bad_input_fails():
    time = np.linspace(0, 8e-9, 801)
    current = np.full(time.size, -20e-3)
    with pytest.raises(spur.SpurError):
        spur.held_power(time, current, 0.7, [(1e-9, 3e-9)], (0.40,), 0.40)
    with pytest.raises(spur.SpurError):
        spur.held_power(time, current, 0.7, [(1e-9, 3e-9), (4e-9, 6e-9)], (0.40, 0.40), 0.40)
    with pytest.raises(spur.SpurError):
        spur.held_power(time, current, 0.7, [(1e-9, 3e-9), (4e-9, 9e-9)], (0.40, 0.43), 0.41)
