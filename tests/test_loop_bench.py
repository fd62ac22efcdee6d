from pathlib import Path
import numpy as np
import pytest

from benches import control, loop
from benches.closed_loop import Fit

FIT = Fit(low=0.40, high=0.43, frequency_low=3.9e9, frequency_high=3.96e9, latency=3.7e-9, wake_cycles=15,
          reference_delay=20e-12)


def test_ring_offset_against_the_fit_line():
    time = np.linspace(0, 40e-9, 4001)
    vctrl = np.full(time.size, 0.415)
    line = 3.93e9
    # a ring 1% fast at the held voltage, then one 0.5% slow
    fast = np.arange(5) * 16 / (line * 1.01)
    slow = fast[-1] + np.arange(1, 4) * 16 / (line * 0.995)
    offsets = loop.ring_offsets(time, vctrl, np.concatenate([fast, slow]) + 1e-9, FIT)
    assert offsets[:4] == pytest.approx(1.0, abs=1e-6)
    assert offsets[4:] == pytest.approx(-0.5, abs=1e-6)


def test_ring_offset_follows_vctrl():
    time = np.linspace(0, 40e-9, 4001)
    vctrl = np.where(time < 20e-9, 0.40, 0.43)
    divider = np.concatenate([1e-9 + np.arange(3) * 16 / 3.9e9, 25e-9 + np.arange(3) * 16 / 3.96e9])
    offsets = loop.ring_offsets(time, vctrl, divider, FIT)
    assert offsets[[0, 1, 3, 4]] == pytest.approx(0.0, abs=1e-4)


def test_ring_offset_needs_a_period():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        loop.ring_offsets(time, np.full(101, 0.4), np.array([1e-9]), FIT)


def test_slow_moves_of_a_ramp_and_a_step():
    time = np.linspace(0, 70e-9, 7001)
    ramp = 0.40 + 1e6 * time  # 1 mV/ns
    vectors = {"time": time, "v(xdut.trim)": ramp, "v(xdut.icorr)": np.where(time < 30e-9, 0.30, 0.31),
               "v(xdut.nbias)": np.full(time.size, 0.25), "v(xdut.xaux.vslow)": 0.42 - 0.5e6 * time,
               "v(xdut.xvga.gate_p)": np.full(time.size, 0.45), "v(xdut.xvga.gate_n)": np.full(time.size, 0.44),
               "v(xdut.phase_p)": 0.43 + 2e6 * time, "v(xdut.phase_n)": np.full(time.size, 0.43)}
    moves = loop.slow_moves(vectors, 4e-9, 64e-9)
    # window means 4 to 8 ns and 60 to 64 ns lie 56 ns apart
    assert moves["servo"] == pytest.approx(56e-3, rel=1e-3)
    assert moves["auxiliary_control"] == pytest.approx(-28e-3, rel=1e-3)
    assert moves["integrator"] == pytest.approx(112e-3, rel=1e-3)
    assert moves["correction"] == pytest.approx(0.01, rel=1e-3)
    assert moves["nbias"] == pytest.approx(0.0, abs=1e-12)
    assert moves["vga_inputs"] == pytest.approx(0.0, abs=1e-12)


def test_slow_moves_fail_on_a_missing_node_or_window():
    time = np.linspace(0, 20e-9, 201)
    vectors = {"time": time, "v(xdut.trim)": np.full(time.size, 0.4)}
    with pytest.raises(Exception):
        loop.slow_moves(vectors, 4e-9, 16e-9)
    with pytest.raises(ValueError):
        loop.window_mean(time, np.zeros(time.size), 18e-9, 22e-9)
    with pytest.raises(ValueError):
        loop.window_mean(time, np.full(time.size, np.nan), 2e-9, 6e-9)


def test_start_steps_from_the_vga_reference():
    time = np.linspace(0, 7e-9, 7001)
    # inputs start 20 mV apart about the reference and step by +30 and -10 mV within the first nanosecond
    rise = np.clip(time / 1e-9, 0, 1)
    vectors = {"time": time, "v(xdut.xvga.vref)": np.full(time.size, 0.425),
               "v(xdut.xvga.gate_p)": 0.415 + 0.030 * rise, "v(xdut.xvga.gate_n)": 0.435 - 0.010 * rise}
    steps = loop.start_steps(vectors)
    assert steps["p"] == pytest.approx(0.020, abs=1e-9)
    assert steps["n"] == pytest.approx(0.000, abs=1e-9)
    del vectors["v(xdut.xvga.vref)"]
    with pytest.raises(Exception):
        loop.start_steps(vectors)
    with pytest.raises(ValueError):
        loop.start_steps({"time": time[:2000]} | {name: np.zeros(2000) for name in
                                                  ("v(xdut.xvga.vref)", "v(xdut.xvga.gate_p)", "v(xdut.xvga.gate_n)")})


def test_locked_path_slope_and_input():
    time = np.linspace(0, 30e-9, 30001)
    ripple = 5e-3 * np.sin(2 * np.pi * 4e9 * time)
    vectors = {"time": time, "v(xdut.phase_p)": 0.45 + 0.3e6 * time + ripple, "v(xdut.phase_n)": np.full(time.size, 0.42),
               "v(xdut.xvga.gate_p)": np.full(time.size, 0.430), "v(xdut.xvga.gate_n)": np.full(time.size, 0.433)}
    locked = loop.locked_path(vectors, 4e-9, 20e-9)
    assert locked["integrator_slope"] == pytest.approx(0.3e6, rel=1e-3)
    assert locked["vga_input"] == pytest.approx(-3e-3, rel=1e-6)
    vectors["v(xdut.phase_p)"] = 0.45 - 0.3e6 * time
    assert loop.locked_path(vectors, 4e-9, 20e-9)["integrator_slope"] == pytest.approx(-0.3e6, rel=1e-3)


