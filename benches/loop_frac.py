#!/usr/bin/env python3
"""Fractional channel N = 17.25 in the two-run form, at one corner.

The fit run holds vctrl at two points in the whole transistor deck and
measures the ring's frequency, its gain and the divider's first edge after
standby. The settling run has the PFD, pump, hold, filter and bias on
transistors and the ring and divider as a phase integrator at the fitted
frequency, with the modulator through d_cosim. It starts 200 ps from lock and
must end locked. The step run is the whole transistor deck for ten reference
cycles from the settled filter, with a 50 ps phase step: every reference edge
pairs with one divider edge, every divider period holds the modulus that the
modulator sent, and the filter's charge moves against the mean phase error.
"""

import argparse
import os
import resource
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import presets  # noqa: E402
from measure import cycles, lock, raw, spicelog  # noqa: E402
from tools import spice  # noqa: E402

DECKS = ROOT / "benches" / "loop_frac"
CHANNEL = "17p25"
RATIO = 17.25
# the modulator holds this modulus through its reset, so it sets the first divider period
RESET_MODULUS = 17
REFERENCE_PERIOD = 4e-9
START_ERROR = 200e-12
STEP_ERROR = 50e-12
# in 100-cycle runs at tt and ss every 16-cycle mean error after the fourth cycle stayed within 13 ps,
# so 64 cycles leave 32 to settle before the 32 that are judged
SETTLE_CYCLES = 64
STEP_CYCLES = 10
GAIN_NOMINAL = 1.7e9
VGA_CODE = 8

# fit run: release, vctrl step 30 mV up after the first divider edge
RELEASE = 0.1e-9
FIT_RISE = 0.03
FIT_SWITCH = 4.5e-9
FIT_STOP = 7.2e-9
FIT_SETTLE = 1.6e-9
# one reference edge at the end of the fit run, after the ring is measured
FIT_REFERENCE = 6.9e-9

# settling run: the pfd leaves reset before the first reference edge
SETTLE_RELEASE = 0.3e-9
SETTLE_REFERENCE = 1e-9
# well inside the behavioural divider's 70 ps edge, so the step control has cut the step before its
# buffer switches (the settling deck lowers chgtol for that)
SETTLE_STEP = 10e-12

# whole-deck runs and their stop parameter; each starts from its own deck's point with a shunt on every node
SEEDED = {"fit": "fit_stop", "step": "stop"}
SEED_SHUNT = 1e9
SEED_STOP = 2e-12
# nodes that the step run sets by .ic, left out of the nodeset
HELD = {"vctrl", "xdut.xcore.vcp", "xdut.xcore.xlpf.zero_top", "xdut.xcore.xlpf.zero_bottom"}

# filter capacitors of the lpf schematic, C1 in series with the zero, C2 on vctrl
C_SERIES = 100e-12
C_SHUNT = 5e-12


@dataclass
class Fit:
    low: float
    high: float
    frequency_low: float
    frequency_high: float
    latency: float
    wake_cycles: int
    reference_delay: float

    @property
    def gain(self):
        return (self.frequency_high - self.frequency_low) / (self.high - self.low)

    def vctrl(self, frequency):
        return self.low + (frequency - self.frequency_low) / self.gain


def bits(name, value, width):
    return {f"{name}_bit{bit}": value >> bit & 1 for bit in range(width)}


def pump_code(gain):
    """The calibration's trim rule, round(32 (N / 16) (K_nominal / K)) within 1 to 63."""
    return int(min(63, max(1, round(32 * RATIO / 16 * GAIN_NOMINAL / gain))))


