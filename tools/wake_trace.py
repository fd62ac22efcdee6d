#!/usr/bin/env python3
"""The path's slow nodes through a wake deck's run, window by window, from its kept waveform.

For each window: the ring's mean period, the means of the integrator's
differential output, the correction node and the servo voltage, and the
ring's and the lane's edges. A run of the wake deck (benches/model/wake.sp)
writes wake.raw in its folder.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import lock, raw, wake  # noqa: E402


def trace(path, first, width, vdd, extra=()):
    vectors = raw.read(path)
    time = raw.vector(vectors, "time")
    ring = lock.rising_edges(time, raw.vector(vectors, "p0") - raw.vector(vectors, "n0"), 0.0)
    lane = lock.rising_edges(time, raw.vector(vectors, "clk_out"), vdd / 2)
    signals = {"integrator": raw.vector(vectors, "phase_p") - raw.vector(vectors, "phase_n"),
               "icorr": raw.vector(vectors, "icorr"), "servo": raw.vector(vectors, "trim")}
    signals |= {node: raw.vector(vectors, node) for node in extra}
    return wake.windows(time, ring, lane, signals, first, width)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("raw", help="wake.raw of a wake deck's run")
    parser.add_argument("--vdd", type=float, required=True, help="the run's supply (V), for the lane's threshold")
    parser.add_argument("--first", type=float, default=6e-9, help="start of the first window (s)")
    parser.add_argument("--width", type=float, default=10e-9, help="width of each window (s)")
    parser.add_argument("--nodes", nargs="*", default=[], help="further saved nodes whose means to print (mV)")
    arguments = parser.parse_args()
    try:
        found = trace(arguments.raw, arguments.first, arguments.width, arguments.vdd, arguments.nodes)
    except (wake.WakeError, KeyError, OSError, ValueError) as error:
        sys.exit(f"wake_trace: {error}")
    print(" ".join(["window_ns period_ps integrator_mv icorr_v servo_mv ring_edges lane_edges"]
                   + [f"{node}_mv" for node in arguments.nodes]))
    for window in found:
        print(f"{window.start * 1e9:.1f} {window.period * 1e12:.4f} {window.means['integrator'] * 1e3:.3f} "
              f"{window.means['icorr']:.4f} {window.means['servo'] * 1e3:.4f} {window.ring_edges} {window.lane_edges}"
              + "".join(f" {window.means[node] * 1e3:.4f}" for node in arguments.nodes))


if __name__ == "__main__":
    main()
