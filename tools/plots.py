#!/usr/bin/env python3
"""Plots for the datasheet: the ring's tuning curves and the lock transient.

Reads the typical ring bench log and the typical loop_frac raw file under
build/runs, and writes small PNG files into doc/plots.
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


def plot_lock(raw_path, out, vdd, period=4e-9, title="fractional channel N = 17.25, typical, transistor loop"):
    vectors = raw.read(raw_path)
    time = raw.vector(vectors, "time")
    reference = lock.rising_edges(time, raw.vector(vectors, "ref"), vdd / 2)
    divider = lock.rising_edges(time, raw.vector(vectors, "div"), vdd / 2)
    errors, moments = [], []
    for edge in reference:
        near = divider[np.abs(divider - edge) <= period / 2]
        if near.size == 1:
            errors.append((near[0] - edge) * 1e12)
            moments.append(edge * 1e9)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=90, sharex=True)
    upper.plot(time * 1e9, raw.vector(vectors, "vctrl"), linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.grid(alpha=0.3)
    upper.set_title(title, fontsize=9)
    lower.plot(moments, errors, marker=".", markersize=2, linewidth=0.5)
    if len(errors) >= 8:
        mean = np.convolve(errors, np.ones(8) / 8, mode="valid")
        lower.plot(moments[7:], mean, linewidth=1.2, label="mean of 8 cycles")
        lower.legend(fontsize=6)
    lower.axhspan(-20, 20, color="0.9", zorder=0)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("phase error (ps)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ring-log", default=str(ROOT / "build/runs/ring-bench-tt/run.log"))
    parser.add_argument("--loop-raw", default=str(ROOT / "build/runs/loop_frac-tt/loop.raw"))
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--out", default=str(ROOT / "doc/plots"))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_tuning(arguments.ring_log, out / "ring_tuning_tt.png")
    plot_lock(arguments.loop_raw, out / "lock_transient_tt.png", arguments.vdd)
    print(f"plots written to {out}")


if __name__ == "__main__":
    sys.exit(main())
