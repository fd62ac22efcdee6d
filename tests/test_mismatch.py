import numpy as np
import pytest

from benches import mismatch as mismatch_bench
from benches import path
from measure import mismatch

PERIOD = 250e-12


def test_worst_keeps_the_sign_in_either_order():
    assert mismatch.worst([1.0, -3.0, 2.0]) == -3.0
    assert mismatch.worst([2.0, -3.0, 1.0][::-1]) == -3.0
    assert mismatch.worst([-1.0, 3.0, -2.0]) == 3.0
    assert mismatch.worst([-2.0, 3.0, -1.0]) == 3.0


def test_sigma_is_over_the_seeds_themselves():
    assert mismatch.sigma([1.0, 3.0]) == pytest.approx(1.0)
    assert mismatch.sigma([2.0, 4.0, 6.0, 8.0]) == pytest.approx(np.sqrt(5.0))


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [[1.0, 2.0]], "garbled"])
def test_bad_values_fail(values):
    with pytest.raises((mismatch.MismatchError, ValueError)):
        mismatch.worst(values)


def test_sigma_needs_two_seeds():
    with pytest.raises(mismatch.MismatchError):
        mismatch.sigma([1.0])


def test_current_error_against_code_times_unit():
    assert mismatch.current_error_pct(132e-6, 32) == pytest.approx(3.125)
    assert mismatch.current_error_pct(60e-6, 16) == pytest.approx(-6.25)
    with pytest.raises(mismatch.MismatchError):
        mismatch.current_error_pct(60e-6, 0)


def test_updown_error_sign_follows_up_less_down():
    assert mismatch.updown_error_pct(102e-6, 98e-6) == pytest.approx(4.0)
    assert mismatch.updown_error_pct(98e-6, 102e-6) == pytest.approx(-4.0)
    with pytest.raises(mismatch.MismatchError):
        mismatch.updown_error_pct(0.0, 0.0)


def pump_table(first, second):
    """Two seeds at two codes and one vcp, each (up, down) in amperes."""
    return {(1, 32, 350): first, (2, 32, 350): second,
            (1, 16, 350): (64e-6, 64e-6), (2, 16, 350): (64e-6, 64e-6)}


def test_pump_spread_picks_the_worst_in_either_order():
    # seed 2 at code 32: down 10% low; seed 1: up 5% high
    first, second = (134.4e-6, 128e-6), (128e-6, 115.2e-6)
    for table, seed in ((pump_table(first, second), 2), (pump_table(second, first), 1)):
        spread = mismatch.pump_spread(table, 32, 350)
        assert spread["current_error_worst_pct"] == pytest.approx(-10.0)
        assert spread["current_error_worst_at"] == (seed, 32, 350)
        assert spread["updown_error_worst_pct"] == pytest.approx(100 * 12.8 / 121.6)
        # up errors 5 and 0 give a sigma of 2.5, down errors 0 and -10 give 5
        assert spread["current_sigma_pct"] == pytest.approx(5.0)
        assert spread["up_sigma_pct"] == pytest.approx(2.5)
        assert spread["down_sigma_pct"] == pytest.approx(5.0)
        updown = [100 * 6.4 / 131.2, 100 * 12.8 / 121.6]
        assert spread["updown_sigma_pct"] == pytest.approx(abs(updown[0] - updown[1]) / 2)


def test_pump_spread_needs_the_sigma_point():
    with pytest.raises(mismatch.MismatchError):
        mismatch.pump_spread(pump_table((1e-4, 1e-4), (1e-4, 1e-4)), 63, 350)
    with pytest.raises(mismatch.MismatchError):
        mismatch.pump_spread({}, 32, 350)


def test_droop_of_one_nanoampere_on_105_pf():
    # 1 nA for 100 us on 105 pF is 0.952 mV, a fall of vctrl
    assert mismatch.droop_mv(1e-9, 105e-12) == pytest.approx(0.95238, rel=1e-4)
    assert mismatch.droop_mv(-1e-9, 84e-12) == pytest.approx(-1.19048, rel=1e-4)
    with pytest.raises(mismatch.MismatchError):
        mismatch.droop_mv(1e-9, 0.0)
    with pytest.raises(mismatch.MismatchError):
        mismatch.droop_mv(float("nan"), 105e-12)


