"""The lane clock through a wake, on transistors at one corner, inside the model bench's run folder.

The deck starts from the operating point with the ring stopped, as it stands
after a standby, and every node but the servo's is left where that point puts
it. The servo's capacitor holds its voltage through standby, so a first run of
100 us with the ring stopped starts it at the working point that the path's
start runs find, and the wake run starts it where that standby left it, with
the hold's leakage at the corner taken in. The ring is enabled, and the
path's controls are released in the logic's order and at its spacing of 16
reference cycles, from the wake on: the loop's gear shift, which comes first
in the logic, has no part here with the control voltage held at the lock
point.
"""

import numpy as np

from benches import path
from measure import lock, raw
from measure import wake as follow

DECK = "wake"
REFERENCE_PERIOD = 4e-9
WAKE = 0.15e-9
COUNTED_CYCLES = 100
PATH_CYCLES = 16
# the window opens at the ring's fourth edge, once the start-up's first cycles have passed
FIRST_COUNTED_EDGE = 3
# the lane follows P0 by the delay stage and buffer, about 0.5 ns
TAIL = 1e-9
STEP = 2e-12
RETRY_STEP = 1e-12
STANDBY = 100e-6
STANDBY_STEP = 1e-6
# a time past every run's end, for the sources of a run that stays in standby
NEVER = 1.0


def timing(wake=WAKE):
    bypass_off = wake + PATH_CYCLES * REFERENCE_PERIOD
    reset_off = bypass_off + PATH_CYCLES * REFERENCE_PERIOD
    cancel_on = reset_off + PATH_CYCLES * REFERENCE_PERIOD
    return (f".param wake={wake:g} bypass_off={bypass_off:g} reset_off={reset_off:g} cancel_on={cancel_on:g}\n",
            {"bypass_off": bypass_off, "reset_off": reset_off, "cancel_on": cancel_on})


def run_deck(bench, text, stop):
    """The wake deck at 2 ps, and once more at 1 ps if it stops."""
    for step in (STEP, RETRY_STEP):
        bench.write("wake_params.spice", text + f".csparam tstop={stop:.6g}\n.csparam tmax={step:g}\n")
        try:
            bench.run(DECK)
            return step
        except SystemExit as failure:
            if step <= RETRY_STEP:
                raise
            print(f"* wake run stopped at {step * 1e12:g} ps, rerun at {RETRY_STEP * 1e12:g} ps "
                  f"({str(failure).splitlines()[0]})")


def standby(bench, codes, servo):
    """The servo after 100 us with the ring stopped, from its working point."""
    bench.write("start.spice", f".ic v({path.SERVO_NODE})={servo:.6f}\n")
    bench.write("wake_params.spice", codes + timing(NEVER)[0]
                + f".csparam tstop={STANDBY:g}\n.csparam tmax={STANDBY_STEP:g}\n")
    bench.run(DECK)
    vectors = raw.read(bench.folder / "wake.raw")
    time = raw.vector(vectors, "time")
    if time[-1] < STANDBY * (1 - 1e-9):
        raise SystemExit(f"standby run: ended at {time[-1] * 1e6:.3f} us")
    return float(raw.vector(vectors, path.SERVO_NODE)[-1])


def measure(bench, band, vctrl, vga_code):
    """Lane edges against ring edges over 100 reference cycles from the wake."""
    servo, _, _ = path.servo_point(bench, band, vctrl, vga_code)
    codes = path.code_parameters(band, vga_code) + f".param lock_vctrl={vctrl:.6f}\n"
    held = standby(bench, codes, servo)
    stop = WAKE + COUNTED_CYCLES * REFERENCE_PERIOD
    release, times = timing()
    bench.write("start.spice", f".ic v({path.SERVO_NODE})={held:.6f}\n")
    step = run_deck(bench, codes + release, stop + TAIL)
    vectors = raw.read(bench.folder / "wake.raw")
    time = raw.vector(vectors, "time")
    ring = lock.rising_edges(time, path.differential(vectors, "p0", "n0"), 0.0)
    lane = lock.rising_edges(time, raw.vector(vectors, "clk_out"), bench.vdd / 2)
    ring_after = ring[ring > WAKE]
    if ring_after.size <= FIRST_COUNTED_EDGE:
        raise SystemExit(f"wake run: the ring made {ring_after.size} edges after its enable")
    start = ring_after[FIRST_COUNTED_EDGE]
    try:
        result = follow.follow(ring, lane, start, stop)
    except follow.WakeError as error:
        raise SystemExit(f"wake run: {error}") from None

    print(f"wake_step_ps = {step * 1e12:g}")
    print(f"wake_servo_v = {servo:.5f}")
    print(f"wake_servo_standby_droop_mv = {(held - servo) * 1e3:.4f}")
    for name, at in times.items():
        print(f"wake_{name}_ns = {at * 1e9:.2f}")
    print(f"wake_counted_cycles = {(stop - start) / REFERENCE_PERIOD:.2f}")
    print(f"wake_ring_edges = {result.ring_edges}")
    print(f"wake_lane_edges = {result.lane_edges}")
    print(f"wake_ring_period_ps = {result.period * 1e12:.3f}")
    print(f"wake_lane_longest_gap_periods = {result.longest_gap:.3f}")
    print(f"wake_lane_shortest_gap_periods = {result.shortest_gap:.3f}")
    print(f"wake_lane_slip_edges = {result.slip}")
    print(f"wake_lane_last_edge_ns = {result.last_lane_edge * 1e9:.3f}")

    # slow nodes at the end of each stage of the sequence
    marks = {"standby": WAKE, "bypass_off": times["bypass_off"], "reset_off": times["reset_off"],
             "cancel_on": times["cancel_on"], "end": stop}
    for node, label in (("icorr", "icorr"), ("trim", "servo")):
        values = raw.vector(vectors, node)
        for mark, at in marks.items():
            print(f"wake_{label}_{mark}_v = {float(np.interp(at, time, values)):.4f}")
    output = path.differential(vectors, "phase_p", "phase_n")
    gates = path.differential(vectors, "xvga.gate_p", "xvga.gate_n")
    for mark, at in marks.items():
        print(f"wake_integrator_{mark}_mv = {float(np.interp(at, time, output)) * 1e3:.2f}")
        print(f"wake_vga_input_{mark}_mv = {float(np.interp(at, time, gates)) * 1e3:.2f}")
    return result
