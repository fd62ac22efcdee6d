import numpy as np
import pytest

from measure import tuning
from model.ring import Ring

# three bands over 0.20 to 0.50 V, in GHz: spans 0.5, 0.4 and 0.6
TABLE = np.array([
    [3.0, 3.2, 3.5],
    [3.3, 3.5, 3.7],
    [3.6, 3.9, 4.2],
]) * 1e9


def test_band_edges_are_the_window_ends_of_the_outer_bands():
    low, high = tuning.band_edges(TABLE)
    assert low == pytest.approx(3.0e9)
    assert high == pytest.approx(4.2e9)


def test_overlap_is_the_shared_range_over_the_narrower_span():
    # bands 0 and 1 share 3.3 to 3.5 over the narrower 0.4; bands 1 and 2 share 3.6 to 3.7 over 0.4
    assert tuning.overlaps(TABLE) == pytest.approx([50.0, 25.0])
    assert tuning.least_overlap(TABLE) == (pytest.approx(25.0), 1)


def test_least_overlap_found_in_either_order():
    # the narrow overlap now lies between bands 0 and 1
    table = np.array([[3.0, 3.2, 3.5], [3.4, 3.6, 3.8], [3.6, 3.8, 4.0]]) * 1e9
    assert tuning.overlaps(table) == pytest.approx([25.0, 50.0])
    assert tuning.least_overlap(table) == (pytest.approx(25.0), 0)


def test_a_gap_between_bands_reads_negative():
    table = np.array([[3.0, 3.4], [3.5, 3.9]]) * 1e9
    assert tuning.overlaps(table) == pytest.approx([-25.0])


def test_a_band_that_falls_with_control_is_refused():
    table = TABLE.copy()
    table[1, 2] = 3.4e9
    with pytest.raises(tuning.TuningError):
        tuning.overlaps(table)


@pytest.mark.parametrize("value", [float("nan"), 0.0, -3.5e9])
def test_a_missing_frequency_is_refused(value):
    table = TABLE.copy()
    table[0, 1] = value
    with pytest.raises(tuning.TuningError):
        tuning.band_edges(table)


def test_worst_bandwidth_picked_in_both_orders():
    # 3.9 is 0.4 from the low limit, 6.2 is 0.3 from the high limit
    assert tuning.worst_inside([3.9e6, 6.2e6], 3.5e6, 6.5e6) == 1
    assert tuning.worst_inside([6.2e6, 3.9e6], 3.5e6, 6.5e6) == 0
    # outside beats any value inside
    assert tuning.worst_inside([3.4e6, 6.4e6], 3.5e6, 6.5e6) == 0
    assert tuning.worst_inside([6.4e6, 3.4e6], 3.5e6, 6.5e6) == 1


def test_worst_of_nothing_or_a_nan_fails():
    with pytest.raises(tuning.TuningError):
        tuning.worst_inside([], 3.5e6, 6.5e6)
    with pytest.raises(tuning.TuningError):
        tuning.worst_inside([4e6, float("nan")], 3.5e6, 6.5e6)


def test_settled_frequency_skips_the_start():
    period = 250e-12
    edges = np.arange(12) * period
    edges[:6] += np.linspace(-40e-12, 0, 6)
    assert tuning.settled_frequency(edges) == pytest.approx(4e9)


def test_too_few_edges_fail():
    with pytest.raises(tuning.TuningError):
        tuning.settled_frequency(np.arange(10) * 250e-12)


LOG = """Circuit: pump
iup_0_ua = 112.5
idn_0_ua = 111.9
Note: no compatibility mode selected
"""


def test_figures_read_from_a_log():
    assert tuning.figures(LOG, ["iup_0_ua", "idn_0_ua"]) == {"iup_0_ua": 112.5, "idn_0_ua": 111.9}


def test_a_missing_figure_fails():
    with pytest.raises(tuning.TuningError, match="idn_1_ua"):
        tuning.figures(LOG, ["iup_0_ua", "idn_1_ua"])


@pytest.mark.parametrize("value", ["", "nan", "1.2.3", "inf"])
def test_a_garbled_figure_fails(value):
    with pytest.raises(tuning.TuningError):
        tuning.figures(LOG + f"idn_1_ua = {value}\n", ["idn_1_ua"])


def test_fit_residual_of_a_line_through_three_points():
    # a line through 1, 2 and 4 GHz at 0, 1 and 2 V reads 0.833, 2.333 and 3.833 GHz
    table = np.array([[1.0, 2.0, 4.0], [2.0, 3.0, 4.0]]) * 1e9
    largest, rms = tuning.fit_residual(Ring([0.0, 1.0, 2.0], table, 1), [0.0, 1.0, 2.0], table)
    assert largest == pytest.approx(100 / 6)
    assert rms == pytest.approx(np.sqrt((2 * (100 / 6) ** 2 + (100 / 24) ** 2) / 6))


def test_fit_residual_of_an_exact_quadratic_is_zero():
    vctrl = [0.20, 0.30, 0.35, 0.40, 0.50]
    table = np.array([[3e9 + 2e9 * v - 1e9 * v * v for v in vctrl], [3.5e9 + 2e9 * v - 1e9 * v * v for v in vctrl]])
    assert tuning.fit_residual(Ring(vctrl, table, 2), vctrl, table)[0] == pytest.approx(0, abs=1e-9)
