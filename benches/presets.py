"""Preset codes and voltages for the closed-loop runs.

Each entry is the band and pump code that the logic's calibration gives on the ring's tuning table
at that corner, and a control voltage some 13 mV below the lock voltage that the fitted curve
predicts. loop_frac fits the ring on the whole deck around the preset control voltage and sets the
pump code from the fitted gain, so the pump code here serves its fit run alone, where the pump is
idle. `python3 benches/presets.py` prints the entries again from the recorded model runs.
"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the model bench's tuning points and fit degree (benches/model.py, CONTROL and DEGREE)
CONTROL = [0.20, 0.30, 0.35, 0.40, 0.50]
DEGREE = 3
BANDS = 8
REFERENCE_HZ = 250e6
BELOW_LOCK = 0.013
CHANNELS = {"16": 16.0, "17p25": 17.25}
POINT = re.compile(r"^f_b(\d)_v(\d+)_ghz = ([0-9.]+)$")


@dataclass(frozen=True)
class Preset:
    band: int
    vctrl: float
    pump_code: int
    vga_code: int = 8


# generate() on the first run (wire_scale 1) of runs/model-tt.txt, runs/model-ss.txt and runs/model-ff.txt,
# the model bench at each corner in the sign-off run on 7a3ebd7; the lock voltage predicted by the fit
# follows each entry
PRESETS = {
    ("tt", "17p25"): Preset(band=6, vctrl=0.279, pump_code=28),  # 0.2919 V
    ("ss", "17p25"): Preset(band=6, vctrl=0.304, pump_code=63),  # 0.3169 V
    ("ff", "17p25"): Preset(band=7, vctrl=0.337, pump_code=17),  # 0.3498 V
    ("tt", "16"): Preset(band=4, vctrl=0.312, pump_code=27),  # 0.3252 V
    ("ss", "16"): Preset(band=4, vctrl=0.237, pump_code=57),  # 0.2503 V
    ("ff", "16"): Preset(band=6, vctrl=0.304, pump_code=16),  # 0.3166 V
}


def preset(corner, channel):
    try:
        return PRESETS[corner, channel]
    except KeyError:
        raise SystemExit(f"no preset for corner {corner} at channel {channel}") from None


def tuning_table(text):
    """Band frequencies in Hz at CONTROL from the first run of a model bench's record."""
    table = {}
    for line in text.splitlines():
        match = POINT.match(line.strip())
        if match:
            band, millivolts, value = int(match.group(1)), int(match.group(2)), float(match.group(3))
            table.setdefault((band, millivolts), value * 1e9)
    missing = [(band, round(vctrl * 1000)) for band in range(BANDS) for vctrl in CONTROL
               if (band, round(vctrl * 1000)) not in table]
    if missing:
        raise ValueError(f"tuning points missing from the record: {missing[:4]}")
    return [[table[band, round(vctrl * 1000)] for vctrl in CONTROL] for band in range(BANDS)]


def generate(table, vdd, ratio):
    """The preset that the calibration gives on a tuning table at one channel, as the model bench counts."""
    from model import calibration
    from model.ring import Ring

    ring = Ring(CONTROL, table, DEGREE)

    def count(band, vctrl, cycles):
        return math.floor(cycles * ring.frequency(band, vctrl) / (ratio * REFERENCE_HZ))

    trim = calibration.calibrate(count, ratio, REFERENCE_HZ, vdd, BANDS)
    if trim.cal_fail:
        raise ValueError(f"calibration fails at N = {ratio}")
    lock = ring.lock_voltage(trim.band, ratio * REFERENCE_HZ)
    return Preset(band=trim.band, vctrl=round(lock - BELOW_LOCK, 3), pump_code=trim.code), lock


def main():
    sys.path.insert(0, str(ROOT))
    from tools.spice import corners

    for corner in ("tt", "ss", "ff"):
        table = tuning_table((ROOT / "runs" / f"model-{corner}.txt").read_text())
        for name, ratio in CHANNELS.items():
            entry, lock = generate(table, float(corners()[corner]["vdd"]), ratio)
            print(f'    ("{corner}", "{name}"): Preset(band={entry.band}, vctrl={entry.vctrl:.3f}, '
                  f"pump_code={entry.pump_code}),  # {lock:.4f} V")


if __name__ == "__main__":
    sys.exit(main())
