#!/usr/bin/env python3
"""Plots for the datasheet, written as small PNG files into doc/plots.

The model bench's tuning curves at tt, ss and ff and its phase noise by source
at tt and ff come from the recorded runs under runs/. The ring bench's tuning
and the lock transient come from the typical ring bench and loop_frac runs
under build/runs, and are drawn when those runs are there.
"""

import argparse
import contextlib
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.model import CHANNELS, REFERENCE_HZ  # noqa: E402
from measure import lock, raw  # noqa: E402
from model import noise  # noqa: E402
from tools import spice  # noqa: E402

POINT = re.compile(r"^\s*f_b(\d)_v(\d+)\s*=\s*([-+0-9.eE]+)", re.M)
FIGURE = re.compile(r"([a-z]\w*)\s*=\s*(\S+(?: \S+)*)")
MODEL_POINT = re.compile(r"f_b(\d+)_v(\d+)_ghz")
TUNING_CORNERS = ("tt", "ss", "ff")
# ff has the most jitter of the three corners
NOISE_CORNERS = ("tt", "ff")
OFFSETS = (100e3, 100e6)
# the bias block's noise is measured at 1, 10 and 100 MHz and extended below at its slope, so that span is shaded
BIAS_MEASURED_FROM = 1e6
SOURCES = {"ring_stages": "ring stages", "ring_mirror": "ring's shared mirror", "bias": "bias block (nbias)",
           "pump": "pump", "filter": "filter resistor", "modulator": "modulator"}


def tuning_points(text):
    """{band: [(vctrl, GHz), ...]} from the ring bench's f_bB_vMV lines."""
    bands = {}
    for band, millivolts, hertz in POINT.findall(text):
        bands.setdefault(int(band), []).append((int(millivolts) / 1000, float(hertz) / 1e9))
    if not bands:
        raise SystemExit("the ring bench log has no f_bB_vMV lines")
    return {band: sorted(points) for band, points in sorted(bands.items())}


def first_run(text):
    """{name: value} of the first run in a recorded bench output. A second run starts where a name repeats."""
    figures = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith(("#", "*")):
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"garbled line {line.strip()!r}")
        name, value = match.groups()
        if name in figures:
            break
        try:
            numbers = [float(item) for item in value.split()]
        except ValueError:
            raise ValueError(f"{name} is not a number: {value!r}") from None
        figures[name] = numbers[0] if len(numbers) == 1 else numbers
    return figures


