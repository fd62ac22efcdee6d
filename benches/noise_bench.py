#!/usr/bin/env python3
"""Noise sources of the jitter estimate at one corner, from transistor runs: the ring's own
devices, the bias block through nbias, and the pump at its trimmed code."""

import argparse
import math
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import presets  # noqa: E402
from measure import raw, noise_sources  # noqa: E402
from tools import spice  # noqa: E402

CHANNEL = "17p25"
CARRIER = 4.3125e9
REFERENCE_PERIOD = 4e-9
RING = ROOT / "circuits" / "ring"
PUMP = ROOT / "circuits" / "cp"

# transient: 1.5 ps steps hold the numerical floor of an edge displacement near 3 fs
STEP = 1.5e-12
WARM_CYCLES = 11
POINTS = 32
# a group of 32 kicks a node, one every cycle and 1/32 of a cycle later each time
GROUPS = [("p1", 2e-15), ("vt1", 2e-15), ("vb1", 2e-15)]
# a kick's tail through the rails and the mirror gates lasts some 5 cycles (35% of the step at
# ff), so each kick is measured one cycle on and takes its predecessors' tails in place of its
# own; four lead-in kicks give the first counted kicks predecessors too
LEAD_IN = 4
GAP_CYCLES = 2
# twice the charge on the p1 lobe, with its own lead-in, against the sensitivity at the same phases
LINEARITY = ("p1", 4e-15, range(2, 10))
MIRRORS = [("x", 2e-16), ("ng", 2e-16)]
MIRROR_CYCLES = 6
# the last edge before the next kick
WINDOW = 0.6
FREQUENCY_TOLERANCE = 0.02
GAIN_GUESS = 2e9

# nodes held in the source runs: each stage's taps and rails, stage 0's enable nodes, the
# dummy loads and the mirror gates; m0 and k0 sit behind stage 0's enable switches and take
# the rail's sensitivity, the dummy outputs and enb none
STAGE_NODES = ["p", "n", "vt", "vb"]
DUMMIES = ["dn0", "dp1", "dq1", "dp2", "dq2", "dp3", "dq3", "enb"]
TAPS = {f"{kind}{stage}" for kind in ("p", "n") for stage in range(4)}

NOISE_FREQUENCIES = (1e6, 1e7, 1e8)


def node(name):
    """Top-level name of a ring node: taps are ports, the rest live inside xring."""
    return name if name in TAPS else f"xring.{name}"


class Bench:
    def __init__(self, corner, overrides, out=None):
        self.corner = corner
        self.folder, self.environment, _, _ = spice.run_folder("noise", corner, overrides, out)
        self.cpu = {}

    @classmethod
    def inside(cls, folder, environment):
        """A bench that shares another bench's run folder and environment."""
        bench = cls.__new__(cls)
        bench.corner, bench.folder, bench.environment, bench.cpu = None, folder, environment, {}
        return bench

    def run(self, deck, label, files):
        """Write the include files, run one deck and keep its log under the label."""
        for name, text in files.items():
            (self.folder / name).write_text(text)
        target = self.folder / deck.name
        shutil.copy(deck, target)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        text = spice.run(target, self.folder, self.environment)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[label] = self.cpu.get(label, 0.0) + after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        (self.folder / f"{label}.log").write_text(text)
        return text


def figure(text, name):
    match = re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not match:
        raise SystemExit(f"no {name} in the run's output")
    return float(match[1])


def params(values, control=None):
    lines = [f".param {key}={value:.12g}\n" for key, value in values.items()]
    lines += [f".csparam {key}={value:.12g}\n" for key, value in (control or {}).items()]
    return "".join(lines)


# ring

def schedule():
    """Kicks as (cycle, phase, node, charge, counted, span), and the run's length in cycles."""
    kicks, cycle = [], WARM_CYCLES

    def group(name, charge, indices):
        nonlocal cycle
        indices = list(indices)
        lead = [(indices[0] - LEAD_IN + step) % POINTS for step in range(LEAD_IN)]
        for count, index in enumerate(lead + indices):
            kicks.append((cycle + count, index / POINTS, name, charge, count >= LEAD_IN, 1 + 1 / POINTS))
        cycle += LEAD_IN + len(indices) + GAP_CYCLES

    for name, charge in GROUPS:
        group(name, charge, range(POINTS))
    group(*LINEARITY)
    for name, charge in MIRRORS:
        kicks.append((cycle, 0.25, name, charge, True, MIRROR_CYCLES))
        cycle += MIRROR_CYCLES
    return kicks, cycle + 1