LPF = {"r_ohm": 1500.0, "c1_pf": 100.0, "c2_pf": 5.0}
LOCK_FIT = Fit(low=0.41, high=0.44, frequency_low=3.975e9, frequency_high=4.03e9, latency=3.7e-9, wake_cycles=15,
               reference_delay=20e-12)


def model_from_lock():
    from model.filter import Filter
    from model.loop import Loop, step_response
    from model.mash import Mash
    from model.pump import Pump
    from model.ring import Ring

    ring = Ring([LOCK_FIT.low, LOCK_FIT.high], [[LOCK_FIT.frequency_low, LOCK_FIT.frequency_high]], 1)
    vctrl = LOCK_FIT.vctrl(4e9)

    def build():
        return Loop(ring, 0, Pump(110e-6, 110e-6, 29), 29, Filter(750, 750, 100e-12, 5e-12), Mash(16, 0), 250e6,
                    vctrl)

    return vctrl, step_response(build, loop.STEP, loop.STEP_CYCLES, loop.LOCKED_CYCLES)


def test_model_response_from_lock_is_the_step_response():
    vctrl, expected = model_from_lock()
    response = loop.model_response(LOCK_FIT, vctrl, 110e-6, 110e-6, 29, LPF, 0.0)
    assert response.size == loop.STEP_CYCLES
    assert response == pytest.approx(expected, abs=0.01e-12)
    # the step is pulled back, not pushed on
    assert 99e-12 < response[0] <= 100.5e-12
    assert 0 < response[-1] < response[0]


def test_model_response_from_the_runs_first_error():
    vctrl, expected = model_from_lock()
    late = loop.model_response(LOCK_FIT, vctrl, 110e-6, 110e-6, 29, LPF, 8e-12)
    early = loop.model_response(LOCK_FIT, vctrl, 110e-6, 110e-6, 29, LPF, -8e-12)
    # a start off lock settles in both loops alike, so it moves the response by a few ps only, oppositely
    assert np.max(np.abs(late - expected)) < 8e-12
    assert np.max(np.abs(late - expected)) > 0.1e-12
    assert late - expected == pytest.approx(-(early - expected), abs=0.2e-12)


class Parts:
    vdd = 0.735


def test_servo_step_within_and_beyond_the_swing():
    servo, reached = loop.servo_step(Parts(), 0.42, -10e6, 0.50, -2e6)
    assert reached and servo == pytest.approx(0.52, abs=1e-9)
    # at ff the zero lies near 0.71 V, beyond the swing's top of 0.9 vdd
    servo, reached = loop.servo_step(Parts(), 0.42, -45e6, 0.66, -8e6)
    assert not reached and servo == pytest.approx(0.9 * 0.735)
    servo, reached = loop.servo_step(Parts(), 0.30, 45e6, 0.15, 20e6)
    assert not reached and servo == pytest.approx(0.15 * 0.735)
    # the line's trim raises the integrator's slope; one that lowers it is no working point at all
    with pytest.raises(SystemExit):
        loop.servo_step(Parts(), 0.42, -10e6, 0.50, -20e6)


def subcircuit_lines(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    stop = next(index for index in range(start, len(lines)) if lines[index].strip() == ".ends")
    return [line for line in lines[start + 1:stop] if line and not line.startswith("*")]


def test_step_level_stages_are_the_leaf_devices():
    root = Path(__file__).resolve().parent.parent
    step = (root / "circuits" / "top_step.spice").read_text()
    devices = [line for line in subcircuit_lines(step, "vcdl_input") if line[0] in "NC"]
    netlist = set(subcircuit_lines((root / "build" / "netlist" / "vcdl.spice").read_text(), "vcdl"))
    assert len(devices) == 7
    for line in devices:
        assert line in netlist, line
    # the tia's input resistors, which the step level keeps in front of the held summing nodes
    tia = subcircuit_lines((root / "build" / "netlist" / "tia.spice").read_text(), "tia")
    top = subcircuit_lines(step, "pll_step")
    for side in ("p", "n"):
        resistor = next(line.split() for line in tia if line.split()[1:3] == [f"in_{side}", f"sum_{side}"])
        kept = next(line.split() for line in top if line.startswith(f"rsum_{side} "))
        assert kept[1:4] == [f"mix_{side}", f"sum_{side}", resistor[3]]


def test_burst_sources_are_left_out_of_the_nodeset():
    text = control.burst(6, 30, 9, 16)
    sources = {line.split()[1] for line in text.splitlines() if line.startswith("v")}
    assert sources == control.BURST_SOURCES


def test_loop_deck_runs_at_the_fit_decks_truncation_tolerance():
    decks = Path(__file__).resolve().parent.parent / "benches" / "loop"
    commands = (decks / "loop.sp").read_text().split(".control\n")[1]
    assert commands.index("set xtrtol=7\n") < commands.index("run\n")
    fit = (decks / "fit.sp").read_text().split(".control\n")[0]
    assert not any(line.lower().startswith("a") for line in fit.splitlines()[1:])
