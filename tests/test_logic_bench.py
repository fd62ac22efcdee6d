import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
import reset  # noqa: E402


def write(path, records):
    path.write_text("".join(json.dumps(record) + "\n" for record in records))


def test_results_count_failures_and_missing_cases(tmp_path):
    path = tmp_path / "results.jsonl"
    write(path, [{"case": "a", "failures": [], "figures": {}},
                 {"case": "b", "failures": ["band 4"], "figures": {}}])
    records = logic.read_results(path, ["a", "b", "c"])
    figures, failed = logic.summary(records, ["a", "b", "c"])
    assert failed == ["b", "c"]
    assert figures == {"failures": 2, "cases": 3, "unreachable_flagged": 0}


def test_unreachable_counts_only_passed_flagged_cases(tmp_path):
    path = tmp_path / "results.jsonl"
    write(path, [{"case": "unreachable_above", "failures": [], "figures": {"flagged": 1}},
                 {"case": "unreachable_below", "failures": ["locked asserted"], "figures": {"flagged": 1}}])
    cases = ["unreachable_above", "unreachable_below"]
    assert logic.summary(logic.read_results(path, cases), cases)[0]["unreachable_flagged"] == 1
    write(path, [{"case": "unreachable_above", "failures": [], "figures": {"flagged": 0}},
                 {"case": "unreachable_below", "failures": [], "figures": {"flagged": 1}}])
    assert logic.summary(logic.read_results(path, cases), cases)[0]["unreachable_flagged"] == 1


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(SystemExit):
        logic.read_results(tmp_path / "none.jsonl", ["a"])
    path = tmp_path / "results.jsonl"
    path.write_text('{"case": "a", "failures": []}\nnot json\n')
    with pytest.raises(SystemExit):
        logic.read_results(path, ["a"])
    path.write_text('{"case": "a", "failures": "band"}\n')
    with pytest.raises(SystemExit):
        logic.read_results(path, ["a"])


def reset_output(values):
    lines = []
    for when in reset.CHECKS:
        for name, width in reset.OUTPUTS.items():
            lines.append(f"{when} {name} {values.get((when, name), '0' * width)}")
    return "\n".join(lines)


def test_reset_bits_known():
    assert reset.unknown_bits(reset_output({})) == ([], 46)


@pytest.mark.parametrize("when", reset.CHECKS)
def test_reset_unknown_bits_at_either_check(when):
    text = reset_output({(when, "band"): "0x0", (when, "locked"): "z"})
    assert reset.unknown_bits(text) == ([("band", 1), ("locked", 0)], 46)


def test_reset_output_missing_or_short_fails():
    text = reset_output({})
    with pytest.raises(ValueError):
        reset.unknown_bits("\n".join(line for line in text.splitlines() if "cal_fail" not in line))
    with pytest.raises(ValueError):
        reset.unknown_bits(text.replace("released band 000", "released band 00"))
    with pytest.raises(ValueError):
        reset.unknown_bits("")


def test_reset_bench_finds_a_register_without_reset(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed")
    copy = tmp_path / "project"
    (copy / "benches").mkdir(parents=True)
    shutil.copytree(ROOT / "logic", copy / "logic")
    shutil.copytree(ROOT / "benches" / "reset", copy / "benches" / "reset")
    for name in ("reset.py", "control.py", "__init__.py"):
        shutil.copy(ROOT / "benches" / name, copy / "benches" / name)
    registers = copy / "logic" / "ctrl_regs.sv"
    text = registers.read_text()
    assert "if (!rst_n) reg_rdata <= '0;" in text
    registers.write_text(text.replace("if (!rst_n) reg_rdata <= '0;", "if (!rst_n) ;"))
    done = subprocess.run([sys.executable, str(copy / "benches" / "reset.py"), "--out", str(tmp_path / "run")],
                          capture_output=True, text=True, check=True)
    assert "unknown_outputs = 16" in done.stdout
    clean = subprocess.run([sys.executable, str(ROOT / "benches" / "reset.py"), "--out", str(tmp_path / "clean")],
                           capture_output=True, text=True, check=True)
    assert "unknown_outputs = 0" in clean.stdout and "outputs_checked = 46" in clean.stdout
