#!/usr/bin/env python3
"""Block benches at one corner, the model's fit, and its calibration and loop figures.

The ring is measured on the bias block's own nbias at every band and five
control voltages from 0.20 to 0.50 V, and a cubic a band is fitted. The
logic's calibration arithmetic then runs on counts from those curves at 3.6,
4.0 and 4.4 GHz, the pump is measured on the bias block's own icp_ref at each
trimmed code and lock voltage, the filter's elements come from its own bench,
and the linear loop gives bandwidth and phase margin at each channel. The
cancellation path runs on transistors at 4.3125 GHz with the vga at its
register default, and the jitter estimate takes it at its measured gain.

The script serves as four benches. With --part loop it stops after the
relock figures; with --part path it sweeps only the bands that the
calibration at 4.3125 GHz visits and then runs the path, for its gain alone;
with --part wake it does the same and then runs the lane clock through a wake.
"""

import argparse
import math
import os
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import path  # noqa: E402
from benches import wake  # noqa: E402
from benches.presets import Preset  # noqa: E402
from benches import noise_bench  # noqa: E402
from measure import divider, lock, raw, tuning  # noqa: E402
from measure import path as path_measure  # noqa: E402
from model import calibration, jitter, linear, parameters, relock  # noqa: E402
from model.noise import Budget, grid, integrate  # noqa: E402
from model.filter import Filter  # noqa: E402
from model.pump import Pump  # noqa: E402
from model.ring import Ring  # noqa: E402
from tools import spice  # noqa: E402

DECKS = ROOT / "benches" / "model"
REFERENCE_HZ = 250e6
CONTROL = [0.20, 0.30, 0.35, 0.40, 0.50]
BANDS = 8
# a quadratic leaves up to 0.2% at tt, a cubic 0.01%
DEGREE = 3
CHANNELS = {"3p6": 14.4, "4p0": 16.0, "4p4": 17.6}
BANDWIDTH_LIMITS = (3.5e6, 6.5e6)
# loop delay of the phase-margin budget, as in the model's own parameter file
LOOP_DELAY = 0.3e-9
# droop that the plan allows in 100 us of standby, in ring frequency
BUDGET_DROOP_HZ = 9e6
# the divider's deck: the integer parts of the channels from 3.6 to 4.4 GHz, and 18
DIVIDER_MODULI = (14, 15, 16, 17, 18)
# noise sources and the cancellation path are measured at the fractional channel of the closed-loop runs
NOISE_RATIO = 17.25

# a fixed first period sets the first run's length; each later run is timed from the slower point before it
FIRST_PERIOD = 420e-12
# 50 steps a cycle at the top band, 3 ps below 0 C; the bias block's enable inverter stops some
# transients with "timestep too small" (about one point in ten at ff and 4 ps, one in 80 at 3 ps),
# and a rerun of that one point at 2 ps passes
TUNING_STEP = 4e-12
COLD_STEP = 3e-12
RETRY_STEP = 2e-12
MAX_RETRIES = 8

# start from a solve with a shunt on every node, which keeps the nodes that only leakage holds at -40 C
SEED_SHUNT = 1e9
PUMP_SHUNT = 1e12
# one run at 10 Gohm solves the pump's point by source stepping at every corner, where the seeded run at
# 1 Tohm spends 20 to 50 s in gmin stepping; the currents move by up to 12 nA in 200 uA (ss, down)
PUMP_SOLO_SHUNT = 1e10
# nodes that the sweep's sources set, left out of the nodeset
DRIVEN = {"tune", "vctrl", "code2", "code1", "code0", "band2", "band1", "band0", "start", "en"}
NODE = re.compile(r"(?m)^([a-z]\S*)\s+([-+]?\d[-+0-9.e]*)\s*$")


PARTS = ("all", "loop", "path", "wake")


