import numpy as np
import pytest

from benches import loop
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
    vectors = {"time": time, "v(xdut.xtia.servo)": ramp, "v(xdut.icorr)": np.where(time < 30e-9, 0.30, 0.31),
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
    vectors = {"time": time, "v(xdut.xtia.servo)": np.full(time.size, 0.4)}
    with pytest.raises(Exception):
        loop.slow_moves(vectors, 4e-9, 16e-9)
    with pytest.raises(ValueError):
        loop.window_mean(time, np.zeros(time.size), 18e-9, 22e-9)
    with pytest.raises(ValueError):
        loop.window_mean(time, np.full(time.size, np.nan), 2e-9, 6e-9)


def test_fit_holds_sit_between_the_rails():
    holds = loop.fit_holds(0.7)
    assert set(holds) == {"xdut.xtia.servo", "xdut.phase_p", "xdut.phase_n", "xdut.xtia.sum_p", "xdut.xtia.sum_n"}
    assert all(0.1 < value < 0.6 for value in holds.values())
    assert holds["xdut.phase_p"] == holds["xdut.phase_n"]
