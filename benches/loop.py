#!/usr/bin/env python3
"""Integer channel N = 16 on the whole transistor deck, started in lock, with a phase step.

The cancellation path's start runs (the model bench's path deck at the
preset's band and control voltage) find the servo voltage at which the
integrator holds still once the ring runs. The fit run holds vctrl at two
points around the preset with the path's slow nodes at that working point,
measures the ring's frequency and gain on the whole deck and the path's
start-up step on the vga inputs, and the pump code follows the calibration
rule. The filter and the pump at that code are measured on their own benches
for the model. The loop run then starts in lock at the fitted lock voltage
with the filter, the auxiliary control, the integrator, the servo and the vga
inputs at their working point, the divider released by div_rst so that its
first edge meets a reference edge: four reference cycles give the spur from
the ring's edge times and the supply power, then the reference steps 100 ps
early and twelve cycles follow. The model runs the same cycles and step from
the run's first phase error on the fitted parameters.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import control, path, presets  # noqa: E402
from benches import model as blocks  # noqa: E402
from benches.closed_loop import (FIT_RISE, REFERENCE_PERIOD, RELEASE, Bench, bits, fit_near,  # noqa: E402
                                 print_fit, pump_code)
from measure import cycles, lock, phase_step, raw, spur  # noqa: E402
from model.filter import Filter  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.mash import Mash  # noqa: E402
from model.pump import Pump  # noqa: E402
from model.ring import Ring  # noqa: E402

DECKS = ROOT / "benches" / "loop"
CHANNEL = "16"
RATIO = 16
# four cycles in lock for the spur and the power, then the step and twelve cycles
LOCKED_CYCLES = 4
STEP_CYCLES = 12
STEP = 100e-12
EDGE = 20e-12
# 50 steps a ring cycle at 4 GHz would be 5 ps; 2 ps keeps the edge times well under the ripple, and
# ff starts at 1 ps, where its fit and loop runs stop at 2 ps (path.first_step)
# the vga inputs are read 2.4 to 3.4 ns after the fit run releases the ring, when the integrator's
# start-up step has passed and before its control step
START_WINDOW = (2.5e-9, 3.5e-9)


def reference_source(first, step):
    """PWL of the reference source: edges a period apart, every edge from the step on moved early."""
    points = [(0.0, 0.0)]
    for index in range(LOCKED_CYCLES + STEP_CYCLES):
        rise = first + index * REFERENCE_PERIOD - (step if index >= LOCKED_CYCLES else 0.0)
        fall = rise + REFERENCE_PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, "vdd"), (fall, "vdd"), (fall + EDGE, 0.0)]
    text = " ".join(f"{time:.6e} {level if isinstance(level, str) else f'{level:g}'}" for time, level in points)
    return f"vref ref_source 0 pwl({text})\n".replace(" vdd", " {vdd}")


def slow_file(bench, nodes):
    """.ic lines for the path's slow nodes in the whole deck, which the seed's nodeset then leaves out."""
    bench.held |= set(nodes)
    (bench.folder / "slow.spice").write_text("".join(f".ic v({node})={value:.6f}\n" for node, value in nodes.items()))


def servo_step(parts, servo_a, slope_a, servo_b, slope_b):
    """(servo, reached): the secant's zero of the integrator's slope, or the end of the servo's swing nearest it."""
    zero = path.secant_zero(servo_a, slope_a, servo_b, slope_b)
    low, high = (limit * parts.vdd for limit in path.SERVO_LIMITS)
    return min(max(zero, low), high), low < zero < high