class Bench:
    def __init__(self, corner, overrides, out=None):
        self.corner = corner
        self.folder, self.environment, self.vdd, self.temperature = spice.run_folder("model", corner, overrides, out)
        self.cpu = {}
        self.attempt = 0

    def write(self, name, text):
        (self.folder / name).write_text(text)

    def run(self, name, source=None):
        deck = self.folder / f"{name}.sp"
        shutil.copy(source or DECKS / f"{name}.sp", deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            text = spice.run(deck, self.folder, self.environment)
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.cpu[name] = (self.cpu.get(name, 0.0) + after.ru_utime + after.ru_stime
                              - before.ru_utime - before.ru_stime)
            self.attempt += 1
            shutil.copy(self.folder / "run.log", self.folder / f"{name}-{self.attempt}.log")
        return text

    def seed(self, name, files, driven=(), options=""):
        """Solve the deck's first point with the shunt, then keep every node voltage as a nodeset."""
        self.write("start.spice", f".option rshunt={SEED_SHUNT:g} {options}\n")
        for file, text in files.items():
            self.write(file, text)
        text = self.run(name)
        if "Initial Transient Solution" not in text:
            raise SystemExit(f"{name}: the seeding run printed no initial solution")
        table = text.split("Initial Transient Solution", 1)[1]
        nodes = [(node, value) for node, value in NODE.findall(table) if "#" not in node and node not in driven]
        if not nodes:
            raise SystemExit(f"{name}: no node voltages in the seeding run's initial solution")
        self.write("start.spice", "".join(f".nodeset v({node})={value}\n" for node, value in nodes))


def sweep_parameters(step, first_index=0, first_period=FIRST_PERIOD, band_period=FIRST_PERIOD, first_step=None,
                     seed=0, last_index=BANDS * len(CONTROL) - 1):
    return (f".csparam first_index={first_index}\n.csparam last_index={last_index}\n"
            f".csparam first_period={first_period:.6g}\n.csparam first_band_period={band_period:.6g}\n"
            f".csparam first_step={first_step or step:g}\n.csparam tmax={step:g}\n.csparam seed={seed}\n")


def point_file(bench, index):
    band, point = divmod(index, len(CONTROL))
    return bench.folder / f"tuning_b{band}_v{round(CONTROL[point] * 1000)}.raw"


def point_frequency(bench, index):
    vectors = raw.read(point_file(bench, index))
    edges = lock.rising_edges(raw.vector(vectors, "time"), raw.vector(vectors, "p0"), bench.vdd / 2)
    try:
        return tuning.settled_frequency(edges)
    except ValueError as error:
        band, point = divmod(index, len(CONTROL))
        raise SystemExit(f"band {band} at {CONTROL[point]} V: {error}") from None


def first_failed(log, index):
    """The first point whose part of the log, up to its raw file, holds an error."""
    parts = re.split(r'binary raw file "tuning_\S+\.raw"', log)
    for position, part in enumerate(parts):
        if spice.FAILED.search(part):
            return index + position
    return index + len(parts) - 1


def tuning_step(bench):
    return COLD_STEP if bench.temperature < 0 else TUNING_STEP


def seed_tuning(bench):
    bench.seed("tuning", {"sweep.spice": sweep_parameters(tuning_step(bench), seed=1)}, DRIVEN)


def sweep(bench, first, last):
    """Points first to last of the sweep (band times five plus point), a point whose transient stops rerun
    once at a finer step; the count of points rerun."""
    step = tuning_step(bench)
    index, retried, first_step = first, [], step
    while True:
        point = index % len(CONTROL)
        band_start = index - point
        below = band_start - len(CONTROL)
        if point:
            band_period = 1 / point_frequency(bench, band_start)
            first_period = 1 / point_frequency(bench, index - 1)
        elif below >= 0 and point_file(bench, below).exists():
            band_period = first_period = 1 / point_frequency(bench, below)
        else:
            band_period = first_period = FIRST_PERIOD
        bench.write("sweep.spice", sweep_parameters(step, index, first_period, band_period, first_step,
                                                    last_index=last))
        for position in range(index, last + 1):
            point_file(bench, position).unlink(missing_ok=True)
        try:
            bench.run("tuning")
            return len(retried)
        except SystemExit as failure:
            failed = first_failed((bench.folder / "run.log").read_text(errors="replace"), index)
            if failed > last or failed in retried or len(retried) >= MAX_RETRIES:
                raise
            print(f"* tuning stopped at band {failed // len(CONTROL)}, {CONTROL[failed % len(CONTROL)]} V; "
                  f"rerun from there at {RETRY_STEP * 1e12:g} ps ({str(failure).splitlines()[0]})")
            retried.append(failed)
            index, first_step = failed, RETRY_STEP


def tuning_table(bench):
    """Every band at every control voltage."""
    seed_tuning(bench)
    print(f"tuning_retried_points = {sweep(bench, 0, BANDS * len(CONTROL) - 1)}")
    table = np.array([[point_frequency(bench, band * len(CONTROL) + point) for point in range(len(CONTROL))]
                      for band in range(BANDS)])
    return tuning.check_table(table)


class SweptBands:
    """The ring's band curves, each band swept and fitted only when first asked for. A band's points and
    fit are those of the whole sweep: each point starts from the same nodeset, and the run's stop time,
    which alone follows the point before, leaves the measured edges alone."""

    def __init__(self, bench):
        self.bench = bench
        self.fits = {}
        self.retried = 0

    def fit(self, band):
        if band not in self.fits:
            if not self.fits:
                seed_tuning(self.bench)
            first = band * len(CONTROL)
            self.retried += sweep(self.bench, first, first + len(CONTROL) - 1)
            row = [point_frequency(self.bench, first + point) for point in range(len(CONTROL))]
            for vctrl, value in zip(CONTROL, row):
                print(f"f_b{band}_v{round(vctrl * 1000)}_ghz = {value / 1e9:.5f}")
            if not np.all(np.isfinite(row)):
                raise SystemExit(f"band {band}: a frequency of the sweep is not finite")
            self.fits[band] = Ring(CONTROL, [row], DEGREE)
        return self.fits[band]

    def frequency(self, band, vctrl):
        return self.fit(band).frequency(0, vctrl)

    def gain(self, band, vctrl):
        return self.fit(band).gain(0, vctrl)

    def lock_voltage(self, band, frequency):
        return self.fit(band).lock_voltage(0, frequency)


class Design:
    """The parts of the model's parameters that the wake loop needs, from this run's fit."""

    def __init__(self, ring, pump, elements, leakage):
        self.ring = ring
        self.pump = pump
        self.elements = elements
        self.leakage = leakage
        self.reference_hz = REFERENCE_HZ

    def make_filter(self):
        return Filter(**self.elements)


def fractional_lock(ring, vdd):
    """Band, trimmed pump code and lock voltage at the channel N = 17.25."""
    trim = calibration.calibrate(counter(ring, NOISE_RATIO), NOISE_RATIO, REFERENCE_HZ, vdd, BANDS)
    if trim.cal_fail:
        raise SystemExit("calibration fails at 4.3125 GHz, so the noise sources and the path cannot be measured")
    return Preset(band=trim.band, vctrl=ring.lock_voltage(trim.band, NOISE_RATIO * REFERENCE_HZ),
                  pump_code=trim.code)


def noise_sources(bench, ring):
    """The ring's, the bias block's and the pump's noise at the channel N = 17.25, in this run's folder."""
    preset = fractional_lock(ring, bench.vdd)
    noise = noise_bench.Bench.inside(bench.folder, bench.environment)
    sources = noise_bench.measure(noise, preset)
    for name, value in sources.items():
        print(f"noise_{name} = {value:.6g}")
    for label, seconds in noise.cpu.items():
        bench.cpu[f"noise_{label}"] = seconds
    return sources


def counter(ring, ratio):
    """Divider edges over a number of reference cycles with vctrl forced, on the fitted curves."""
    def count(band, vctrl, cycles):
        return math.floor(cycles * ring.frequency(band, vctrl) / (ratio * REFERENCE_HZ))
    return count


def bits(name, value, width=6):
    return "".join(f".param {name}_{bit}={value >> bit & 1}\n" for bit in range(width))


def pump_currents(bench, trims, shunt=None):
    """Up and down current at each trim's code and lock voltage. With a shunt given, one run solves the
    operating point by source stepping with that shunt on every node, in place of the seeded run at 1 Tohm."""
    text = "".join(bits(f"code{index}", trim["code"]) + f".param vcp{index}={trim['vctrl']:.6f}\n"
                   for index, trim in enumerate(trims))
    if shunt:
        bench.write("start.spice", f".option rshunt={shunt:g} noopiter gminsteps=0\n")
        bench.write("codes.spice", text + ".csparam seed=0\n")
        log = bench.run("pump")
    else:
        # with the shunt, source stepping finds the point at once; from its nodeset the run itself needs gmin
        # stepping
        bench.seed("pump", {"codes.spice": text + ".csparam seed=1\n"}, options="noopiter gminsteps=0")
        bench.write("codes.spice", text + ".csparam seed=0\n")
        # at ff (-40 C) the run from the nodeset alone loses its point on the pump with arrays of twice their
        # unit, with trouble named at the bias block's enable inverter; a shunt of 1 Tohm keeps the
        # leakage-held nodes in reach and moves the currents by under 1 nA in 100 uA
        with open(bench.folder / "start.spice", "a") as start:
            start.write(f".option rshunt={PUMP_SHUNT:g}\n")
        log = bench.run("pump")
    names = [f"{side}_{index}_ua" for index in range(len(trims)) for side in ("iup", "idn")]
    values = tuning.figures(log, names)
    return [(values[f"iup_{index}_ua"] * 1e-6, values[f"idn_{index}_ua"] * 1e-6) for index in range(len(trims))]


def filter_elements(bench):
    log = bench.run("lpf", source=ROOT / "circuits" / "lpf" / "bench.sp")
    return tuning.figures(log, ["r_ohm", "c1_pf", "c2_pf", "r_gear_ohm"])


def relock_sweep(ring, trims, elements, leakage, first_periods, vdd):
    """Relock cycles at each channel of the model's sweep, or None where a channel fails calibration."""
    counts = {}
    for frequency in relock.CHANNELS_HZ:
        ratio = frequency / REFERENCE_HZ
        name = f"{frequency / 1e9:g}".replace(".", "p")
        trim = calibration.calibrate(counter(ring, ratio), ratio, REFERENCE_HZ, vdd, BANDS)
        if trim.cal_fail:
            print(f"* relock sweep: calibration fails at {frequency / 1e9:g} GHz, so no relock figure")
            return None
        nearest = min(trims, key=lambda measured: abs(measured["ratio"] - ratio))
        design = Design(ring, Pump(nearest["up"], nearest["down"], nearest["code"]), elements, leakage)
        vctrl = ring.lock_voltage(trim.band, frequency)
        counts[name] = relock.relock_cycles(relock.wake_loop(design, trim.band, trim.code, vctrl, ratio), frequency,
                                            first_periods=first_periods)
        print(f"relock_sweep_{name}_cycles = {counts[name]}")
    return counts


def divider_first(bench):
    """The divider's first period after a release as at a wake, in ring cycles for each modulus of its deck."""
    log = bench.run("divider")
    periods, worst = divider.first_periods(log, DIVIDER_MODULI)
    for modulus, period in periods.items():
        print(f"divider_first_m{modulus}_cycles = {period:.3f}")
    print(f"divider_first_edge_error_ps = {worst:.2f}")
    return periods


def hold_leakage(bench, level):
    bench.write("level.spice", f".param level={level:.6f}\n")
    log = bench.run("hold")
    values = tuning.figures(log, ["leakage_vcp_low_na", "leakage_vcp_high_na"])
    return max(values.values(), key=abs)


def parameter_file(table, ring_degree, pump, code, lpf, leakage, vdd, first_periods):
    """The model's parameter file on the channel N = 16, for the time-domain loop and later benches."""
    rows = ",\n".join("    [" + ", ".join(f"{value / 1e9:.6f}" for value in band) + "]" for band in table)
    half = lpf["r_ohm"] / 2
    return (f"[channel]\nreference_mhz = {REFERENCE_HZ / 1e6}\nn_int = 16\nfrac = 0\nvdd = {vdd}\n\n"
            f"[ring]\ndegree = {ring_degree}\nvctrl_v = {CONTROL}\nband_ghz = [\n{rows},\n]\n\n"
            f"[pump]\ncode = {code}\nup_ua = {pump[0] * 1e6:.6f}\ndown_ua = {pump[1] * 1e6:.6f}\n\n"
            f"[filter]\nr1_ohm = {half:.4f}\nr2_ohm = {half:.4f}\nc1_pf = {lpf['c1_pf']:.6f}\n"
            f"c2_pf = {lpf['c2_pf']:.6f}\nswitch_ohm = {max(lpf['r_gear_ohm'] - half, 0.0):.4f}\n"
            f"res_scale = 1.0\ncap_scale = 1.0\n\n"
            f"[hold]\nleakage_na = {max(leakage, 0.0):.6f}\n\n"
            f"[loop]\ndelay_ns = {LOOP_DELAY * 1e9}\nstep_ps = 10.0\nstep_cycles = 40\n\n"
            f"[divider]\nmoduli = {list(first_periods)}\n"
            f"first_cycles = [{', '.join(f'{period:.4f}' for period in first_periods.values())}]\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], help="a corner parameter, as NAME=VALUE")
    parser.add_argument("--out", help="run folder (default build/runs/model-CORNER)")
    parser.add_argument("--vga-code", type=int, choices=range(16), help="vga code instead of the register default")
    parser.add_argument("--path-only", action="store_true", help="stop after the cancellation path's run")
    parser.add_argument("--part", choices=PARTS, default="all",
                        help="all: every figure; loop: tuning, calibration and loop figures up to relock; "
                             "path: the cancellation path's gain alone; wake: the lane clock through a wake")
    parser.add_argument("--wake-cycles", type=int, default=wake.WAKE_CYCLES,
                        help="reference cycles that the wake part counts after the wake")
    parser.add_argument("--enable-cycles", type=int, default=wake.ENABLE_CYCLES,
                        help="reference cycles that the wake part counts after the correction's enable")
    arguments = parser.parse_args()
    overrides = dict(item.split("=", 1) for item in arguments.set)
    bench = Bench(arguments.corner, overrides, arguments.out)
    if arguments.part == "path":
        return path_gain(bench, arguments)
    if arguments.part == "wake":
        return lane_wake(bench, arguments)

    # ring tuning table and its fit
    table = tuning_table(bench)
    for band in range(BANDS):
        for point, vctrl in enumerate(CONTROL):
            print(f"f_b{band}_v{round(vctrl * 1000)}_ghz = {table[band, point] / 1e9:.5f}")
    ring = Ring(CONTROL, table, DEGREE)
    largest, rms = tuning.fit_residual(ring, CONTROL, table)
    print(f"ring_fit_residual_pct = {largest:.4f}")
    print(f"ring_fit_rms_pct = {rms:.4f}")

    # row 1: band edges and overlap over the control window
    low, high = tuning.band_edges(table)
    overlap, pair = tuning.least_overlap(table)
    print(f"band_low_ghz = {low / 1e9:.5f}")
    print(f"band_high_ghz = {high / 1e9:.5f}")
    print(f"band_overlap_pct = {overlap:.3f}")
    print(f"band_overlap_pair = {pair}")

    # calibration arithmetic on counts from the fitted curves
    trims = []
    for name, ratio in CHANNELS.items():
        trim = calibration.calibrate(counter(ring, ratio), ratio, REFERENCE_HZ, bench.vdd, BANDS)
        print(f"band_{name} = {trim.band}")
        print(f"cal_fail_{name} = {int(trim.cal_fail)}")
        print(f"cal_gain_{name}_ghz_per_v = {trim.gain / 1e9:.4f}")
        print(f"cal_lock_vctrl_{name}_v = {trim.lock_voltage:.4f}")
        if trim.cal_fail:
            print(f"* {name}: calibration failed, so the loop stays open at this channel")
            continue
        vctrl = ring.lock_voltage(trim.band, ratio * REFERENCE_HZ)
        gain = ring.gain(trim.band, vctrl)
        # the trim rule before rounding and its clamp to 1 to 63, to show how near the gain is to its reach
        print(f"pump_code_{name} = {trim.code}")
        read = trim.gain * bench.vdd / calibration.VDD_NOMINAL
        print(f"pump_code_{name}_unclamped = {32 * ratio / 16 * calibration.GAIN_NOMINAL / read:.2f}")
        print(f"lock_vctrl_{name}_v = {vctrl:.4f}")
        print(f"gain_{name}_ghz_per_v = {gain / 1e9:.4f}")
        trims.append({"name": name, "ratio": ratio, "band": trim.band, "code": trim.code, "vctrl": vctrl,
                      "gain": gain})

    # pump at each trimmed code and lock voltage, filter, hold
    lpf = filter_elements(bench)
    print(f"filter_r_ohm = {lpf['r_ohm']:.2f}")
    print(f"filter_c1_pf = {lpf['c1_pf']:.4f}")
    print(f"filter_c2_pf = {lpf['c2_pf']:.4f}")
    leakage = hold_leakage(bench, trims[len(trims) // 2]["vctrl"] if trims else 0.35)
    print(f"hold_leakage_na = {leakage:.4f}")
    first_periods = divider_first(bench)
    complete = len(trims) == len(CHANNELS)
    if trims:
        for trim, (up, down) in zip(trims, pump_currents(bench, trims, PUMP_SOLO_SHUNT)):
            trim["up"], trim["down"] = up, down
            print(f"pump_up_{trim['name']}_ua = {up * 1e6:.3f}")
            print(f"pump_down_{trim['name']}_ua = {down * 1e6:.3f}")

    # row 2: linear figures after the trim, at each channel
    for trim in trims:
        trim["bandwidth"], trim["margin"] = linear.figures(
            trim["up"], trim["down"], trim["gain"], trim["ratio"], lpf["r_ohm"], lpf["c1_pf"] * 1e-12,
            lpf["c2_pf"] * 1e-12, LOOP_DELAY, REFERENCE_HZ)
        print(f"bandwidth_{trim['name']}_mhz = {trim['bandwidth'] / 1e6:.3f}")
        print(f"phase_margin_{trim['name']}_deg = {trim['margin']:.2f}")
    if trims:
        bandwidths = [trim["bandwidth"] for trim in trims]
        margins = [trim["margin"] for trim in trims]
        worst = tuning.worst_inside(bandwidths, *BANDWIDTH_LIMITS)
        print(f"bandwidth_least_mhz = {min(bandwidths) / 1e6:.3f}")
        print(f"bandwidth_greatest_mhz = {max(bandwidths) / 1e6:.3f}")
        print(f"phase_margin_least_deg = {min(margins):.2f}")
    # the rows take the channel nearest to or farthest outside a bandwidth limit, and the least margin;
    # a channel that fails calibration leaves both rows without a figure
    if complete:
        print(f"bandwidth_mhz = {bandwidths[worst] / 1e6:.3f}")
        print(f"bandwidth_channel = {trims[worst]['name'].replace('p', '.')}")
        print(f"phase_margin_deg = {min(margins):.2f}")

    # row 7: relock after standby from the measured leakage and the divider's measured first periods, at the
    # three channels above and on the sweep from 3.6 to 4.4 GHz; a sweep channel takes its own calibration on
    # the fitted curves and the pump measured at the nearest of the three channels, scaled to its code
    if complete:
        half = lpf["r_ohm"] / 2
        elements = {"r1": half, "r2": half, "c1": lpf["c1_pf"] * 1e-12, "c2": lpf["c2_pf"] * 1e-12,
                    "switch": max(lpf["r_gear_ohm"] - half, 0.0)}
        counts = {}
        for trim in trims:
            design = Design(ring, Pump(trim["up"], trim["down"], trim["code"]), elements, leakage * 1e-9)
            counts[trim["name"]] = relock.relock_cycles(
                relock.wake_loop(design, trim["band"], trim["code"], trim["vctrl"], trim["ratio"]),
                trim["ratio"] * REFERENCE_HZ, first_periods=first_periods)
            print(f"relock_{trim['name']}_cycles = {counts[trim['name']]}")
        swept = relock_sweep(ring, trims, elements, leakage * 1e-9, first_periods, bench.vdd)
        if swept is not None:
            print(f"relock_sweep_cycles = {max(swept.values())}")
            print(f"relock_cycles = {max(max(counts.values()), max(swept.values()))}")

        # the same wake with the plan's whole droop budget, 9 MHz of ring frequency at each channel's gain
        budget = {}
        for trim in trims:
            droop = BUDGET_DROOP_HZ / trim["gain"]
            current = droop * (elements["c1"] + elements["c2"]) / relock.STANDBY
            design = Design(ring, Pump(trim["up"], trim["down"], trim["code"]), elements, current)
            budget[trim["name"]] = relock.relock_cycles(
                relock.wake_loop(design, trim["band"], trim["code"], trim["vctrl"], trim["ratio"]),
                trim["ratio"] * REFERENCE_HZ, first_periods=first_periods)
        print(f"relock_at_droop_budget_cycles = {max(budget.values())}")
    # the time-domain model's parameter file holds only what the loop part measures, so it is written here
    # once, for the loop part and the whole bench alike
    if complete:
        write_parameters(bench, table, trims, lpf, leakage, first_periods)
    if arguments.part == "loop":
        return report_cpu(bench)

    # row 4: the cancellation path on transistors at 4.3125 GHz, its gain on a 50 MHz tone of the
    # control voltage and its correction of a kick into ring stages 0 and 2
    measured = None
    if complete:
        lock_point = fractional_lock(ring, bench.vdd)
        print(f"lock_17p25_band = {lock_point.band}")
        print(f"lock_17p25_vctrl_v = {lock_point.vctrl:.4f}")
        print(f"lock_17p25_pump_code = {lock_point.pump_code}")
        vga_code = arguments.vga_code if arguments.vga_code is not None else path.vga_default()
        lock_gain = ring.gain(lock_point.band, lock_point.vctrl)
        print(f"path_vga_code = {vga_code}")
        measured = path.measure(bench, lock_point.band, lock_point.vctrl, lock_gain, vga_code)
        print(f"cancel_gain_error_pct = {(measured['gain'] - 1) * 100:.2f}")
        if arguments.path_only:
            return report_cpu(bench)

    # row 3: jitter by source at each channel, from the noise sources measured at 4.3125 GHz, with the
    # path at its measured gain and latency and its own noise added
    if complete:
        sources = noise_sources(bench, ring)
        transfer_at_tone, spectra = path.noise(bench, vga_code)
        for name, (frequency, values) in spectra.items():
            for index in (0, len(frequency) // 2, len(frequency) - 1):
                print(f"{name}_nv_{frequency[index] / 1e6:.0f}mhz = {2 * values[index] * 1e9:.4f}")
        sensitivity, _ = path.auxiliary_sensitivity(bench, lock_point.band, lock_point.vctrl, measured["servo"])
        print(f"aux_isf_rms_s_per_c = {sensitivity:.5g}")
        frequency = grid()
        own, ratio = path.own_noise(measured, transfer_at_tone, spectra, sensitivity, sources,
                                    NOISE_RATIO * REFERENCE_HZ, frequency)
        print(f"aux_noise_over_ring_stages = {ratio:.4f}")
        # latency: the measured phase at the tone beyond the band's own low-pass
        band_phase = -math.atan(path.TONE_HZ / 200e6)
        latency = max(0.0, (band_phase - measured["phase"]) / (2 * math.pi * path.TONE_HZ))
        print(f"path_latency_ns = {latency * 1e9:.4f}")
        # the stages' own noise sees the path as the kicks that moved the ring do
        try:
            moving = path_measure.moving_kicks(measured["kick_steps"])
        except path_measure.PathError as error:
            raise SystemExit(f"the path's kicks give no stage gain: {error}") from None
        for stage in sorted(set(measured["kicks"]) - set(moving)):
            print(f"* kick into {stage} left out of the stage gain: it moved the ring by "
                  f"{measured['kick_steps'][stage] * 1e12:.4f} ps")
        stage_gain = 1 - float(np.mean([measured["kicks"][stage] for stage in moving]))
        print(f"path_stage_gain = {stage_gain:.4f}")
        estimates, inputs = {}, {}
        for trim in trims:
            loop = linear.Linear((trim["up"] + trim["down"]) / 2, trim["gain"], trim["ratio"], lpf["r_ohm"],
                                 lpf["c1_pf"] * 1e-12, lpf["c2_pf"] * 1e-12, LOOP_DELAY, REFERENCE_HZ)
            carrier = trim["ratio"] * REFERENCE_HZ
            budget = Budget(loop, carrier, REFERENCE_HZ, path_gain=measured["gain"], latency=latency)
            through = np.abs(budget.transfer(frequency)) ** 2
            # the path's own noise scales with the carrier as the ring's timing does
            scale = (NOISE_RATIO * REFERENCE_HZ / carrier) ** 2
            spectrum = {name: values * through * scale for name, values in own.items()}
            if trim is trims[len(trims) // 2]:
                for name, values in spectrum.items():
                    print(f"path_noise_{name}_ps = {integrate(frequency, values) * 1e12:.3f}")
            total = sum(spectrum.values())
            inputs[trim["name"]] = dict(loop=loop, carrier=carrier, path=lambda f, s=total: np.interp(f, frequency, s))
            estimates[trim["name"]] = jitter.estimate(
                loop, carrier, REFERENCE_HZ, sources, bench.temperature, measured["gain"],
                path=inputs[trim["name"]]["path"], latency=latency, stage_gain=stage_gain)
            print(f"jitter_{trim['name']}_ps = {estimates[trim['name']]['total'] * 1e12:.3f}")
        worst = max(estimates, key=lambda name: estimates[name]["total"])
        print(f"jitter_channel = {worst.replace('p', '.')}")
        for term, seconds in estimates[worst].items():
            if term == "improvement_db":
                print(f"cancel_improvement_db = {seconds:.2f}")
            elif term == "total":
                print(f"jitter_ps = {seconds * 1e12:.3f}")
            elif term == "total_off":
                print(f"jitter_without_path_ps = {seconds * 1e12:.3f}")
            elif term == "path":
                print(f"path_noise_ps = {seconds * 1e12:.3f}")
            else:
                print(f"jitter_{term}_ps = {seconds * 1e12:.3f}")
        write_phase_noise(bench, arguments, worst, inputs[worst], sources, measured["gain"], latency, stage_gain)
    return report_cpu(bench)


def write_parameters(bench, table, trims, lpf, leakage, first_periods):
    """The parameter file of the integer channel, for the time-domain model."""
    middle = trims[1]
    parameter_path = bench.folder / "model_n16.toml"
    parameter_path.write_text(parameter_file(table, DEGREE, (middle["up"], middle["down"]), middle["code"], lpf,
                                             leakage, bench.vdd, first_periods))
    parameters.load(parameter_path)
    print(f"* parameter file {parameter_path}")


def path_gain(bench, arguments):
    """The cancellation path's gain alone: the lock point at 4.3125 GHz on the bands that calibration
    visits, then the path's runs as the whole bench makes them."""
    bands = SweptBands(bench)
    lock_point = fractional_lock(bands, bench.vdd)
    print(f"tuning_retried_points = {bands.retried}")
    print(f"tuning_bands_swept = {len(bands.fits)}")
    print(f"lock_17p25_band = {lock_point.band}")
    print(f"lock_17p25_vctrl_v = {lock_point.vctrl:.4f}")
    print(f"lock_17p25_pump_code = {lock_point.pump_code}")
    vga_code = arguments.vga_code if arguments.vga_code is not None else path.vga_default()
    print(f"path_vga_code = {vga_code}")
    measured = path.measure(bench, lock_point.band, lock_point.vctrl, bands.gain(lock_point.band, lock_point.vctrl),
                            vga_code)
    print(f"cancel_gain_error_pct = {(measured['gain'] - 1) * 100:.2f}")
    return report_cpu(bench)


def lane_wake(bench, arguments):
    """The lane clock through a wake at the lock point of 4.3125 GHz, as the path's gain is measured."""
    bands = SweptBands(bench)
    lock_point = fractional_lock(bands, bench.vdd)
    print(f"lock_17p25_band = {lock_point.band}")
    print(f"lock_17p25_vctrl_v = {lock_point.vctrl:.4f}")
    vga_code = arguments.vga_code if arguments.vga_code is not None else path.vga_default()
    print(f"path_vga_code = {vga_code}")
    wake.measure(bench, lock_point.band, lock_point.vctrl, vga_code, arguments.wake_cycles, arguments.enable_cycles)
    return report_cpu(bench)


def write_phase_noise(bench, arguments, channel, inputs, sources, path_gain, latency, stage_gain):
    """Timing spectrum of each source with the path on and off at the worst channel, for the datasheet's
    plot. Below 1 MHz the path's own noise is held at its 1 MHz value."""
    offsets = np.logspace(5, 8, 121)
    columns = jitter.table(inputs["loop"], inputs["carrier"], REFERENCE_HZ, sources, bench.temperature, path_gain,
                           offsets, path=inputs["path"], latency=latency, stage_gain=stage_gain)
    command = " ".join(["python3 benches/model.py", f"--corner {arguments.corner}"]
                       + [f"--set {item}" for item in arguments.set])
    lines = [f"# written by {command}: timing spectrum (s^2/Hz) of each source at the worst channel, "
             f"{channel.replace('p', '.')} GHz, with the cancellation path on and off",
             "offset_hz " + " ".join(columns)]
    for index, offset in enumerate(offsets):
        lines.append(f"{offset:.6e} " + " ".join(f"{values[index]:.6e}" for values in columns.values()))
    (bench.folder / "phase_noise.txt").write_text("\n".join(lines) + "\n")
    print(f"* phase noise table {bench.folder / 'phase_noise.txt'}")


def report_cpu(bench):
    for name, seconds in bench.cpu.items():
        print(f"cpu_{name}_minutes = {seconds / 60:.3f}")
    print(f"cpu_minutes = {sum(bench.cpu.values()) / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
