import pytest

from tools import spice


@pytest.fixture
def corner(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "pdk_root", lambda: tmp_path)
    return {"name": "ff", "process": "ff", "vdd": 0.735, "temp": -40,
            "params": {"res_scale": 0.8, "cap_scale": 0.8, "wire_scale": 1.0}}


def lines(text):
    return text.splitlines()


def test_corner_header_keeps_its_own_temperature_and_supply(corner):
    text = lines(spice.header(corner))
    assert ".temp -40" in text
    assert ".param vdd=0.735" in text
    assert ".param cap_scale=0.8" in text


def test_temperature_and_supply_override_the_corner_once(corner):
    text = lines(spice.header(corner, {"vdd": "0.665", "cap_scale": "0.7"}, temp=125))
    assert ".temp 125" in text and ".temp -40" not in text
    assert [line for line in text if line.startswith(".param vdd")] == [".param vdd=0.665"]
    assert ".param cap_scale=0.7" in text and ".param cap_scale=0.8" not in text
    assert "7nm_FF.pm" in text[1]


def test_unknown_process_fails(corner):
    with pytest.raises(KeyError):
        spice.header(corner | {"process": "sf"})


def test_run_folder_under_signoff_and_at_a_corner(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "pdk_root", lambda: tmp_path)
    header = tmp_path / "signoff.spice"
    header.write_text("* signoff header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    folder, _, vdd, temp = spice.run_folder("model", "tt")
    assert folder == tmp_path / "signoff" / "model" and (vdd, temp) == (0.665, 125.0)
    assert (folder / "header.spice").read_text() == "* signoff header\n"

    monkeypatch.delenv("SIGNOFF_HEADER")
    out = tmp_path / "local"
    (out / "stale").mkdir(parents=True)
    folder, _, vdd, temp = spice.run_folder("model", "ff", {"vdd": "0.7"}, out)
    assert folder == out and not (out / "stale").exists()
    assert (vdd, temp) == (0.7, -40.0)
    assert ".param vdd=0.7" in (folder / "header.spice").read_text()