def kick_sources(kicks, rising):
    """Triangular current pulses of 2 ps base, one source per node, and the kick times."""
    times, pulses = [], {}
    for cycle, phase, name, charge, *_ in kicks:
        start, stop = rising[cycle], rising[cycle + 1]
        time = start + phase * (stop - start)
        times.append(time)
        pulses.setdefault(name, []).append((time, charge))
    lines = []
    for name, items in pulses.items():
        points = ["0 0"]
        for time, charge in sorted(items):
            points.append(f"{time - 1e-12:.6e} 0 {time:.6e} {{{charge / 1e-12:.6e}*kick_scale}} {time + 1e-12:.6e} 0")
        lines.append(f"ikick_{name} 0 {node(name)} pwl({' '.join(points)})\n")
    return "".join(lines), np.array(times)


def seed(bench, base):
    """Operating point with a shunt on every node, kept as a nodeset for the transient."""
    text = bench.run(RING / "isf.sp", "seed", {"params.spice": params(base, {"seed_only": 1, "stop": 0, "step_max": STEP}),
                                               "start.spice": ".option rshunt=1e9\n", "kicks.spice": ""})
    table = text.split("No. of Data Rows", 1)[-1]
    nodes = re.findall(r"(?m)^([a-z][^\s#=]*)\s*=\s*([-+]?\d[-+0-9.e]*)\s*$", table)
    if len(nodes) < 20:
        raise SystemExit("the seed operating point printed too few nodes")
    return "".join(f".nodeset v({name})={value}\n" for name, value in nodes if name != "nbias_v")


def transient(bench, base, start, stop, kicks, scale, label):
    control = {"seed_only": 0, "stop": stop, "step_max": STEP}
    bench.run(RING / "isf.sp", label, {"params.spice": params(base | {"kick_scale": scale}, control),
                                        "start.spice": start, "kicks.spice": kicks})
    kept = bench.folder / f"{label}.raw"
    (bench.folder / "isf.raw").replace(kept)
    return raw.read(kept)


def differential(vectors, stage):
    return vectors[f"v(p{stage})"] - vectors[f"v(n{stage})"]


