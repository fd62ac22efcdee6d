import math
from types import SimpleNamespace

import numpy as np
import pytest

from benches import path, path_mismatch
from model.noise import ring_timing
from tools import vga_trim

SOURCES = {"isf_p1_rms_rad_per_fc": 2e-3, "ring_frequency_ghz": 4.3125, "ring_stage_dbc_1mhz": -92.0,
           "ring_stage_flicker_corner_hz": 0.0}


def test_vga_default_from_the_generated_header(tmp_path):
    header = tmp_path / "vga_default.svh"
    header.write_text(vga_trim.header(7, 1.08, 8, 1.01))
    assert path.vga_default(header) == 7
    header.write_text("localparam logic [3:0] VGA_CODE_DEFAULT = 4'd19;\n")
    with pytest.raises(SystemExit):
        path.vga_default(header)
    header.write_text("localparam logic [3:0] VGA_CODE = 4'd7;\n")
    with pytest.raises(SystemExit):
        path.vga_default(header)
    with pytest.raises(SystemExit):
        path.vga_default(tmp_path / "missing.svh")


def test_trim_picks_the_code_that_brings_the_gain_to_one():
    transconductance = {code: 1.0 + 0.06 * code for code in range(16)}
    # a gain of 1.2 at code 8 (1.48) wants 1.233, code 4 (1.24) is nearest
    assert vga_trim.choose(1.2, 8, transconductance) == 4
    # a short gain wants 1.85, code 14 (1.84) in the other direction
    assert vga_trim.choose(0.8, 8, transconductance) == 14
    assert vga_trim.choose(1.0, 8, transconductance) == 8
    with pytest.raises(ValueError):
        vga_trim.choose(-1.0, 8, transconductance)


def test_own_noise_of_a_white_input():
    frequency = np.array([1e6, 1e7, 1e8])
    # 1 nV at the driving source is 2 nV differential; an integrator reading 1 mV per ps at the tone
    # through a transfer of 2 makes the discriminator 5e8 V/s there
    measured = {"integrator": 1e9}
    spectra = {"path_noise": (frequency, np.full(3, 1e-9))}
    own, ratio = path.own_noise(measured, 2.0, spectra, 0.5 * 2e-3 * 1e15 / (2 * math.pi * 4.3125e9), SOURCES,
                                4.3125e9, frequency)
    expected = (2e-9 / (5e8 * frequency / path.TONE_HZ)) ** 2
    assert own["electronics"] == pytest.approx(expected, rel=1e-6)
    # a line with half the ring's sensitivity and twice its noise current matches the ring's stages
    assert ratio == pytest.approx(1.0, rel=1e-6)
    assert own["auxiliary"] == pytest.approx(ring_timing(frequency, -92.0, 4.3125e9), rel=1e-6)


def test_tone_source_returns_to_its_level():
    text = path.tone_source(0.3, 2e-3, start=10e-9, frequency=50e6, points=8)
    values = [float(word) for word in text.split("pwl(")[1].rstrip(")\n").split()]
    times, levels = values[0::2], values[1::2]
    assert times[:2] == [0.0, 10e-9]
    assert levels[-1] == pytest.approx(0.3, abs=1e-7)
    assert max(levels) == pytest.approx(0.302, abs=1e-7)
    assert times[-1] == pytest.approx(30e-9)


def test_kick_source_carries_its_charge():
    text = path.kick_source("stage0", "p0", 5e-9, 20e-15)
    words = text.split("pwl(")[1].rstrip(")\n").split()
    peak = float(words[5])
    # a triangle of 2 ps base
    assert peak * 1e-12 == pytest.approx(20e-15)
    assert text.startswith("ikick_stage0 0 p0 ")