class Bench:
    def __init__(self, corner, overrides, out=None):
        self.corner = corner
        if os.environ.get("SIGNOFF_HEADER"):
            self.folder = Path(os.environ["SIGNOFF_DIR"]) / "loop_frac"
            self.environment = spice.prepare_under_signoff(self.folder)
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            tag = "-".join(["loop_frac", corner] + [f"{key}{value}" for key, value in overrides.items()])
            self.folder = Path(out).resolve() if out else ROOT / "build" / "runs" / tag
            if self.folder.exists():
                shutil.rmtree(self.folder)
            self.environment = spice.prepare(self.folder, corner, overrides)
            self.vdd = float(spice.corners()[corner]["vdd"])
        library = ROOT / "build" / "logic" / f"mash_n{CHANNEL}.so"
        if not library.exists():
            raise SystemExit(f"no modulator library {library}; run make build first")
        (self.folder / "logic.spice").write_text(f'.model mash d_cosim(simulation="{library}" delay=5p)\n')
        (self.folder / "levels.spice").write_text(
            "".join(f'.include "{ROOT / "circuits" / name}"\n' for name in ("core.spice", "top.spice")))
        self.cpu = {}

    def run(self, name, params, minutes):
        """Write the parameters, run one deck, and return its raw vectors."""
        deck = self.folder / f"{name}.sp"
        shutil.copy(DECKS / f"{name}.sp", deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        if name in SEEDED:
            self.seed(deck, params | {SEEDED[name]: SEED_STOP})
        (self.folder / "params.spice").write_text("".join(f".param {key}={value:.12g}\n" for key, value in params.items()))
        spice.run(deck, self.folder, self.environment, minutes)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        (self.folder / f"{name}.log").write_text((self.folder / "run.log").read_text(errors="replace"))
        return raw.read(self.folder / f"{name}.raw")

    def seed(self, deck, params):
        """Solve the deck once with a shunt on every node and keep its point as a nodeset.

        At ff (-40 C) gmin stepping, source stepping and the transient fallback lose the nodes
        that only leakage holds (pump and divider stacks, the stopped ring's rails), although the
        point exists. The shunt keeps them in reach, and the run proper starts from that point
        without it.
        """
        (self.folder / "params.spice").write_text("".join(f".param {key}={value:.12g}\n" for key, value in params.items()))
        (self.folder / "start.spice").write_text(f".option rshunt={SEED_SHUNT:g}\n")
        text = spice.run(deck, self.folder, self.environment, 10)
        (self.folder / f"{deck.stem}-seed.log").write_text(text)
        try:
            voltages = spicelog.initial_solution(text)
        except ValueError as error:
            raise SystemExit(f"seed run of {deck.name}: {error}") from None
        (self.folder / "start.spice").write_text(spicelog.nodeset(voltages, HELD))


def fit_run(bench, preset, codes):
    params = {"release": RELEASE, "fit_low": preset.vctrl, "fit_high": preset.vctrl + FIT_RISE,
              "fit_switch": FIT_SWITCH, "fit_stop": FIT_STOP, "fit_reference": FIT_REFERENCE} | codes
    vectors = bench.run("fit", params, 30)
    time = raw.vector(vectors, "time")
    ring = lock.rising_edges(time, raw.vector(vectors, "xdut.p0"), bench.vdd / 2)
    divider = lock.rising_edges(time, raw.vector(vectors, "div"), bench.vdd / 2)
    divider = divider[divider > RELEASE]
    if divider.size == 0 or divider[0] > FIT_SWITCH:
        raise SystemExit("fit run: no divider edge before the control step")
    first = float(divider[0])
    low = ring[(ring > RELEASE + FIT_SETTLE) & (ring < FIT_SWITCH)]
    high = ring[(ring > FIT_SWITCH + FIT_SETTLE / 2) & (ring < FIT_REFERENCE)]
    # source edge, pad and receiver buffer: the pin's mid-swing after the source starts to rise
    reference = lock.rising_edges(time, raw.vector(vectors, "ref"), bench.vdd / 2)
    if reference.size != 1:
        raise SystemExit(f"fit run: {reference.size} reference edges, one expected")
    return Fit(low=preset.vctrl, high=preset.vctrl + FIT_RISE, frequency_low=cycles.frequency(low),
               frequency_high=cycles.frequency(high), latency=first - RELEASE,
               wake_cycles=int(np.count_nonzero((ring > RELEASE) & (ring <= first))),
               reference_delay=float(reference[0]) - FIT_REFERENCE)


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
    vectors = bench.run("settle", params, 60)
    time = raw.vector(vectors, "time")
    reference = lock.rising_edges(time, raw.vector(vectors, "ref"), bench.vdd / 2)
    divider = lock.rising_edges(time, raw.vector(vectors, "fb"), bench.vdd / 2)
    result = lock.judge(reference, divider, REFERENCE_PERIOD, float(time[-1]))
    moduli = np.rint(np.interp(divider + 50e-12, time, raw.vector(vectors, "modulus"))).astype(int)
    state = {name: float(raw.vector(vectors, vector)[-1]) for name, vector in
             (("vctrl", "vctrl"), ("vcp", "vcp"), ("top", "xlpf.zero_top"), ("bottom", "xlpf.zero_bottom"))}
    first_error = float(divider[0] - reference[0]) if reference.size and divider.size else float("nan")
    return result, moduli, state, first_error


def step_run(bench, fit, codes, moduli, state):
    frequency = RATIO / REFERENCE_PERIOD
    # expected errors from the moduli the modulator sends after its reset, the mean of the first eight set to the step
    drift = np.concatenate([[0.0], np.cumsum(moduli[:7] - RATIO)]) / frequency
    first_error = STEP_ERROR - float(np.mean(drift))
    latency = fit.latency + fit.wake_cycles * (1 / frequency - 1 / fit.frequency_low)
    first_reference = RELEASE + latency - first_error - fit.reference_delay
    stop = first_reference + (STEP_CYCLES - 1) * REFERENCE_PERIOD + REFERENCE_PERIOD / 2 + 50e-12
    params = {"release": RELEASE, "ref_delay": first_reference, "ref_period": REFERENCE_PERIOD, "stop": stop,
              "start_vctrl": state["vctrl"], "start_vcp": state["vcp"], "start_top": state["top"],
              "start_bottom": state["bottom"]} | codes
    vectors = bench.run("step", params, 60)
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
    bench = Bench(arguments.corner, overrides, arguments.out)
    preset = presets.preset(arguments.corner, CHANNEL)

    base = bits("band", preset.band, 3) | bits("vga", VGA_CODE, 4)
    fit = fit_run(bench, preset, base | bits("code", preset.pump_code, 6))
    code = pump_code(fit.gain)
    codes = base | bits("code", code, 6)
    print(f"fit_frequency_ghz = {fit.frequency_low / 1e9:.5f}")
    print(f"fit_gain_ghz_per_v = {fit.gain / 1e9:.4f}")
    print(f"fit_lock_vctrl_v = {fit.vctrl(RATIO / REFERENCE_PERIOD):.4f}")
    print(f"wake_latency_ns = {fit.latency * 1e9:.4f}")
    print(f"reference_delay_ps = {fit.reference_delay * 1e12:.2f}")
    print(f"pump_code = {code}")

    settled, moduli, state, settle_first = settle_run(bench, fit, codes, arguments.cycles)
    print(f"settle_first_error_ps = {settle_first * 1e12:.2f}")
    print(f"settle_locked = {int(settled.locked)}")
    print(f"settle_paired_cycles = {settled.pairs}")
    if settled.group_means:
        print(f"settle_phase_error_ps = {settled.worst_mean * 1e12:.3f}")
    print(f"settle_vctrl_v = {state['vctrl']:.5f}")
    print(f"* settling run: {settled.reason}")

    # the step run goes on from the settling run's last state even when that missed lock, so every part has a figure
    stepped, planned = step_run(bench, fit, codes, moduli, state)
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
