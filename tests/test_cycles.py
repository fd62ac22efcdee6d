import numpy as np
import pytest

from measure import cycles

PERIOD = 4e-9
RING = 1 / 4.3125e9


def divider_run(moduli, first=1e-9, ring_period=RING):
    """Ring edges at a steady period and divider edges after the given numbers of ring cycles."""
    ring = first + ring_period * np.arange(sum(moduli) + 2)
    divider = first + ring_period * np.concatenate([[0], np.cumsum(moduli)])
    return ring, divider


def test_frequency_of_a_steady_run():
    edges = 0.3e-9 + RING * np.arange(20)
    assert cycles.frequency(edges) == pytest.approx(4.3125e9, rel=1e-9)


def test_frequency_catches_half_rate():
    edges = 0.3e-9 + RING * np.arange(20)
    assert cycles.frequency(edges[::2]) == pytest.approx(4.3125e9 / 2, rel=1e-9)


def test_frequency_needs_rising_edges():
    with pytest.raises(cycles.CycleError):
        cycles.frequency([1e-9, 2e-9])
    with pytest.raises(cycles.CycleError):
        cycles.frequency([3e-9, 2e-9, 1e-9])


def test_ring_cycles_count_each_period():
    ring, divider = divider_run([17, 18, 16, 19])
    # divider edges lag their ring edge by 30 ps, as the divider's own delay does
    assert cycles.ring_cycles(divider + 30e-12, ring) == [17, 18, 16, 19]


def test_word_reads_msb_first():
    time = np.array([0.0, 1.0])
    bits = [np.full(2, level) for level in (0.7, 0.0, 0.0, 0.7, 0.0)]
    assert list(cycles.word(time, bits, [0.5], 0.35)) == [18]
    assert list(cycles.word(time, bits[::-1], [0.5], 0.35)) == [9]


def test_held_voltage_weights_the_capacitors():
    # 1 V across C1 alone with vctrl at zero holds 100/105 V
    assert cycles.held_voltage(0.0, 1.0, 0.0, 100e-12, 5e-12) == pytest.approx(100 / 105)
    assert cycles.held_voltage(0.4, 0.4, 0.0, 100e-12, 5e-12) == pytest.approx(0.4)


def test_late_divider_with_rising_charge_is_right():
    moduli = [17, 17, 17, 18, 16, 19, 15, 20, 15, 18]
    ring, divider = divider_run(moduli)
    divider = divider[:len(moduli)]
    reference = divider[0] - 150e-12 + PERIOD * np.arange(len(moduli))
    expected = float(np.mean(divider - reference))
    assert expected > 0
    result = cycles.judge(reference, divider, ring, moduli, PERIOD, 0.4, 0.4002)
    assert result.paired == len(moduli)
    assert result.periods_checked == len(moduli) - 1
    assert result.periods_matching == result.periods_checked
    assert result.mean_error == pytest.approx(expected, abs=1e-15)
    assert result.ok, result.reason


def test_errors_have_the_divider_late_sign():
    moduli = [17] * 6
    ring, divider = divider_run(moduli)
    reference = divider[:6] - 40e-12
    late = cycles.judge(reference, divider[:6], ring, moduli, PERIOD, 0.4, 0.401)
    assert late.mean_error == pytest.approx(40e-12)
    assert late.ok
    # swapped: reference after the divider asks for less charge
    early = cycles.judge(divider[:6] + 40e-12, divider[:6], ring, moduli, PERIOD, 0.4, 0.401)
    assert early.mean_error == pytest.approx(-40e-12)
    assert not early.right_sign and not early.ok


def test_wrong_count_is_caught():
    moduli = [17, 18, 16, 19, 15]
    ring, divider = divider_run(moduli)
    sent = [17, 18, 17, 19, 15]
    result = cycles.judge(divider[:5] - 30e-12, divider[:5], ring, sent, PERIOD, 0.4, 0.401)
    assert result.periods_matching == 3
    assert result.mismatches == [(2, 17, 16)]
    assert not result.ok


def test_double_divider_rate_fails_pairing():
    ring = 1e-9 + RING * np.arange(80)
    divider = ring[::9][:8]
    reference = divider[0] - 20e-12 + PERIOD * np.arange(4)
    result = cycles.judge(reference, divider, ring, [9] * 8, PERIOD, 0.4, 0.401)
    assert result.paired < 4
    assert "2 divider edges" in result.reason
    assert not result.ok


def test_tiny_error_is_undecided():
    moduli = [17] * 6
    ring, divider = divider_run(moduli)
    result = cycles.judge(divider[:6] - 1e-12, divider[:6], ring, moduli, PERIOD, 0.4, 0.401)
    assert not result.ok
    assert "too small" in result.reason


def test_missing_input_fails():
    with pytest.raises(cycles.CycleError):
        cycles.judge([], [], [], [], PERIOD, 0.4, 0.4)
    moduli = [17] * 4
    ring, divider = divider_run(moduli)
    with pytest.raises(cycles.CycleError):
        cycles.judge(divider[:4], divider[:4], ring, moduli[:3], PERIOD, 0.4, 0.4)
