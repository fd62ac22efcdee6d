#!/usr/bin/env python3
"""Duty cycle at the lane at 4.4 GHz over 30 fixed seeds of threshold mismatch, at one corner.

A short search on the nominal deck finds the band and control voltage that
put the ring near 4.4 GHz and the frequency ratio to the bands either side.
The mismatch run then draws delvtrand for every device of the deck (sigma
25 mV over the square root of nfin) from each fixed seed and retunes the ring
to 4.4 GHz for that seed. Each step is a run that starts from the nominal
deck's running state (an initial condition on every node of the ring, its
loads, the delay stage and the buffer that swings by half the supply, so the
ring's start-up of about 1 ns is skipped) and reads one ring cycle once the
ring has settled; a secant step on the control voltage, or a band move
predicted from the nominal ratios, follows until the reading is within
0.05%. At ff a seed's first run stops after its first cycles when they read more
than 0.3% off 4.4 GHz, and the first step takes that reading. Past the top or bottom band the control voltage may leave the pump's
window (0.30 to 0.68 of the supply) for 0.15 to 0.85, and such seeds are
counted. That run then goes on over three more cycles, and their frequency
must be within 0.1% of 4.4 GHz, or the retuning goes on from it. The duty cycle
at the output buffer's lane pin is averaged over those cycles, crossings at
vdd/2. Every deck runs with KLU and again with the default sparse solver
if its operating point fails, and a run that stalls runs again at a finer
step, down to 1 ps. The correction current is idle: the VGA's output pair is balanced at
rest, so nothing is added at icorr.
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
# every seed's frequency over its measured cycles
TOLERANCE = 0.001
# the retuning stops inside half of that, because the ring still drifts by up to 0.06% after its window
TUNE_TOLERANCE = 0.0005
# the nominal search only gives each seed its starting point
SEARCH_TOLERANCE = 0.004
SEEDS = range(1, 31)
SIGMA = 0.025
# three cycles, as the deck has no noise and each cycle costs 0.23 ns of the whole deck for every seed
CYCLES = 3

# search: every run starts the ring from its stopped state, and edges before SEARCH_SETTLE are dropped.
# It takes three to five runs and two more for the band ratios.
SEARCH_STOP = 1.6e-9
SEARCH_SETTLE = 0.7e-9
START_BAND = 5
START_VCTRL = 0.35
GAIN_STEP = 0.04
BAND_MOVES = 4

# retuning: a step within a paused run settles with the ring's mirror gates (about 0.3 ns), so each step is
# a fresh run whose operating point solves the bias nodes at the new control voltage. From the nominal
# running state the ring still settles by about 0.45 of its frequency error a cycle, so after FIRST_SETTLE
# some 3% of the error is left, and one cycle then reads the frequency to about 0.01%, as the deck has no
# noise. A run costs about 1.2 ns of the whole deck.
FIRST_SETTLE = 0.7e-9
# runs a seed may take; one to three serve at every corner, and eight leave room for a band edge
TUNE_STEPS = 8
# a run stops as soon as its reading or its measured cycles are in: the window's two rising edges fall
# before WINDOW_STOP above 4.0 GHz, and a slower ring goes on to FIRST_STOP (3.4 GHz). The measured cycles
# start one period after the window and the lane's third cycle ends within four periods of that, whatever
# the delay stage's and the buffer's latency.
WINDOW_STOP = 2.2
FIRST_STOP = 3
FINAL_STOP = 5.15
# the runs of a seed start at COARSE_STEP, and a run that stalls is run again at FINE_STEP, as are the
# seed's later runs
FINE_STEP = 1e-12
STEP_CUT = 0.5e-12
EARLY_FROM = 0.1e-9
EARLY_STOP = 2.6
EARLY_TOLERANCE = 0.003
# nodes that take the running state: those of the ring, its loads, the delay stage and the buffer that swing
# by more than SWING of the supply, not the bias block or any bias node, which the operating point solves
STATE_PREFIXES = ("xring.", "xaux.", "xvcdl.", "xbuffer.")
STATE_NETS = {"p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3", "lo_p", "lo_n", "bufout", "late", "out"}
SWING = 0.5


class Bench:
    def __init__(self, corner, overrides, out=None):
        self.folder, self.environment, self.vdd, _ = spice.run_folder("duty", corner, overrides, out)
        if os.environ.get("SIGNOFF_HEADER"):
            self.netlists = [Path(os.environ["SIGNOFF_NETLIST"])]
        else:
            self.netlists = sorted(spice.NETLISTS.glob("*.spice"))
        # the fast corner's ring start-up in the search stalls at steps of 1.5 ps and more, and its seeded
        # runs now and then at 1.5 ps (xbias.enb named)
        self.step = 1e-12 if self.vdd > 0.72 else 2e-12
        self.coarse_step = 1.5e-12 if self.vdd > 0.72 else 2e-12
        # the fast corner's runs cost the most, so there a run far off 4.4 GHz stops after its first cycles
        self.early = self.vdd > 0.72
        self.circuit = DECK.read_text()
        self.devices = devices(self.circuit, subcircuits(self.netlists))
        self.cpu = 0.0
        self.runs = 0
        self.sparse_runs = 0

    def run(self, name, band, vctrl, commands, state=None):
        """One deck at a band and control voltage with the given control lines; returns its log.

        The deck runs with KLU, and again with the default sparse solver if that fails.
        """
        params = {"vctrl": vctrl, "enabled": int(state is not None)} | {f"band{bit}": band >> bit & 1 for bit in range(3)}
        lines = [f".param {key}={value:.12g}" for key, value in params.items()]
        lines += [f".ic v({node})={value:.9g}" for node, value in (state or {}).items()]
        (self.folder / "params.spice").write_text("\n".join(lines) + "\n")
        control = ".control\nset filetype=binary\n" + "\n".join(commands) + "\nrusage time\n.endc\n.end\n"
        deck = self.folder / f"{name}.sp"
        deck.write_text(self.circuit.replace(".option method=trap\n", ".option method=trap klu\n", 1) + control)
        try:
            text = self.ngspice(deck)
        except SystemExit:
            self.sparse_runs += 1
            (self.folder / f"{name}.klu.log").write_text((self.folder / "run.log").read_text(errors="replace"))
            deck.write_text(self.circuit + control)
            text = self.ngspice(deck)
        self.runs += 1
        (self.folder / f"{name}.log").write_text(text)
        return text

    def ngspice(self, deck):
        """One ngspice run, whose stalls count as answered where the deck reran them at the fine step."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            return spice.run(deck, self.folder, self.environment, checked=checked_log)
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.cpu += after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    def frequency(self, band, vctrl):
        name = f"search_b{band}_v{round(vctrl * 1e4)}"
        self.run(name, band, vctrl, [f"tran 0.5p {SEARCH_STOP:.6g} 0 {self.step:.3g}", f"write {name}.raw"])
        vectors = raw.read(self.folder / f"{name}.raw")
        rising, _ = duty.crossings(raw.vector(vectors, "time"), raw.vector(vectors, "p0"), self.vdd / 2)
        rising = rising[rising > SEARCH_SETTLE]
        if rising.size < 3:
            raise SystemExit(f"search: the ring gives {rising.size} edges at band {band}, {vctrl:.4f} V")
        time = raw.vector(vectors, "time")
        late = time > SEARCH_SETTLE
        self.state = {}
        for key, values in vectors.items():
            node = key[2:-1]
            if not key.startswith("v(") or "#" in key or not (node in STATE_NETS or node.startswith(STATE_PREFIXES)):
                continue
            if np.ptp(values[late]) > SWING * self.vdd:
                self.state[node] = float(values[-1])
        return (rising.size - 1) / (rising[-1] - rising[0])


