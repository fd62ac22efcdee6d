import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "logic" / "mash.sv"]
BENCH = ROOT / "tests" / "cases" / "mash_tb.sv"
CYCLES = 4096

CHANNELS = [(17, 16384), (16, 0), (14, 1), (15, 12345), (16, 32768), (17, 45875), (14, 65535), (20, 6554)]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def simulate(n_int, frac, folder):
    binary = folder / "mash_tb.vvp"
    compile_command = [tool("iverilog"), "-g2012", "-o", str(binary), f"-Pmash_tb.N_INT={n_int}",
                       f"-Pmash_tb.FRAC={frac}", f"-Pmash_tb.CYCLES={CYCLES}", str(BENCH)] + [str(path) for path in SOURCES]
    subprocess.run(compile_command, check=True, capture_output=True, text=True)
    done = subprocess.run([tool("vvp"), "-n", str(binary)], check=True, capture_output=True, text=True)
    reset = [int(line.split()[1]) for line in done.stdout.splitlines() if line.startswith("reset ")]
    modulus = [int(line.split()[1]) for line in done.stdout.splitlines() if line.startswith("modulus ")]
    return reset, modulus


def reference(n_int, frac, cycles):
    """Bit-true MASH 1-1-1 with the same register alignment as the RTL, from the synchroniser's last edge."""
    size = 1 << 16
    acc1, acc2, acc3 = 4 * frac % size, 0, 0
    carry2_d = carry3_d = carry3_dd = 0
    output = []
    for _ in range(cycles):
        sum1 = acc1 + frac
        sum2 = acc2 + sum1 % size
        sum3 = acc3 + sum2 % size
        carry1, carry2, carry3 = sum1 // size, sum2 // size, sum3 // size
        output.append(n_int + carry1 + carry2 - carry2_d + carry3 - 2 * carry3_d + carry3_dd)
        acc1, acc2, acc3 = sum1 % size, sum2 % size, sum3 % size
        carry2_d, carry3_dd, carry3_d = carry2, carry3_d, carry3
    return output


@pytest.fixture(scope="module", params=CHANNELS, ids=lambda channel: f"n{channel[0]}_f{channel[1]}")
def run(request, tmp_path_factory):
    n_int, frac = request.param
    folder = tmp_path_factory.mktemp(f"mash_{n_int}_{frac}")
    return n_int, frac, *simulate(n_int, frac, folder)


def test_reset_value(run):
    n_int, _, reset, _ = run
    assert reset == [n_int]


def test_cycle_count(run):
    _, _, _, modulus = run
    assert len(modulus) == CYCLES


def test_mean(run):
    n_int, frac, _, modulus = run
    assert abs(sum(modulus) / len(modulus) - (n_int + frac / 65536)) < 1e-3


def test_range(run):
    n_int, _, _, modulus = run
    assert min(modulus) >= n_int - 3
    assert max(modulus) <= n_int + 4


def test_varies(run):
    _, frac, _, modulus = run
    if frac == 0:
        assert set(modulus) == {modulus[0]}
    else:
        assert len(set(modulus)) > 1


def test_matches_reference(run):
    n_int, frac, _, modulus = run
    assert modulus == reference(n_int, frac, CYCLES)


def test_pattern_at_test_channel(tmp_path):
    _, modulus = simulate(17, 16384, tmp_path)
    assert modulus[:8] == [17, 18, 16, 19, 15, 20, 15, 18]
    assert all(modulus[index] == modulus[index % 8] for index in range(len(modulus)))
    assert sum(modulus[:8]) == 138


def test_lint():
    verilator = tool("verilator")
    done = subprocess.run([verilator, "--lint-only", "-Wall", "--top-module", "mash"] + [str(path) for path in SOURCES],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
