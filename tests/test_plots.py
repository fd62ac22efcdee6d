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


def test_first_run_stops_where_a_name_repeats():
    text = "# tt\nf_b0_v200_ghz = 3.0\n* a note\nband_low_ghz = 3.0\n# tt wire_scale=2.0\nf_b0_v200_ghz = 2.9\n"
    assert plots.first_run(text) == {"f_b0_v200_ghz": 3.0, "band_low_ghz": 3.0}


def test_first_run_with_a_garbled_line_fails():
    for text in ("f_b0_v200_ghz = 3.0x\n", "f_b0_v200_ghz 3.0\n", "f_b0_v200_ghz = \n"):
        with pytest.raises(ValueError):
            plots.first_run(text)


def test_missing_or_garbled_run_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        plots.read_run(tmp_path / "model-tt.txt")
    garbled = tmp_path / "model-ss.txt"
    garbled.write_text("f_b0_v200_ghz = 3.0\nf_b0_v300_ghz = nothing\n")
    with pytest.raises(SystemExit, match="model-ss.txt"):
        plots.read_run(garbled)


def test_model_tuning_groups_by_band_in_gigahertz():
    figures = plots.first_run("f_b1_v500_ghz = 4.4\nf_b1_v200_ghz = 3.9\nf_b0_v200_ghz = 3.5\ncpu_minutes = 1\n"
                              "# ss wire_scale=2.0\nf_b1_v500_ghz = 4.3\n")
    bands = plots.model_tuning(figures)
    assert list(bands) == [0, 1]
    assert bands[1] == [(0.2, 3.9), (0.5, 4.4)]


def test_model_tuning_without_points_fails():
    with pytest.raises(ValueError):
        plots.model_tuning({"band_overlap_pct": 30.0})


def test_recorded_model_runs_take_the_corner_before_the_doubled_wires():
    bands = plots.model_tuning(plots.read_run(plots.ROOT / "runs" / "model-ff.txt"))
    assert bands[0][0] == (0.2, pytest.approx(2.56928))
    assert len(bands) == 8 and all(len(points) == 5 for points in bands.values())


def test_ssb_phase_noise_of_a_known_timing_spectrum():
    from model.noise import ring_timing

    timing = ring_timing([1e6, 1e7], -80.0, 4e9)
    assert plots.ssb_dbc(timing, 4e9) == pytest.approx([-80.0, -100.0], abs=1e-9)


def test_worst_channel_is_the_largest_in_either_order():
    assert plots.worst_channel({"3p6": 3.6e-12, "4p0": 3.2e-12}) == "3p6"
    assert plots.worst_channel({"3p6": 3.2e-12, "4p0": 3.6e-12}) == "4p0"


def recorded_jitter(corner):
    return plots.read_run(plots.ROOT / "runs" / f"model-jitter-{corner}.txt")


def test_phase_noise_reproduces_the_recorded_jitter_at_the_worst_channel():
    import numpy as np
    from model.noise import integrate

    figures = recorded_jitter("ff")
    recorded = figures["jitter_without_path_3p6_ps"]
    curves = plots.phase_noise(figures, -40)
    assert curves["channel"] == "3p6" and curves["carrier"] == pytest.approx(3.6e9)
    assert curves["jitter_on_ps"] == pytest.approx(recorded, abs=1e-3)
    # the plotted total with the path on, integrated from 1 to 100 MHz, gives the same jitter
    frequency = curves["frequency"]
    band = frequency >= 1e6
    phase = 2 * 10 ** (curves["total_on"][band] / 10)
    seconds = integrate(frequency[band], phase) / (2 * np.pi * curves["carrier"])
    assert seconds * 1e12 == pytest.approx(recorded, rel=0.01)
    # every source lies under the total with the path off
    for spectrum in curves["sources"].values():
        assert np.all(spectrum <= curves["total_off"] + 1e-9)


def test_phase_noise_without_a_loop_figure_or_source_fails():
    for name in ("gain_4p0_ghz_per_v", "filter_c2_pf", "pump_down_3p6_ua", "noise_bias_hz2_per_hz_10mhz",
                 "jitter_without_path_4p4_ps"):
        figures = recorded_jitter("tt")
        del figures[name]
        with pytest.raises(ValueError, match=name.removeprefix("noise_")):
            plots.phase_noise(figures, 25)


def test_phase_noise_that_disagrees_with_the_recorded_jitter_fails():
    figures = recorded_jitter("tt")
    figures["filter_c1_pf"] *= 2
    with pytest.raises(ValueError, match="recorded run"):
        plots.phase_noise(figures, 25)
