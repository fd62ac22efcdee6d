import pytest

from tools import signoff_cpu


def write(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def sign_off(tmp_path, model_tt=2.5, model_ff=7.25):
    write(tmp_path / "spec" / "model" / "tt", f"band_low_ghz = 2.9\ncpu_minutes = {model_tt}\n")
    write(tmp_path / "spec" / "model" / "ff", f"cpu_minutes = 1.0\ncpu_minutes = {model_ff}\n")
    write(tmp_path / "spec" / "loop_frac" / "tt_wire_scale_2.0", "cpu_minutes = 4\n")
    write(tmp_path / "faults" / "pump" / "run" / "spec" / "model_loop" / "ss", "cpu_minutes = 3.5\n")
    return tmp_path


def test_totals_and_names(tmp_path):
    spec, faults = signoff_cpu.collect(sign_off(tmp_path))
    assert spec == {"model_tt": 2.5, "model_ff": 7.25, "loop_frac_tt_wire_scale_2p0": 4.0}
    assert faults == {"fault_pump_model_loop_ss": 3.5}
    text = "\n".join(signoff_cpu.lines(spec, faults, wall=31.25))
    assert "spec_cpu_minutes = 13.75" in text
    assert "faults_cpu_minutes = 3.50" in text
    assert "total_cpu_minutes = 17.25" in text
    assert "ci_wall_minutes = 31.2" in text


@pytest.mark.parametrize("tt, ff, largest", [(2.5, 7.25, "model_ff"), (7.25, 2.5, "model_tt")])
def test_largest_in_either_order(tmp_path, tt, ff, largest):
    spec, faults = signoff_cpu.collect(sign_off(tmp_path, tt, ff))
    text = signoff_cpu.lines(spec, faults)
    assert "largest_bench_cpu_minutes = 7.250" in text
    assert f"# largest bench: {largest}" in text


def test_missing_cpu_line_fails(tmp_path):
    write(tmp_path / "spec" / "duty" / "tt", "duty_min_pct = 50.1\n")
    with pytest.raises(ValueError, match="no cpu_minutes"):
        signoff_cpu.collect(tmp_path)


def test_garbled_cpu_line_fails(tmp_path):
    write(tmp_path / "spec" / "duty" / "tt", "cpu_minutes = nan\n")
    with pytest.raises(ValueError):
        signoff_cpu.collect(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no spec folder"):
        signoff_cpu.collect(tmp_path)


def test_fault_without_runs_fails(tmp_path):
    sign_off(tmp_path)
    (tmp_path / "faults" / "empty").mkdir()
    with pytest.raises(ValueError, match="ran no bench"):
        signoff_cpu.collect(tmp_path)
