#!/usr/bin/env python3
"""Pump currents, hold droop and the path's skew after its servo over 30 fixed mismatch seeds, at one corner.

Every device of the bias block, the pump and the hold takes a threshold
offset (delvtrand) drawn by ngspice from each seed, sigma 25 mV over the
square root of nfin. The pump and hold decks draw the bias block first, so a
seed gives it the same offsets in both and at each corner.

The skew runs on the path's own deck with the offsets of path_mismatch.py,
every device of that deck drawn from the seed. The nominal deck first finds
the band and control voltage of the path's carrier and the servo's working
point by the path's start runs, then the integrator's slope per ps of skew
from a run with the line's filtered control moved. Each seed then starts at
the nominal working point and takes secant steps within the servo's swing
until the integrator holds still. The skew left after the servo is the last
run's slope over that gain; a seed whose working point lies beyond the
swing is counted as out of reach, with the skew left at the end of the swing.
"""

import argparse
import os
import resource
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model, path, path_mismatch  # noqa: E402
from benches.duty import subcircuits  # noqa: E402
from measure import duty, mismatch, raw, tuning  # noqa: E402
from tools import spice  # noqa: E402

DECKS = ROOT / "benches" / "mismatch"
SEEDS = 30
SIGMA = 0.025
BLOCKS = {"pump": ["bias", "cp"], "hold": ["bias", "hold"]}

CODES = [16, 32, 63]
PUMP_MILLIVOLTS = [200, 350, 500]
SIGMA_CODE, SIGMA_MILLIVOLTS = 32, 350
FILTER_CAPACITANCE = 105e-12

# skew: the path's start runs at the carrier, band 5 first, within 0.4% of it
SKEW_BAND = 5
SKEW_VCTRL = 0.35
CONTROL_WINDOW = (0.2, 0.5)
RING_GAIN_GUESS = 2e9
LOCK_TOLERANCE = 0.004
LOCK_RUNS = 6
# rising and falling edges of p0 whose line delay is averaged, after the ring's start-up
SKEW_EDGES = 6
# runs a case's servo search may take; two serve most seeds at tt, and four those where the injector bends
SEARCH_RUNS = 6
# the gain run moves only the line's control, held by its 6.4 us low-pass, so the ring's taps keep their
# shape; 80 mV moves the skew by 0.4 ps at ss, where the line's gain is lowest
GAIN_STEP = 0.08
LEAST_GAIN_SKEW = 0.2e-12


