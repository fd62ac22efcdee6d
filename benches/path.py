"""The cancellation path on transistors at one corner, inside the model bench's run folder.

Two short runs from the operating point find the servo voltage, the trim of
the auxiliary line's delay, at which the integrator's output holds still once
the ring runs. The servo is far too slow to settle within a run, so its node
is held at that voltage from the operating point on. The ring starts from its
enable in every run, so the measuring run repeats the start runs' first
nanoseconds: with the servo node at that voltage, and the vga's coupled
inputs preset against the start-up step that the integrator takes, the
integrator, servo, vga inputs and correction current sit at their working
point once the ring has started. A charge kick then goes into ring stage 0,
another into stage 2, and the control voltage carries one period of a
50 MHz tone.
"""

import math
import re
from pathlib import Path

import numpy as np

from measure import lock, noise_sources, path, raw
from model.jitter import log_interpolate
from model.noise import ring_timing

ROOT = Path(__file__).resolve().parent.parent

DECK = "path"
VGA_DEFAULT = ROOT / "logic" / "vga_default.svh"
CARRIER_HZ = 4.3125e9
# first guess of the servo voltage as a fraction of vdd (typical's working point), and the integrator's
# slope per volt of servo from the typical corner, for the second start run; a higher trim speeds the
# line, which raises the slope
SERVO_GUESS = 0.41
SLOPE_PER_SERVO = 4.2e8
SERVO_NODE = "trim"
# integrator outputs and summing nodes held balanced at their typical common modes (fractions of vdd) for
# the operating point, where the stopped ring would drive the integrator to a rail
OUTPUT_COMMON = 0.61
SUMMING_COMMON = 0.51
START_STOP = 5e-9
# the servo amplifier's output swing, as fractions of vdd
SERVO_LIMITS = (0.15, 0.9)
# start runs stop once the slope is under 0.2 mV/ns, 8 mV over the measuring run; six at most
SLOPE_SETTLED = 2e-4 / 1e-9
MAX_START_RUNS = 6
# the slope is read after the ring's start-up has left the integrator
SLOPE_FROM = 2.5e-9
# 2 ps steps: edge times agree with 1 ps steps within 10 fs at tt; at ff the ring decks stop with
# "timestep too small" at the bias block's enable inverter at 2 ps, so ff starts at 1 ps; a run that
# still stops is run once more at 1 ps
STEP = 2e-12
RETRY_STEP = 1e-12
FIRST_STEPS = {"ff": RETRY_STEP}


def first_step(corner):
    """The largest time step that a ring deck starts with at this corner."""
    return FIRST_STEPS.get(corner, STEP)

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


def control_parameters(stop, measuring, step=STEP):
    return f".csparam tstop={stop:.6g}\n.csparam tmax={step:g}\n.csparam measuring={measuring}\n"


def run_deck(bench, codes, stop, measuring):
    """The path's deck at the corner's first step, and once more at 1 ps if a 2 ps run stops."""
    step = first_step(bench.corner)
    bench.write("path_params.spice", codes + control_parameters(stop, measuring, step))
    try:
        bench.run(DECK)
    except SystemExit as failure:
        if step <= RETRY_STEP:
            raise
        print(f"* path run stopped at {step * 1e12:g} ps, rerun at {RETRY_STEP * 1e12:g} ps "
              f"({str(failure).splitlines()[0]})")
        bench.write("path_params.spice", codes + control_parameters(stop, measuring, RETRY_STEP))
        bench.run(DECK)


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


def early_mean(vectors, node):
    """A node's mean over the three ring cycles after the start-up, before the slope has moved it."""
    return float(np.mean(cycle_means(vectors, raw.vector(vectors, node), SLOPE_FROM)[1][:3]))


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
    nodes = {SERVO_NODE: servo, "phase_p": output, "phase_n": output, "xtia.sum_p": summing,
             "xtia.sum_n": summing} | (extra or {})
    return "".join(f".ic v({node})={value:.6f}\n" for node, value in nodes.items())


def secant_zero(servo_a, slope_a, servo_b, slope_b):
    """The servo voltage at which the integrator's slope would vanish, on the line through two runs,
    wherever it lies."""
    if slope_b == slope_a or (slope_b - slope_a) / (servo_b - servo_a) <= 0:
        raise SystemExit(f"the servo does not move the integrator the right way: {slope_a * 1e-6:.3f} mV/ns at "
                         f"{servo_a:.4f} V, {slope_b * 1e-6:.3f} mV/ns at {servo_b:.4f} V")
    return servo_b - slope_b * (servo_b - servo_a) / (slope_b - slope_a)


