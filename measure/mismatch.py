"""Spread of a figure over mismatch seeds: pump current errors, hold droop and a stage's delay against another."""

import numpy as np

from measure import duty

# the pump's unit current, which code k multiplies
PUMP_UNIT = 4e-6
STANDBY = 100e-6


class MismatchError(ValueError):
    pass


def _finite(values, least=1):
    array = np.asarray(values, float)
    if array.ndim != 1 or array.size < least:
        raise MismatchError(f"need a flat list of at least {least} values, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MismatchError(f"a value is not finite: {values!r}")
    return array


def worst(values):
    """The value of greatest magnitude, with its sign."""
    array = _finite(values)
    return float(array[np.argmax(np.abs(array))])


def sigma(values):
    """Standard deviation over the seeds themselves, without the sample correction."""
    return float(_finite(values, 2).std())


def current_error_pct(current, code, unit=PUMP_UNIT):
    """Pump current against its nominal, code times the unit current."""
    if code < 1:
        raise MismatchError(f"code {code} has no nominal current")
    if not np.isfinite(current):
        raise MismatchError(f"current {current!r} is not finite")
    return 100 * (current / (code * unit) - 1)


def updown_error_pct(up, down):
    """Up less down over their mean."""
    if not (np.isfinite(up) and np.isfinite(down)) or up + down <= 0:
        raise MismatchError(f"up {up!r} and down {down!r} have no positive mean")
    return 100 * (up - down) / ((up + down) / 2)


def pump_spread(currents, code, millivolts, unit=PUMP_UNIT):
    """Worst current and up/down errors over every seed, code and vcp, and their sigmas at one code and vcp.

    currents maps (seed, code, vcp in mV) to (up, down) in amperes. The current's sigma is the larger of
    the up current's and the down current's, which are given too, and the worst current error's key is
    given with it.
    """
    if not currents:
        raise MismatchError("no pump currents")
    current_errors, updown_errors, places = [], [], []
    for key, (up, down) in currents.items():
        current_errors += [current_error_pct(up, key[1], unit), current_error_pct(down, key[1], unit)]
        updown_errors.append(updown_error_pct(up, down))
        places += [key, key]
    picked = [value for key, value in sorted(currents.items()) if key[1:] == (code, millivolts)]
    if len(picked) < 2:
        raise MismatchError(f"fewer than two seeds at code {code} and {millivolts} mV")
    up_sigma = sigma([current_error_pct(up, code, unit) for up, _ in picked])
    down_sigma = sigma([current_error_pct(down, code, unit) for _, down in picked])
    return {
        "current_error_worst_pct": worst(current_errors),
        "current_error_worst_at": places[int(np.argmax(np.abs(current_errors)))],
        "updown_error_worst_pct": worst(updown_errors),
        "current_sigma_pct": max(up_sigma, down_sigma),
        "updown_sigma_pct": sigma([updown_error_pct(up, down) for up, down in picked]),
        "up_sigma_pct": up_sigma,
        "down_sigma_pct": down_sigma,
    }


def droop_mv(leakage, capacitance, standby=STANDBY):
    """Fall of vctrl in standby, in mV, from the current drawn from it; a positive leakage lowers vctrl."""
    if not capacitance > 0:
        raise MismatchError(f"capacitance {capacitance!r} is not positive")
    if not np.isfinite(leakage):
        raise MismatchError(f"leakage {leakage!r} is not finite")
    return 1e3 * leakage * standby / capacitance


def droop_spread(leakages, capacitance, standby=STANDBY):
    """Worst droop over seeds and both pump-node levels, and the larger of the two levels' sigmas.

    leakages is a list of (leakage with vcp low, leakage with vcp high), one pair a seed.
    """
    pairs = [tuple(pair) for pair in leakages]
    if any(len(pair) != 2 for pair in pairs):
        raise MismatchError("each seed needs a leakage at both pump-node levels")
    droops = np.array([[droop_mv(value, capacitance, standby) for value in pair] for pair in pairs])
    if droops.shape[0] < 2:
        raise MismatchError("fewer than two seeds of leakage")
    return worst(droops.ravel()), max(sigma(droops[:, 0]), sigma(droops[:, 1]))


def stage_delays(time, source, stage, count, start=0.0):
    """Delays from source's zero crossings after start to stage's next crossing the same way.

    Both signals are differential. The first count rising and the first count falling crossings of the
    source that have a following crossing of the stage are taken, rising first. A delay of half the
    source's period or more cannot be told from the opposite edge and fails.
    """
    source_rising, source_falling = duty.crossings(time, source, 0.0)
    stage_rising, stage_falling = duty.crossings(time, stage, 0.0)
    if source_rising.size < 2:
        raise MismatchError("the source has fewer than two rising crossings")
    half = float(np.mean(np.diff(source_rising))) / 2
    delays = []
    for inputs, outputs, name in ((source_rising, stage_rising, "rising"), (source_falling, stage_falling, "falling")):
        found = []
        for edge in inputs[inputs >= start]:
            later = outputs[outputs > edge]
            if later.size == 0 or len(found) == count:
                break
            found.append(later[0] - edge)
        if len(found) < count:
            raise MismatchError(f"{len(found)} {name} crossings followed by the stage after {start:.4g} s, "
                                f"{count} needed")
        if max(found) >= half:
            raise MismatchError(f"a {name} delay of {max(found):.4g} s is half the period or more")
        delays += found
    return np.array(delays)


def period(time, source, start=0.0):
    """Mean period of a differential signal over its rising zero crossings after start."""
    rising, _ = duty.crossings(time, source, 0.0)
    rising = rising[rising >= start]
    if rising.size < 2:
        raise MismatchError(f"fewer than two rising crossings after {start:.4g} s")
    return float(np.mean(np.diff(rising)))


def skew(time, source, stage, line, count, start=0.0):
    """Mean delay of line less that of stage, both from source's crossings, and the two means."""
    stage_mean = float(np.mean(stage_delays(time, source, stage, count, start)))
    line_mean = float(np.mean(stage_delays(time, source, line, count, start)))
    return line_mean - stage_mean, stage_mean, line_mean


def quarter_skew(time, source, line, count, start=0.0):
    """Mean delay of line from source's crossings less a quarter of source's period, and that period."""
    cycle = period(time, source, start)
    return float(np.mean(stage_delays(time, source, line, count, start))) - cycle / 4, cycle
