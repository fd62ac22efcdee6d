import pytest

from tools import row_table

LIMITS = """
[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 3.5

[[spec]]
name = "bandwidth_wire2"
figure = "model.bandwidth_mhz"
at = {wire_scale = 2.0}

[[spec]]
name = "lock_wire2"
figure = "loop_frac.locked"
corners = ["tt"]
at = {wire_scale = 2.0}

[[spec]]
name = "power"
figure = "loop.power_mw"
corners = ["tt"]
"""


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "model-tt.txt").write_text("# python3 benches/model.py at tt\n# tt\nbandwidth_mhz = 4.194\n"
                                           "# tt, wire_scale = 2\nbandwidth_mhz = 3.989\n")
    (tmp_path / "model-ss.txt").write_text("# ss\nbandwidth_mhz = 4.049\n")
    (tmp_path / "loop-tt.txt").write_text("# one run\npower_mw = 17.655\n")
    (tmp_path / "loop_frac-tt-wire2.txt").write_text("locked = 1\n")
    return tmp_path


def test_logs_by_section(folder):
    table = row_table.from_logs(folder, [folder / "limits.toml"])
    assert ("bandwidth", "tt", 4.194) in table
    assert ("bandwidth", "ss", 4.049) in table
    assert ("bandwidth_wire2", "tt wire_scale=2.0", 3.989) in table
    assert ("lock_wire2", "tt wire_scale=2.0", 1.0) in table
    assert ("power", "tt", 17.655) in table
    # ss holds no doubled-wire section and ff no log at all
    assert not [row for row in table if row[1].startswith("ff") or row[:2] == ("bandwidth_wire2", "ss wire_scale=2.0")]


def test_compare_in_both_orders(tmp_path):
    first, second = tmp_path / "a.csv", tmp_path / "b.csv"
    first.write_text("row,where,value\nbandwidth,tt,4.2\njitter,ff,3.6\n")
    second.write_text("row,where,value\nbandwidth,tt,4.0\npath_gain,ss,-60\n")
    lines = row_table.compare(row_table.read_values(first), row_table.read_values(second))
    assert "| bandwidth | tt | 4.2 | 4 | -0.2 |" in lines
    assert "| jitter | ff | 3.6 |  |  |" in lines
    assert "| path_gain | ss |  | -60 |  |" in lines
    backwards = row_table.compare(row_table.read_values(second), row_table.read_values(first))
    assert "| bandwidth | tt | 4 | 4.2 | +0.2 |" in backwards


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nbandwidth,tt,fast\n")
    with pytest.raises(ValueError, match="unreadable"):
        row_table.read_values(path)
    path.write_text("name,value\nbandwidth,4\n")
    with pytest.raises(ValueError, match="columns"):
        row_table.read_values(path)
