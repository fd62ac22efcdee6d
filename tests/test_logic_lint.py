import shutil
import subprocess
from pathlib import Path

import pytest

from benches.control import SOURCES

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def test_verilator_lint_is_clean():
    done = subprocess.run([tool("verilator"), "--lint-only", "-Wall", f"-I{LOGIC}", "--top-module", "pll_ctrl_cosim",
                           str(LOGIC / "pll_ctrl_cosim.sv")] + [str(path) for path in SOURCES],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_synthesis_has_no_latch_or_loop():
    script = (f"read_slang -I{LOGIC} " + " ".join(str(path) for path in SOURCES)
              + " --top pll_ctrl; synth -top pll_ctrl; check -assert; select -assert-none t:$dlatch t:$_DLATCH_*")
    done = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
