import numpy as np

from model.loop import Loop
from model.mash import Mash, channel

THRESHOLD = 20e-12
STANDBY = 100e-6
WARM = 64
LIMIT = 400


def relock_cycles(build, frequency, standby=STANDBY, threshold=THRESHOLD, warm=WARM, limit=LIMIT):
    """Reference cycles from wake until the phase error stays within the threshold.

    `build` returns a new loop each call. Wake clears the modulator with the
    divider, so the first divider edge, one modulus of ring cycles after the
    release at the frequency held before standby, is where the logic expects
    it. The same standby and wake without leakage runs beside it, and its
    error is taken off edge by edge, so the modulator's own pattern and the
    filter's ripple at the moment of standby are removed and the droop's
    effect is left. Returns `limit` when the error has not settled within that
    many cycles.
    """
    awake, still = build(), build()
    still.leakage = 0.0
    for loop in (awake, still):
        loop.run(warm)
        loop.standby(standby)
        loop.start = len(loop.errors)
        loop.restart_modulator(Mash(loop.mash.n_int, loop.mash.frac))
        loop.wake(loop.modulus, frequency)
        loop.run(limit + 1)
    if awake.slips or still.slips:
        return limit

    after = np.array(awake.errors[awake.start:awake.start + limit])
    reference = np.array(still.errors[still.start:still.start + limit])
    if len(after) < limit or len(reference) < limit:
        return limit
    outside = np.flatnonzero(np.abs(after - reference) >= threshold)
    if outside.size and outside[-1] >= limit - 32:
        return limit
    return int(outside[-1] + 1) if outside.size else 0


def wake_loop(design, band, code, vctrl, ratio):
    """Builder of the design's loop at one channel, settled at vctrl."""
    n_int, frac = channel(ratio)

    def build():
        return Loop(design.ring, band, design.pump, code, design.make_filter(), Mash(n_int, frac),
                    design.reference_hz, vctrl, leakage=design.leakage)
    return build
