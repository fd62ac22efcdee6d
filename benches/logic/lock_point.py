"""The calibration's lock point and its gain error through the model's plant, channel by channel."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import calibration, parameters  # noqa: E402
from model.plant import Plant  # noqa: E402

REFERENCE_HZ = 250e6
FIRST, LAST, STEP = 3.55e9, 4.45e9, 5e6
GAIN_LIMIT = 0.08


def counter(plant, ratio):
    """Whole divider edges over a number of reference cycles with vctrl forced, as the logic counts them."""
    def count(band, vctrl, cycles):
        return math.floor(cycles * float(plant.band_frequency(band, vctrl)) / (ratio * REFERENCE_HZ))
    return count


def crossing(plant, band, frequency, low=0.0, high=1.0, steps=60):
    """Control voltage at which the band runs at the frequency, by bisection on the plant's curve."""
    if not plant.band_frequency(band, low) <= frequency <= plant.band_frequency(band, high):
        raise ValueError(f"band {band} does not reach {frequency / 1e9:.4f} GHz between {low} and {high} V")
    for _ in range(steps):
        middle = (low + high) / 2
        if plant.band_frequency(band, middle) < frequency:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def slope(plant, band, vctrl, step=1e-5):
    return float(plant.band_frequency(band, vctrl + step) - plant.band_frequency(band, vctrl - step)) / (2 * step)


def lock_point(plant, vdd, frequency):
    """Band, lock voltage as a fraction of vdd, gain error at the lock point and bands counted, or None."""
    ratio = frequency / REFERENCE_HZ
    trim = calibration.calibrate(counter(plant, ratio), ratio, REFERENCE_HZ, vdd)
    if trim.cal_fail:
        return None
    vctrl = crossing(plant, trim.band, frequency)
    return trim.band, vctrl / vdd, trim.gain / slope(plant, trim.band, vctrl) - 1, len(trim.steps)


def sweep(plant, vdd, frequencies):
    rows = [(frequency, lock_point(plant, vdd, frequency)) for frequency in frequencies]
    failed = [frequency for frequency, row in rows if row is None]
    rows = [(frequency, *row) for frequency, row in rows if row is not None]
    if not rows:
        raise SystemExit("calibration fails at every channel")
    worst = max(rows, key=lambda row: abs(row[3]))
    return {
        "channels": len(rows) + len(failed),
        "cal_fail": len(failed),
        "lock_min_vdd": min(row[2] for row in rows),
        "lock_max_vdd": max(row[2] for row in rows),
        "gain_error_min_pct": 100 * min(row[3] for row in rows),
        "gain_error_max_pct": 100 * max(row[3] for row in rows),
        "gain_error_worst_ghz": worst[0] / 1e9,
        "gain_error_over_limit": sum(1 for row in rows if abs(row[3]) > GAIN_LIMIT),
        "bands_counted_mean": float(np.mean([row[4] for row in rows])),
        "bands_counted_max": max(row[4] for row in rows),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plant", action="append", choices=("tt", "ss", "ff"),
                        help="corner of the fitted parameters (default all three)")
    arguments = parser.parse_args()
    frequencies = np.arange(round((LAST - FIRST) / STEP) + 1) * STEP + FIRST
    for corner in arguments.plant or ("tt", "ss", "ff"):
        values = parameters.load(ROOT / "benches" / "logic" / f"plant_{corner}.toml")
        plant = Plant(values.ring, values.pump, values.make_filter(), values.vdd, first_periods=values.first_periods)
        print(f"# {corner}, vdd {values.vdd} V")
        for key, value in sweep(plant, values.vdd, frequencies).items():
            print(f"{corner}_{key} = {value:.4g}" if isinstance(value, float) else f"{corner}_{key} = {value}")


if __name__ == "__main__":
    sys.exit(main())