STALL = re.compile(r"(?mi)^.*timestep too small.*\n")
ABORTED = re.compile(r"(?mi)^.*simulation(\(s\))? aborted.*\n")
FINE_STEP_LINE = re.compile(r"(?m)^fine_step = ")


def checked_log(text):
    """The log less the stalls that a fine_step line answers, one for one; otherwise the whole log."""
    stalls = len(STALL.findall(text))
    if stalls and stalls == len(ABORTED.findall(text)) == len(FINE_STEP_LINE.findall(text)):
        return ABORTED.sub("", STALL.sub("", text))
    return text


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
    """Band and control voltage near 4.4 GHz, the gain there and the frequency ratios to the bands above and below.

    Secant steps within a band, a band move when off the window. The ratios let a seed's retuning move band
    without a run at the new band's starting point.
    """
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
            if abs(frequency / TARGET - 1) < SEARCH_TOLERANCE:
                state = bench.state
                ratios = [bench.frequency(min(band + 1, 7), guess) / frequency,
                          bench.frequency(max(band - 1, 0), guess) / frequency]
                return band, guess, frequency, gain, ratios, state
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


def band_lines(band, vdd):
    return [f"alter vband{bit} dc = {(band >> bit & 1) * vdd:.6g}" for bit in range(3)]