def secant(bench, servo_a, slope_a, servo_b, slope_b):
    """The secant's zero, which must lie within the servo's swing."""
    servo = secant_zero(servo_a, slope_a, servo_b, slope_b)
    if not SERVO_LIMITS[0] * bench.vdd < servo < SERVO_LIMITS[1] * bench.vdd:
        raise SystemExit(f"the servo has no working point: {slope_a * 1e-6:.3f} mV/ns at {servo_a:.4f} V, "
                         f"{slope_b * 1e-6:.3f} mV/ns at {servo_b:.4f} V")
    return servo


def run_start(bench, name, servo, band, vga_code, vctrl, common=None):
    bench.write("stimulus.spice", f"vtune tune vss {vctrl:.6f}\n")
    bench.write("start.spice", held(bench, servo, common))
    run_deck(bench, code_parameters(band, vga_code), START_STOP, 0)
    kept = bench.folder / f"{name}.raw"
    (bench.folder / "path.raw").replace(kept)
    return raw.read(kept)


def servo_point(bench, band, vctrl, vga_code):
    """The servo voltage at which the integrator holds still once the ring runs, from secant steps over
    short start runs, with the common modes, the vectors of the last run and the integrator's slope per
    volt of servo (V/s per V) between the last two runs."""
    servo_a = SERVO_GUESS * bench.vdd
    first = run_start(bench, "path_start_a", servo_a, band, vga_code, vctrl)
    slope_a = output_slope(first)
    servo_b = servo_a - slope_a / SLOPE_PER_SERVO
    common = common_modes(first)
    second = run_start(bench, "path_start_b", servo_b, band, vga_code, vctrl, common)
    slope_b = output_slope(second)
    slopes = [slope_a, slope_b]
    # more start runs where the trim bends, each a secant step from the last two
    for name in [f"path_start_{letter}" for letter in "cdefgh"][:MAX_START_RUNS - 2]:
        if abs(slope_b) < SLOPE_SETTLED:
            break
        servo_c = secant(bench, servo_a, slope_a, servo_b, slope_b)
        second = run_start(bench, name, servo_c, band, vga_code, vctrl, common)
        servo_a, slope_a, servo_b, slope_b = servo_b, slope_b, servo_c, output_slope(second)
        slopes.append(slope_b)
    if abs(slope_b) >= SLOPE_SETTLED:
        raise SystemExit(f"the servo does not settle: {slope_b * 1e-6:.3f} mV/ns after {len(slopes)} start runs "
                         f"({' '.join(f'{slope * 1e-6:.3f}' for slope in slopes)} mV/ns)")
    servo = secant(bench, servo_a, slope_a, servo_b, slope_b)
    print(f"path_servo_v = {servo:.5f}")
    print(f"path_start_slopes_mv_per_ns = {' '.join(f'{slope * 1e-6:.4f}' for slope in slopes)}")
    per_servo = (slope_b - slope_a) / (servo_b - servo_a)
    print(f"path_servo_slope_mv_per_ns_per_v = {per_servo * 1e-6:.3f}")
    return servo, common, second, per_servo


