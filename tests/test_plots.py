import numpy as np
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
    assert bands[0][0] == (0.2, pytest.approx(2.39874))
    assert len(bands) == 8 and all(len(points) == 5 for points in bands.values())


def test_ssb_phase_noise_of_a_known_timing_spectrum():
    from model.noise import ring_timing

    timing = ring_timing([1e6, 1e7], -80.0, 4e9)
    assert plots.ssb_dbc(timing, 4e9) == pytest.approx([-80.0, -100.0], abs=1e-9)


def white_table(seconds2_per_hz, columns=None):
    """A phase-noise table whose every source and total is one white timing spectrum."""
    names = columns or (["total_on", "total_off", "path_on"] + [name + "_off" for name in plots.SOURCES])
    lines = ["# white timing spectrum", "offset_hz " + " ".join(names)]
    for offset in np.logspace(5, 8, 61):
        lines.append(f"{offset:.6e} " + " ".join(f"{seconds2_per_hz:.6e}" for _ in names))
    return "\n".join(lines) + "\n"


def test_phase_noise_table_integrates_to_the_known_jitter():
    # white 1e-30 s^2/Hz over 1 to 100 MHz is sqrt(99e6 * 1e-30) s, 9.95 ps
    figures = {"jitter_channel": 4.0, "jitter_ps": 9.950, "path_gain": 0.9}
    curves = plots.phase_noise(figures, white_table(1e-30))
    assert curves["channel"] == "4p0" and curves["carrier"] == pytest.approx(4.0e9)
    # 1e-30 s^2/Hz at 4 GHz is (2 pi 4e9)^2 1e-30 / 2 = 3.16e-10 rad^2/Hz, -95.0 dBc/Hz
    assert curves["total_on"][0] == pytest.approx(-95.0, abs=0.01)
    assert curves["gain"] == 0.9


def test_phase_noise_table_that_disagrees_with_the_recorded_jitter_fails():
    for recorded in (9.950 * 2, 9.950 / 2):
        figures = {"jitter_channel": 4.0, "jitter_ps": recorded, "path_gain": 1.0}
        with pytest.raises(ValueError, match="recorded run"):
            plots.phase_noise(figures, white_table(1e-30))


def test_phase_noise_table_without_a_column_or_with_a_garbled_value_fails():
    figures = {"jitter_channel": 4.0, "jitter_ps": 9.950, "path_gain": 1.0}
    with pytest.raises(ValueError, match="ring_mirror_off"):
        plots.phase_noise(figures, white_table(1e-30, ["total_on", "total_off", "ring_stages_off"]))
    with pytest.raises(ValueError, match="garbled"):
        plots.phase_noise(figures, white_table(1e-30).replace("1.000000e-30", "nan-ish", 1))
    with pytest.raises(ValueError, match="jitter_ps"):
        plots.phase_noise({"jitter_channel": 4.0, "path_gain": 1.0}, white_table(1e-30))


def test_recorded_phase_noise_table_matches_its_run():
    for corner in plots.NOISE_CORNERS:
        figures = plots.read_run(plots.ROOT / "runs" / f"model-{corner}.txt")
        text = (plots.ROOT / "runs" / f"model-phase-noise-{corner}.txt").read_text()
        curves = plots.phase_noise(figures, text)
        for spectrum in curves["sources"].values():
            assert np.all(spectrum <= curves["total_off"] + 1e-9)


def test_first_run_keeps_a_line_of_several_numbers_and_fails_on_a_word():
    figures = plots.first_run("slopes = 2.5 -0.5 0.001\ngain = 0.99\n")
    assert figures == {"slopes": [2.5, -0.5, 0.001], "gain": 0.99}
    with pytest.raises(ValueError, match="slopes"):
        plots.first_run("slopes = 2.5 high\n")