def ring(bench, preset, nbias):
    band = {f"band{bit}": preset.band >> bit & 1 for bit in range(3)}
    base = {"vctrl": preset.vctrl, "nbias": nbias, **band}
    start = seed(bench, base | {"kick_scale": 0})

    # reference run, the control nudged while the ring misses the channel
    cycles_needed = schedule()[1]
    for _ in range(3):
        stop = (cycles_needed + 3) / CARRIER * 1.06
        reference = transient(bench, base, start, stop, "", 0, "reference")
        time = reference["time"]
        rising = noise_sources.rising(time, differential(reference, 0))
        period = noise_sources.period(rising[WARM_CYCLES:])
        miss = 1 / period / CARRIER - 1
        if abs(miss) < FREQUENCY_TOLERANCE:
            break
        base["vctrl"] -= miss * CARRIER / GAIN_GUESS
    else:
        raise SystemExit(f"the ring stays {miss * 100:.1f}% off the channel")
    kicks, cycles = schedule()
    if rising.size < cycles + 1:
        raise SystemExit("the reference run is too short for the kick schedule")
    stop = time[-1]

    # kicked run
    sources, times = kick_sources(kicks, rising)
    kicked = transient(bench, base, start, stop, sources, 1, "kicked")
    edges_reference = noise_sources.crossings(time, differential(reference, 0))
    edges_kicked = noise_sources.crossings(kicked["time"], differential(kicked, 0))
    count = min(edges_reference.size, edges_kicked.size)
    spans = [kick[5] for kick in kicks]
    steps = noise_sources.phase_steps(edges_reference[:count], edges_kicked[:count], times, period, WINDOW, spans)
    # the kicked ring drifts from the reference by up to 5% of a cycle at ff, so each kick's phase
    # is read on the kicked run's own edges
    phases = noise_sources.kick_phase(times, noise_sources.rising(kicked["time"], differential(kicked, 0)), period)

    result = {"period": period, "vctrl": base["vctrl"], "nbias": nbias}
    sensitivity = {}
    for name, charge in GROUPS:
        chosen = [index for index, kick in enumerate(kicks) if kick[2:5] == (name, charge, True)]
        sensitivity[name] = (phases[chosen], noise_sources.sensitivity(steps[chosen], charge, period))
    name, charge, _ = LINEARITY
    doubled = [index for index, kick in enumerate(kicks) if kick[2:5] == (name, charge, True)]
    single_phases, single = sensitivity[name]
    expected = noise_sources.periodic(single_phases, single, phases[doubled])
    result["linearity"] = float(np.sum(noise_sources.sensitivity(steps[doubled], charge, period)) / np.sum(expected))
    mirrors = {}
    for name, charge in MIRRORS:
        index = [i for i, kick in enumerate(kicks) if kick[2] == name][0]
        mirrors[name] = float(noise_sources.sensitivity(steps[index], charge, period))
    result["sensitivity"] = sensitivity
    result["mirrors"] = mirrors

    # stage lags of each tap pair after stage 0, from the reference run
    lags = []
    for stage in range(4):
        own = noise_sources.rising(time, differential(reference, stage))
        own = own[own > rising[WARM_CYCLES]][:20]
        lag = np.mean([((edge - rising[rising <= edge][-1]) / period) % 1.0 for edge in own])
        lags.append(float(lag))
    result["lags"] = lags

    # bias points: one steady cycle of the reference run
    cycle = WARM_CYCLES + 4
    instants = rising[cycle] + np.arange(POINTS) / POINTS * period
    held = {}
    for stage in range(4):
        for kind in STAGE_NODES:
            held[f"{kind}{stage}"] = (kind, stage)
    for name in ("m0", "k0", *DUMMIES, "x", "ng"):
        held[name] = (name, 0)
    values = {name: np.interp(instants, time, reference[f"v({node(name)})"]) for name in held}
    tau = np.arange(POINTS) / POINTS

    def weight(name):
        kind, stage = held[name]
        if kind in ("x", "ng"):
            return np.full(POINTS, mirrors[kind])
        if kind in DUMMIES:
            return np.zeros(POINTS)
        if kind in ("m0", "k0"):
            kind = "vb" if kind == "m0" else "vt"
        shift = lags[stage] - lags[1]
        if kind == "n":
            kind, shift = "p", shift + 0.5
        measured_phases, measured = sensitivity[f"{kind}1"]
        return noise_sources.periodic(measured_phases, measured, tau - shift)

    weights = {name: weight(name) for name in held}
    result["held"] = values
    result["weights"] = weights
    points = sources_run(bench, base, values, weights)
    result.update(analyse_sources(points, values, weights))
    return result


def holds(values, weights):
    names = sorted(values)
    lines = []
    for name in names:
        lines.append(f"vhold_{name} {node(name)} vss 0\n")
        lines.append(f"vweight_{name} weight_{name} vss 0\n")
    terms = " + ".join(f"v(weight_{name})*i(vhold_{name})" for name in names)
    lines.append(f"bfrequency out vss v = {terms}\n")
    lines.append(".control\n")
    lines.append(f"set held = ( {' '.join(names)} )\n")
    for name in names:
        # compose reads "1 -2" as the one value -1, so every value is bracketed
        lines.append(f"compose hold_{name} values {' '.join(f'({value:.9g})' for value in values[name])}\n")
        lines.append(f"compose weight_{name} values {' '.join(f'({value:.9g})' for value in weights[name])}\n")
    lines.append(".endc\n")
    return "".join(lines)


def sources_run(bench, base, values, weights):
    control = {"points": POINTS, "low": NOISE_FREQUENCIES[0], "high": NOISE_FREQUENCIES[-1]}
    bench.run(RING / "sources.sp", "sources", {"params.spice": params(base, control), "holds.spice": holds(values, weights),
                                                "start.spice": ""})
    points = []
    for index in range(POINTS):
        vectors = raw.read(bench.folder / f"noise{index}.raw")
        frequency = vectors.get("frequency")
        if frequency is None or frequency.size != len(NOISE_FREQUENCIES) or \
                not np.allclose(frequency, NOISE_FREQUENCIES, rtol=1e-6):
            raise SystemExit(f"noise point {index} has the wrong frequencies")
        points.append([noise_sources.devices(vectors, k) for k in range(len(NOISE_FREQUENCIES))])
    return points