def test_secant_finds_the_servo_that_nulls_a_rising_slope():
    bench = SimpleNamespace(vdd=0.7)
    # 400 mV/ns per volt through zero at 0.3 V, read at 0.25 and 0.35 V in both orders
    slope = lambda servo: 4e8 * (servo - 0.3)  # noqa: E731
    assert path.secant(bench, 0.25, slope(0.25), 0.35, slope(0.35)) == pytest.approx(0.3)
    assert path.secant(bench, 0.35, slope(0.35), 0.25, slope(0.25)) == pytest.approx(0.3)


def test_secant_refuses_a_falling_slope_and_a_point_beyond_the_swing():
    bench = SimpleNamespace(vdd=0.7)
    with pytest.raises(SystemExit):
        path.secant(bench, 0.25, 2e7, 0.35, -2e7)
    with pytest.raises(SystemExit):
        path.secant(bench, 0.25, 2e7, 0.35, 3e7)
    with pytest.raises(SystemExit):
        path.secant(bench, 0.25, 2e7, 0.35, 2e7)


def test_held_presets_the_trim_node():
    text = path.held(SimpleNamespace(vdd=0.7), 0.3125)
    assert ".ic v(trim)=0.312500\n" in text
    assert "servo" not in text


def settle_with(monkeypatch, slope, servo=0.33):
    monkeypatch.setattr(path_mismatch, "start_run", lambda bench, deck, arguments, level, common=None: level)
    monkeypatch.setattr(path, "output_slope", slope)
    monkeypatch.setattr(path, "common_modes", lambda vectors: {})
    arguments = SimpleNamespace(servo=servo, servo_slope=4e8, slope_per_ps=1e7)
    return path_mismatch.settle(SimpleNamespace(vdd=0.7), None, arguments)


def test_settle_steps_the_servo_to_the_null(monkeypatch):
    # a bent trim: 5e8 per volt above 0.4 V and 3e8 below, null at 0.4 V
    slope = lambda servo: (5e8 if servo > 0.4 else 3e8) * (servo - 0.4)  # noqa: E731
    skew, residue, servo, runs, inside = settle_with(monkeypatch, slope)
    assert skew == pytest.approx(-2.1, rel=1e-6)
    assert servo == pytest.approx(0.4, abs=2e-3)
    assert abs(residue) < 0.1
    assert runs <= path_mismatch.MAX_RUNS
    assert inside
    # the other sign of skew, from above the null
    skew, residue, servo, runs, inside = settle_with(monkeypatch, slope, servo=0.45)
    assert skew == pytest.approx(2.5, rel=1e-6)
    assert servo == pytest.approx(0.4, abs=5e-3)
    assert abs(residue) < 0.2


def test_settle_stops_at_the_servo_swing(monkeypatch):
    # null at 0.68 V, beyond the swing's 0.63 V top
    skew, residue, servo, runs, inside = settle_with(monkeypatch, lambda servo: 4e8 * (servo - 0.68))
    assert not inside
    assert servo == pytest.approx(0.9 * 0.7)
    assert residue == pytest.approx(-2.0, rel=1e-3)


def test_worst_keeps_the_sign_in_either_order():
    assert path_mismatch.worst([1.0, -3.0, 2.0]) == -3.0
    assert path_mismatch.worst([-1.0, 3.0, -2.0]) == 3.0
    with pytest.raises(ValueError):
        path_mismatch.worst([])


def test_isf_kicks_walk_once_across_the_cycle():
    text, times = path.isf_kicks(3e-9, 230e-12)
    assert times.size == path.ISF_POINTS
    assert times[0] == pytest.approx(3e-9)
    # every other cycle and a sixteenth of a cycle later each time
    assert np.diff(times) == pytest.approx(np.full(path.ISF_POINTS - 1, (2 + 1 / 16) * 230e-12))
    phases = (times - 3e-9) / 230e-12 % 1
    assert phases == pytest.approx(np.arange(path.ISF_POINTS) / 16)
    assert text.startswith("ikick_mid 0 xaux.mid_p pwl(0 0 ")
    assert text.count("*kick_scale}") == path.ISF_POINTS