class Bench:
    def __init__(self, corner, overrides, out=None):
        self.folder, self.environment, self.vdd, self.temperature = spice.run_folder("mismatch", corner, overrides, out)
        if os.environ.get("SIGNOFF_HEADER"):
            netlists = [Path(os.environ["SIGNOFF_NETLIST"])]
        else:
            netlists = sorted(spice.NETLISTS.glob("*.spice"))
        self.bodies = subcircuits(netlists)
        self.cpu = {}

    def devices(self, cell):
        """Transistor names of a leaf block; a block with subcircuits of its own would escape the offsets."""
        if cell not in self.bodies:
            raise SystemExit(f"no subcircuit {cell} in the netlist")
        names = []
        for line in self.bodies[cell]:
            words = line.split()
            if not words or words[0][0] in "*.+":
                continue
            if words[0][0].lower() == "x":
                raise SystemExit(f"{cell} holds the subcircuit {words[0]}, which this bench does not offset")
            if words[0][0].lower() == "n":
                names.append(words[0].lower())
        if not names:
            raise SystemExit(f"{cell} has no transistors")
        return names

    def offsets(self, cells):
        """Seeds, sigma and device lists as control lines that the decks include."""
        lines = [".control", f"let last_seed = {SEEDS}", f"let sigma = {SIGMA}"]
        lines += [f"set {cell}_devices = ( {' '.join(self.devices(cell))} )" for cell in cells]
        return "\n".join(lines + [".endc"]) + "\n"

    def run(self, deck, label, files, figures=False):
        """Run a deck with the given files beside it; the figures file it writes, or else its log."""
        for name, text in files.items():
            (self.folder / name).write_text(text)
        shutil.copy(DECKS / f"{deck}.sp", self.folder / f"{deck}.sp")
        output = self.folder / "figures.txt"
        output.unlink(missing_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            text = spice.run(self.folder / f"{deck}.sp", self.folder, self.environment)
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.cpu[label] = (self.cpu.get(label, 0.0) + after.ru_utime + after.ru_stime
                               - before.ru_utime - before.ru_stime)
            shutil.copy(self.folder / "run.log", self.folder / f"{label}.log")
        if not figures:
            return text
        if not output.is_file():
            raise SystemExit(f"{deck}: ngspice wrote no figures file")
        shutil.copy(output, self.folder / f"{label}-figures.txt")
        return output.read_text(errors="replace")

    def seed(self, deck, label, files, driven):
        """Solve the deck's nominal operating point once, and keep every node of it as a nodeset."""
        self.run(deck, label, files | {"start.spice": ".csparam seeding=1\n"})
        vectors = raw.read(self.folder / "seed.raw")
        nodes = {key[2:-1]: float(values[0]) for key, values in vectors.items()
                 if key.startswith("v(") and "#" not in key and key[2:-1] not in driven}
        if not nodes:
            raise SystemExit(f"{deck}: no node voltages in the seeding run")
        return ".csparam seeding=0\n" + "".join(f".nodeset v({node})={value:.9g}\n" for node, value in nodes.items())


def pump(bench):
    files = {"offsets.spice": bench.offsets(BLOCKS["pump"])}
    start = bench.seed("pump", "pump_seed", files, {"vdd", "vss", "vcp"})
    log = bench.run("pump", "pump", {"start.spice": start}, figures=True)
    keys = [(case, code, millivolts) for case in range(SEEDS + 1) for code in CODES for millivolts in PUMP_MILLIVOLTS]
    names = {key: (f"up_s{key[0]}_c{key[1]}_v{key[2]}_ua", f"down_s{key[0]}_c{key[1]}_v{key[2]}_ua") for key in keys}
    values = tuning.figures(log, [name for pair in names.values() for name in pair])
    currents = {key: (values[up] * 1e-6, values[down] * 1e-6) for key, (up, down) in names.items()}
    seeded = {key: value for key, value in currents.items() if key[0] > 0}
    nominal = {key: value for key, value in currents.items() if key[0] == 0}

    spread = mismatch.pump_spread(seeded, SIGMA_CODE, SIGMA_MILLIVOLTS)
    for name in ("current_error_worst_pct", "updown_error_worst_pct", "current_sigma_pct", "updown_sigma_pct",
                 "up_sigma_pct", "down_sigma_pct"):
        print(f"pump_{name} = {spread[name]:.3f}")
    for code in CODES:
        errors = [mismatch.current_error_pct(current, code) for key, pair in seeded.items() if key[1] == code
                  for current in pair]
        print(f"pump_current_error_c{code}_worst_pct = {mismatch.worst(errors):.3f}")
    nominal_errors = [mismatch.current_error_pct(current, key[1]) for key, pair in nominal.items() for current in pair]
    print(f"pump_current_error_nominal_pct = {mismatch.worst(nominal_errors):.3f}")
    print(f"pump_updown_error_nominal_pct = "
          f"{mismatch.worst([mismatch.updown_error_pct(*pair) for pair in nominal.values()]):.3f}")
    up, down = nominal[(0, SIGMA_CODE, SIGMA_MILLIVOLTS)]
    print(f"pump_up_nominal_c{SIGMA_CODE}_ua = {up * 1e6:.3f}")
    print(f"pump_down_nominal_c{SIGMA_CODE}_ua = {down * 1e6:.3f}")

    case, code, millivolts = spread["current_error_worst_at"]
    print(f"* the pump's worst current error is seed {case} at code {code}, vcp {millivolts / 1000:.2f} V")


def hold(bench):
    files = {"offsets.spice": bench.offsets(BLOCKS["hold"])}
    start = bench.seed("hold", "hold_seed", files, {"vdd", "vss", "vctrl_low", "vctrl_high", "low_rail", "high_rail",
                                                      "hold_source", "force_source"})
    log = bench.run("hold", "hold", {"start.spice": start}, figures=True)
    names = [f"leak_vcp_{side}_s{case}_na" for case in range(SEEDS + 1) for side in ("low", "high")]
    values = tuning.figures(log, names + ["cap_scale"])
    capacitance = FILTER_CAPACITANCE * values["cap_scale"]
    leakages = [(values[f"leak_vcp_low_s{case}_na"] * 1e-9, values[f"leak_vcp_high_s{case}_na"] * 1e-9)
                for case in range(SEEDS + 1)]
    worst, spread = mismatch.droop_spread(leakages[1:], capacitance)
    print(f"hold_droop_worst_mv = {worst:.4f}")
    print(f"hold_droop_sigma_mv = {spread:.4f}")
    nominal = mismatch.worst([mismatch.droop_mv(value, capacitance) for value in leakages[0]])
    print(f"hold_droop_nominal_mv = {nominal:.4f}")
    print(f"hold_leakage_worst_na = {mismatch.worst([value * 1e9 for pair in leakages[1:] for value in pair]):.4f}")


class PathRuns(model.Bench):
    """The cancellation path's decks, in the mismatch bench's folder and on its CPU account."""

    def __init__(self, bench):
        self.folder, self.environment, self.vdd, self.cpu = bench.folder, bench.environment, bench.vdd, bench.cpu
        self.attempt = 0
        self.source = None

    def run(self, name, source=None):
        if name == path.DECK and source is None:
            source = self.source
        return super().run(name, source)

    def use(self, case):
        """Run the path's deck of one seed from here on, or the nominal deck for case 0, with the line's output saved."""
        if case:
            deck, _ = path_mismatch.mismatch_deck(self, case)
        else:
            deck = self.folder / "path_nominal.sp"
            deck.write_text((model.DECKS / f"{path.DECK}.sp").read_text())
        text = deck.read_text()
        if "tran 0.5p" not in text:
            raise SystemExit(f"{deck.name}: no transient to save the line's output for")
        deck.write_text(text.replace("tran 0.5p", "save v(lo_p) v(lo_n)\ntran 0.5p", 1))
        self.source = deck


def reading(vectors):
    """Integrator slope, ring period and the line's delay less a quarter period, after the ring's start-up."""
    skew, period = mismatch.quarter_skew(raw.vector(vectors, "time"), path.differential(vectors, "p0", "n0"),
                                         path.differential(vectors, "lo_p", "lo_n"), SKEW_EDGES, path.SLOPE_FROM)
    return {"slope": path.output_slope(vectors), "period": period, "skew": skew}


def start_run(runs, name, servo, band, vctrl, common=None, line_control=None):
    """One of the path's start runs with the servo node held, and the line's filtered control too if given."""
    runs.write("stimulus.spice", f"vtune tune vss {vctrl:.6f}\n")
    extra = {"xaux.vslow": line_control} if line_control is not None else None
    runs.write("start.spice", path.held(runs, servo, common, extra))
    path.run_deck(runs, path.code_parameters(band, runs.vga_code), path.START_STOP, 0)
    kept = runs.folder / f"{name}.raw"
    (runs.folder / "path.raw").replace(kept)
    vectors = raw.read(kept)
    try:
        return vectors, reading(vectors)
    finally:
        kept.unlink()


def lock_point(runs):
    """Band and control voltage that put the nominal ring at the path's carrier, with the servo at its
    reference; the last run is also the servo search's first."""
    servo = path.SERVO_GUESS * runs.vdd
    band, vctrl, points = SKEW_BAND, SKEW_VCTRL, []
    for count in range(LOCK_RUNS):
        vectors, figures = start_run(runs, f"lock{count}", servo, band, vctrl)
        frequency = 1 / figures["period"]
        if abs(frequency / path.CARRIER_HZ - 1) < LOCK_TOLERANCE:
            print(f"path_lock_runs = {count + 1}")
            return band, vctrl, vectors, figures
        points.append((vctrl, frequency))
        gain = RING_GAIN_GUESS
        if len(points) > 1 and points[-1][0] != points[-2][0]:
            gain = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        if gain <= 0:
            raise SystemExit(f"skew: the ring's gain is {gain:.3g} Hz/V at band {band}")
        guess = vctrl + (path.CARRIER_HZ - frequency) / gain
        if CONTROL_WINDOW[0] <= guess <= CONTROL_WINDOW[1]:
            vctrl = guess
            continue
        band += 1 if guess > CONTROL_WINDOW[1] else -1
        if not 0 <= band <= 7:
            raise SystemExit(f"skew: no band puts the ring at {path.CARRIER_HZ / 1e9:g} GHz")
        vctrl, points = SKEW_VCTRL, []
    raise SystemExit(f"skew: the ring is not within {LOCK_TOLERANCE:.1%} of {path.CARRIER_HZ / 1e9:g} GHz after "
                     f"{LOCK_RUNS} runs")


def working_point(runs, case, band, vctrl, servo, slope_per_volt, common, first=None):
    """Servo voltage at which the integrator holds still, by secant steps clamped to the servo's swing.

    Once two runs bracket the working point, a secant step that leaves the bracket is replaced by the
    line through its two ends, because the injector bends where its low side turns off. Returns the
    runs' (servo, reading) pairs and the outcome: reached, bracketed (the runs used up with the working
    point between two of them, so within reach), out of reach (the servo at the end of its swing and the
    slope still of the same sign) or unsettled.
    """
    low, high = (limit * runs.vdd for limit in path.SERVO_LIMITS)
    points = [(servo, first or start_run(runs, f"case{case}_0", servo, band, vctrl, common)[1])]
    while True:
        servo, figures = points[-1]
        if abs(figures["slope"]) < path.SLOPE_SETTLED:
            return points, "reached"
        pairs = [(first_point, second_point) for first_point in points for second_point in points
                 if first_point[0] < second_point[0] and first_point[1]["slope"] * second_point[1]["slope"] < 0]
        if len(points) >= SEARCH_RUNS:
            return points, "bracketed" if pairs else "unsettled"
        if len(points) > 1:
            (servo_a, figures_a), (servo_b, figures_b) = points[-2:]
            if servo_b != servo_a and (figures_b["slope"] - figures_a["slope"]) / (servo_b - servo_a) < 0:
                slope_per_volt = (figures_b["slope"] - figures_a["slope"]) / (servo_b - servo_a)
        target = min(max(servo - figures["slope"] / slope_per_volt, low), high)
        if pairs:
            # the narrowest pair of runs on either side of the working point
            lower, upper = min(pairs, key=lambda pair: pair[1][0] - pair[0][0])
            if not lower[0] < target < upper[0]:
                weight = lower[1]["slope"] / (lower[1]["slope"] - upper[1]["slope"])
                target = lower[0] + weight * (upper[0] - lower[0])
        elif target == servo:
            return points, "out of reach"
        points.append((target, start_run(runs, f"case{case}_{len(points)}", target, band, vctrl, common)[1]))


def skew(bench):
    runs = PathRuns(bench)
    runs.vga_code = path.vga_default()

    # nominal: lock point, servo working point and the discriminator's slope per ps of skew
    runs.use(0)
    band, vctrl, vectors, first = lock_point(runs)
    common = path.common_modes(vectors)
    points, nominal_outcome = working_point(runs, 0, band, vctrl, path.SERVO_GUESS * bench.vdd,
                                            path.SLOPE_PER_SERVO, common, first)
    servo, nominal = min(points, key=lambda point: abs(point[1]["slope"]))
    print("* nominal servo search: " + ", ".join(f"{figures['slope'] * 1e-6:.3f} mV/ns at {volts:.4f} V"
                                                for volts, figures in points))
    servo_slope = path.SLOPE_PER_SERVO
    if len(points) > 1:
        (servo_a, figures_a), (servo_b, figures_b) = points[-2:]
        if (figures_b["slope"] - figures_a["slope"]) / (servo_b - servo_a) < 0:
            servo_slope = (figures_b["slope"] - figures_a["slope"]) / (servo_b - servo_a)
    _, stepped = start_run(runs, "gain", servo, band, vctrl, common, line_control=vctrl + GAIN_STEP)
    if abs(stepped["skew"] - nominal["skew"]) < LEAST_GAIN_SKEW:
        raise SystemExit(f"skew: the control step moved the skew by only "
                         f"{(stepped['skew'] - nominal['skew']) * 1e12:.3f} ps")
    slope_per_skew = (stepped["slope"] - nominal["slope"]) / (stepped["skew"] - nominal["skew"])

    # seeds, each from the nominal working point, or from where the nominal search stopped
    rows = []
    for case in path_mismatch.SEEDS:
        runs.use(case)
        points, outcome = working_point(runs, case, band, vctrl, servo, servo_slope, common)
        left, figures = min(points, key=lambda point: abs(point[1]["slope"]))
        rows.append({"case": case, "outcome": outcome, "servo": left, "static": points[0][1]["skew"],
                     "before": points[0][1]["slope"] / slope_per_skew, "after": figures["slope"] / slope_per_skew,
                     "period": points[0][1]["period"], "runs": len(points)})
        print(f"* seed {case}: {outcome}, servo {left:.4f} V, line less a quarter period "
              f"{points[0][1]['skew'] * 1e12:.3f} ps, skew {rows[-1]['before'] * 1e12:.3f} ps before the servo "
              f"and {rows[-1]['after'] * 1e12:.3f} ps after it; runs "
              + ", ".join(f"{volts:.4f} V {reading['slope'] * 1e-6:.2f} mV/ns" for volts, reading in points))

    reached = [row for row in rows if row["outcome"] in ("reached", "bracketed")]
    bracketed = [row for row in rows if row["outcome"] == "bracketed"]
    beyond = [row for row in rows if row["outcome"] == "out of reach"]
    unsettled = [row for row in rows if row["outcome"] == "unsettled"]
    print(f"path_band = {band}")
    print(f"path_vctrl_v = {vctrl:.4f}")
    print(f"path_ring_frequency_nominal_ghz = {1e-9 / nominal['period']:.4f}")
    print(f"path_servo_nominal_reached = {int(nominal_outcome == 'reached')}")
    print(f"path_servo_nominal_v = {servo:.4f}")
    print(f"path_servo_slope_mv_per_ns_per_v = {servo_slope * 1e-6:.3f}")
    print(f"path_slope_per_skew_mv_per_ns_per_ps = {slope_per_skew * 1e-18:.4f}")
    print(f"path_line_skew_nominal_ps = {nominal['skew'] * 1e12:.3f}")
    print(f"path_line_skew_worst_ps = {mismatch.worst([row['static'] * 1e12 for row in rows]):.3f}")
    print(f"path_line_skew_sigma_ps = {mismatch.sigma([row['static'] * 1e12 for row in rows]):.3f}")
    print(f"path_skew_before_servo_worst_ps = {mismatch.worst([row['before'] * 1e12 for row in rows]):.3f}")
    print(f"path_skew_before_servo_sigma_ps = {mismatch.sigma([row['before'] * 1e12 for row in rows]):.3f}")
    print(f"path_skew_after_servo_worst_ps = {mismatch.worst([row['after'] * 1e12 for row in rows]):.3f}")
    if reached:
        print(f"path_skew_after_servo_reached_worst_ps = "
              f"{mismatch.worst([row['after'] * 1e12 for row in reached]):.3f}")
        print(f"path_servo_least_v = {min(row['servo'] for row in reached):.4f}")
        print(f"path_servo_greatest_v = {max(row['servo'] for row in reached):.4f}")
    print(f"path_servo_out_of_reach_seeds = {len(beyond)}")
    print(f"path_servo_unsettled_seeds = {len(unsettled)}")
    for label, group in (("out of the servo's reach", beyond), ("unsettled", unsettled),
                         ("within reach, the search's runs used up with the slope's sign changed", bracketed)):
        if group:
            print(f"* seeds {label}: " + ", ".join(
                f"{row['case']} ({row['servo']:.3f} V, {row['after'] * 1e12:.2f} ps left)" for row in group))
    print(f"path_search_runs = {sum(row['runs'] for row in rows)}")
    print(f"ring_frequency_seeds_lowest_ghz = {1e-9 / max(row['period'] for row in rows):.4f}")
    print(f"ring_frequency_seeds_highest_ghz = {1e-9 / min(row['period'] for row in rows):.4f}")
    if unsettled:
        raise SystemExit(f"skew: the servo search did not settle on {len(unsettled)} seeds")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], help="a corner parameter or vdd, as NAME=VALUE")
    parser.add_argument("--out", help="run folder (default build/runs/mismatch-CORNER)")
    arguments = parser.parse_args()
    overrides = dict(item.split("=", 1) for item in arguments.set)
    bench = Bench(arguments.corner, overrides, arguments.out)
    try:
        pump(bench)
        hold(bench)
        skew(bench)
    except (tuning.TuningError, mismatch.MismatchError, raw.RawError, duty.DutyError) as error:
        raise SystemExit(f"mismatch: {error}") from None
    finally:
        for label, seconds in bench.cpu.items():
            print(f"cpu_{label}_minutes = {seconds / 60:.3f}")
        print(f"cpu_minutes = {sum(bench.cpu.values()) / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