def path_point(parts, band, vctrl, vga_code):
    """The path's slow nodes in the whole deck once the ring runs, from the path deck's start runs.

    The start runs and their secant steps are those of the model bench's path run: the servo voltage
    at which the integrator's output holds still, its common modes, and the vga's coupled inputs
    preset against the start-up step that the integrator takes. Where that voltage lies beyond the
    servo's swing, the servo is held at the end of its swing and the integrator is left to drift: the
    ring's taps see the path through inverters only, so the loop's figures still stand.
    """
    low, high = (limit * parts.vdd for limit in path.SERVO_LIMITS)
    servo_a = path.SERVO_GUESS * parts.vdd
    first = path.run_start(parts, "path_start_a", servo_a, band, vga_code, vctrl)
    slope_a = path.output_slope(first)
    common = path.common_modes(first)
    servo_b = min(max(servo_a - slope_a / path.SLOPE_PER_SERVO, low), high)
    last = path.run_start(parts, "path_start_b", servo_b, band, vga_code, vctrl, common)
    slope_b = path.output_slope(last)
    slopes = [slope_a, slope_b]
    reached = True
    while abs(slope_b) >= path.SLOPE_SETTLED and len(slopes) < path.MAX_START_RUNS:
        servo_c, reached = servo_step(parts, servo_a, slope_a, servo_b, slope_b)
        if servo_c == servo_b:
            break
        last = path.run_start(parts, f"path_start_{len(slopes)}", servo_c, band, vga_code, vctrl, common)
        servo_a, slope_a, servo_b, slope_b = servo_b, slope_b, servo_c, path.output_slope(last)
        slopes.append(slope_b)
    servo, reached = servo_step(parts, servo_a, slope_a, servo_b, slope_b)
    settled = reached and abs(slope_b) < path.SLOPE_SETTLED
    print(f"path_servo_v = {servo:.5f}")
    print(f"path_start_slopes_mv_per_ns = {' '.join(f'{slope * 1e-6:.4f}' for slope in slopes)}")
    print(f"path_working_point = {int(settled)}")
    if not settled:
        print(f"* the servo has no working point within its swing of {low:.3f} to {high:.3f} V "
              f"({slope_b * 1e-6:.3f} mV/ns at {servo_b:.4f} V); it is held at {servo:.4f} V")
    reference = path.early_mean(last, "xvga.vref")
    nodes = {"xdut.trim": servo, "xdut.phase_p": common["phase_p"], "xdut.phase_n": common["phase_p"],
             "xdut.xtia.sum_p": common["xtia.sum_p"], "xdut.xtia.sum_n": common["xtia.sum_p"]}
    for side in ("p", "n"):
        nodes[f"xdut.xvga.gate_{side}"] = 2 * reference - path.early_mean(last, f"xvga.gate_{side}")
    return nodes


def start_steps(vectors):
    """Each vga input's distance from its reference once the ring has started in the whole deck."""
    time = raw.vector(vectors, "time")
    reference = window_mean(time, raw.vector(vectors, "xdut.xvga.vref"), *START_WINDOW)
    return {side: window_mean(time, raw.vector(vectors, f"xdut.xvga.gate_{side}"), *START_WINDOW) - reference
            for side in ("p", "n")}


def window_mean(time, signal, start, stop):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.size < 2 or time.size != signal.size or not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"no waveform over {start:.4g} to {stop:.4g} s")
    if not np.all(np.isfinite(signal)):
        raise ValueError("a waveform holds a value that is not finite")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, signal)))


def slow_moves(vectors, first, last):
    """Move of each slow node's mean from the first reference cycle to the last (V)."""
    time = raw.vector(vectors, "time")
    nodes = {"servo": "xdut.trim", "vga_inputs": None, "correction": "xdut.icorr", "nbias": "xdut.nbias",
             "auxiliary_control": "xdut.xaux.vslow", "integrator": None}
    moves = {}
    for name, node in nodes.items():
        if name == "vga_inputs":
            signal = raw.vector(vectors, "xdut.xvga.gate_p") - raw.vector(vectors, "xdut.xvga.gate_n")
        elif name == "integrator":
            signal = raw.vector(vectors, "xdut.phase_p") - raw.vector(vectors, "xdut.phase_n")
        else:
            signal = raw.vector(vectors, node)
        moves[name] = (window_mean(time, signal, last - REFERENCE_PERIOD, last)
                       - window_mean(time, signal, first, first + REFERENCE_PERIOD))
    return moves


def locked_path(vectors, start, stop):
    """The integrator's slope (V/s) and the vga's mean differential input (V) over the locked cycles."""
    time = raw.vector(vectors, "time")
    output = raw.vector(vectors, "xdut.phase_p") - raw.vector(vectors, "xdut.phase_n")
    middles = np.arange(start, stop, REFERENCE_PERIOD / 4) + REFERENCE_PERIOD / 8
    means = [window_mean(time, output, middle - REFERENCE_PERIOD / 8, middle + REFERENCE_PERIOD / 8)
             for middle in middles]
    inputs = raw.vector(vectors, "xdut.xvga.gate_p") - raw.vector(vectors, "xdut.xvga.gate_n")
    return {"integrator_slope": float(np.polyfit(middles, means, 1)[0]),
            "vga_input": window_mean(time, inputs, start, stop)}


def ring_offsets(time, vctrl, divider, fit):
    """Ring frequency over each divider period against the fit's line at that period's mean vctrl, in percent."""
    if len(divider) < 2:
        raise ValueError(f"{len(divider)} divider edges hold no whole period")
    offsets = []
    for start, stop in zip(divider[:-1], divider[1:]):
        held = window_mean(time, vctrl, start, stop)
        line = fit.frequency_low + fit.gain * (held - fit.low)
        offsets.append((RATIO / (stop - start) / line - 1) * 100)
    return np.array(offsets)


