"""The phase-step response of a transistor run that starts in lock, and its agreement with the model."""

import numpy as np

# mean phase error that still counts as in lock, as in the settling run's judgement
LOCK_LIMIT = 20e-12


class StepError(ValueError):
    pass


def response(errors, before, cycles):
    """Error at each of `cycles` reference edges from the step on, less the mean error of the `before` edges ahead of it."""
    errors = np.asarray(errors, float)
    if before < 1 or cycles < 1:
        raise StepError("the run needs edges before and after the step")
    if errors.size < before + cycles:
        raise StepError(f"{errors.size} paired edges, {before + cycles} needed")
    if not np.all(np.isfinite(errors[:before + cycles])):
        raise StepError("a phase error is not finite")
    return errors[before:before + cycles] - errors[:before].mean()


def disagreement(measured, modelled, step):
    """Largest difference of two step responses, in percent of the step."""
    measured, modelled = np.asarray(measured, float), np.asarray(modelled, float)
    if measured.shape != modelled.shape or measured.size == 0:
        raise StepError(f"responses of {measured.size} and {modelled.size} cycles cannot be compared")
    if step == 0:
        raise StepError("the step must not be zero")
    return float(np.max(np.abs(measured - modelled)) / abs(step) * 100)


def holds_lock(errors, before, cycles, step):
    """(locked, reason): in lock ahead of the step, and the loop pulls the step back to under half."""
    errors = np.asarray(errors, float)
    if errors.size < before + cycles:
        return False, f"{errors.size} paired edges against {before + cycles} reference edges"
    ahead = errors[:before].mean()
    if abs(ahead) >= LOCK_LIMIT:
        return False, f"mean error {ahead * 1e12:.1f} ps ahead of the step"
    left = response(errors, before, cycles)[-1]
    if abs(left) >= abs(step) / 2:
        return False, f"{left * 1e12:.1f} ps of the {step * 1e12:.0f} ps step left after {cycles} cycles"
    return True, "paired, in lock ahead of the step, step pulled back under half"
