import numpy as np
import pytest

from model.filter import Filter
from model.mash import channel
from model.plant import FORCE_LEVELS, Plant, count, lock_error
from model.pump import Pump
from model.ring import Ring

REFERENCE = 250e6
C1, C2 = 100e-12, 5e-12


def plant(vctrl=0.35, leakage=0.0):
    """Two straight bands, 4.0 and 4.2 GHz at 0.35 V, 1.7 GHz/V; pump of 4 uA a step."""
    ring = Ring([0.2, 0.5], [[4.0e9 - 0.15 * 1.7e9, 4.0e9 + 0.15 * 1.7e9],
                             [4.2e9 - 0.15 * 1.7e9, 4.2e9 + 0.15 * 1.7e9]], degree=1)
    return Plant(ring, Pump(128e-6, 128e-6, 32), Filter(750, 750, C1, C2), 0.7, leakage=leakage, vctrl=vctrl)


def run_divider(model, until):
    edges = []
    while True:
        edge = model.next_divider_edge(until)
        if edge is None:
            model.advance(until)
            return edges
        model.advance(edge)
        model.divider_edge(model.controls.modulus)
        edges.append(edge)


def test_divider_edges_at_the_modulus_over_the_ring_frequency():
    model = plant()
    model.set_controls(ring_en=1, div_rst=0, modulus=16, band=1)
    edges = run_divider(model, 100e-9)
    assert np.diff(edges) == pytest.approx(16 / 4.2e9, rel=1e-9)
    assert edges[0] == pytest.approx(16 / 4.2e9, rel=1e-9)


def test_first_period_after_release_from_the_divider_bench():
    # first periods of 15 and 17.5 ring cycles for moduli 16 and 17; later periods keep the modulus
    model = Plant(plant().ring, Pump(128e-6, 128e-6, 32), Filter(750, 750, C1, C2), 0.7,
                  first_periods={16: 15.0, 17: 17.5})
    model.set_controls(ring_en=1, div_rst=0, modulus=16, band=1)
    edges = run_divider(model, 20e-9)
    assert edges[0] == pytest.approx(15 / 4.2e9, rel=1e-9)
    assert np.diff(edges) == pytest.approx(16 / 4.2e9, rel=1e-9)
    model.set_controls(div_rst=1)
    model.set_controls(div_rst=0, modulus=17)
    start = model.time
    assert run_divider(model, start + 10e-9)[0] - start == pytest.approx(17.5 / 4.2e9, rel=1e-9)
    # a modulus outside the measured ones takes the offset of the nearest: 20 from 17, 12 from 16
    for modulus, first in ((20, 20.5), (12, 11.0)):
        model.set_controls(div_rst=1)
        model.set_controls(div_rst=0, modulus=modulus)
        start = model.time
        assert run_divider(model, start + 10e-9)[0] - start == pytest.approx(first / 4.2e9, rel=1e-9)


def test_divider_held_in_reset_and_ring_stopped():
    model = plant()
    model.set_controls(ring_en=1, div_rst=1, modulus=16)
    assert run_divider(model, 50e-9) == []
    model.set_controls(ring_en=0, div_rst=0)
    assert run_divider(model, 100e-9) == []


def test_period_takes_the_modulus_presented_before_its_edge():
    model = plant()
    model.set_controls(ring_en=1, div_rst=0, modulus=16)
    first = model.next_divider_edge(1e-6)
    model.advance(first)
    model.divider_edge(20)
    model.set_controls(modulus=8)
    second = model.next_divider_edge(1e-6)
    assert second - first == pytest.approx(20 / 4.0e9, rel=1e-9)


def test_force_settles_to_the_tap_with_its_time_constant():
    model = plant(vctrl=0.35)
    model.set_controls(force=1, hold=1)
    model.advance(1.5e-6)
    target = FORCE_LEVELS[1] * 0.7
    assert model.vctrl == pytest.approx(target + (0.35 - target) * np.exp(-1), rel=1e-9)
    model.advance(21.5e-6)
    assert model.vctrl - target == pytest.approx((0.35 - target) * np.exp(-21.5 / 1.5), rel=1e-6)


