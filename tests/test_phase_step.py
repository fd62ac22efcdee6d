import numpy as np
import pytest

from measure import phase_step

STEP = 100e-12


def run(offset=3e-12, decay=0.8, cycles=12):
    after = STEP * decay ** np.arange(cycles)
    return np.concatenate([np.full(4, offset), offset + after])


def test_response_takes_off_the_error_ahead_of_the_step():
    measured = phase_step.response(run(), 4, 12)
    assert measured == pytest.approx(STEP * 0.8 ** np.arange(12), abs=1e-18)


def test_disagreement_is_the_largest_difference_in_percent():
    model = STEP * 0.8 ** np.arange(12)
    measured = model.copy()
    measured[5] += 7e-12
    measured[8] -= 9e-12
    assert phase_step.disagreement(measured, model, STEP) == pytest.approx(9.0)
    assert phase_step.disagreement(model, measured, STEP) == pytest.approx(9.0)
    # a response of twice the size disagrees by its whole size
    assert phase_step.disagreement(2 * model, model, STEP) == pytest.approx(100.0)


def test_lock_needs_small_error_ahead_and_the_step_pulled_back():
    assert phase_step.holds_lock(run(), 4, 12, STEP)[0]
    assert not phase_step.holds_lock(run(offset=25e-12), 4, 12, STEP)[0]
    assert not phase_step.holds_lock(run(offset=-25e-12), 4, 12, STEP)[0]
    # a dead pump leaves the step where it is
    assert not phase_step.holds_lock(run(decay=1.0), 4, 12, STEP)[0]
    # a loop that pushes the wrong way runs away
    assert not phase_step.holds_lock(run(decay=1.1), 4, 12, STEP)[0]


def test_short_or_garbled_runs_fail():
    assert not phase_step.holds_lock(run()[:10], 4, 12, STEP)[0]
    with pytest.raises(phase_step.StepError):
        phase_step.response(run()[:10], 4, 12)
    garbled = run()
    garbled[6] = np.nan
    with pytest.raises(phase_step.StepError):
        phase_step.response(garbled, 4, 12)
    with pytest.raises(phase_step.StepError):
        phase_step.disagreement(np.ones(3), np.ones(4), STEP)
