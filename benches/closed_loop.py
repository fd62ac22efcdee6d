"""Pieces that the transistor loop benches share: the run folder, seeded decks and the fit run."""

import resource
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import control
from measure import cycles, lock, raw, spicelog
from model import calibration
from tools import spice

ROOT = Path(__file__).resolve().parent.parent
FIT_DECK = ROOT / "benches" / "loop_frac" / "fit.sp"
REFERENCE_PERIOD = 4e-9
GAIN_NOMINAL = 1.7e9

# fit run: release, vctrl step 30 mV up after the first divider edge
RELEASE = 0.1e-9
FIT_RISE = 0.03
FIT_SWITCH = 4.5e-9
FIT_STOP = 7.2e-9
FIT_SETTLE = 1.6e-9
# one reference edge at the end of the fit run, after the ring is measured
FIT_REFERENCE = 6.9e-9
# a lock voltage this far outside the held window is fitted again around it, at most three runs
FIT_REACH = 0.005
FIT_TRIES = 3

# whole-deck runs start from their own deck's point solved with a shunt on every node; where that point
# or the run's own point from it fails, the next shunt is tried (the deck's Newton path is fragile:
# at tt one control voltage fails at 1 Gohm and passes at 100 Mohm)
SEED_SHUNTS = (1e9, 1e8, 1e10)
SEED_STOP = 2e-12
# a seeded run whose transient stops after its operating point (as the fit run at ff does at 2 ps, with
# "timestep too small" on a kit buffer's node) is run once more at this largest step, from the same seed
RETRY_STEP = 1e-12
# nodes that the closed-loop decks set by .ic, left out of the nodeset
HELD = {"vctrl", "xdut.xcore.vcp", "xdut.xcore.xlpf.zero_top", "xdut.xcore.xlpf.zero_bottom"}
# step runs: the pll_step level at 2 ps with a 10 Gohm shunt on every node; without the shunt the first
# time point at ff fails ("timestep too small") at 2 ps, and 10 Gohm passes 70 pA at 0.7 V
STEP_RUN_STEP = 2e-12
STEP_RUN_SHUNT = 1e10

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

    def latency_at(self, frequency):
        """Release to first divider edge with the ring at another frequency, the wake's cycles rescaled."""
        return self.latency + self.wake_cycles * (1 / frequency - 1 / self.frequency_low)


def bits(name, value, width):
    return {f"{name}_bit{bit}": value >> bit & 1 for bit in range(width)}


def pump_code(gain, ratio, vdd):
    """The calibration's trim rule on the fitted gain, as the logic reads it at this supply."""
    return calibration.pump_code(ratio, gain, GAIN_NOMINAL, vdd)


