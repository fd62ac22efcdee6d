#!/usr/bin/env python3
"""Duty cycle at the lane at 4.4 GHz over 30 fixed seeds of threshold mismatch, at one corner.

A short search on the nominal deck finds the band and control voltage that
put the ring at 4.4 GHz. The mismatch run then draws delvtrand for every
device of the deck (sigma 25 mV over the square root of nfin) from each fixed
seed and measures the duty cycle at the output buffer's lane pin, crossings
at vdd/2, averaged over four settled cycles. Each seed starts from the
nominal deck's running state at the end of the search (an initial condition
on every node of the ring, its loads, the delay stage and the buffer), so it
skips the ring's start-up of about 1 ns. The correction current is idle: the
VGA's output pair is balanced at rest, so nothing is added at icorr.
"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import duty, raw  # noqa: E402
from tools import spice  # noqa: E402

DECK = ROOT / "benches" / "duty" / "duty.sp"
TARGET = 4.4e9
TOLERANCE = 0.004
SEEDS = range(1, 31)
SIGMA = 0.025
CYCLES = 4

# search: every run starts the ring from its stopped state, and edges before SEARCH_SETTLE are dropped
SEARCH_STOP = 1.6e-9
SEARCH_SETTLE = 0.7e-9
START_BAND = 5
START_VCTRL = 0.35
GAIN_STEP = 0.04
BAND_MOVES = 4
# mismatch runs: the delay stage's and buffer's latency and the ring's move to its own state, then the measured cycles
SETTLE = 0.9e-9
# nodes that take the running state: the ring, its loads, the delay stage and the buffer, not the bias block
STATE_PREFIXES = ("xring.", "xaux.", "xvcdl.", "xbuffer.")
STATE_NETS = {"p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3", "lo_p", "lo_n", "bufout", "late", "out"}


class Bench:
    def __init__(self, corner, overrides, out=None):
        self.folder, self.environment, self.vdd, _ = spice.run_folder("duty", corner, overrides, out)
        if os.environ.get("SIGNOFF_HEADER"):
            self.netlists = [Path(os.environ["SIGNOFF_NETLIST"])]
        else:
            self.netlists = sorted(spice.NETLISTS.glob("*.spice"))
        # the fast corner's nbias node stalls at steps of 2 ps and more
        self.step = 1e-12 if self.vdd > 0.72 else 2e-12
        self.circuit = DECK.read_text()
        self.devices = devices(self.circuit, subcircuits(self.netlists))
        self.cpu = 0.0
        self.runs = 0

    def run(self, name, band, vctrl, commands, state=None):
        """One deck at a band and control voltage with the given control lines; returns its log."""
        params = {"vctrl": vctrl, "enabled": int(state is not None)} | {f"band{bit}": band >> bit & 1 for bit in range(3)}
        lines = [f".param {key}={value:.12g}" for key, value in params.items()]
        lines += [f".ic v({node})={value:.9g}" for node, value in (state or {}).items()]
        (self.folder / "params.spice").write_text("\n".join(lines) + "\n")
        deck = self.folder / f"{name}.sp"
        deck.write_text(self.circuit + ".control\nset filetype=binary\n" + "\n".join(commands) + "\nrusage time\n.endc\n.end\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        text = spice.run(deck, self.folder, self.environment, minutes=60)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        self.runs += 1
        (self.folder / f"{name}.log").write_text(text)
        return text

    def frequency(self, band, vctrl):
        name = f"search_b{band}_v{round(vctrl * 1e4)}"
        self.run(name, band, vctrl, [f"tran 0.5p {SEARCH_STOP:.6g} 0 {self.step:.3g}", f"write {name}.raw"])
        vectors = raw.read(self.folder / f"{name}.raw")
        rising, _ = duty.crossings(raw.vector(vectors, "time"), raw.vector(vectors, "p0"), self.vdd / 2)
        rising = rising[rising > SEARCH_SETTLE]
        if rising.size < 3:
            raise SystemExit(f"search: the ring gives {rising.size} edges at band {band}, {vctrl:.4f} V")
        self.state = {node: float(values[-1]) for node, values in
                      ((key[2:-1], values) for key, values in vectors.items() if key.startswith("v(") and "#" not in key)
                      if node in STATE_NETS or node.startswith(STATE_PREFIXES)}
        return (rising.size - 1) / (rising[-1] - rising[0])


def subcircuits(paths, depth=0):
    """Body lines of each subcircuit in the netlist files, following their .include lines."""
    if depth > 4:
        raise SystemExit("netlist includes nest deeper than four levels")
    bodies, name = {}, None
    for path in paths:
        if not path.is_file():
            raise SystemExit(f"no netlist {path}")
        for line in path.read_text().splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".include":
                included = Path(line.split(None, 1)[1].strip().strip("'\""))
                bodies |= subcircuits([included if included.is_absolute() else path.parent / included], depth + 1)
            elif words[0].lower() == ".subckt":
                name = words[1].lower()
                bodies[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                bodies[name].append(line)
    return bodies


def devices(circuit, bodies, prefix="", depth=0):
    """Full ngspice names and fin counts of every transistor below a body of lines."""
    if depth > 4:
        raise SystemExit("subcircuits nest deeper than four levels")
    found = []
    lines = circuit.splitlines() if isinstance(circuit, str) else circuit
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        head = words[0].lower()
        if head[0] == "n":
            fins = re.search(r"\bnfin=(\d+)", line)
            if not fins:
                raise SystemExit(f"no fin count on device line: {line}")
            # a device inside a subcircuit is named n.PATH.NAME in ngspice, one at the top by its own name
            found.append((f"n.{prefix}{head}" if prefix else head, int(fins[1])))
        elif head[0] == "x":
            cell = [word for word in words[1:] if "=" not in word][-1].lower()
            if cell in bodies:
                found += devices(bodies[cell], bodies, f"{prefix}{head}.", depth + 1)
            elif not cell.endswith("_asap7_75t_l"):
                raise SystemExit(f"no subcircuit {cell} for {head}")
    return found


def offsets(seed, fins):
    """delvtrand of each device for one fixed seed, sigma 25 mV over the square root of nfin."""
    generator = np.random.default_rng(seed)
    return generator.standard_normal(len(fins)) * SIGMA / np.sqrt(np.asarray(fins, float))


def search(bench):
    """Band and control voltage for 4.4 GHz: secant steps within a band, a band move when off the window."""
    low, high = 0.30 * bench.vdd, 0.68 * bench.vdd
    band, vctrl, moves = START_BAND, START_VCTRL, 0
    first = bench.frequency(band, vctrl)
    second = bench.frequency(band, vctrl + GAIN_STEP)
    gain = (second - first) / GAIN_STEP
    if gain <= 0:
        raise SystemExit(f"search: the ring's gain is {gain:.3g} Hz/V at band {band}")
    points = [(vctrl + GAIN_STEP, second)]
    while True:
        guess = points[-1][0] + (TARGET - points[-1][1]) / gain
        if low <= guess <= high:
            frequency = bench.frequency(band, guess)
            if abs(frequency / TARGET - 1) < TOLERANCE:
                return band, guess, frequency, gain, bench.state
            if frequency != points[-1][1]:
                gain = (frequency - points[-1][1]) / (guess - points[-1][0])
            points.append((guess, frequency))
            if len(points) > 4:
                raise SystemExit(f"search: no convergence at band {band}, last {frequency / 1e9:.4f} GHz")
            continue
        moves += 1
        band += 1 if guess > high else -1
        if moves > BAND_MOVES or not 0 <= band <= 7:
            raise SystemExit("search: no band reaches 4.4 GHz inside the control window")
        points = [(START_VCTRL, bench.frequency(band, START_VCTRL))]


def mismatch(bench, band, vctrl, state):
    names = [name for name, _ in bench.devices]
    fins = [count for _, count in bench.devices]
    period = 1 / TARGET
    stop = SETTLE + (CYCLES + 2) * period
    commands = ["save v(p0) v(out)"]
    for seed in SEEDS:
        commands += [f"alter @{name}[delvtrand] = {shift:.6e}" for name, shift in zip(names, offsets(seed, fins))]
        commands += [f"tran 0.5p {stop:.6g} 0 {bench.step:.3g}", f"write seed{seed:02d}.raw v(p0) v(out)",
                     "destroy all"]
    bench.run("mismatch", band, vctrl, commands, state)
    # the CPU goes out before the seeds are measured, so a failing seed still leaves it on record
    print(f"cpu_minutes = {bench.cpu / 60:.2f}")
    results = []
    for seed in SEEDS:
        path = bench.folder / f"seed{seed:02d}.raw"
        try:
            vectors = raw.read(path)
            time = raw.vector(vectors, "time")
            measured = duty.duty(time, raw.vector(vectors, "out"), bench.vdd / 2, CYCLES, SETTLE)
            early = duty.duty(time, raw.vector(vectors, "out"), bench.vdd / 2, CYCLES, SETTLE - 2 / TARGET)
            ring = duty.duty(time, raw.vector(vectors, "p0"), bench.vdd / 2, CYCLES, SETTLE)
        except (raw.RawError, duty.DutyError) as error:
            raise SystemExit(f"seed {seed}: {error}") from None
        results.append((seed, measured[0], 1 / measured[1], ring[0], measured[0] - early[0]))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], help="a corner parameter, as NAME=VALUE")
    parser.add_argument("--out", help="run folder (default build/runs/duty-CORNER)")
    arguments = parser.parse_args()
    overrides = dict(item.split("=", 1) for item in arguments.set)
    bench = Bench(arguments.corner, overrides, arguments.out)

    band, vctrl, frequency, gain, state = search(bench)
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"frequency_ghz = {frequency / 1e9:.4f}")
    print(f"gain_ghz_per_v = {gain / 1e9:.3f}")
    print(f"search_runs = {bench.runs}")
    print(f"mismatch_devices = {len(bench.devices)}")

    results = mismatch(bench, band, vctrl, state)
    for seed, measured, seed_frequency, ring, _ in results:
        print(f"* seed {seed}: duty {measured:.3f} %, ring tap {ring:.3f} %, {seed_frequency / 1e9:.4f} GHz")
    duties = np.array([row[1] for row in results])
    rings = np.array([row[3] for row in results])
    frequencies = np.array([row[2] for row in results])
    drifts = np.array([row[4] for row in results])
    if duties.size != len(SEEDS) or not np.all(np.isfinite(duties)):
        raise SystemExit("a seed has no duty cycle")
    print(f"seeds = {duties.size}")
    print(f"duty_min_pct = {duties.min():.3f}")
    print(f"duty_max_pct = {duties.max():.3f}")
    print(f"duty_mean_pct = {duties.mean():.3f}")
    print(f"duty_sigma_pct = {duties.std(ddof=1):.3f}")
    print(f"ring_duty_min_pct = {rings.min():.3f}")
    print(f"ring_duty_max_pct = {rings.max():.3f}")
    print(f"ring_duty_sigma_pct = {rings.std(ddof=1):.3f}")
    print(f"seed_frequency_min_ghz = {frequencies.min() / 1e9:.4f}")
    print(f"seed_frequency_max_ghz = {frequencies.max() / 1e9:.4f}")
    print(f"settle_drift_pct = {np.abs(drifts).max():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