def tuning(bench, band, vctrl, gain, ratios):
    """Control lines that retune one seed run by run and then continue its last run over the measured cycles."""
    period = 1 / TARGET
    half = bench.vdd / 2
    low, high = 0.30 * bench.vdd, 0.68 * bench.vdd
    # past the top or bottom band a seed may leave the pump's window, because the row is the lane's duty
    # cycle at 4.4 GHz and the ring's reach under mismatch belongs to the range rows
    outer_low, outer_high = 0.15 * bench.vdd, 0.85 * bench.vdd
    up, down = ratios
    window_stop = FIRST_SETTLE + WINDOW_STOP * period
    first_stop = FIRST_SETTLE + FIRST_STOP * period
    edge = f"when v(p0)={half:.6g}"
    # a run that stops short of its stop time has stalled; it runs again from its start at the fine step
    stalled = ["let tend = time[length(time) - 1]", "if tend < stop_at", f"if tstep < {FINE_STEP * 1.01:.6g}",
               "break", "end", "echo \"fine_step = $&steps $&tend\"", f"let tstep = tstep - {STEP_CUT:.6g}",
               f"if tstep < {FINE_STEP * 1.01:.6g}", f"let tstep = {FINE_STEP:.6g}", "end", "continue", "end"]
    lines = [f"let band = {band}", f"let vnow = {vctrl:.6g}", f"let gain = {gain:.6g}", "let havelast = 0",
             "let vlast = 0", "let flast = 0", "let steps = 0", "let tuned = 0", "let cycles_from = 0",
             "let bias = 0", f"let tstep = {bench.coarse_step:.6g}", "let stop_at = 0", "let early_step = 0",
             f"while steps < {TUNE_STEPS}",
             "delete all",
             "let early_step = 0"]
    if bench.early:
        # a seed's first run, when its first cycles are far off 4.4 GHz, stops there and the first step takes
        # that reading; later runs keep the window, because an early reading near 4.4 GHz can be off by 0.3%
        # near the top of the control window and the secant then cycles
        lines += [f"let stop_at = {EARLY_FROM + EARLY_STOP * period:.6g}",
                  "stop when time > $&stop_at",
                  "tran 0.5p 20n 0 $&tstep"] + stalled + [
                  f"meas tran early_first {edge} rise=1 td={EARLY_FROM:.6g}",
                  f"meas tran edge_seen {edge} rise=last",
                  "if edge_seen > early_first + 1p",
                  f"meas tran early_last {edge} rise=2 td={EARLY_FROM:.6g}",
                  "let early = 1/(early_last - early_first)",
                  f"if abs(early/{TARGET:.6g} - 1) > {EARLY_TOLERANCE:g} and steps = 0", "let early_step = 1", "end",
                  "end",
                  "if early_step = 1",
                  "let frequency = early",
                  "echo \"tune_early = $&steps $&band $&vnow $&frequency\"",
                  "else",
                  "delete all",
                  f"let stop_at = {window_stop:.6g}",
                  "stop when time > $&stop_at",
                  "resume"]
    else:
        lines += [f"let stop_at = {window_stop:.6g}",
                  "stop when time > $&stop_at",
                  "tran 0.5p 20n 0 $&tstep"]
    lines += stalled + [
             f"meas tran edge_first {edge} rise=1 td={FIRST_SETTLE:.6g}",
             f"meas tran edge_seen {edge} rise=last",
             # a ring below 4.0 GHz, such as a seed's first run at the nominal point, needs more time
             "if edge_seen < edge_first + 1p",
             "delete all", f"let stop_at = {first_stop:.6g}", "stop when time > $&stop_at", "resume"] + stalled + [
             "end",
             f"meas tran edge_last {edge} rise=2 td={FIRST_SETTLE:.6g}",
             # a window reads the ring before it has quite settled, so once a check over the measured cycles
             # has missed, the difference between the two corrects every later window
             "let reading = 1/(edge_last - edge_first)",
             "let frequency = reading + bias",
             "echo \"tune_step = $&steps $&band $&vnow $&frequency\"",
             f"if abs(frequency/{TARGET:.6g} - 1) < {TUNE_TOLERANCE:g}",
             "let window_end = edge_last",
             f"let stop_at = window_end + {FINAL_STOP * period:.6g}",
             "delete all", "stop when time > $&stop_at", "resume"] + stalled + [
             f"meas tran edge_first {edge} rise=1 td=$&window_end",
             f"meas tran edge_last {edge} rise={CYCLES + 1} td=$&window_end",
             "let cycles_from = edge_first - 1p",
             f"let frequency = {CYCLES}/(edge_last - edge_first)",
             "echo \"tune_check = $&frequency\"",
             f"if abs(frequency/{TARGET:.6g} - 1) < {TOLERANCE:g}", "let tuned = 1", "break", "end",
             "let bias = frequency - reading",
             "end"]
    if bench.early:
        lines += ["end"]
    lines += [
             # the secant's slope replaces the nominal gain once a second point in the same band exists
             "if havelast = 1", "if abs(vnow - vlast) > 1e-6", "let slope = (frequency - flast)/(vnow - vlast)",
             "if slope > 0", "let gain = slope", "end", "end", "end",
             "let vlast = vnow", "let flast = frequency", "let havelast = 1",
             f"let vnext = vnow + ({TARGET:.6g} - frequency)/gain",
             # a band move predicts the frequency there from the nominal deck's ratio between bands
             "let moves = 0",
             "while moves < 3",
             f"if vnext > {high:.6g} and band < 7",
             "let band = band + 1", f"let frequency = frequency*{up:.6g}", f"let gain = gain*{up:.6g}",
             f"let vnext = vnow + ({TARGET:.6g} - frequency)/gain", "let havelast = 0",
             "end",
             f"if vnext < {low:.6g} and band > 0",
             "let band = band - 1", f"let frequency = frequency*{down:.6g}", f"let gain = gain*{down:.6g}",
             f"let vnext = vnow + ({TARGET:.6g} - frequency)/gain", "let havelast = 0",
             "end",
             "let moves = moves + 1",
             "end",
             f"if vnext > {outer_high:.6g}", f"let vnext = {outer_high:.6g}", "end",
             f"if vnext < {outer_low:.6g}", f"let vnext = {outer_low:.6g}", "end",
             # a seed pinned at a limit of the control voltage cannot reach 4.4 GHz
             "if abs(vnext - vnow) < 1e-6", "break", "end",
             "let vnow = vnext",
             "alter vtune dc = $&vnow",
             "let bit2 = 0", "if band > 3.5", "let bit2 = 1", "end",
             "let bit1 = 0", "if band - 4*bit2 > 1.5", "let bit1 = 1", "end",
             "let bit0 = band - 4*bit2 - 2*bit1",
             f"let level = bit2*{bench.vdd:.6g}", "alter vband2 dc = $&level",
             f"let level = bit1*{bench.vdd:.6g}", "alter vband1 dc = $&level",
             f"let level = bit0*{bench.vdd:.6g}", "alter vband0 dc = $&level",
             "let steps = steps + 1",
             "end",
             "echo \"tune_result = $&tuned $&steps $&band $&vnow $&cycles_from\""]
    return lines


