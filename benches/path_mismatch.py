#!/usr/bin/env python3
"""Static skew of the cancellation path over 30 fixed seeds of threshold mismatch, at one corner.

Each seed draws delvtrand for every device of the path's start run (sigma
25 mV over the square root of nfin) and runs it with the servo at its
reference, where the injector draws nothing. The integrator's slope there is
the mean current that the skew leaves at its summing nodes; the servo's
working point is the voltage that cancels it at the injector's measured
transconductance, and the skew is that current read through the
discriminator at the nominal run's measured gain. The servo absorbs the skew
at the summing nodes, so the skew itself stays; the figures are the skew and
the servo's working point, worst and spread. A seed whose run fails (as the
stopped ring's operating point does for some seeds) is counted and left out.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import duty, path  # noqa: E402
from benches.model import Bench  # noqa: E402
from measure import raw  # noqa: E402
from tools import spice  # noqa: E402

SEEDS = range(1, 31)
# the injector's working range, from its resistor tails at the corner's typical supply
SERVO_RANGE = (0.3, 0.8)


def mismatch_deck(bench, seed):
    """The path's deck with every device's threshold offset for one seed, as alter lines before the run."""
    text = (path.ROOT / "benches" / "model" / "path.sp").read_text()
    if os.environ.get("SIGNOFF_HEADER"):
        netlists = [Path(os.environ["SIGNOFF_NETLIST"])]
    else:
        netlists = sorted(spice.NETLISTS.glob("*.spice"))
    devices = duty.devices(text.split(".control", 1)[0], duty.subcircuits(netlists))
    names = [name for name, _ in devices]
    shifts = duty.offsets(seed, [count for _, count in devices])
    alters = "".join(f"alter @{name}[delvtrand] = {shift:.6e}\n" for name, shift in zip(names, shifts))
    deck = bench.folder / f"path_seed{seed}.sp"
    deck.write_text(text.replace("tran 0.5p", alters + "tran 0.5p", 1))
    return deck, len(names)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, required=True, help="band of the 4.3125 GHz lock point")
    parser.add_argument("--vctrl", type=float, required=True, help="control voltage of the lock point")
    parser.add_argument("--servo-slope", type=float, required=True,
                        help="integrator slope per volt of servo (V/s/V), from the model bench's start runs")
    parser.add_argument("--slope-per-ps", type=float, required=True,
                        help="integrator slope per ps of skew (V/s), from the model bench's path run")
    parser.add_argument("--out")
    arguments = parser.parse_args()
    out = arguments.out or str(ROOT / "build" / "runs" / f"path-mismatch-{arguments.corner}")
    bench = Bench(arguments.corner, {}, out)
    vga_code = path.vga_default()
    reference = path.SERVO_GUESS * bench.vdd
    skews, servos, failed = [], [], 0
    for seed in SEEDS:
        deck, count = mismatch_deck(bench, seed)
        bench.write("path_params.spice", path.code_parameters(arguments.band, vga_code)
                    + path.control_parameters(path.START_STOP, 0))
        bench.write("stimulus.spice", f"vtune tune vss {arguments.vctrl:.6f}\n")
        bench.write("start.spice", path.held(bench, reference))
        try:
            bench.run("path", source=deck)
        except SystemExit as failure:
            print(f"seed {seed}: run failed ({str(failure).splitlines()[-1].strip()})")
            failed += 1
            continue
        slope = path.output_slope(raw.read(bench.folder / "path.raw"))
        skew = slope / arguments.slope_per_ps
        servo = reference - slope / arguments.servo_slope
        skews.append(skew)
        servos.append(servo)
        print(f"seed {seed}: slope {slope * 1e-6:.3f} mV/ns, skew {skew:.3f} ps, servo {servo:.4f} V")
    if not skews:
        raise SystemExit("no seed ran")
    skews, servos = np.array(skews), np.array(servos)
    inside = (servos > SERVO_RANGE[0] * bench.vdd) & (servos < SERVO_RANGE[1] * bench.vdd)
    print(f"mismatch_devices = {count}")
    print(f"failed_seeds = {failed}")
    print(f"skew_mean_ps = {np.mean(skews):.4f}")
    print(f"skew_sigma_ps = {np.std(skews):.4f}")
    print(f"skew_worst_ps = {skews[np.argmax(np.abs(skews))]:.4f}")
    print(f"servo_least_v = {np.min(servos):.4f}")
    print(f"servo_greatest_v = {np.max(servos):.4f}")
    print(f"servo_in_range_seeds = {int(np.count_nonzero(inside))}")
    print(f"cpu_minutes = {sum(bench.cpu.values()) / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