def read_run(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    with recorded(path):
        return first_run(path.read_text(errors="replace"))


@contextlib.contextmanager
def recorded(path):
    try:
        yield
    except ValueError as error:
        raise SystemExit(f"{path}: {error}") from None


def required(figures, name):
    if name not in figures:
        raise ValueError(f"the recorded run has no {name}")
    return figures[name]


def model_tuning(figures):
    """{band: [(vctrl, GHz), ...]} from the model bench's f_bB_vMV_ghz figures."""
    bands = {}
    for name, value in figures.items():
        match = MODEL_POINT.fullmatch(name)
        if match:
            bands.setdefault(int(match[1]), []).append((int(match[2]) / 1000, value))
    if not bands:
        raise ValueError("the recorded run has no f_bB_vMV_ghz lines")
    return {band: sorted(points) for band, points in sorted(bands.items())}


def ssb_dbc(timing, carrier):
    """Single-sideband phase noise in dBc/Hz of a one-sided timing spectrum (s^2/Hz) at the carrier."""
    return 10 * np.log10((2 * math.pi * carrier) ** 2 * np.asarray(timing, float) / 2)


def read_phase_noise(text):
    """{column: array} of the model bench's phase-noise table: offsets and each source's timing spectrum."""
    rows = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if len(rows) < 3:
        raise ValueError("the phase-noise table has no rows")
    names = rows[0]
    required_columns = ["offset_hz", "total_on", "total_off"] + [name + "_off" for name in SOURCES]
    for name in required_columns:
        if name not in names:
            raise ValueError(f"the phase-noise table has no column {name}")
    try:
        values = np.array([[float(item) for item in row] for row in rows[1:]])
    except ValueError:
        raise ValueError("the phase-noise table has a garbled value") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise ValueError("a row of the phase-noise table has the wrong number of values")
    return {name: values[:, index] for index, name in enumerate(names)}


def phase_noise(figures, text):
    """Phase noise by source with the path off, and the totals with it off and on, at the worst channel.

    The table's total with the path on, integrated from 1 to 100 MHz, must match the recorded jitter_ps
    within 2% (the table is coarser than the bench's own grid).
    """
    table = read_phase_noise(text)
    channel = f"{required(figures, 'jitter_channel'):.1f}".replace(".", "p")
    if channel not in CHANNELS:
        raise ValueError(f"the recorded run names no channel of the bench: {channel}")
    carrier = CHANNELS[channel] * REFERENCE_HZ
    frequency = table["offset_hz"]
    band = (frequency >= 1e6) & (frequency <= 100e6)
    total = noise.integrate(frequency[band], table["total_on"][band]) * 1e12
    recorded_ps = required(figures, "jitter_ps")
    if not math.isclose(total, recorded_ps, rel_tol=0.02):
        raise ValueError(f"the table integrates to {total:.3f} ps, the recorded run has {recorded_ps:.3f} ps")
    return {"channel": channel, "carrier": carrier, "frequency": frequency,
            "sources": {name: ssb_dbc(table[name + "_off"], carrier) for name in SOURCES},
            "path": ssb_dbc(table["path_on"], carrier) if "path_on" in table else None,
            "total_off": ssb_dbc(table["total_off"], carrier), "total_on": ssb_dbc(table["total_on"], carrier),
            "jitter_on_ps": recorded_ps, "gain": required(figures, "path_gain")}


def corner_label(corner):
    values = spice.corners()[corner]
    return f"{corner} ({values['vdd']:g} V, {values['temp']:g} C)"


def plot_tuning(log, out):
    draw_tuning(tuning_points(Path(log).read_text(errors="replace")), "ring tuning, typical corner (ring bench)",
                out)


def plot_model_tuning(figures, corner, out):
    draw_tuning(model_tuning(figures), f"ring tuning at {corner_label(corner)}, model bench on transistors", out)


def plot_phase_noise(figures, text, corner, out):
    curves = phase_noise(figures, text)
    offset = curves["frequency"]
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=90)
    for name, label in SOURCES.items():
        axes.semilogx(offset, curves["sources"][name], linewidth=0.9, label=label)
    axes.semilogx(offset, curves["total_off"], color="k", linestyle="--", linewidth=0.9, label="total, path off")
    if curves["path"] is not None:
        axes.semilogx(offset, curves["path"], color="0.5", linestyle=":", linewidth=1.0, label="path's own noise")
    axes.semilogx(offset, curves["total_on"], color="k", linewidth=1.6,
                  label=f"total, path on (gain {curves['gain']:.2f})")
    top = 10 * math.ceil(max(curves["total_off"].max(), curves["total_on"].max()) / 10) + 10
    axes.set_ylim(top - 110, top)
    axes.set_xlim(*OFFSETS)
    axes.axvspan(OFFSETS[0], BIAS_MEASURED_FROM, color="0.93", zorder=0)
    axes.text(1.2 * OFFSETS[0], top - 4, "bias block's and path's own\nnoise extended below 1 MHz", fontsize=6, va="top")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    gigahertz = curves["carrier"] / 1e9
    axes.set_title(f"phase noise at {gigahertz:g} GHz, {corner_label(corner)}, model estimate from .noise\n"
                   f"and impulse sensitivity, path at its measured gain, {curves['jitter_on_ps']:.2f} ps rms",
                   fontsize=7)
    axes.legend(fontsize=6, ncol=2, loc="lower left", title="sources with the path off", title_fontsize=6)
    axes.grid(alpha=0.3, which="both", linewidth=0.4)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def draw_tuning(bands, title, out):
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=90)
    for band, points in bands.items():
        volts, gigahertz = zip(*points)
        axes.plot(volts, gigahertz, marker="o", markersize=3, label=f"band {band}")
    axes.axhspan(3.6, 4.4, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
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
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--runs", default=str(ROOT / "runs"), help="folder of the recorded runs")
    parser.add_argument("--ring-log", help="ring bench log (default build/runs/ring-bench-tt/run.log if present)")
    parser.add_argument("--loop", help="run folder of loop_frac (default build/runs/loop_frac-tt if present)")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--out", default=str(ROOT / "doc/plots"))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    runs = Path(arguments.runs)

    # recorded model bench runs
    for corner in TUNING_CORNERS:
        path = runs / f"model-{corner}.txt"
        figures = read_run(path)
        with recorded(path):
            plot_model_tuning(figures, corner, out / f"tuning_model_{corner}.png")
    for corner in NOISE_CORNERS:
        path = runs / f"model-{corner}.txt"
        table = runs / f"model-phase-noise-{corner}.txt"
        figures = read_run(path)
        with recorded(table):
            plot_phase_noise(figures, table.read_text(), corner, out / f"phase_noise_{corner}.png")

    # runs under build/runs, which a clean build does not have; an explicit path must exist
    ring = Path(arguments.ring_log or ROOT / "build/runs/ring-bench-tt/run.log")
    if arguments.ring_log or ring.is_file():
        plot_tuning(ring, out / "ring_tuning_tt.png")
    else:
        print(f"ring_tuning_tt.png not drawn: no {ring} (make bench-ring)", file=sys.stderr)
    loop = Path(arguments.loop or ROOT / "build/runs/loop_frac-tt")
    if arguments.loop or (loop / "step.raw").is_file():
        plot_lock(loop / "settle.raw", loop / "step.raw", out / "lock_transient_tt.png", arguments.vdd)
    else:
        print(f"lock_transient_tt.png not drawn: no {loop}/step.raw (make loop)", file=sys.stderr)
    print(f"plots written to {out}")


if __name__ == "__main__":
    sys.exit(main())
