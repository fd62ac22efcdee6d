"""The lane clock through a wake, on transistors at one corner, inside the model bench's run folder.

The logic holds the cancellation path through standby and for the whole
wake: it releases the auxiliary line's bypass and the integrator's reset,
and then enables the correction, only once the loop is locked after its gear
shift, some hundreds of reference cycles after the wake (Control logic, wake
sequence). Two runs follow the two events at which the lane can lose the
ring: the wake itself, and the enable.

Through standby the servo's capacitor keeps the voltage at which the servo
loop had settled, where the integrator, released from its centre with the
ring running, holds still there. The path's start runs find a voltage from
the integrator's slope over the ring's first nanoseconds, with the integrator
released through the ring's start-up, whose step takes it 40 to 60 mV off
its centre, so at that voltage the integrator holds still off its centre. A
settle run therefore holds the integrator's reset through the ring's
start-up as the logic does, releases it once the ring runs, reads the
integrator's slope from its centre with the correction disabled, and moves
the servo by it along the start runs' slope per volt. A run of 100 us with
the ring stopped then gives the servo's droop through standby.

The wake run starts from the operating point with the ring stopped, as it
stands after a standby, with the path held as the logic holds it and the
servo where the standby left it. The ring is enabled and lane edges are
counted against ring edges.

The enable run starts as the settle run, with the servo where the standby
left it and the integrator's reset released once the ring runs; the
correction is then enabled and lane edges are counted again.
"""

import numpy as np

from benches import path
from measure import lock, raw
from measure import wake as follow

DECK = "wake"
REFERENCE_PERIOD = 4e-9
WAKE = 0.15e-9
# reference cycles counted from the wake and from the enable: the lane stopped 6 to 11 ns after a wake
# when the path had no controls, and an enable that meets an unsettled integrator moves the correction
# current by some millivolts a nanosecond; at ff the runs take 1 ps steps and about 10 CPU-seconds a
# nanosecond, so the two windows are as long as the bench's cost allows (--wake-cycles for longer runs)
WAKE_CYCLES = 6
ENABLE_CYCLES = 6
# the integrator's reset holds it at its centre through the ring's start-up (the ring's taps reach
# their swing within about 2 ns of the wake) and is released at RELEASE_AT; the settle run reads the
# integrator's slope from SLOPE_FROM, once the release's own step has passed, to ENABLE_AT, where the
# correction is enabled and the vga's held inputs have tracked the integrator for 10 ns (they follow it
# within about 3 ns at ff)
RELEASE_AT = 6e-9
SLOPE_FROM = 8e-9
ENABLE_AT = 16e-9
# the window opens at the ring's fourth edge, once the start-up's first cycles have passed
FIRST_COUNTED_EDGE = 3
# the lane follows P0 by the delay stage and buffer, about 0.5 ns
TAIL = 1e-9
STANDBY = 100e-6
STANDBY_STEP = 1e-6
# a time past every run's end, for a control that the run never moves
NEVER = 1.0
# a run whose stop falls on the step grid that the breakpoints set can end with "timestep too small" at
# its last point (at tt 25.15 ns at 2 ps stopped there, 25.1503 ns ran), so every stop sits this far off it
STOP_OFFSET = 0.3e-12


def controls(bypass, release=NEVER, cancel_on=NEVER, wake=WAKE):
    """The ring enabled at wake, the auxiliary line's bypass held (1) or released (0) through the run, the
    integrator's reset released at release and the correction enabled at cancel_on."""
    return f".param wake={wake:g} bypass_held={bypass} reset_off={release:g} cancel_on={cancel_on:g}\n"


def run_deck(bench, text, stop):
    """The wake deck at the corner's first step, and once more at 1 ps if a 2 ps run stops."""
    step = path.first_step(bench.corner)
    while True:
        bench.write("wake_params.spice", text + f".csparam tstop={stop + STOP_OFFSET:.8g}\n.csparam tmax={step:g}\n")
        try:
            bench.run(DECK)
            return step
        except SystemExit as failure:
            if step <= path.RETRY_STEP:
                raise
            print(f"* wake run stopped at {step * 1e12:g} ps, rerun at {path.RETRY_STEP * 1e12:g} ps "
                  f"({str(failure).splitlines()[0]})")
            step = path.RETRY_STEP


def standby(bench, codes, servo):
    """The servo after 100 us with the ring stopped, from its working point."""
    bench.write("start.spice", f".ic v({path.SERVO_NODE})={servo:.6f}\n")
    bench.write("wake_params.spice", codes + controls(1, wake=NEVER)
                + f".csparam tstop={STANDBY:g}\n.csparam tmax={STANDBY_STEP:g}\n")
    bench.run(DECK)
    vectors = raw.read(bench.folder / "wake.raw")
    time = raw.vector(vectors, "time")
    if time[-1] < STANDBY * (1 - 1e-9):
        raise SystemExit(f"standby run: ended at {time[-1] * 1e6:.3f} us")
    return float(raw.vector(vectors, path.SERVO_NODE)[-1])


