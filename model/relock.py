import numpy as np

from model.loop import Loop
from model.mash import Mash, channel, phase

THRESHOLD = 20e-12
STANDBY = 100e-6
WARM = 64
LIMIT = 400
SETTLED = 64
GEAR_CYCLES = 64
# channels of the relock sweep: 3.6 to 4.4 GHz every 50 MHz, and the fractional channel of the loop benches
CHANNELS_HZ = tuple(sorted({3.6e9 + 50e6 * step for step in range(17)} | {4.3125e9}))


def pattern_residual(errors, moduli, ratio, frequency):
    """Phase error at each PFD edge less the modulator's accumulated quantization, in seconds.

    Error k belongs to the divider edge that ends period k, counted from the divider's release, and a
    late divider edge reads as a positive error, so the quantization phase is taken off with that sign.
    """
    errors = np.asarray(errors, float)
    moduli = np.asarray(moduli, float)
    if errors.ndim != 1 or moduli.ndim != 1 or not errors.size:
        raise ValueError("errors and moduli must be non-empty sequences")
    if moduli.size < errors.size:
        raise ValueError(f"{errors.size} errors but only {moduli.size} divider periods")
    if frequency <= 0:
        raise ValueError(f"frequency {frequency!r} must be positive")
    return errors - phase(moduli[:errors.size], ratio) / frequency


def settle_count(residual, threshold=THRESHOLD, settled=SETTLED):
    """Cycles until the residual stays within the threshold of its mean over the last `settled` cycles.

    Returns None when the last `settled` cycles themselves leave that band, so no settled pattern exists.
    """
    residual = np.asarray(residual, float)
    if residual.size <= settled:
        raise ValueError(f"{residual.size} cycles leave no settled tail of {settled}")
    deviation = np.abs(residual - residual[-settled:].mean())
    outside = np.flatnonzero(deviation >= threshold)
    if outside.size and outside[-1] >= residual.size - settled:
        return None
    return int(outside[-1] + 1) if outside.size else 0


def relock_cycles(build, frequency, standby=STANDBY, threshold=THRESHOLD, warm=WARM, limit=LIMIT,
                  settled=SETTLED, gear_cycles=GEAR_CYCLES, fresh=True, step=0.0, first_periods=None):
    """Reference cycles from wake until the phase error stays within the threshold of its settled pattern.

    `build` returns a new loop. After `warm` cycles the loop is held in standby, where only the leakage
    moves vctrl, and woken as the logic wakes it: the divider and a fresh modulator are released on a
    reference edge, which is where a divider at the mean ratio would put its edge after one period at
    `frequency`. The modulator's quantization is taken off each error from the moduli of the same run,
    and the residual is compared with its own mean over the last `settled` cycles, so the droop, the
    restart and any offset of the fresh pattern all count. Returns `limit` when the loop slips or has
    not settled within that many cycles. With `fresh` false the modulator keeps its state through
    standby instead, for comparison, and `step` moves the reference edges earlier by that much at
    wake, a known phase step. `first_periods` maps the modulus presented at release to the divider's
    first period after it in ring cycles, as its bench measures it; None stands for a divider whose
    first period is that modulus, and a modulus that the map lacks is an error.
    """
    loop = build()
    loop.run(warm)
    loop.standby(standby)
    errors_start, moduli_start = len(loop.errors), len(loop.moduli)
    if fresh:
        loop.restart_modulator(Mash(loop.mash.n_int, loop.mash.frac))
    first = None
    if first_periods is not None:
        if loop.modulus not in first_periods:
            raise ValueError(f"no first period measured for modulus {loop.modulus}")
        first = first_periods[loop.modulus]
    loop.wake(loop.mash.ratio, frequency, gear_cycles, first)
    loop.phase_step(step)
    loop.run(limit + settled + 1)
    if loop.slips:
        return limit

    errors = loop.errors[errors_start:errors_start + limit + settled]
    if len(errors) < limit + settled:
        return limit
    residual = pattern_residual(errors, loop.moduli[moduli_start:], loop.mash.ratio, frequency)
    count = settle_count(residual, threshold, settled)
    return limit if count is None or count >= limit else count


def wake_loop(design, band, code, vctrl, ratio):
    """Builder of the design's loop at one channel, settled at vctrl."""
    n_int, frac = channel(ratio)

    def build():
        return Loop(design.ring, band, design.pump, code, design.make_filter(), Mash(n_int, frac),
                    design.reference_hz, vctrl, leakage=design.leakage)
    return build


def main(argv=None):
    import argparse
    import math

    from model import calibration, parameters

    parser = argparse.ArgumentParser(prog="python3 -m model.relock",
                                     description="Relock after standby from 3.6 to 4.4 GHz every 50 MHz and at "
                                                 "4.3125 GHz, calibrated on the band curves of each parameter file, "
                                                 "at its leakage and with its divider's first periods.")
    parser.add_argument("parameters", nargs="+", help="parameter files (TOML)")
    arguments = parser.parse_args(argv)
    for path in arguments.parameters:
        design = parameters.load(path)
        worst = 0
        for frequency in CHANNELS_HZ:
            ratio = frequency / design.reference_hz

            def count(band, vctrl, cycles, ratio=ratio):
                return math.floor(cycles * design.ring.frequency(band, vctrl) / (ratio * design.reference_hz))

            trim = calibration.calibrate(count, ratio, design.reference_hz, design.vdd, design.ring.bands)
            if trim.cal_fail:
                raise SystemExit(f"{path}: calibration fails at {frequency / 1e9:g} GHz")
            vctrl = design.ring.lock_voltage(trim.band, frequency)
            cycles = relock_cycles(wake_loop(design, trim.band, trim.code, vctrl, ratio), frequency,
                                   first_periods=design.first_periods)
            worst = max(worst, cycles)
            print(f"{path}: {frequency / 1e9:g} GHz band {trim.band} code {trim.code} vctrl {vctrl:.4f} V "
                  f"relock {cycles}")
        print(f"{path}: relock_cycles = {worst}")


if __name__ == "__main__":
    main()