def netlist_devices():
    """Drain and source of every ring device, by its flattened name."""
    text = (ROOT / "build" / "netlist" / "ring.spice").read_text()
    table = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Nn" and len(words) > 4:
            table[f"n.xring.{words[0].lower()}"] = (words[1].lower(), words[3].lower())
    if not table:
        raise SystemExit("no devices in the ring netlist")
    return table


def flicker_signs(terminals, values, weights):
    """Sign of each ring device's flicker amplitude at the output over the cycle.

    The amplitude follows the weight difference across the device and the
    direction of its current. A device between free or static nodes reaches
    the output through a fixed path, so its sign holds.
    """
    zero = np.zeros(POINTS)
    signs = {}
    for name, (drain, source) in terminals.items():
        difference = weights.get(drain, zero) - weights.get(source, zero)
        if drain in values and source in values:
            current = np.sign(values[drain] - values[source])
        else:
            current = np.ones(POINTS)
        signs[name] = np.where(difference == 0, 1, np.sign(difference)) * np.where(current == 0, 1, current)
    return signs


def analyse_sources(points, values, weights):
    """Frequency noise (rad^2/s^2/Hz) at each analysis frequency, split by where it enters.

    The ring's stages are every device on a switching node. Its mirror is the
    rest of the ring (the replica and band cells on x and ng), which moves
    every stage alike, as vctrl does. The bias block reaches the ring through
    nbias and its low-pass.
    """
    terminals = netlist_devices()
    switching = set(values) - {"x", "ng"}
    signs = flicker_signs(terminals, values, weights)
    spectra = {}
    for index, frequency in enumerate(NOISE_FREQUENCIES):
        at = [point[index] for point in points]
        ring_devices = [{name: power for name, power in point.items() if name.startswith(("n.xring.", "r.xring."))}
                        for point in at]
        missing = set(terminals) - set(ring_devices[0])
        if missing:
            raise SystemExit(f"the noise run lists no contribution of {', '.join(sorted(missing))}")
        every = {name: signs.get(name, np.ones(POINTS)) for name in ring_devices[0]}
        white, flicker = noise_sources.frequency_noise(ring_devices, every)
        stage = {name for name in white if name in terminals and switching & set(terminals[name])}
        bias = sum(np.mean([point[name][0] for point in at]) for name in at[0] if name.startswith(("n.xbias.", "r.xbias.")))
        spectra[frequency] = {
            "stage": (sum(white[name] for name in stage), sum(flicker[name] for name in stage)),
            "mirror": (sum(white[name] for name in white if name not in stage),
                       sum(flicker[name] for name in flicker if name not in stage)),
            "bias": bias,
        }
    return {"spectra": spectra}


def split(spectra, part):
    """White level at the lowest frequency, and the flicker corner with its measured slope."""
    low, middle = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[1]
    white, flicker = spectra[low][part]
    exponent = math.log10(flicker / spectra[middle][part][1]) / math.log10(middle / low)
    return white, noise_sources.flicker_corner(white, flicker, low, exponent), exponent


