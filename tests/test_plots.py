import pytest

from tools import plots


def test_tuning_points_group_by_band_and_sort_by_voltage():
    text = "f_b1_v500 = 4.4e9\nf_b1_v200 = 3.9e9\nf_b0_v200 = 3.5e9\nother = 1\n"
    bands = plots.tuning_points(text)
    assert list(bands) == [0, 1]
    assert bands[1] == [(0.2, pytest.approx(3.9)), (0.5, pytest.approx(4.4))]


def test_tuning_points_without_data_fail():
    with pytest.raises(SystemExit):
        plots.tuning_points("band_overlap_pct = 30\n")


def test_phase_errors_pair_each_reference_edge_with_its_divider_edge():
    import numpy as np

    time = np.arange(0, 20e-9, 1e-12)
    reference = 0.7 * (np.mod(time - 1e-9, 4e-9) < 2e-9) * (time >= 1e-9)
    late = 0.7 * (np.mod(time - 1.03e-9, 4e-9) < 2e-9) * (time >= 1.03e-9)
    early = 0.7 * (np.mod(time - 0.98e-9, 4e-9) < 2e-9) * (time >= 0.98e-9)
    for divider, error in ((late, 30.0), (early, -20.0)):
        moments, errors = plots.phase_errors({"time": time, "ref": reference, "div": divider}, "div", 0.7, 4e-9)
        assert moments.size == 5
        assert errors == pytest.approx(np.full(5, error), abs=1.5)
