"""Preset codes and voltages for the closed-loop runs.

Each entry is read off the ring's tuning bench at that corner. loop_frac fits
the ring on the whole deck around the preset control voltage and sets the
pump code from the fitted gain, so the pump code here serves its fit run
alone, where the pump is idle.
"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Preset:
    band: int
    vctrl: float
    pump_code: int
    vga_code: int = 8


# band and code from the ring bench on the bias block's own nbias
# (circuits/ring/bench_bias.sp); the fit run finds the lock voltage itself
PRESETS = {
    # fractional channel N = 17.25: band, lock voltage less some 13 mV and pump code from the model bench on
    # the degenerated nbias copies (lock at 0.380, 0.442 and 0.414 V)
    ("tt", "17p25"): Preset(band=5, vctrl=0.367, pump_code=28),
    ("ss", "17p25"): Preset(band=5, vctrl=0.429, pump_code=61),
    ("ff", "17p25"): Preset(band=6, vctrl=0.401, pump_code=19),
    # integer channel N = 16, band and lock voltage at 4.0 GHz from the model bench on the degenerated nbias
    # copies (runs/model-*.txt); ss moved from 0.347 V with them, because its ring copies run 2.7% lower
    ("tt", "16"): Preset(band=3, vctrl=0.431, pump_code=27),
    ("ss", "16"): Preset(band=3, vctrl=0.391, pump_code=53),
    ("ff", "16"): Preset(band=5, vctrl=0.383, pump_code=18),
}


def preset(corner, channel):
    try:
        return PRESETS[corner, channel]
    except KeyError:
        raise SystemExit(f"no preset for corner {corner} at channel {channel}") from None