def test_droop_spread_over_seeds_and_both_levels():
    capacitance = 100e-12
    # 1 nA on 100 pF for 100 us is 1 mV
    leakages = [(1e-9, 0.5e-9), (3e-9, -4e-9)]
    worst, spread = mismatch.droop_spread(leakages, capacitance)
    assert worst == pytest.approx(-4.0)
    assert spread == pytest.approx(2.25)
    worst, spread = mismatch.droop_spread(leakages[::-1], capacitance)
    assert worst == pytest.approx(-4.0)
    with pytest.raises(mismatch.MismatchError):
        mismatch.droop_spread([(1e-9,), (2e-9,)], capacitance)
    with pytest.raises(mismatch.MismatchError):
        mismatch.droop_spread([(1e-9, 1e-9)], capacitance)


def differential(time, delay, rise=10e-12):
    """A differential clock at PERIOD whose rising zero crossings sit at delay plus whole periods."""
    phase = np.mod(time - delay + rise / 2, PERIOD)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((PERIOD / 2 + rise - phase) / rise, 0, 1)
    return np.where(phase < PERIOD / 2 + rise / 2, up, down) * 2 - 1


def test_skew_of_a_late_line_and_an_early_line():
    time = np.arange(0, 8 * PERIOD, 0.25e-12)
    source = differential(time, 20e-12)
    stage = differential(time, 50e-12)
    late = differential(time, 52e-12)
    early = differential(time, 47e-12)
    result = mismatch.skew(time, source, stage, late, 3, start=PERIOD)
    assert result[0] == pytest.approx(2e-12, abs=0.05e-12)
    assert result[1] == pytest.approx(30e-12, abs=0.05e-12)
    assert result[2] == pytest.approx(32e-12, abs=0.05e-12)
    assert mismatch.skew(time, source, stage, early, 3, start=PERIOD)[0] == pytest.approx(-3e-12, abs=0.05e-12)


def test_period_after_start():
    time = np.arange(0, 6 * PERIOD, 0.25e-12)
    assert mismatch.period(time, differential(time, 20e-12), PERIOD) == pytest.approx(PERIOD, rel=1e-4)
    with pytest.raises(mismatch.MismatchError):
        mismatch.period(time, differential(time, 20e-12), 5 * PERIOD)


def test_both_edges_are_averaged():
    time = np.arange(0, 8 * PERIOD, 0.25e-12)
    source = differential(time, 20e-12)
    # a stage that rises with the earlier and falls with the later of two clocks 4 ps apart
    stage = np.maximum(differential(time, 40e-12), differential(time, 44e-12))
    delays = mismatch.stage_delays(time, source, stage, 3, start=PERIOD)
    assert delays[:3] == pytest.approx([20e-12] * 3, abs=0.05e-12)
    assert delays[3:] == pytest.approx([24e-12] * 3, abs=0.05e-12)


def test_too_few_edges_or_a_delay_past_half_the_period_fail():
    time = np.arange(0, 4 * PERIOD, 0.25e-12)
    source = differential(time, 20e-12)
    with pytest.raises(mismatch.MismatchError):
        mismatch.stage_delays(time, source, differential(time, 40e-12), 5, start=PERIOD)
    with pytest.raises(mismatch.MismatchError):
        mismatch.stage_delays(time, source, differential(time, 20e-12 + 0.6 * PERIOD), 1, start=PERIOD)


