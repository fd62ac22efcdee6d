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
