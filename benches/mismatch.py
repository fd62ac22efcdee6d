#!/usr/bin/env python3
"""Pump currents, hold droop and the cancellation path's static skew over 30 fixed mismatch seeds, at one corner.

Every device of the bias block, the pump, the hold, the auxiliary delay
line and the mixer takes a threshold offset (delvtrand) drawn by ngspice
from each seed, sigma 25 mV over the square root of nfin. Every deck draws
the bias block first, so a seed gives it the same offsets in each deck and
at each corner. The ring drives the auxiliary stage and sets the delay that
it must match, and takes no offsets itself. The line's trim is held near the
servo's working point at typical, so the skew printed is what the servo must
take out.
"""

import argparse
import os
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.duty import subcircuits  # noqa: E402
from measure import duty, mismatch, raw, tuning  # noqa: E402
from tools import spice  # noqa: E402

DECKS = ROOT / "benches" / "mismatch"
SEEDS = 30
SIGMA = 0.025
BLOCKS = {"pump": ["bias", "cp"], "hold": ["bias", "hold"], "skew": ["bias", "auxdelay", "mixer"]}

CODES = [16, 32, 63]
PUMP_MILLIVOLTS = [200, 350, 500]
SIGMA_CODE, SIGMA_MILLIVOLTS = 32, 350
FILTER_CAPACITANCE = 105e-12

# skew: each seed starts from the nominal ring's running state and settles for SETTLE, because the
# auxiliary stage's bias and the ring's frequency take about 0.7 ns to reach the seed's own; the run then
# holds CYCLES and a quarter periods after the first edge, for a seed up to SLOWEST times the nominal period
# (ff reaches 1.15)
START_STOP = 1.6e-9
START_CYCLES = 3
SETTLE = 0.8e-9
CYCLES = 2
SLOWEST = 1.3
# the ring's running state: its own nodes and taps, not its bias network, which the seed's operating
# point sets from the seed's nbias
STATE_NETS = {"p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3"}
RING_BIAS = re.compile(r"^xring\.(x\d?|ng|t\d[np])$")


class Bench:
    def __init__(self, corner, overrides, out=None):
        self.folder, self.environment, self.vdd, self.temperature = spice.run_folder("mismatch", corner, overrides, out)
        if os.environ.get("SIGNOFF_HEADER"):
            netlists = [Path(os.environ["SIGNOFF_NETLIST"])]
        else:
            netlists = sorted(spice.NETLISTS.glob("*.spice"))
        self.bodies = subcircuits(netlists)
        # 2 ps at every corner: at 4 ps the start-up run's steps all sat at the maximum and one that held a
        # ring edge failed Newton at tt (see Skew deck stopped at tt)
        self.step = 2e-12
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


def state_file(enabled, stop, step, state=None):
    lines = [f".param enabled={enabled}", f".csparam enabled={enabled}", f".csparam start_stop={START_STOP:.6g}",
             f".csparam stop={stop:.6g}", f".csparam step={step:.3g}"]
    lines += [f".ic v({node})={value:.9g}" for node, value in (state or {}).items()]
    return "\n".join(lines) + "\n"


def differential(vectors, positive, negative):
    return raw.vector(vectors, positive) - raw.vector(vectors, negative)


def skew(bench):
    offsets = bench.offsets(BLOCKS["skew"])

    # start-up run: the nominal ring from rest, its period over the last cycles and its running state
    bench.run("skew", "skew_start", {"offsets.spice": offsets, "state.spice": state_file(0, START_STOP, bench.step)})
    vectors = raw.read(bench.folder / "start.raw")
    time = raw.vector(vectors, "time")
    rising, _ = duty.crossings(time, differential(vectors, "p0", "n0"), 0.0)
    if rising.size < START_CYCLES + 2:
        raise SystemExit(f"skew: the ring gives {rising.size} rising edges in its start-up run")
    period = float(np.mean(np.diff(rising[-START_CYCLES - 1:])))
    state = {node: float(values[-1]) for node, values in
             ((key[2:-1], values) for key, values in vectors.items() if key.startswith("v(") and "#" not in key)
             if node in STATE_NETS or node.startswith("xring.") and not RING_BIAS.match(node)}

    # one run over the nominal case and the seeds, each from the running state
    stop = SETTLE + (CYCLES + 1.25) * SLOWEST * period
    bench.run("skew", "skew", {"state.spice": state_file(1, stop, bench.step, state)})
    results, periods = [], []
    for case in range(SEEDS + 1):
        path = bench.folder / f"case{case}.raw"
        try:
            vectors = raw.read(path)
            time, source = raw.vector(vectors, "time"), differential(vectors, "p0", "n0")
            results.append(mismatch.skew(time, source, differential(vectors, "p2", "n2"),
                                         differential(vectors, "lo_p", "lo_n"), CYCLES, SETTLE))
            periods.append(mismatch.period(time, source, SETTLE))
        except (raw.RawError, mismatch.MismatchError, duty.DutyError) as error:
            raise SystemExit(f"skew, case {case}: {error}") from None
        path.unlink()
    skews = [result[0] * 1e12 for result in results[1:]]
    print("* the skew is the auxiliary line's delay less the quarter period (tap P2 against P0), with the line's "
          "trim held near the servo's typical working point; the servo's own reach over seeds is run in "
          "benches/path_mismatch.py")
    print(f"path_skew_worst_ps = {mismatch.worst(skews):.3f}")
    print(f"path_skew_sigma_ps = {mismatch.sigma(skews):.3f}")
    print(f"path_skew_nominal_ps = {results[0][0] * 1e12:.3f}")
    print(f"quarter_period_nominal_ps = {results[0][1] * 1e12:.3f}")
    print(f"aux_delay_nominal_ps = {results[0][2] * 1e12:.3f}")
    print(f"ring_frequency_nominal_ghz = {1e-9 / periods[0]:.4f}")
    print(f"ring_frequency_seeds_lowest_ghz = {1e-9 / max(periods[1:]):.4f}")
    print(f"ring_frequency_seeds_highest_ghz = {1e-9 / min(periods[1:]):.4f}")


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