def mismatch(bench, band, vctrl, gain, ratios, state):
    """Each seed in a deck of its own, so a seed whose operating point fails with KLU alone runs again."""
    names = [name for name, _ in bench.devices]
    fins = [count for _, count in bench.devices]
    period = 1 / TARGET
    fine_runs, results = 0, []
    for seed in bench.seeds:
        commands = ["save v(p0) v(out)"]
        commands += [f"alter @{name}[delvtrand] = {shift:.6e}" for name, shift in zip(names, offsets(seed, fins))]
        commands += [f"alter vtune dc = {vctrl:.6g}"] + band_lines(band, bench.vdd)
        commands += [f"echo \"seed = {seed}\""] + tuning(bench, band, vctrl, gain, ratios)
        commands += [f"write seed{seed:02d}.raw v(p0) v(out)"]
        text = bench.run(f"seed{seed:02d}", band, vctrl, commands, state)
        fine_runs += len(FINE_STEP_LINE.findall(text))
        tunes = tune_results(text)
        if seed not in tunes:
            raise SystemExit(f"seed {seed}: no tuning result in its log (CPU so far {bench.cpu / 60:.2f} minutes)")
        tuned, steps, seed_band, seed_vctrl, start = tunes[seed]
        if not tuned:
            raise SystemExit(f"seed {seed}: the ring did not reach 4.4 GHz within {TOLERANCE:.1%} "
                             f"in {steps} steps (band {seed_band}, {seed_vctrl:.4f} V)")
        path = bench.folder / f"seed{seed:02d}.raw"
        try:
            vectors = raw.read(path)
            time = raw.vector(vectors, "time")
            measured = duty.duty(time, raw.vector(vectors, "out"), bench.vdd / 2, CYCLES, start)
            early = duty.duty(time, raw.vector(vectors, "out"), bench.vdd / 2, CYCLES, start - period)
            ring = duty.duty(time, raw.vector(vectors, "p0"), bench.vdd / 2, CYCLES, start)
        except (raw.RawError, duty.DutyError) as error:
            raise SystemExit(f"seed {seed}: {error}") from None
        frequency = 1 / ring[1]
        if abs(frequency / TARGET - 1) > TOLERANCE:
            raise SystemExit(f"seed {seed}: the ring ran at {frequency / 1e9:.4f} GHz over the measured cycles")
        results.append((seed, measured[0], frequency, ring[0], measured[0] - early[0], steps, seed_band, seed_vctrl))
    print(f"cpu_minutes = {bench.cpu / 60:.2f}")
    print(f"fine_step_runs = {fine_runs}")
    print(f"sparse_solver_runs = {bench.sparse_runs}")
    return results