def loop_run(bench, fit, codes, lock_vctrl, max_step):
    """The whole deck from lock: paired errors, ring edges, spur window and supply current."""
    target = RATIO / REFERENCE_PERIOD
    first_pin = RELEASE + fit.latency_at(target)
    first = first_pin - fit.reference_delay
    last = first + (LOCKED_CYCLES + STEP_CYCLES - 1) * REFERENCE_PERIOD - STEP
    (bench.folder / "reference.spice").write_text(reference_source(first, STEP))
    params = {"release": RELEASE, "stop": last + REFERENCE_PERIOD / 4, "tmax": max_step,
              "start_vctrl": lock_vctrl} | codes
    vectors = bench.run("loop", params, DECKS / "loop.sp", seeded="stop", step="tmax")

    time = raw.vector(vectors, "time")
    half = bench.vdd / 2
    reference = lock.rising_edges(time, raw.vector(vectors, "ref"), half)
    divider = lock.rising_edges(time, raw.vector(vectors, "div"), half)
    divider = divider[divider > RELEASE]
    ring = lock.rising_edges(time, raw.vector(vectors, "xdut.p0"), half)
    if reference.size != LOCKED_CYCLES + STEP_CYCLES:
        raise SystemExit(f"loop run: {reference.size} reference edges, {LOCKED_CYCLES + STEP_CYCLES} expected")
    divider = divider[divider <= reference[-1] + REFERENCE_PERIOD / 2]
    before = np.concatenate([[RELEASE], divider[:-1]])
    words = cycles.word(time, [raw.vector(vectors, f"modulus{bit}") for bit in range(4, -1, -1)],
                        (before + divider) / 2, half)
    errors, reason = cycles.pair(reference, divider, REFERENCE_PERIOD)
    counts = cycles.ring_cycles(divider, ring)
    wrong = [(index, int(word), count) for index, (word, count) in enumerate(zip(words, counts)) if word != count]
    window = ring[(ring >= reference[0]) & (ring < reference[LOCKED_CYCLES])]
    power = spur.mean_power(time, raw.vector(vectors, "i(vsupply)"), bench.vdd, reference[0],
                            reference[LOCKED_CYCLES])
    return {"errors": errors, "reason": reason, "counts": len(counts), "wrong": wrong, "window": window,
            "power": power, "first_pin": first_pin,
            "moves": slow_moves(vectors, float(reference[0]), float(reference[-1])),
            "locked": locked_path(vectors, float(reference[0]), float(reference[LOCKED_CYCLES])),
            "offsets": ring_offsets(time, raw.vector(vectors, "vctrl"), divider, fit)}