def ring_figures(result):
    spectra = result["spectra"]
    low, high = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]
    whole = {frequency: {"ring": tuple(a + b for a, b in zip(levels["stage"], levels["mirror"]))}
             for frequency, levels in spectra.items()}
    white, corner, exponent = split(whole, "ring")
    stage_white, stage_corner, _ = split(spectra, "stage")
    mirror_white, mirror_corner, _ = split(spectra, "mirror")
    sensitivity = result["sensitivity"]
    figures = {
        "ring_frequency_ghz": 1e-9 / result["period"],
        "ring_vctrl_v": result["vctrl"],
        "nbias_v": result["nbias"],
        "ring_dbc_1mhz": noise_sources.white_dbc(white, 1e6),
        "ring_flicker_corner_hz": corner,
        "ring_flicker_exponent": exponent,
        "ring_white_flatness": whole[high]["ring"][0] / whole[low]["ring"][0],
        "ring_stage_dbc_1mhz": noise_sources.white_dbc(stage_white, 1e6),
        "ring_stage_flicker_corner_hz": stage_corner,
        "ring_mirror_dbc_1mhz": noise_sources.white_dbc(mirror_white, 1e6),
        "ring_mirror_flicker_corner_hz": mirror_corner,
        "ring_mirror_hz2_per_hz": mirror_white / (2 * math.pi) ** 2,
    }
    for name in ("p1", "vt1", "vb1"):
        figures[f"isf_{name}_rms_rad_per_fc"] = float(np.sqrt(np.mean(sensitivity[name][1] ** 2))) * 1e-15
    figures["isf_p1_dc_rad_per_fc"] = float(np.mean(sensitivity["p1"][1])) * 1e-15
    for name in ("x", "ng"):
        figures[f"isf_{name}_rad_per_fc"] = result["mirrors"][name] * 1e-15
    figures["kick_doubled_per_charge_ratio"] = result["linearity"]
    for frequency in NOISE_FREQUENCIES:
        megahertz = int(round(frequency / 1e6))
        figures[f"bias_dbc_{megahertz}mhz"] = noise_sources.white_dbc(spectra[frequency]["bias"], frequency)
        figures[f"bias_hz2_per_hz_{megahertz}mhz"] = spectra[frequency]["bias"] / (2 * math.pi) ** 2
    return figures


# pump

def pump(bench, preset, vcp):
    code = preset.pump_code
    bits = {f"bit{bit}": code >> bit & 1 for bit in range(6)}
    text = bench.run(PUMP / "noise.sp", "pump", {"params.spice": params(bits | {"vcp": vcp})})
    vectors = raw.read(bench.folder / "pump_noise.raw")
    frequency = raw.vector(vectors, "frequency")
    levels = {}
    for offset in (1e6, 1e7):
        index = int(np.argmin(np.abs(frequency - offset)))
        if abs(frequency[index] / offset - 1) > 1e-6:
            raise SystemExit(f"the pump's noise run has no point at {offset:g} Hz")
        contributions = noise_sources.devices(vectors, index)
        total = float(raw.vector(vectors, "onoise_spectrum")[index]) ** 2
        flicker = sum(slow for _, slow in contributions.values())
        levels[offset] = (total - flicker, flicker)
    white, flicker = levels[1e6]
    exponent = math.log10(levels[1e6][1] / levels[1e7][1])
    up_rise, up_fall, dn_rise, dn_fall = (figure(text, name) for name in ("up_rise_s", "up_fall_s", "dn_rise_s", "dn_fall_s"))
    both_on = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if not 0 < both_on < REFERENCE_PERIOD / 4:
        raise SystemExit(f"the pfd's reset pulse reads {both_on * 1e12:.1f} ps")
    duty = both_on / REFERENCE_PERIOD
    averaged, corner = noise_sources.windowed(white, flicker, 1e6, exponent, duty)
    return {
        "pump_code": code,
        "pump_vcp_v": vcp,
        "pump_on_net_ua": figure(text, "pump_on_net_ua"),
        "pump_on_white_a2_per_hz": white,
        "pump_on_flicker_corner_hz": noise_sources.flicker_corner(white, flicker, 1e6, exponent),
        "pump_flicker_exponent": exponent,
        "reset_both_on_ps": both_on * 1e12,
        "pump_duty": duty,
        "pump_noise_a2_per_hz": averaged,
        "pump_flicker_corner_hz": corner,
    }


def measure(bench, preset):
    """Every noise figure at the preset's band and control voltage."""
    nbias = figure(bench.run(RING / "bias_point.sp", "bias_point", {}), "nbias_v")
    result = ring(bench, preset, nbias)
    return ring_figures(result) | pump(bench, preset, result["vctrl"])


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], help="a corner parameter, as NAME=VALUE")
    parser.add_argument("--out", help="run folder (default build/runs/noise-CORNER)")
    arguments = parser.parse_args()
    overrides = dict(item.split("=", 1) for item in arguments.set)
    bench = Bench(arguments.corner, overrides, arguments.out)
    figures = measure(bench, presets.preset(arguments.corner, CHANNEL))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for label, seconds in bench.cpu.items():
        print(f"cpu_{label}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(bench.cpu.values()):.1f}")


if __name__ == "__main__":
    main()
