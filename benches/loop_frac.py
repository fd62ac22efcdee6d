#!/usr/bin/env python3
"""Fractional channel N = 17.25 in the two-run form, at one corner.

The fit run holds vctrl at two points in the whole transistor deck and
measures the ring's frequency, its gain and the divider's first edge after
standby, at the corner's first step (2 ps, 1 ps at ff). The settling run has
the PFD, pump, hold, filter and bias on transistors and the ring and divider
as a phase integrator at the fitted frequency, with the control logic through
d_cosim. It starts 200 ps from lock and must end locked. The step run is the
transistor deck, with the path, the delay stage and the buffer stood by the
stages on the ring's taps (pll_step) and the servo and the tia's summing nodes
at the fit's operating point, for ten reference cycles from the settled filter
at 2 ps, with a 50 ps phase step: every reference edge pairs with one divider
edge, every divider period holds the modulus that the modulator sent, and the
filter's charge moves against the mean phase error.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import path, presets  # noqa: E402
from benches.closed_loop import (RELEASE, REFERENCE_PERIOD, C_SERIES, C_SHUNT, STEP_RUN_SHUNT,  # noqa: E402
                                 STEP_RUN_STEP, Bench, bits, fit_near, print_fit, pump_code)
from measure import cycles, lock, raw, spicelog  # noqa: E402

DECKS = ROOT / "benches" / "loop_frac"
CHANNEL = "17p25"
RATIO = 17.25
# the modulator holds this modulus through its reset, so it sets the first divider period
RESET_MODULUS = 17
START_ERROR = 200e-12
STEP_ERROR = 50e-12
# from 200 ps the mean error overshoots to about -50 ps near cycle 40 and decays with the filter's zero
# (-50, -31 and -8 ps over cycles 48 to 64, 80 to 96 and 112 to 128 at tt), so 96 cycles settle before
# the 32 that are judged
SETTLE_CYCLES = 128
STEP_CYCLES = 10

# settling run: the pfd leaves reset before the first reference edge
SETTLE_RELEASE = 0.3e-9
SETTLE_REFERENCE = 1e-9
# well inside the behavioural divider's 70 ps edge, so the step control has cut the step before its
# buffer switches (the settling deck lowers chgtol for that)
SETTLE_STEP = 10e-12


def settle_run(bench, fit, codes, cycle_count):
    target = RATIO / REFERENCE_PERIOD
    start = fit.vctrl(target)
    # the first divider edge comes START_ERROR after the first reference edge
    first_edge = SETTLE_REFERENCE + START_ERROR
    params = {"release": SETTLE_RELEASE, "ref_delay": SETTLE_REFERENCE, "ref_period": REFERENCE_PERIOD,
              "fit_frequency": fit.frequency_low, "fit_gain": fit.gain, "fit_vctrl": fit.low,
              "start_vctrl": start, "start_phase": 1 - first_edge * target / RESET_MODULUS,
              "stop": SETTLE_REFERENCE + (cycle_count - 1) * REFERENCE_PERIOD + REFERENCE_PERIOD / 2 + 50e-12,
              "step": SETTLE_STEP} | codes
    vectors = bench.run("settle", params, DECKS / "settle.sp")
    time = raw.vector(vectors, "time")
    reference = lock.rising_edges(time, raw.vector(vectors, "ref"), bench.vdd / 2)
    divider = lock.rising_edges(time, raw.vector(vectors, "fb"), bench.vdd / 2)
    result = lock.judge(reference, divider, REFERENCE_PERIOD, float(time[-1]))
    moduli = np.rint(np.interp(divider + 50e-12, time, raw.vector(vectors, "modulus"))).astype(int)
    state = {name: float(raw.vector(vectors, vector)[-1]) for name, vector in
             (("vctrl", "vctrl"), ("vcp", "vcp"), ("top", "xlpf.zero_top"), ("bottom", "xlpf.zero_bottom"))}
    first_error = float(divider[0] - reference[0]) if reference.size and divider.size else float("nan")
    return result, moduli, state, first_error


def fit_held(bench):
    """The servo output and the tia's summing nodes at the last fit run's operating point, where the step
    deck holds them."""
    try:
        voltages = spicelog.initial_solution((bench.folder / "fit-seed.log").read_text(errors="replace"))
        return {name: voltages[f"xdut.{node}"] for name, node in
                (("trim", "trim"), ("sum_p", "xtia.sum_p"), ("sum_n", "xtia.sum_n"))}
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"no held voltages from the fit run's operating point ({error})") from None


def step_run(bench, fit, codes, moduli, state, held):
    frequency = RATIO / REFERENCE_PERIOD
    # expected errors from the moduli the modulator sends after its reset, the mean of the first eight set to the step
    drift = np.concatenate([[0.0], np.cumsum(moduli[:7] - RATIO)]) / frequency
    first_error = STEP_ERROR - float(np.mean(drift))
    latency = fit.latency_at(frequency)
    first_reference = RELEASE + latency - first_error - fit.reference_delay
    stop = first_reference + (STEP_CYCLES - 1) * REFERENCE_PERIOD + REFERENCE_PERIOD / 2 + 50e-12
    params = {"release": RELEASE, "ref_delay": first_reference, "ref_period": REFERENCE_PERIOD, "stop": stop,
              "start_vctrl": state["vctrl"], "start_vcp": state["vcp"], "start_top": state["top"],
              "start_bottom": state["bottom"], "tmax": STEP_RUN_STEP} | held | codes
    vectors = bench.run("step", params, DECKS / "step.sp", seeded="stop", shunt=STEP_RUN_SHUNT)
    time = raw.vector(vectors, "time")
    half = bench.vdd / 2
    reference = lock.rising_edges(time, raw.vector(vectors, "ref"), half)
    divider = lock.rising_edges(time, raw.vector(vectors, "div"), half)
    divider = divider[divider > RELEASE]
    ring = lock.rising_edges(time, raw.vector(vectors, "xdut.p0"), half)
    reference = reference[reference + REFERENCE_PERIOD / 2 <= time[-1]]
    divider = divider[divider <= reference[-1] + REFERENCE_PERIOD / 2] if reference.size else divider
    # the word before each divider edge sets the period from that edge
    before = np.concatenate([[RELEASE], divider[:-1]])
    words = cycles.word(time, [raw.vector(vectors, f"modulus{bit}") for bit in range(4, -1, -1)],
                        (before + divider) / 2, half)
    held = cycles.held_voltage(raw.vector(vectors, "vctrl"), raw.vector(vectors, "xdut.xcore.xlpf.zero_top"),
                               raw.vector(vectors, "xdut.xcore.xlpf.zero_bottom"), C_SERIES, C_SHUNT)
    result = cycles.judge(reference, divider, ring, words, REFERENCE_PERIOD, float(held[0]), float(held[-1]))
    return result, first_error


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], help="a corner parameter, as NAME=VALUE")
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES, help="reference cycles of the settling run")
    parser.add_argument("--out", help="run folder (default build/runs/loop_frac-CORNER)")
    arguments = parser.parse_args()
    overrides = dict(item.split("=", 1) for item in arguments.set)
    bench = Bench("loop_frac", RATIO, arguments.corner, overrides, arguments.out)
    preset = presets.preset(arguments.corner, CHANNEL)

    vga_code = path.vga_default()
    base = bits("band", preset.band, 3) | bits("vga", vga_code, 4)
    fit = fit_near(bench, preset.vctrl, base | bits("code", preset.pump_code, 6), RESET_MODULUS,
                   RATIO / REFERENCE_PERIOD, step=path.first_step(arguments.corner))
    held = fit_held(bench)
    code = pump_code(fit.gain, RATIO, bench.vdd)
    codes = base | bits("code", code, 6)
    bench.write_burst(preset.band, code, vga_code)
    print_fit(fit, RATIO / REFERENCE_PERIOD, code)

    settled, moduli, state, settle_first = settle_run(bench, fit, codes, arguments.cycles)
    for name, value in held.items():
        print(f"step_held_{name}_v = {value:.5f}")
    print(f"settle_first_error_ps = {settle_first * 1e12:.2f}")
    print(f"settle_locked = {int(settled.locked)}")
    print(f"settle_paired_cycles = {settled.pairs}")
    if settled.group_means:
        print(f"settle_phase_error_ps = {settled.worst_mean * 1e12:.3f}")
    print(f"settle_vctrl_v = {state['vctrl']:.5f}")
    print(f"* settling run: {settled.reason}")

    # the step run goes on from the settling run's last state even when that missed lock, so every part has a figure
    stepped, planned = step_run(bench, fit, codes, moduli, state, held)
    print(f"step_planned_first_error_ps = {planned * 1e12:.2f}")
    if stepped.errors:
        print(f"step_first_error_ps = {stepped.errors[0] * 1e12:.2f}")
    print(f"step_paired_cycles = {stepped.paired}")
    print(f"step_periods_checked = {stepped.periods_checked}")
    print(f"step_periods_matching = {stepped.periods_matching}")
    if stepped.periods_checked:
        print(f"step_mean_error_ps = {stepped.mean_error * 1e12:.2f}")
        print(f"step_correction_mv = {stepped.correction * 1e3:.4f}")
        print(f"step_right_sign = {int(stepped.right_sign)}")
    print(f"* step run: {stepped.reason}")

    locked = settled.locked and stepped.ok and stepped.paired == STEP_CYCLES
    print(f"locked = {int(locked)}")
    for name, seconds in bench.cpu.items():
        print(f"cpu_{name}_minutes = {seconds / 60:.2f}")
    print(f"cpu_minutes = {sum(bench.cpu.values()) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
