import pytest

from measure import divider, tuning


def log(errors):
    return "".join(f"divider_first_error_ps_m{modulus} = {error}\n" for modulus, error in errors.items())


def test_known_answer_in_ring_cycles():
    # 14 at 3.5 GHz: -2000 ps is seven ring cycles early; 17 at 4.25 GHz: +235.294 ps is one cycle late
    periods, worst = divider.first_periods(log({14: -2000.0, 17: 235.294}), (14, 17))
    assert periods[14] == pytest.approx(7.0, abs=1e-6)
    assert periods[17] == pytest.approx(18.0, abs=1e-5)
    assert worst == -2000.0


def test_worst_is_farthest_from_zero_in_either_order():
    assert divider.first_periods(log({15: 3.0, 16: -5.0}), (15, 16))[1] == -5.0
    assert divider.first_periods(log({15: -5.0, 16: 3.0}), (15, 16))[1] == -5.0
    assert divider.first_periods(log({15: 5.0, 16: -3.0}), (15, 16))[1] == 5.0


def test_missing_or_failed_figure_fails():
    with pytest.raises(tuning.TuningError):
        divider.first_periods(log({14: 1.0}), (14, 15))
    with pytest.raises(tuning.TuningError):
        divider.first_periods("divider_first_error_ps_m14 = failed\n", (14,))
    with pytest.raises(tuning.TuningError):
        divider.first_periods(log({14: 1.0}), ())
