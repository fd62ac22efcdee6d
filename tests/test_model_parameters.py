from pathlib import Path

import pytest

from model import parameters
from model.__main__ import main

EXAMPLE = Path(__file__).resolve().parent / "cases" / "model_tt.toml"


def variant(tmp_path, old, new):
    text = EXAMPLE.read_text()
    assert old in text
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_example_loads():
    design = parameters.load(EXAMPLE)
    assert design.ratio == 17.25
    assert design.ring.bands == 8
    assert design.make_filter().resistance == pytest.approx(1499.75)
    assert design.pump.up(14) == pytest.approx(130.1e-6 * 14 / 32)
    assert design.pump.charge(100e-12, 14) == pytest.approx(5.94292e-15)
    assert design.leakage == pytest.approx(0.401e-9)
    assert design.first_periods == {14: 14.0, 15: 15.0, 16: 16.0, 17: 17.0, 18: 18.0}


@pytest.mark.parametrize("old, new", [
    ("up_ua = 130.1\n", ""),
    ("[hold]\nleakage_na = 0.401\n", ""),
    ("up_ua = 130.1", 'up_ua = "130.1"'),
    ("up_ua = 130.1", "up_ua = -130.1"),
    ("c1_pf = 99.9725", "c1_pf = true"),
    ("n_int = 17", "n_int = 17.5"),
    ("n_int = 17", "n_int = 30"),
    ("frac = 16384", "frac = 70000"),
    ("[2.82643, 3.11424, 3.27836, 3.45558, 3.82337]", "[2.82643, 3.11424, 3.27836, 3.45558]"),
    ("[2.82643, 3.11424, 3.27836, 3.45558, 3.82337]", "[2.82643, 3.11424, 3.27836, 3.25558, 3.82337]"),
    ("charge_fc = [-17.3193,", "charge_fc = [-17.3193, 1.0,"),
    ("step_cycles = 40", "step_cycles = 0"),
    ("switch_ohm = 18.46", "switch_ohm = -18.46"),
    ("delay_ns = 0.3", "delay_ns = -0.3"),
    ("reference_mhz = 250.0", "reference_mhz = 250.0 MHz"),
    ("moduli = [14, 15, 16, 17, 18]\nfirst_cycles = [14.0, 15.0, 16.0, 17.0, 18.0]\n", ""),
    ("first_cycles = [14.0, 15.0, 16.0, 17.0, 18.0]", "first_cycles = [14.0, 15.0, 16.0, 17.0]"),
    ("first_cycles = [14.0, 15.0, 16.0, 17.0, 18.0]", "first_cycles = [14.0, 15.0, -16.0, 17.0, 18.0]"),
    ("moduli = [14, 15, 16, 17, 18]", "moduli = [14, 15, 16, 17, 40]"),
    ("moduli = [14, 15, 16, 17, 18]", "moduli = [14, 15, 16, 17, 17]"),
])
def test_missing_or_garbled_input_raises(tmp_path, old, new):
    with pytest.raises(parameters.ParameterError):
        parameters.load(variant(tmp_path, old, new))


def test_command_prints_the_figures(capsys):
    assert main([str(EXAMPLE)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert lines["band"] == "2"
    assert lines["cal_fail"] == "0"
    assert 3.5 < float(lines["bandwidth_mhz"]) < 6.5
    assert float(lines["phase_margin_deg"]) > 50
    assert float(lines["step_difference_pct"]) < 10


def test_command_fails_on_a_bad_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.toml")]) == 2
    assert main([str(variant(tmp_path, "c2_pf = 5.0123\n", ""))]) == 2
    assert "filter.c2_pf is missing" in capsys.readouterr().err


def test_command_reports_cal_fail(tmp_path, capsys):
    assert main([str(variant(tmp_path, "n_int = 17", "n_int = 27"))]) == 1
    assert "cal_fail = 1" in capsys.readouterr().out
