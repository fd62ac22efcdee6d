"""The cancellation path on transistors at one corner, inside the model bench's run folder.

Two short runs from the operating point find the servo voltage at which the
integrator's output holds still once the ring runs. The ring starts from its
enable in every run, so the measuring run repeats the start runs' first
nanoseconds: with the servo node at that voltage, and the vga's coupled
inputs preset against the start-up step that the integrator takes, the
integrator, servo, vga inputs and correction current sit at their working
point once the ring has started. A charge kick then goes into ring stage 0,
another into stage 2, and the control voltage carries one period of a
50 MHz tone.
"""

import math
import numpy as np

from measure import lock, path, raw

DECK = "path"
CARRIER_HZ = 4.3125e9
# first guess of the servo voltage as a fraction of vdd (the injector's reference tap), and the
# integrator's slope per volt of servo from the typical corner, for the second start run
SERVO_GUESS = 0.571
SLOPE_PER_SERVO = -8.1e7
# integrator outputs and summing nodes held balanced at their typical common modes (fractions of vdd) for
# the operating point, where the stopped ring would drive the integrator to a rail
OUTPUT_COMMON = 0.61
SUMMING_COMMON = 0.51
START_STOP = 5e-9
# the slope is read after the ring's start-up has left the integrator
SLOPE_FROM = 2.5e-9
# 2 ps steps: edge times agree with 1 ps steps within 10 fs at tt
STEP = 2e-12

# measuring run: start-up as in the start runs, one kick each 7 ns apart, then one whole period of
# the tone and 2 ns after it; 41 ns in all, about the cost limit of the run
RUN_STOP = 41e-9
KICK_STAGE0_AFTER = 5.0e-9
KICK_STAGE2_AFTER = 12.0e-9
KICK_CHARGE = 20e-15
TONE_HZ = 50e6
TONE_START = 19e-9
TONE_STOP = TONE_START + 1 / TONE_HZ
# about 2.5 ps of ring excursion at every corner, small against the delay stage's range
EXCURSION = 2.5e-12
# the correction settles within 1.5 ns of a kick (delay stage pipeline and the path's low-pass);
# each step is a mean over 3 ns against the 3 ns before the kick
SETTLE = 1.5e-9
SPAN = 3e-9
# pairing: the lane edge follows its P0 edge by the delay stage and buffer, 0.45 to 0.55 ns
LEAST_LAG = 0.3e-9
REFERENCE = (2.2e-9, 4.9e-9)

def code_parameters(band, vga_code):
    bits = {f"band{bit}": band >> bit & 1 for bit in range(3)} | {f"vga{bit}": vga_code >> bit & 1 for bit in range(4)}
    return "".join(f".param {name}={value}\n" for name, value in bits.items())


def control_parameters(stop, measuring):
    return f".csparam tstop={stop:.6g}\n.csparam tmax={STEP:g}\n.csparam measuring={measuring}\n"


def tone_source(vctrl, amplitude, start=TONE_START, frequency=TONE_HZ, points=40):
    """The control voltage: steady, then one period of the tone, as a piecewise-linear source."""
    pairs = [(0.0, vctrl), (start, vctrl)]
    for index in range(1, points + 1):
        time = start + index / (points * frequency)
        pairs.append((time, vctrl + amplitude * math.sin(2 * math.pi * index / points)))
    return "vtune tune vss pwl(" + " ".join(f"{time:.6e} {value:.7f}" for time, value in pairs) + ")\n"


def kick_source(name, node, time, charge):
    """A triangular current pulse of 2 ps base carrying the charge into the node."""
    peak = charge / 1e-12
    return (f"ikick_{name} 0 {node} pwl(0 0 {time - 1e-12:.6e} 0 {time:.6e} {peak:.6e} "
            f"{time + 1e-12:.6e} 0)\n")


def differential(vectors, positive, negative):
    return raw.vector(vectors, positive) - raw.vector(vectors, negative)


def cycle_means(vectors, signal, start):
    """Mean of a signal over each whole ring cycle after a time, and the cycles' middle times, from an
    even 0.5 ps grid because the run's own steps crowd at the edges."""
    time = raw.vector(vectors, "time")
    edges = lock.rising_edges(time, differential(vectors, "p0", "n0"), 0.0)
    edges = edges[edges >= start]
    if edges.size < 4:
        raise SystemExit("the path's start run holds too few ring cycles after its start-up")
    means = []
    for first, last in zip(edges[:-1], edges[1:]):
        grid = np.linspace(first, last, 501)
        means.append(float(np.mean(np.interp(grid, time, signal))))
    return (edges[:-1] + edges[1:]) / 2, np.array(means)


def output_slope(vectors):
    """Slope of the integrator's differential output after the start-up (V/s), over whole ring cycles."""
    middles, means = cycle_means(vectors, differential(vectors, "phase_p", "phase_n"), SLOPE_FROM)
    return float(np.polyfit(middles, means, 1)[0])


def late_mean(vectors, node):
    """A node's mean over the start run's last three ring cycles."""
    return float(np.mean(cycle_means(vectors, raw.vector(vectors, node), SLOPE_FROM)[1][-3:]))


def common_modes(vectors):
    """The integrator's output and summing-node common modes at the end of a start run."""
    return {"phase_p": (late_mean(vectors, "phase_p") + late_mean(vectors, "phase_n")) / 2,
            "xtia.sum_p": (late_mean(vectors, "xtia.sum_p") + late_mean(vectors, "xtia.sum_n")) / 2}