def measure(bench, band, vctrl, gain_hz_per_v, vga_code):
    """The path's gain on the tone, its residual after each kick, and the figures behind them."""
    servo, common, second, _ = servo_point(bench, band, vctrl, vga_code)

    # measuring run: the vga's coupled inputs start as far below their reference as the start-up
    # step of the last start run took them above it, read before that run's own slope moved them
    reference = early_mean(second, "xvga.vref")
    gates = {node: 2 * reference - early_mean(second, node) for node in ("xvga.gate_p", "xvga.gate_n")}
    kick0, period = next_crossing(second, "p0", "n0", KICK_STAGE0_AFTER)
    kick2, _ = next_crossing(second, "p2", "n2", KICK_STAGE2_AFTER)
    amplitude = EXCURSION * CARRIER_HZ * 2 * math.pi * TONE_HZ / gain_hz_per_v
    bench.write("stimulus.spice", tone_source(vctrl, amplitude) + kick_source("stage0", "p0", kick0, KICK_CHARGE)
                + kick_source("stage2", "p2", kick2, KICK_CHARGE))
    bench.write("start.spice", held(bench, servo, common, gates))
    run_deck(bench, code_parameters(band, vga_code), RUN_STOP, 1)
    vectors = raw.read(bench.folder / "path.raw")
    time = raw.vector(vectors, "time")
    source = lock.rising_edges(time, differential(vectors, "p0", "n0"), 0.0)
    output = lock.rising_edges(time, raw.vector(vectors, "clk_out"), bench.vdd / 2)
    output = output[output > REFERENCE[0]]
    try:
        source, output = path.pair_edges(source, output, path.centred_lag(source, output, LEAST_LAG))
        ring = path.excursion(source, *REFERENCE)
        correction = path.correction(source, output, *REFERENCE)
        gain = path.modulation_gain(source, ring, correction, TONE_HZ, TONE_START, TONE_STOP)
        kicks = {stage: path.kick_residual(source, ring, correction, at, SETTLE, SPAN)
                 for stage, at in (("stage0", kick0), ("stage2", kick2))}
    except path.PathError as error:
        raise SystemExit(f"path run: {error}") from None
    ring_tone = path.tone(source, ring, TONE_HZ, TONE_START, TONE_STOP)
    middles, means = cycle_means(vectors, differential(vectors, "phase_p", "phase_n"), REFERENCE[0])
    try:
        output_tone = path.tone(middles, means, TONE_HZ, TONE_START, TONE_STOP)
    except path.PathError as error:
        raise SystemExit(f"path run: {error}") from None
    tone_ps = abs(ring_tone) * 1e12
    print(f"path_ring_period_ps = {period * 1e12:.3f}")
    print(f"path_tone_mv = {amplitude * 1e3:.4f}")
    print(f"path_tone_ring_ps = {tone_ps:.4f}")
    print(f"path_gain = {abs(gain):.4f}")
    print(f"path_gain_phase_deg = {math.degrees(math.atan2(gain.imag, gain.real)):.2f}")
    for stage, (residual, ring_step) in kicks.items():
        print(f"kick_{stage}_ring_ps = {ring_step * 1e12:.4f}")
        print(f"kick_{stage}_residual_pct = {residual * 100:.2f}")
    print(f"path_integrator_mv_per_ps = {abs(output_tone / ring_tone) * 1e-9:.5f}")
    _, servo_means = cycle_means(vectors, raw.vector(vectors, SERVO_NODE), REFERENCE[0])
    print(f"path_servo_drift_mv = {(np.mean(servo_means[-3:]) - np.mean(servo_means[:3])) * 1e3:.3f}")
    signed = abs(gain) if gain.real > 0 else -abs(gain)
    return {"gain": signed, "phase": math.atan2(gain.imag, gain.real), "integrator": abs(output_tone / ring_tone),
            "servo": servo, "kicks": {stage: residual for stage, (residual, _) in kicks.items()},
            "kick_steps": {stage: ring_step for stage, (_, ring_step) in kicks.items()}}



# own noise: the integrator and vga from .noise, the auxiliary line from its impulse sensitivity

# 16 kicks, one every other ring cycle, 1/16 of a cycle later each time: the line forgets a kick
# within the cycle, and 2 fC stays within the ring's linear range
ISF_POINTS = 16
ISF_CHARGE = 2e-15
ISF_WARM_CYCLES = 10
ISF_STEP = 1.5e-12
ISF_TIMING_CYCLES = 4
# a twice-size stage over a ring stage: twice the devices, so twice the noise current power
NOISE_POWER_RATIO = 2.0


def noise(bench, vga_code):
    """Input-referred noise (V/sqrt(Hz), differential) of the integrator alone and with the vga, at
    1 to 100 MHz, and the integrator's transfer at the tone."""
    bench.write("path_params.spice", code_parameters(0, vga_code) + f".csparam tone={TONE_HZ:g}\n")
    log = bench.run("path_noise")
    match = re.search(r"(?m)^tia_transfer_at_tone = ([-+0-9.eE]+)", log)
    if not match:
        raise SystemExit("path noise: no integrator transfer at the tone")
    spectra = {}
    for name in ("tia_noise", "path_noise"):
        vectors = raw.read(bench.folder / f"{name}.raw")
        frequency = raw.vector(vectors, "frequency")
        spectra[name] = (frequency, raw.vector(vectors, "inoise_spectrum"))
    return float(match[1]), spectra


def isf_kicks(start, period):
    """Kicks from the first counted cycle's edge on, one every other cycle and 1/16 of a cycle later each
    time, as a current source and the kick times."""
    times = start + np.arange(ISF_POINTS) * (2 + 1 / ISF_POINTS) * period
    points = ["0 0"] + [f"{time - 1e-12:.6e} 0 {time:.6e} {{{ISF_CHARGE / 1e-12:.6e}*kick_scale}} {time + 1e-12:.6e} 0"
                        for time in times]
    return f"ikick_mid 0 xaux.mid_p pwl({' '.join(points)})\n", times