def model_response(fit, lock_vctrl, up, down, code, lpf, first_error):
    """The model's errors at the same PFD edges as the run's, read the same way.

    The model starts from the run's own state: the filter settled at the lock voltage and the first
    divider edge `first_error` after the first reference edge. It runs the locked cycles, takes the
    step on the same edge and its errors are referred to the mean of its own locked cycles, so a start
    a few picoseconds off lock settles alike in both and drops out of the comparison.
    """
    ring = Ring([fit.low, fit.high], [[fit.frequency_low, fit.frequency_high]], 1)
    half = lpf["r_ohm"] / 2
    loop = Loop(ring, 0, Pump(up, down, code), code,
                Filter(half, half, lpf["c1_pf"] * 1e-12, lpf["c2_pf"] * 1e-12),
                Mash(RATIO, 0), 1 / REFERENCE_PERIOD, lock_vctrl, error=first_error)
    loop.run(LOCKED_CYCLES)
    loop.phase_step(STEP)
    loop.run(STEP_CYCLES + 1)
    if loop.slips or len(loop.errors) < LOCKED_CYCLES + STEP_CYCLES:
        raise SystemExit("the model slipped a cycle during the step")
    return phase_step.response(loop.errors, LOCKED_CYCLES, STEP_CYCLES)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], help="a corner parameter, as NAME=VALUE")
    parser.add_argument("--max-step", type=float, help="largest time step of the loop run, s (default: the corner's "
                        "first step, 2 ps, or 1 ps at ff)")
    parser.add_argument("--out", help="run folder (default build/runs/loop-CORNER)")
    arguments = parser.parse_args()
    overrides = dict(item.split("=", 1) for item in arguments.set)
    bench = Bench("loop", RATIO, arguments.corner, overrides, arguments.out)
    preset = presets.preset(arguments.corner, CHANNEL)
    target = RATIO / REFERENCE_PERIOD

    # the path's working point at the preset, from the path deck's start runs
    vga_code = path.vga_default()
    parts = blocks.Bench(arguments.corner, overrides, bench.folder / "blocks")
    print(f"path_vga_code = {vga_code}")
    nodes = path_point(parts, preset.band, preset.vctrl, vga_code)
    slow_file(bench, nodes)

    # ring on the whole deck around the preset, and the trim
    base = bits("band", preset.band, 3) | bits("vga", vga_code, 4)
    fit = fit_near(bench, preset.vctrl - FIT_RISE / 2, base | bits("code", preset.pump_code, 6), RATIO, target,
                   DECKS / "fit.sp", path.first_step(arguments.corner))
    code = pump_code(fit.gain, RATIO, bench.vdd)
    codes = base | bits("code", code, 6)
    lock_vctrl = fit.vctrl(target)
    bench.write_burst(preset.band, code, vga_code)
    # the burst's sources drive bridges alone, so their nodes have no diagonal in the matrix and a
    # nodeset on them stops KLU ("cannot create a new element")
    bench.held |= control.BURST_SOURCES
    print_fit(fit, target, code)

    # the whole deck's own start-up step on the vga inputs, from the last fit run, taken out of their preset
    steps = start_steps(raw.read(bench.folder / "fit.raw"))
    for side, step in steps.items():
        print(f"vga_start_step_{side}_mv = {step * 1e3:.3f}")
        nodes[f"xdut.xvga.gate_{side}"] -= step
    slow_file(bench, nodes | {"xdut.xaux.vslow": lock_vctrl})

    # filter and pump at the trimmed code for the model
    lpf = blocks.filter_elements(parts)
    up, down = blocks.pump_currents(parts, [{"code": code, "vctrl": lock_vctrl}] * 3)[0]
    print(f"filter_r_ohm = {lpf['r_ohm']:.2f}")
    print(f"filter_c1_pf = {lpf['c1_pf']:.4f}")
    print(f"filter_c2_pf = {lpf['c2_pf']:.4f}")
    print(f"pump_up_ua = {up * 1e6:.3f}")
    print(f"pump_down_ua = {down * 1e6:.3f}")

    # transistor loop from lock
    run = loop_run(bench, fit, codes, lock_vctrl, arguments.max_step or path.first_step(arguments.corner))
    errors = np.array(run["errors"])
    print(f"paired_cycles = {errors.size}")
    print(f"divider_periods_checked = {run['counts']}")
    print(f"divider_periods_matching = {run['counts'] - len(run['wrong'])}")
    for index, word, count in run["wrong"]:
        print(f"* divider period {index} held {count} ring cycles against a modulus of {word}")
    if run["reason"]:
        print(f"* {run['reason']}")
    print(f"spur_dbc = {spur.spur_dbc(run['window'], REFERENCE_PERIOD):.2f}")
    print(f"spur_ripple_ps = {spur.timing_ripple(run['window'], REFERENCE_PERIOD) * 1e12:.4f}")
    print(f"power_mw = {run['power'] * 1e3:.3f}")
    for name, move in run["moves"].items():
        print(f"slow_{name}_move_mv = {move * 1e3:.3f}")
    print(f"locked_integrator_slope_mv_per_ns = {run['locked']['integrator_slope'] * 1e-6:.4f}")
    print(f"locked_vga_input_mv = {run['locked']['vga_input'] * 1e3:.3f}")
    offsets = run["offsets"]
    print(f"ring_offset_first_pct = {offsets[0]:.4f}")
    print(f"ring_offset_locked_pct = {offsets[:LOCKED_CYCLES].mean():.4f}")
    print(f"ring_offset_last_pct = {offsets[-1]:.4f}")

    # phase step against the model
    if errors.size >= LOCKED_CYCLES:
        print(f"locked_error_ps = {errors[:LOCKED_CYCLES].mean() * 1e12:.2f}")
    locked, reason = phase_step.holds_lock(errors, LOCKED_CYCLES, STEP_CYCLES, STEP)
    locked = locked and not run["reason"] and not run["wrong"]
    if errors.size == LOCKED_CYCLES + STEP_CYCLES:
        measured = phase_step.response(errors, LOCKED_CYCLES, STEP_CYCLES)
        modelled = model_response(fit, lock_vctrl, up, down, code, lpf, float(errors[0]))
        print("* cycle  transistor_ps  model_ps")
        for cycle, (left, right) in enumerate(zip(measured, modelled)):
            print(f"* {cycle:5d}  {left * 1e12:13.3f}  {right * 1e12:8.3f}")
        print(f"model_error_pct = {phase_step.disagreement(measured, modelled, STEP):.2f}")
    print(f"* {reason}")
    print(f"locked = {int(locked)}")

    for name, seconds in (bench.cpu | {f"blocks_{key}": value for key, value in parts.cpu.items()}).items():
        print(f"cpu_{name}_minutes = {seconds / 60:.2f}")
    print(f"cpu_minutes = {(sum(bench.cpu.values()) + sum(parts.cpu.values())) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