def next_crossing(vectors, positive, negative, after):
    """Time of the first rising zero crossing of a differential pair after a time, from its last edges."""
    time = raw.vector(vectors, "time")
    edges = lock.rising_edges(time, differential(vectors, positive, negative), 0.0)
    if edges.size < 6:
        raise SystemExit(f"too few edges of {positive} in the path's start run")
    period = float(np.mean(np.diff(edges[-5:])))
    cycles = math.ceil((after - edges[-1]) / period)
    return edges[-1] + cycles * period, period


def held(bench, servo, common=None, extra=None):
    output = common["phase_p"] if common else OUTPUT_COMMON * bench.vdd
    summing = common["xtia.sum_p"] if common else SUMMING_COMMON * bench.vdd
    nodes = {"xtia.servo": servo, "phase_p": output, "phase_n": output, "xtia.sum_p": summing,
             "xtia.sum_n": summing} | (extra or {})
    return "".join(f".ic v({node})={value:.6f}\n" for node, value in nodes.items())


def run_start(bench, name, servo, band, vga_code, vctrl, common=None):
    bench.write("path_params.spice", code_parameters(band, vga_code) + control_parameters(START_STOP, 0))
    bench.write("stimulus.spice", f"vtune tune vss {vctrl:.6f}\n")
    bench.write("start.spice", held(bench, servo, common))
    bench.run(DECK)
    kept = bench.folder / f"{name}.raw"
    (bench.folder / "path.raw").replace(kept)
    return raw.read(kept)


def measure(bench, band, vctrl, gain_hz_per_v, vga_code):
    """The path's gain on the tone, its residual after each kick, and the figures behind them."""
    servo_a = SERVO_GUESS * bench.vdd
    first = run_start(bench, "path_start_a", servo_a, band, vga_code, vctrl)
    slope_a = output_slope(first)
    servo_b = servo_a - slope_a / SLOPE_PER_SERVO
    common = common_modes(first)
    second = run_start(bench, "path_start_b", servo_b, band, vga_code, vctrl, common)
    slope_b = output_slope(second)
    if slope_b == slope_a:
        raise SystemExit("the servo voltage does not move the integrator")
    servo = servo_b - slope_b * (servo_b - servo_a) / (slope_b - slope_a)
    if not 0.2 * bench.vdd < servo < 0.8 * bench.vdd or (slope_b - slope_a) / (servo_b - servo_a) >= 0:
        raise SystemExit(f"the servo has no working point: {slope_a * 1e-6:.3f} mV/ns at {servo_a:.4f} V, "
                         f"{slope_b * 1e-6:.3f} mV/ns at {servo_b:.4f} V")
    print(f"path_servo_v = {servo:.5f}")
    print(f"path_start_slopes_mv_per_ns = {slope_a * 1e-6:.4f} {slope_b * 1e-6:.4f}")

    # measuring run: the vga's coupled inputs start as far below their reference as the start-up
    # step of the second run took them above it
    reference = late_mean(second, "xvga.vref")
    gates = {node: 2 * reference - late_mean(second, node) for node in ("xvga.gate_p", "xvga.gate_n")}
    kick0, period = next_crossing(second, "p0", "n0", KICK_STAGE0_AFTER)
    kick2, _ = next_crossing(second, "p2", "n2", KICK_STAGE2_AFTER)
    amplitude = EXCURSION * CARRIER_HZ * 2 * math.pi * TONE_HZ / gain_hz_per_v
    bench.write("path_params.spice", code_parameters(band, vga_code) + control_parameters(RUN_STOP, 1))
    bench.write("stimulus.spice", tone_source(vctrl, amplitude) + kick_source("stage0", "p0", kick0, KICK_CHARGE)
                + kick_source("stage2", "p2", kick2, KICK_CHARGE))
    bench.write("start.spice", held(bench, servo, common, gates))
    bench.run(DECK)
    vectors = raw.read(bench.folder / "path.raw")
    time = raw.vector(vectors, "time")
    source = lock.rising_edges(time, differential(vectors, "p0", "n0"), 0.0)
    output = lock.rising_edges(time, raw.vector(vectors, "clk_out"), bench.vdd / 2)
    output = output[output > REFERENCE[0]]
    try:
        source, output = path.pair_edges(source, output, LEAST_LAG)
        ring = path.excursion(source, *REFERENCE)
        correction = path.correction(source, output, *REFERENCE)
        gain = path.modulation_gain(source, ring, correction, TONE_HZ, TONE_START, TONE_STOP)
        kicks = {stage: path.kick_residual(source, ring, correction, at, SETTLE, SPAN)
                 for stage, at in (("stage0", kick0), ("stage2", kick2))}
    except path.PathError as error:
        raise SystemExit(f"path run: {error}") from None
    tone_ps = abs(path.tone(source, ring, TONE_HZ, TONE_START, TONE_STOP)) * 1e12
    print(f"path_ring_period_ps = {period * 1e12:.3f}")
    print(f"path_tone_mv = {amplitude * 1e3:.4f}")
    print(f"path_tone_ring_ps = {tone_ps:.4f}")
    print(f"path_gain = {abs(gain):.4f}")
    print(f"path_gain_phase_deg = {math.degrees(math.atan2(gain.imag, gain.real)):.2f}")
    for stage, (residual, ring_step) in kicks.items():
        print(f"kick_{stage}_ring_ps = {ring_step * 1e12:.4f}")
        print(f"kick_{stage}_residual_pct = {residual * 100:.2f}")
    signed = abs(gain) if gain.real > 0 else -abs(gain)
    return {"gain": signed, "phase": math.atan2(gain.imag, gain.real),
            "kicks": {stage: residual for stage, (residual, _) in kicks.items()}}

