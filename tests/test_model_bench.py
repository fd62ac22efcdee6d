import numpy as np
import pytest

from benches import model as bench
from model import parameters

RAW = 'binary raw file "tuning_b{}_v{}.raw"\n'


def test_first_failed_point_is_the_one_whose_transient_stopped():
    log = ("Circuit: ring tuning\n" + RAW.format(0, 200) + RAW.format(0, 300)
           + "doAnalyses: TRAN:  Timestep too small; time = 2.2e-10\ntran simulation(s) aborted\n")
    assert bench.first_failed(log, 0) == 2
    assert bench.first_failed(log, 7) == 9


def test_first_failed_finds_an_error_before_any_raw_file():
    log = "Error: measure  rise_two  when(WHEN) : out of interval\n" + RAW.format(0, 200)
    assert bench.first_failed(log, 3) == 3


def test_a_clean_log_points_past_its_last_raw_file():
    log = RAW.format(0, 200) + RAW.format(0, 300) + "Total analysis time (seconds) = 1\n"
    assert bench.first_failed(log, 0) == 2


def test_parameter_file_loads(tmp_path):
    table = np.array([[3.0 + band * 0.2 + 1.5 * (v - 0.2) for v in bench.CONTROL] for band in range(8)]) * 1e9
    lpf = {"r_ohm": 1500.0, "c1_pf": 100.0, "c2_pf": 5.0, "r_gear_ohm": 768.0}
    path = tmp_path / "model.toml"
    path.write_text(bench.parameter_file(table, 3, (108e-6, 107e-6), 27, lpf, 0.4, 0.7))
    design = parameters.load(path)
    assert design.ratio == 16
    assert design.pump.up(27) == pytest.approx(108e-6)
    assert design.make_filter().resistance == pytest.approx(1500.0)
    assert design.ring.frequency(2, 0.35) == pytest.approx(3.625e9)