def test_late_divider_pumps_up_and_the_error_is_positive():
    model = plant(vctrl=0.35)
    model.set_controls(ring_en=1, div_rst=0, hold=0, pump_code=32, modulus=16)
    model.advance(4e-9)
    model.reference_edge()
    model.advance(4.1e-9)
    model.divider_edge(16)
    assert model.record.errors == [pytest.approx(0.1e-9)]
    assert model.filter.held() - 0.35 == pytest.approx(128e-6 * 0.1e-9 / (C1 + C2), rel=1e-9)


def test_idle_pump_and_hold_leave_only_the_leakage():
    model = plant(vctrl=0.35, leakage=1e-9)
    model.set_controls(ring_en=1, div_rst=0, hold=1, pump_code=32, modulus=16)
    model.reference_edge()
    model.advance(10e-6)
    assert 0.35 - model.filter.held() == pytest.approx(1e-9 * 10e-6 / (C1 + C2), rel=1e-9)
    model = plant(vctrl=0.35)
    model.set_controls(ring_en=1, div_rst=0, hold=0, pump_code=0, modulus=16)
    model.reference_edge()
    model.advance(10e-9)
    assert model.vctrl == pytest.approx(0.35, abs=1e-12)


def test_boost_quadruples_the_pump():
    charges = []
    for boost in (0, 1):
        model = plant()
        model.set_controls(ring_en=1, div_rst=0, hold=0, pump_code=8, boost=boost, modulus=16)
        model.reference_edge()
        model.advance(1e-9)
        charges.append((model.filter.held() - 0.35) * (C1 + C2))
    assert charges[1] == pytest.approx(4 * charges[0], rel=1e-9)
    assert charges[0] == pytest.approx(32e-6 * 1e-9, rel=1e-9)


def test_detune_and_stuck_filter():
    model = plant()
    model.detune = 1.01
    model.stuck = True
    model.set_controls(ring_en=1, div_rst=0, hold=0, pump_code=32, modulus=16)
    model.reference_edge()
    edges = run_divider(model, 40e-9)
    assert np.diff(edges) == pytest.approx(16 / 4.04e9, rel=1e-9)
    assert model.vctrl == 0.35


def test_curve_extends_as_a_straight_line():
    model = plant()
    assert float(model.band_frequency(0, 0.6)) == pytest.approx(4.0e9 + 0.25 * 1.7e9, rel=1e-9)
    assert float(model.band_frequency(0, 0.1)) == pytest.approx(4.0e9 - 0.25 * 1.7e9, rel=1e-9)


def test_count_over_a_window():
    model = plant()
    assert count(model, 0, 0.35, 1024, 16, REFERENCE) == pytest.approx(1024.0)
    assert count(model, 1, 0.35, 1024, 16, REFERENCE) == pytest.approx(1024 * 4.2 / 4.0)


def test_lock_error():
    assert lock_error([100e-12, 30e-12, 10e-12, -5e-12]) == 2
    assert lock_error([-100e-12, 5e-12, -25e-12, 1e-12]) == 3
    assert lock_error([1e-12, 2e-12]) == 0
    assert lock_error([1e-12, 50e-12]) is None
    assert lock_error([]) is None


def test_channel_registers():
    assert channel(4.3125e9 / REFERENCE) == (17, 16384)
    assert channel(3.6e9 / REFERENCE) == (14, 26214)
    assert channel(4.0e9 / REFERENCE) == (16, 0)
    assert channel(16.99999999) == (17, 0)


def test_time_cannot_run_backwards():
    model = plant()
    model.advance(1e-9)
    with pytest.raises(ValueError):
        model.advance(0.5e-9)