def tune_results(text):
    """Outcome of each seed's retuning from the log: tuned, steps, band, control voltage, start of the cycles."""
    results, seed = {}, None
    for line in text.splitlines():
        if line.startswith("seed = "):
            seed = int(line.split("=")[1])
        elif line.startswith("tune_result = ") and seed is not None:
            words = line.split("=")[1].split()
            if len(words) != 5:
                raise SystemExit(f"seed {seed}: garbled tuning line: {line}")
            results[seed] = (float(words[0]) > 0.5, int(float(words[1])), int(float(words[2])), float(words[3]),
                             float(words[4]))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], help="a corner parameter, as NAME=VALUE")
    parser.add_argument("--out", help="run folder (default build/runs/duty-CORNER)")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="the first N of the 30 fixed seeds")
    arguments = parser.parse_args()
    overrides = dict(item.split("=", 1) for item in arguments.set)
    bench = Bench(arguments.corner, overrides, arguments.out)
    bench.seeds = SEEDS[:arguments.seeds]

    band, vctrl, frequency, gain, ratios, state = search(bench)
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"frequency_ghz = {frequency / 1e9:.4f}")
    print(f"gain_ghz_per_v = {gain / 1e9:.3f}")
    print(f"band_ratio_up = {ratios[0]:.4f}")
    print(f"band_ratio_down = {ratios[1]:.4f}")
    print(f"search_runs = {bench.runs}")
    print(f"mismatch_devices = {len(bench.devices)}")

    results = mismatch(bench, band, vctrl, gain, ratios, state)
    for seed, measured, seed_frequency, ring, _, steps, seed_band, seed_vctrl in results:
        print(f"* seed {seed}: duty {measured:.3f} %, ring tap {ring:.3f} %, {seed_frequency / 1e9:.4f} GHz, "
              f"band {seed_band}, {seed_vctrl:.4f} V, {steps} steps")
    duties = np.array([row[1] for row in results])
    rings = np.array([row[3] for row in results])
    frequencies = np.array([row[2] for row in results])
    drifts = np.array([row[4] for row in results])
    steps = np.array([row[5] for row in results])
    if duties.size != len(bench.seeds) or not np.all(np.isfinite(duties)):
        raise SystemExit("a seed has no duty cycle")
    print(f"seeds = {duties.size}")
    print(f"duty_min_pct = {duties.min():.3f}")
    print(f"duty_max_pct = {duties.max():.3f}")
    print(f"duty_mean_pct = {duties.mean():.3f}")
    print(f"duty_sigma_pct = {duties.std(ddof=1):.3f}")
    print(f"ring_duty_min_pct = {rings.min():.3f}")
    print(f"ring_duty_max_pct = {rings.max():.3f}")
    print(f"ring_duty_sigma_pct = {rings.std(ddof=1):.3f}")
    print(f"seed_frequency_min_ghz = {frequencies.min() / 1e9:.5f}")
    print(f"seed_frequency_max_ghz = {frequencies.max() / 1e9:.5f}")
    print(f"tune_steps_max = {steps.max()}")
    window = [row[0] for row in results if not 0.30 * bench.vdd <= row[7] <= 0.68 * bench.vdd]
    print(f"seeds_outside_window = {len(window)}")
    print(f"settle_drift_pct = {np.abs(drifts).max():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
