import math

import numpy as np

from model.loop import Loop
from model.mash import Mash

THRESHOLD = 20e-12
STANDBY = 100e-6
WARM = 64
LIMIT = 400


def channel(ratio):
    """Integer part and 16-bit fraction of a division ratio."""
    n_int = math.floor(ratio)
    return n_int, round((ratio - n_int) * 65536)


def relock_cycles(build, frequency, standby=STANDBY, threshold=THRESHOLD, warm=WARM, limit=LIMIT):
    """Reference cycles from wake until the phase error stays within the threshold.

    `build` returns a new loop each call. A second loop without standby runs
    the same sequence of moduli, and its error is taken off edge by edge, so
    the modulator's own pattern is removed. The ring restarts one modulus of
    ring cycles before the reference edge that the logic expects, at the
    frequency held before standby. Returns `limit` when the error has not
    settled within that many cycles.
    """
    awake, steady = build(), build()
    awake.run(warm)
    awake.standby(standby)
    start = len(awake.errors)
    awake.wake(awake.modulus, frequency)
    awake.run(limit + 1)
    steady.run(warm + limit + 2)
    if awake.slips or steady.slips:
        return limit

    after = np.array(awake.errors[start:start + limit])
    reference = np.array(steady.errors[start:start + len(after)])
    outside = np.flatnonzero(np.abs(after - reference) >= threshold)
    if len(after) < limit or outside.size and outside[-1] >= limit - 32:
        return limit
    return int(outside[-1] + 1) if outside.size else 0


def wake_loop(design, band, code, vctrl, ratio):
    """Builder of the design's loop at one channel, settled at vctrl."""
    n_int, frac = channel(ratio)

    def build():
        return Loop(design.ring, band, design.pump, code, design.make_filter(), Mash(n_int, frac),
                    design.reference_hz, vctrl, leakage=design.leakage)
    return build
