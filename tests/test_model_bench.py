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
    path.write_text(bench.parameter_file(table, 3, (108e-6, 107e-6), 27, lpf, 0.4, 0.7, {14: 13.9996, 17: 17.0}))
    design = parameters.load(path)
    assert design.first_periods == {14: 13.9996, 17: 17.0}
    assert design.ratio == 16
    assert design.pump.up(27) == pytest.approx(108e-6)
    assert design.make_filter().resistance == pytest.approx(1500.0)
    assert design.ring.frequency(2, 0.35) == pytest.approx(3.625e9)


def test_sweep_parameters_end_at_the_last_index():
    text = bench.sweep_parameters(4e-12)
    assert f".csparam last_index={bench.BANDS * len(bench.CONTROL) - 1}\n" in text
    text = bench.sweep_parameters(3e-12, first_index=15, last_index=19)
    assert ".csparam first_index=15\n" in text and ".csparam last_index=19\n" in text


def fake_sweep(monkeypatch, table):
    swept = []
    monkeypatch.setattr(bench, "seed_tuning", lambda parts: swept.append("seed"))

    def sweep(parts, first, last):
        swept.append((first, last))
        return 0
    monkeypatch.setattr(bench, "sweep", sweep)
    monkeypatch.setattr(bench, "point_frequency",
                        lambda parts, index: table[index // len(bench.CONTROL), index % len(bench.CONTROL)])
    return swept


def band_table():
    vctrl = np.array(bench.CONTROL)
    return np.array([3.0e9 + band * 0.2e9 + 1.5e9 * (vctrl - 0.2) + 0.4e9 * (vctrl - 0.2) ** 2
                     - band * 0.3e9 * (vctrl - 0.2) ** 3 for band in range(bench.BANDS)])


def test_swept_bands_fit_only_the_bands_asked_for(monkeypatch):
    table = band_table()
    swept = fake_sweep(monkeypatch, table)
    bands = bench.SweptBands(None)
    whole = bench.Ring(bench.CONTROL, table, bench.DEGREE)
    assert bands.frequency(5, 0.33) == pytest.approx(whole.frequency(5, 0.33), rel=1e-12)
    assert bands.gain(5, 0.41) == pytest.approx(whole.gain(5, 0.41), rel=1e-12)
    assert bands.frequency(2, 0.33) == pytest.approx(whole.frequency(2, 0.33), rel=1e-12)
    assert bands.lock_voltage(2, 3.8e9) == pytest.approx(whole.lock_voltage(2, 3.8e9), rel=1e-12)
    # one seed, then each band once, in the order asked for
    assert swept == ["seed", (25, 29), (10, 14)]


def test_swept_bands_lock_where_the_whole_table_locks(monkeypatch):
    table = band_table()
    fake_sweep(monkeypatch, table)
    bands = bench.SweptBands(None)
    whole = bench.Ring(bench.CONTROL, table, bench.DEGREE)
    assert bench.fractional_lock(bands, 0.7) == bench.fractional_lock(whole, 0.7)
    assert len(bands.fits) < bench.BANDS


def test_swept_bands_refuse_a_falling_band(monkeypatch):
    table = band_table()
    table[3] = table[3][::-1]
    fake_sweep(monkeypatch, table)
    with pytest.raises(ValueError):
        bench.SweptBands(None).frequency(3, 0.35)


def test_pump_in_one_run_reads_each_current(tmp_path):
    written = {}
    log = "".join(f"iup_{index}_ua = {100 + index}\nidn_{index}_ua = {99.5 + index}\n" for index in range(2))

    class Parts:
        folder = tmp_path

        def write(self, name, text):
            written[name] = text

        def run(self, name, source=None):
            assert name == "pump"
            return log
    trims = [{"code": 27, "vctrl": 0.43}, {"code": 40, "vctrl": 0.38}]
    currents = bench.pump_currents(Parts(), trims, 1e10)
    assert currents == [pytest.approx((100e-6, 99.5e-6)), pytest.approx((101e-6, 100.5e-6))]
    assert written["start.spice"] == ".option rshunt=1e+10 noopiter gminsteps=0\n"
    assert ".param code1_5=1\n" in written["codes.spice"] and ".param code1_3=1\n" in written["codes.spice"]
    assert ".csparam seed=0\n" in written["codes.spice"]


def test_pump_in_one_run_fails_on_a_missing_current(tmp_path):
    class Parts:
        folder = tmp_path

        def write(self, name, text):
            pass

        def run(self, name, source=None):
            return "iup_0_ua = 100\n"
    with pytest.raises(ValueError):
        bench.pump_currents(Parts(), [{"code": 27, "vctrl": 0.43}], 1e10)