class Bench:
    """A run folder for the whole transistor deck, with the control logic at one channel."""

    def __init__(self, name, ratio, corner, overrides, out=None):
        self.corner = corner
        self.ratio = ratio
        model = control.model_line()
        self.folder, self.environment, self.vdd, self.temperature = spice.run_folder(name, corner, overrides, out)
        (self.folder / "logic.spice").write_text(model)
        (self.folder / "levels.spice").write_text(
            "".join(f'.include "{ROOT / "circuits" / name}"\n'
                    for name in ("core.spice", "top.spice", "top_step.spice")))
        self.cpu = {}
        self.fit_runs = 0
        self.held = set(HELD)

    def write_burst(self, band, pump_code, vga_code):
        """The logic's start-up burst for the decks that run it, with the codes of their own sources."""
        (self.folder / "burst.spice").write_text(control.burst(band, pump_code, vga_code, self.ratio))

    def write_parameters(self, params):
        (self.folder / "params.spice").write_text(
            "".join(f".param {key}={value:.12g}\n" for key, value in params.items()))

    def run(self, name, params, source, seeded=None, step=None, shunt=None):
        """Write the parameters, run one deck, and return its raw vectors.

        `step` names the parameter that holds a seeded deck's largest time step, for its rerun, and
        `shunt` puts a shunt of that many ohms on every node of a seeded run proper.
        """
        deck = self.folder / f"{name}.sp"
        shutil.copy(source, deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            if seeded:
                self.run_seeded(deck, params, seeded, step, shunt)
            else:
                self.write_parameters(params)
                spice.run(deck, self.folder, self.environment)
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.cpu[name] = (self.cpu.get(name, 0.0) + after.ru_utime + after.ru_stime
                              - before.ru_utime - before.ru_stime)
        (self.folder / f"{name}.log").write_text((self.folder / "run.log").read_text(errors="replace"))
        return raw.read(self.folder / f"{name}.raw")

    def run_seeded(self, deck, params, stop, step=None, run_shunt=None):
        """Seed and run, with the next shunt where the seed or the run's own operating point fails.

        A run that stops after its operating point is run once more at RETRY_STEP where `step` allows.
        """
        for attempt, shunt in enumerate(SEED_SHUNTS):
            last = attempt == len(SEED_SHUNTS) - 1
            try:
                self.seed(deck, params | {stop: SEED_STOP}, shunt, run_shunt)
            except SystemExit as failure:
                if last:
                    raise
                print(f"* seed of {deck.stem} at {shunt:g} ohm failed ({str(failure).splitlines()[0]})")
                continue
            self.write_parameters(params)
            try:
                spice.run(deck, self.folder, self.environment)
                return
            except SystemExit as failure:
                log = (self.folder / "run.log").read_text(errors="replace")
                if spicelog.TITLE in log:
                    if not step or params[step] <= RETRY_STEP:
                        raise
                    reason = next((line.strip() for line in str(failure).splitlines() if "too small" in line),
                                  str(failure).splitlines()[0])
                    print(f"* {deck.stem} stopped at a {params[step] * 1e12:g} ps step, rerun at "
                          f"{RETRY_STEP * 1e12:g} ps ({reason})")
                    self.write_parameters(params | {step: RETRY_STEP})
                    spice.run(deck, self.folder, self.environment)
                    return
                if last:
                    raise
                print(f"* {deck.stem} lost its operating point from the seed at {shunt:g} ohm "
                      f"({str(failure).splitlines()[0]})")

    def seed(self, deck, params, shunt=SEED_SHUNTS[0], run_shunt=None):
        """Solve the deck once with a shunt on every node and keep its point as a nodeset.

        At ff (-40 C) gmin stepping, source stepping and the transient fallback lose the nodes
        that only leakage holds (pump and divider stacks, the stopped ring's rails), although the
        point exists. The shunt keeps them in reach, and the run proper starts from that point
        without it.
        """
        self.write_parameters(params)
        (self.folder / "start.spice").write_text(f".option rshunt={shunt:g}\n")
        (self.folder / f"{deck.stem}-seed.log").unlink(missing_ok=True)
        text = spice.run(deck, self.folder, self.environment)
        (self.folder / f"{deck.stem}-seed.log").write_text(text)
        try:
            voltages = spicelog.initial_solution(text)
        except ValueError as error:
            raise SystemExit(f"seed run of {deck.name}: {error}") from None
        (self.folder / "start.spice").write_text(spicelog.nodeset(voltages, self.held)
                                                 + (f".option rshunt={run_shunt:g}\n" if run_shunt else ""))


def fit_run(bench, low, codes, modulus, deck=FIT_DECK, step=None):
    """Ring frequency at two held control voltages, wake latency and the reference pin's delay.

    With `step`, the deck takes its largest time step as the parameter fit_step and is rerun at a
    finer one where its transient stops.
    """
    params = {"release": RELEASE, "fit_low": low, "fit_high": low + FIT_RISE, "fit_switch": FIT_SWITCH,
              "fit_stop": FIT_STOP, "fit_reference": FIT_REFERENCE} | codes | bits("modulus", modulus, 5)
    if step:
        params["fit_step"] = step
    vectors = bench.run("fit", params, deck, seeded="fit_stop", step="fit_step" if step else None)
    bench.fit_runs += 1
    time = raw.vector(vectors, "time")
    ring = lock.rising_edges(time, raw.vector(vectors, "xdut.p0"), bench.vdd / 2)
    divider = lock.rising_edges(time, raw.vector(vectors, "div"), bench.vdd / 2)
    divider = divider[divider > RELEASE]
    if divider.size == 0 or divider[0] > FIT_SWITCH:
        raise SystemExit("fit run: no divider edge before the control step")
    first = float(divider[0])
    before = ring[(ring > RELEASE + FIT_SETTLE) & (ring < FIT_SWITCH)]
    after = ring[(ring > FIT_SWITCH + FIT_SETTLE / 2) & (ring < FIT_REFERENCE)]
    # source edge, pad and receiver buffer: the pin's mid-swing after the source starts to rise
    reference = lock.rising_edges(time, raw.vector(vectors, "ref"), bench.vdd / 2)
    if reference.size != 1:
        raise SystemExit(f"fit run: {reference.size} reference edges, one expected")
    return Fit(low=low, high=low + FIT_RISE, frequency_low=cycles.frequency(before),
               frequency_high=cycles.frequency(after), latency=first - RELEASE,
               wake_cycles=int(np.count_nonzero((ring > RELEASE) & (ring <= first))),
               reference_delay=float(reference[0]) - FIT_REFERENCE)


def fit_near(bench, low, codes, modulus, target, deck=FIT_DECK, step=None):
    """Fit runs until the lock voltage lies within the held window or 5 mV of it.

    A preset that the design has moved away from would otherwise leave the lock
    voltage to a long straight-line extrapolation. The window is centred on the
    last estimate for the next run, at most FIT_TRIES runs in all.
    """
    for _ in range(FIT_TRIES):
        fit = fit_run(bench, low, codes, modulus, deck, step)
        estimate = fit.vctrl(target)
        if fit.low - FIT_REACH <= estimate <= fit.high + FIT_REACH:
            break
        print(f"* fit window {fit.low:.4f} to {fit.high:.4f} V puts the lock voltage at {estimate:.4f} V; fitted again around it")
        low = estimate - FIT_RISE / 2
    print(f"fit_runs = {bench.fit_runs}")
    return fit


def print_fit(fit, target, code):
    print(f"fit_frequency_ghz = {fit.frequency_low / 1e9:.5f}")
    print(f"fit_gain_ghz_per_v = {fit.gain / 1e9:.4f}")
    print(f"fit_lock_vctrl_v = {fit.vctrl(target):.4f}")
    print(f"wake_latency_ns = {fit.latency * 1e9:.4f}")
    print(f"reference_delay_ps = {fit.reference_delay * 1e12:.2f}")
    print(f"pump_code = {code}")
