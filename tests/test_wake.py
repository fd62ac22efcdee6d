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