def test_line_against_a_quarter_period_late_and_early():
    time = np.arange(0, 8 * PERIOD, 0.25e-12)
    source = differential(time, 20e-12)
    late = differential(time, 20e-12 + PERIOD / 4 + 3e-12)
    early = differential(time, 20e-12 + PERIOD / 4 - 2e-12)
    skew, cycle = mismatch.quarter_skew(time, source, late, 3, start=PERIOD)
    assert skew == pytest.approx(3e-12, abs=0.05e-12)
    assert cycle == pytest.approx(PERIOD, rel=1e-4)
    assert mismatch.quarter_skew(time, source, early, 3, start=PERIOD)[0] == pytest.approx(-2e-12, abs=0.05e-12)
    with pytest.raises(mismatch.MismatchError):
        mismatch.quarter_skew(time, source, late, 3, start=7 * PERIOD)


class StubRuns:
    vdd = 0.7


def servo_search(monkeypatch, slope_of_servo):
    """The bench's working-point search on an integrator whose slope is a given function of the servo."""
    visited = []

    def start_run(runs, name, servo, band, vctrl, common=None, line_control=None):
        visited.append(servo)
        return None, {"slope": slope_of_servo(servo), "period": PERIOD, "skew": 0.0}

    monkeypatch.setattr(mismatch_bench, "start_run", start_run)
    points, outcome = mismatch_bench.working_point(StubRuns(), 1, 5, 0.37, 0.45, -1.2e8, None)
    return points, outcome, visited


def test_servo_search_reaches_a_bent_injector(monkeypatch):
    # -100 mV/ns per V about 0.30 V, steeper toward the low side
    points, outcome, visited = servo_search(monkeypatch, lambda servo: -1e8 * (servo - 0.30) * (1 + 2 * (0.45 - servo)))
    assert outcome == "reached"
    assert abs(points[-1][1]["slope"]) < path.SLOPE_SETTLED
    assert points[-1][0] == pytest.approx(0.30, abs=0.003)
    assert len(visited) <= mismatch_bench.SEARCH_RUNS


@pytest.mark.parametrize("offset, limit", [(0.05, 0.15), (0.7, 0.9)])
def test_servo_search_stops_at_either_end_of_the_swing(monkeypatch, offset, limit):
    # the working point lies beyond the servo's swing, below it in one case and above it in the other
    points, outcome, visited = servo_search(monkeypatch, lambda servo: -1e8 * (servo - offset))
    assert outcome == "out of reach"
    assert points[-1][0] == pytest.approx(limit * StubRuns.vdd)
    assert visited[-1] == pytest.approx(limit * StubRuns.vdd)
    assert points[-1][1]["slope"] == pytest.approx(-1e8 * (limit * StubRuns.vdd - offset))


def test_servo_search_that_does_not_settle(monkeypatch):
    # a slope that the servo does not move: steps at the starting servo slope until the runs are used up
    points, outcome, visited = servo_search(monkeypatch, lambda servo: 4e6)
    assert outcome == "unsettled"
    assert len(visited) == mismatch_bench.SEARCH_RUNS
    assert visited == pytest.approx([0.45 + index * 4e6 / 1.2e8 for index in range(len(visited))])


def test_servo_search_comes_back_from_the_end_of_the_swing_where_the_injector_bends(monkeypatch):
    # the injector's low side turns off below about 0.16 V, so the slope flattens there and the first step
    # overshoots to the end of the swing; working point 0.132 V
    def bent(servo):
        return 2e6 - 6e6 * np.log1p(np.exp((servo - 0.16) / 0.03))

    points, outcome, visited = servo_search(monkeypatch, bent)
    assert outcome == "reached"
    assert visited[1] == pytest.approx(0.15 * StubRuns.vdd)
    assert points[-1][0] == pytest.approx(0.132, abs=0.004)
    assert len(visited) <= mismatch_bench.SEARCH_RUNS


def test_servo_search_that_brackets_the_working_point_without_settling(monkeypatch):
    # a slope that jumps through zero at 0.43 V: never under the criterion, but within reach
    points, outcome, visited = servo_search(monkeypatch, lambda servo: 1e6 if servo < 0.43 else -1e6)
    assert outcome == "bracketed"
    assert len(visited) == mismatch_bench.SEARCH_RUNS
    assert min(visited) < 0.43 <= max(visited)
