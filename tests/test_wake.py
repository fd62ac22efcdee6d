import numpy as np
import pytest

from measure import wake

PERIOD = 232e-12


def edges(start, count, period=PERIOD):
    return start + period * np.arange(count)


def test_lane_that_follows_at_a_fixed_latency():
    ring = edges(1e-9, 400)
    lane = ring + 0.5e-9
    result = wake.follow(ring, lane, 2e-9, 80e-9)
    assert result.period == pytest.approx(PERIOD)
    assert result.longest_gap == pytest.approx(1.0, abs=0.01)
    assert result.shortest_gap == pytest.approx(1.0, abs=0.01)
    assert result.slip == 0


def test_lane_that_stops_shows_the_time_without_an_edge():
    ring = edges(1e-9, 400)
    lane = ring[ring < 9e-9] + 0.5e-9
    result = wake.follow(ring, lane, 2e-9, 80e-9)
    assert result.longest_gap == pytest.approx((80e-9 - lane[-1]) / PERIOD, rel=1e-6)
    assert result.slip > 250
    assert result.last_lane_edge == pytest.approx(lane[-1])


def test_one_lost_edge_is_a_gap_of_two_periods():
    ring = edges(1e-9, 100)
    lane = np.delete(ring + 0.1e-9, 50)
    result = wake.follow(ring, lane, 1.05e-9, 20e-9)
    assert result.longest_gap == pytest.approx(2.0, abs=0.01)
    assert result.slip == 1


def test_lane_at_half_rate():
    ring = edges(1e-9, 200)
    lane = ring[::2] + 0.1e-9
    result = wake.follow(ring, lane, 1.05e-9, 40e-9)
    assert result.longest_gap == pytest.approx(2.0, abs=0.01)
    assert result.slip > 50


def test_extra_lane_edge_is_a_short_gap():
    ring = edges(1e-9, 100)
    lane = np.sort(np.append(ring + 0.1e-9, ring[40] + 0.15e-9))
    result = wake.follow(ring, lane, 1.05e-9, 20e-9)
    assert result.shortest_gap == pytest.approx(0.05e-9 / PERIOD, rel=1e-3)
    assert result.longest_gap == pytest.approx(1.0, abs=0.25)


def test_lane_that_never_starts():
    ring = edges(1e-9, 100)
    result = wake.follow(ring, [], 1.05e-9, 20e-9)
    assert result.lane_edges == 0
    assert result.longest_gap == pytest.approx((20e-9 - 1.05e-9) / PERIOD, rel=1e-6)


def test_order_of_edges_given_does_not_matter():
    ring = edges(1e-9, 100)
    lane = ring + 0.1e-9
    forward = wake.follow(ring, lane, 1.05e-9, 20e-9)
    backward = wake.follow(ring[::-1], lane[::-1], 1.05e-9, 20e-9)
    assert forward == backward


def test_window_with_too_few_ring_edges_fails():
    with pytest.raises(wake.WakeError):
        wake.follow(edges(1e-9, 2), edges(1.1e-9, 2), 0.5e-9, 2e-9)


def test_window_that_closes_before_it_opens_fails():
    with pytest.raises(wake.WakeError):
        wake.follow(edges(1e-9, 10), edges(1.1e-9, 10), 2e-9, 1e-9)


def test_edge_time_that_is_not_a_number_fails():
    lane = edges(1.1e-9, 10)
    lane[3] = np.nan
    with pytest.raises(wake.WakeError):
        wake.follow(edges(1e-9, 10), lane, 0.5e-9, 3e-9)


def test_windows_of_a_ramp_and_a_known_period():
    time = np.linspace(0.0, 40e-9, 4001)
    ring = edges(0.1e-9, 200)
    lane = ring + 0.5e-9
    ramp = 1e6 * time
    found = wake.windows(time, ring, lane, {"ramp": ramp, "flat": np.full_like(time, 0.3)}, 5e-9, 10e-9)
    assert [round(window.start * 1e9) for window in found] == [5, 15, 25]
    assert found[0].period == pytest.approx(PERIOD)
    # the mean of a ramp over a window is its value at the window's middle
    assert found[0].means["ramp"] == pytest.approx(1e6 * 10e-9, rel=1e-3)
    assert found[2].means["ramp"] == pytest.approx(1e6 * 30e-9, rel=1e-3)
    assert found[1].means["flat"] == pytest.approx(0.3)
    assert found[0].ring_edges == int(((ring >= 5e-9) & (ring < 15e-9)).sum()) == 43
    assert found[0].lane_edges == int(((lane >= 5e-9) & (lane < 15e-9)).sum()) == 44


def test_windows_count_a_lane_that_stops():
    time = np.linspace(0.0, 30e-9, 3001)
    ring = edges(0.1e-9, 200)
    lane = ring[ring < 12e-9] + 0.5e-9
    found = wake.windows(time, ring, lane, {}, 0.0, 10e-9)
    assert [window.lane_edges for window in found] == [41, 11, 0]
    assert [window.ring_edges for window in found] == [43, 43, 43]


def test_windows_with_a_slower_ring_give_the_longer_period():
    time = np.linspace(0.0, 20e-9, 2001)
    slow = wake.windows(time, edges(0.0, 100, 2 * PERIOD), [], {}, 0.0, 10e-9)
    assert slow[0].period == pytest.approx(2 * PERIOD)


def test_windows_of_garbled_inputs_fail():
    time = np.linspace(0.0, 20e-9, 2001)
    ring = edges(0.1e-9, 100)
    with pytest.raises(wake.WakeError):
        wake.windows(time, ring, [], {"short": np.zeros(10)}, 0.0, 10e-9)
    with pytest.raises(wake.WakeError):
        wake.windows(time[::-1], ring, [], {}, 0.0, 10e-9)
    with pytest.raises(wake.WakeError):
        wake.windows(time, [0.1e-9, 0.3e-9], [], {}, 0.0, 10e-9)
    with pytest.raises(wake.WakeError):
        wake.windows(time, ring, [], {}, 15e-9, 10e-9)
    with pytest.raises(wake.WakeError):
        wake.windows(time, ring, [np.nan], {}, 0.0, 10e-9)