def auxiliary_sensitivity(bench, band, vctrl, servo):
    """rms over the cycle of the lo edge shift per unit charge at the line's stage a output (s/C), with
    the line's trim at the servo's working point."""
    stop = (ISF_WARM_CYCLES + 2 * ISF_POINTS + 3) * 1.1 / CARRIER_HZ
    base = (code_parameters(band, 0) + f".param lock_vctrl={vctrl:.6f}\n.param lock_trim={servo:.6f}\n"
            f".csparam tmax={ISF_STEP:g}\n")

    # a short first run times the kicks: the ring is periodic once warm, so later kicks follow its period
    timing_stop = (ISF_WARM_CYCLES + ISF_TIMING_CYCLES + 2) * 1.1 / CARRIER_HZ
    bench.write("path_params.spice", base + f".csparam tstop={timing_stop:.6g}\n.param kick_scale=0\n")
    bench.write("kicks.spice", "")
    bench.run("aux_isf")
    reference = raw.read(bench.folder / "aux_isf.raw")
    time = raw.vector(reference, "time")
    rising = lock.rising_edges(time, differential(reference, "p0", "n0"), 0.0)
    if rising.size < ISF_WARM_CYCLES + ISF_TIMING_CYCLES + 1:
        raise SystemExit("the auxiliary line's timing run holds too few ring cycles")
    period = float(np.mean(np.diff(rising[ISF_WARM_CYCLES:ISF_WARM_CYCLES + ISF_TIMING_CYCLES + 1])))
    kicks, times = isf_kicks(rising[ISF_WARM_CYCLES], period)
    base += f".csparam tstop={stop:.6g}\n"

    # the quiet run holds the kick sources at zero, so both runs step through the same breakpoints;
    # without them the quiet run's edges differed from the kicked run's by time-step noise alone (an
    # rms of 139 s/C at ff with doubled wire loads against 33 s/C on equal grids)
    bench.write("path_params.spice", base + ".param kick_scale=0\n")
    bench.write("kicks.spice", kicks)
    bench.run("aux_isf")
    reference = raw.read(bench.folder / "aux_isf.raw")
    time = raw.vector(reference, "time")
    bench.write("path_params.spice", base + ".param kick_scale=1\n")
    bench.run("aux_isf")
    kicked = raw.read(bench.folder / "aux_isf.raw")
    quiet = noise_sources.crossings(time, differential(reference, "lo_p", "lo_n"))
    moved = noise_sources.crossings(raw.vector(kicked, "time"), differential(kicked, "lo_p", "lo_n"))
    count = min(quiet.size, moved.size)
    try:
        steps = noise_sources.transient_steps(quiet[:count], moved[:count], times, period)
    except noise_sources.NoiseError as error:
        raise SystemExit(f"the auxiliary line's kicks: {error}") from None
    sensitivity = steps / ISF_CHARGE
    return float(np.sqrt(np.mean(sensitivity ** 2))), period


def vga_default(source=VGA_DEFAULT):
    """The vga code that the registers hold by default, from the generated header."""
    try:
        text = Path(source).read_text()
    except OSError:
        raise SystemExit(f"no vga default in {source}") from None
    match = re.search(r"VGA_CODE_DEFAULT\s*=\s*4'd(\d+)\s*;", text)
    if not match or not 0 <= int(match[1]) <= 15:
        raise SystemExit(f"no 4-bit VGA_CODE_DEFAULT in {source}")
    return int(match[1])


def own_noise(measured, transfer_at_tone, spectra, sensitivity, sources, carrier, frequency):
    """Output timing spectra (s^2/Hz) of the path's electronics and of its auxiliary line, before the
    path's own transfer.

    The discriminator turns a ring excursion at f into f / f_tone times its reading at the tone, so an
    input noise v(f) at the integrator reads as v / (K f / f_tone) of excursion, where K is the
    integrator's output per excursion at the tone over its transfer there. The line's stages make
    the ring stages' timing noise scaled by twice their impulse sensitivity's power ratio (two edges
    through four nodes against eight nodes a cycle) and their noise current's.
    """
    discriminator = measured["integrator"] / transfer_at_tone
    input_frequency, input_noise = spectra["path_noise"]
    # the source drives each side with half the differential input
    differential_noise = log_interpolate(frequency, list(zip(input_frequency, 2 * input_noise)))
    electronics = (differential_noise / (discriminator * frequency / TONE_HZ)) ** 2
    ring_sensitivity = sources["isf_p1_rms_rad_per_fc"] * 1e15 / (2 * math.pi * sources["ring_frequency_ghz"] * 1e9)
    ratio = 2 * (sensitivity / ring_sensitivity) ** 2 * NOISE_POWER_RATIO
    stages = ring_timing(frequency, sources["ring_stage_dbc_1mhz"], carrier, sources["ring_stage_flicker_corner_hz"])
    return {"electronics": electronics, "auxiliary": stages * ratio}, ratio
