#!/usr/bin/env python3
"""Plots for the datasheet: the ring's tuning curves and the lock transient.

Reads the typical ring bench log and the settling and step runs of the
typical loop_frac under build/runs, and writes small PNG files into doc/plots.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import lock, raw  # noqa: E402

POINT = re.compile(r"^\s*f_b(\d)_v(\d+)\s*=\s*([-+0-9.eE]+)", re.M)


def tuning_points(text):
    """{band: [(vctrl, GHz), ...]} from the ring bench's f_bB_vMV lines."""
    bands = {}
    for band, millivolts, hertz in POINT.findall(text):
        bands.setdefault(int(band), []).append((int(millivolts) / 1000, float(hertz) / 1e9))
    if not bands:
        raise SystemExit("the ring bench log has no f_bB_vMV lines")
    return {band: sorted(points) for band, points in sorted(bands.items())}


def plot_tuning(log, out):
    bands = tuning_points(Path(log).read_text(errors="replace"))
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=90)
    for band, points in bands.items():
        volts, gigahertz = zip(*points)
        axes.plot(volts, gigahertz, marker="o", markersize=3, label=f"band {band}")
    axes.axhspan(3.6, 4.4, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("ring tuning, typical corner (ring bench)", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def phase_errors(vectors, divider, vdd, period):
    """(moment in ns, divider edge less reference edge in ps) for every paired reference edge."""
    time = raw.vector(vectors, "time")
    reference = lock.rising_edges(time, raw.vector(vectors, "ref"), vdd / 2)
    edges = lock.rising_edges(time, raw.vector(vectors, divider), vdd / 2)
    moments, errors = [], []
    for edge in reference:
        near = edges[np.abs(edges - edge) <= period / 2]
        if near.size == 1:
            moments.append(edge * 1e9)
            errors.append((near[0] - edge) * 1e12)
    return np.array(moments), np.array(errors)


def plot_lock(settle_raw, step_raw, out, vdd, period=4e-9):
    settle = raw.read(settle_raw)
    step = raw.read(step_raw)
    figure, axes = plt.subplots(2, 2, figsize=(7, 4.4), dpi=90, sharex="col",
                                gridspec_kw={"width_ratios": [3, 1.4]})
    for column, (vectors, divider, title) in enumerate(
            ((settle, "fb", "settling run, ring and divider fitted"),
             (step, "div", "step run, transistors"))):
        time = raw.vector(vectors, "time")
        axes[0, column].plot(time * 1e9, raw.vector(vectors, "vctrl"), linewidth=0.7)
        axes[0, column].set_title(title, fontsize=8)
        axes[0, column].grid(alpha=0.3)
        moments, errors = phase_errors(vectors, divider, vdd, period)
        axes[1, column].plot(moments, errors, marker=".", markersize=2, linewidth=0.5)
        if errors.size >= 8:
            mean = np.convolve(errors, np.ones(8) / 8, mode="valid")
            axes[1, column].plot(moments[7:], mean, linewidth=1.2, label="mean of 8 cycles")
            axes[1, column].legend(fontsize=6)
        axes[1, column].axhspan(-20, 20, color="0.9", zorder=0)
        axes[1, column].set_xlabel("time (ns)")
        axes[1, column].grid(alpha=0.3)
    axes[0, 0].set_ylabel("vctrl (V)")
    axes[1, 0].set_ylabel("phase error (ps)")
    figure.suptitle("fractional channel N = 17.25, typical corner, two-run form", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ring-log", default=str(ROOT / "build/runs/ring-bench-tt/run.log"))
    parser.add_argument("--loop", default=str(ROOT / "build/runs/loop_frac-tt"), help="run folder of loop_frac")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--out", default=str(ROOT / "doc/plots"))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_tuning(arguments.ring_log, out / "ring_tuning_tt.png")
    loop = Path(arguments.loop)
    plot_lock(loop / "settle.raw", loop / "step.raw", out / "lock_transient_tt.png", arguments.vdd)
    print(f"plots written to {out}")


if __name__ == "__main__":
    sys.exit(main())