def count(bench, vectors, name, opened, stop):
    """Lane edges against ring edges from the ring's fourth edge after a time to the run's stop."""
    time = raw.vector(vectors, "time")
    if time[-1] < stop + TAIL * (1 - 1e-6):
        raise SystemExit(f"{name} run: ended at {time[-1] * 1e9:.3f} ns")
    ring = lock.rising_edges(time, path.differential(vectors, "p0", "n0"), 0.0)
    lane = lock.rising_edges(time, raw.vector(vectors, "clk_out"), bench.vdd / 2)
    after = ring[ring > opened]
    if after.size <= FIRST_COUNTED_EDGE:
        raise SystemExit(f"{name} run: the ring made {after.size} edges after {opened * 1e9:.2f} ns")
    start = after[FIRST_COUNTED_EDGE]
    try:
        result = follow.follow(ring, lane, start, stop)
    except follow.WakeError as error:
        raise SystemExit(f"{name} run: {error}") from None
    print(f"{name}_counted_cycles = {(stop - start) / REFERENCE_PERIOD:.2f}")
    print(f"{name}_ring_edges = {result.ring_edges}")
    print(f"{name}_lane_edges = {result.lane_edges}")
    print(f"{name}_ring_period_ps = {result.period * 1e12:.3f}")
    print(f"{name}_lane_longest_gap_periods = {result.longest_gap:.3f}")
    print(f"{name}_lane_shortest_gap_periods = {result.shortest_gap:.3f}")
    print(f"{name}_lane_slip_edges = {result.slip}")
    print(f"{name}_lane_last_edge_ns = {result.last_lane_edge * 1e9:.3f}")
    icorr = raw.vector(vectors, "icorr")
    output = path.differential(vectors, "phase_p", "phase_n")
    gates = path.differential(vectors, "xvga.gate_p", "xvga.gate_n")
    for mark, at in (("start", start), ("end", stop)):
        print(f"{name}_icorr_{mark}_v = {float(np.interp(at, time, icorr)):.4f}")
        print(f"{name}_integrator_{mark}_mv = {float(np.interp(at, time, output)) * 1e3:.2f}")
        print(f"{name}_vga_input_{mark}_mv = {float(np.interp(at, time, gates)) * 1e3:.2f}")
    return result


def integrator_slope(vectors, start, stop):
    """Slope of the integrator's differential output over whole ring cycles between two times (V/s)."""
    middles, means = path.cycle_means(vectors, path.differential(vectors, "phase_p", "phase_n"), start)
    inside = middles <= stop
    if inside.sum() < 8:
        raise SystemExit(f"the settle run holds {inside.sum()} ring cycles between {start * 1e9:.1f} and "
                         f"{stop * 1e9:.1f} ns")
    return float(np.polyfit(middles[inside], means[inside], 1)[0])


def settle(bench, codes, servo, common, per_servo):
    """The servo at which the integrator, released from its centre once the ring runs, holds still."""
    bench.write("start.spice", path.held(bench, servo, common))
    run_deck(bench, codes + controls(0, RELEASE_AT), ENABLE_AT)
    slope = integrator_slope(raw.read(bench.folder / "wake.raw"), SLOPE_FROM, ENABLE_AT)
    settled = servo - slope / per_servo
    if not path.SERVO_LIMITS[0] * bench.vdd < settled < path.SERVO_LIMITS[1] * bench.vdd:
        raise SystemExit(f"settle run: the servo has no working point ({slope * 1e-6:.4f} mV/ns at {servo:.5f} V)")
    print(f"wake_settle_slope_mv_per_ns = {slope * 1e-6:.4f}")
    print(f"wake_servo_v = {settled:.5f}")
    return settled


def measure(bench, band, vctrl, vga_code, wake_cycles=WAKE_CYCLES, enable_cycles=ENABLE_CYCLES):
    """Lane edges against ring edges from a wake with the path held, and from the correction's enable."""
    servo, common, _, per_servo = path.servo_point(bench, band, vctrl, vga_code)
    codes = path.code_parameters(band, vga_code) + f".param lock_vctrl={vctrl:.6f}\n"
    servo = settle(bench, codes, servo, common, per_servo)
    held = standby(bench, codes, servo)
    print(f"wake_servo_standby_droop_mv = {(held - servo) * 1e3:.4f}")

    # the wake, with bypass, reset and the disabled correction held through the run
    stop = WAKE + wake_cycles * REFERENCE_PERIOD
    bench.write("start.spice", f".ic v({path.SERVO_NODE})={held:.6f}\n")
    step = run_deck(bench, codes + controls(1), stop + TAIL)
    print(f"wake_step_ps = {step * 1e12:g}")
    woken = count(bench, raw.read(bench.folder / "wake.raw"), "wake", WAKE, stop)

    # the enable, with the bypass released, the integrator released from its centre once the ring runs
    stop = ENABLE_AT + enable_cycles * REFERENCE_PERIOD
    bench.write("start.spice", path.held(bench, held, common))
    step = run_deck(bench, codes + controls(0, RELEASE_AT, ENABLE_AT), stop + TAIL)
    print(f"enable_step_ps = {step * 1e12:g}")
    print(f"enable_at_ns = {ENABLE_AT * 1e9:.2f}")
    vectors = raw.read(bench.folder / "wake.raw")
    print(f"enable_integrator_slope_mv_per_ns = {integrator_slope(vectors, SLOPE_FROM, ENABLE_AT) * 1e-6:.4f}")
    enabled = count(bench, vectors, "enable", ENABLE_AT, stop)

    # the rows' figures, over both runs
    print(f"lane_longest_gap_periods = {max(woken.longest_gap, enabled.longest_gap):.3f}")
    print(f"lane_shortest_gap_periods = {min(woken.shortest_gap, enabled.shortest_gap):.3f}")
    return woken, enabled
