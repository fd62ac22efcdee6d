#!/usr/bin/env python3
"""Static skew of the cancellation path over 30 fixed seeds of threshold mismatch, at one corner, and
what the servo leaves of it.

Each seed draws delvtrand for every device of the path's start run (sigma
25 mV over the square root of nfin). Its first start run holds the servo at
the nominal run's working point; the integrator's slope there is the seed's
skew read through the discriminator. Further start runs step the servo, one
secant step each, until the slope settles or the servo would leave its swing.
The figures are the skew before the servo, the residue after it, and the
servo's working point, worst and spread. A seed whose run fails (as the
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
# start runs a seed, the first at the nominal working point, and the slope taken as settled:
# 1 mV/ns is about 0.1 ps of residue
MAX_RUNS = 3
SETTLED = 1e-3 / 1e-9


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


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(values[np.argmax(np.abs(values))])


def start_run(bench, deck, arguments, servo, common=None):
    """One start run of a seed's deck, once more at the finer step if the first stops."""
    codes = path.code_parameters(arguments.band, path.vga_default())
    bench.write("stimulus.spice", f"vtune tune vss {arguments.vctrl:.6f}\n")
    bench.write("start.spice", path.held(bench, servo, common))
    bench.write("path_params.spice", codes + path.control_parameters(path.START_STOP, 0))
    try:
        bench.run("path", source=deck)
    except SystemExit:
        bench.write("path_params.spice", codes + path.control_parameters(path.START_STOP, 0, path.RETRY_STEP))
        bench.run("path", source=deck)
    return raw.read(bench.folder / "path.raw")


def settle(bench, deck, arguments):
    """Skew at the nominal working point, residue after the servo's steps, working point, runs, and
    whether the servo stayed inside its swing."""
    low, high = (limit * bench.vdd for limit in path.SERVO_LIMITS)
    servo = arguments.servo
    first = start_run(bench, deck, arguments, servo)
    slope = path.output_slope(first)
    common = path.common_modes(first)
    skew = slope / arguments.slope_per_ps
    history = [(servo, slope)]
    inside = True
    while abs(slope) >= SETTLED and len(history) < MAX_RUNS:
        if len(history) == 1:
            step = servo - slope / arguments.servo_slope
        else:
            (servo_a, slope_a), (servo_b, slope_b) = history[-2:]
            per_volt = (slope_b - slope_a) / (servo_b - servo_a) if servo_b != servo_a else 0.0
            step = servo_b - slope_b / (per_volt if per_volt > 0 else arguments.servo_slope)
        servo = min(max(step, low), high)
        inside = low < step < high
        slope = path.output_slope(start_run(bench, deck, arguments, servo, common))
        history.append((servo, slope))
        if not inside:
            break
    return skew, slope / arguments.slope_per_ps, servo, len(history), inside


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, required=True, help="band of the 4.3125 GHz lock point")
    parser.add_argument("--vctrl", type=float, required=True, help="control voltage of the lock point")
    parser.add_argument("--servo", type=float, required=True,
                        help="the servo's working point in the nominal run (V), from the model bench")
    parser.add_argument("--servo-slope", type=float, required=True,
                        help="integrator slope per volt of servo (V/s/V), from the model bench's start runs")
    parser.add_argument("--slope-per-ps", type=float, required=True,
                        help="integrator slope per ps of skew (V/s), from the model bench's path run")
    parser.add_argument("--out")
    arguments = parser.parse_args()
    out = arguments.out or str(ROOT / "build" / "runs" / f"path-mismatch-{arguments.corner}")
    bench = Bench(arguments.corner, {}, out)
    skews, residues, servos, failed, beyond = [], [], [], 0, 0
    for seed in SEEDS:
        deck, count = mismatch_deck(bench, seed)
        try:
            outcome = settle(bench, deck, arguments)
        except SystemExit as failure:
            print(f"seed {seed}: run failed ({str(failure).splitlines()[-1].strip()})")
            failed += 1
            continue
        skew, residue, servo, runs, inside = outcome
        skews.append(skew)
        residues.append(residue)
        servos.append(servo)
        beyond += not inside
        print(f"seed {seed}: skew {skew:.3f} ps, servo {servo:.4f} V, residue {residue:.3f} ps after {runs} runs"
              + ("" if inside else ", servo at its limit"))
    if not skews:
        raise SystemExit("no seed ran")
    skews, residues, servos = np.array(skews), np.array(residues), np.array(servos)
    print(f"mismatch_devices = {count}")
    print(f"failed_seeds = {failed}")
    print(f"skew_mean_ps = {np.mean(skews):.4f}")
    print(f"skew_sigma_ps = {np.std(skews):.4f}")
    print(f"skew_worst_ps = {worst(skews):.4f}")
    print(f"residue_worst_ps = {worst(residues):.4f}")
    print(f"residue_sigma_ps = {np.std(residues):.4f}")
    print(f"servo_least_v = {np.min(servos):.4f}")
    print(f"servo_greatest_v = {np.max(servos):.4f}")
    print(f"servo_at_limit_seeds = {beyond}")
    print(f"cpu_minutes = {sum(bench.cpu.values()) / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
