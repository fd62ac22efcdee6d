import argparse
import math
import sys

import numpy as np

from model import calibration, linear, parameters
from model.loop import Loop, step_response


def counter(ring, ratio, reference_hz):
    """Divider edges counted over a number of reference cycles with vctrl forced."""
    def count(band, vctrl, cycles):
        return math.floor(cycles * ring.frequency(band, vctrl) / (ratio * reference_hz))
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model",
                                     description="Calibration, linear figures and a phase-step response of the loop.")
    parser.add_argument("parameters", help="parameter file (TOML)")
    arguments = parser.parse_args(argv)
    try:
        design = parameters.load(arguments.parameters)
    except (OSError, parameters.ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    # calibration on counts from the band curves
    ratio = design.ratio
    trim = calibration.calibrate(counter(design.ring, ratio, design.reference_hz), ratio, design.reference_hz,
                                 design.vdd, design.ring.bands)
    print(f"ratio = {ratio:.6f}")
    print(f"band = {trim.band}")
    print(f"cal_gain_ghz_per_v = {trim.gain / 1e9:.4f}")
    print(f"cal_lock_vctrl_v = {trim.lock_voltage:.4f}")
    print(f"cal_fail = {int(trim.cal_fail)}")
    if trim.cal_fail:
        print("* calibration failed, the loop stays open")
        return 1
    print(f"pump_code = {trim.code}")

    # linear figures at the lock point
    vctrl = design.ring.lock_voltage(trim.band, ratio * design.reference_hz)
    gain = design.ring.gain(trim.band, vctrl)
    lpf = design.make_filter()
    up, down = design.pump.up(trim.code), design.pump.down(trim.code)
    bandwidth, margin = linear.figures(up, down, gain, ratio, lpf.resistance, lpf.c1, lpf.c2,
                                       design.delay, design.reference_hz)
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"gain_ghz_per_v = {gain / 1e9:.4f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")

    # phase step, time domain against the linear loop without delay
    def build():
        return Loop(design.ring, trim.band, design.pump, trim.code, design.make_filter(), design.make_mash(),
                    design.reference_hz, vctrl, leakage=design.leakage)

    response = step_response(build, design.step, design.step_cycles)
    times = np.arange(design.step_cycles) / design.reference_hz
    reference = linear.Linear((up + down) / 2, gain, ratio, lpf.resistance, lpf.c1, lpf.c2).step_error(times)
    reference *= design.step
    print(f"step_ps = {design.step * 1e12:.3f}")
    print(f"step_difference_pct = {np.max(np.abs(response - reference)) / design.step * 100:.2f}")
    print("cycle  model_ps  linear_ps")
    for cycle, (model_error, linear_error) in enumerate(zip(response, reference)):
        print(f"{cycle:5d}  {model_error * 1e12:8.3f}  {linear_error * 1e12:9.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
