"""Every output bit of pll_ctrl known after reset, under Icarus."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.control import SOURCES  # noqa: E402

# port widths of pll_ctrl's outputs
OUTPUTS = {"reg_rdata": 16, "modulus": 5, "band": 3, "pump_code": 6, "vga_code": 4, "force_sel": 2, "hold": 1,
           "ring_en": 1, "div_rst": 1, "boost": 1, "gear": 1, "aux_bypass": 1, "int_reset": 1, "cancel_en": 1,
           "locked": 1, "cal_fail": 1}
CHECKS = ("in_reset", "released")
LINE = re.compile(r"^(\w+) (\w+) ([01xzXZ]+)$")


def unknown_bits(text):
    """Output bits that read x or z at any check, and the bits checked; every check must print every output."""
    seen = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in CHECKS:
            when, name, value = match.groups()
            if name not in OUTPUTS:
                raise ValueError(f"unexpected output {name}")
            if len(value) != OUTPUTS[name]:
                raise ValueError(f"{name} printed {len(value)} bits at {when}, not {OUTPUTS[name]}")
            seen[(when, name)] = value.lower()
    missing = [f"{name} at {when}" for when in CHECKS for name in OUTPUTS if (when, name) not in seen]
    if missing:
        raise ValueError("not printed: " + ", ".join(missing))
    unknown = set()
    for (when, name), value in seen.items():
        unknown.update((name, OUTPUTS[name] - 1 - index) for index, bit in enumerate(value) if bit in "xz")
    return sorted(unknown), sum(OUTPUTS.values())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR or build/runs/reset)")
    arguments = parser.parse_args()
    folder = (arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "reset")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"{tool} is not installed")

    binary = folder / "reset_tb.vvp"
    sources = [str(ROOT / "benches" / "reset" / "reset_tb.sv")] + [str(path) for path in SOURCES]
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "logic"), "-s", "reset_tb", "-o", str(binary)] + sources,
                   check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    try:
        unknown, checked = unknown_bits(done.stdout)
    except ValueError as error:
        raise SystemExit(f"reset test output: {error}")
    for name, bit in unknown:
        print(f"* unknown after reset: {name}[{bit}]")
    print(f"unknown_outputs = {len(unknown)}")
    print(f"outputs_checked = {checked}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.3f}")


if __name__ == "__main__":
    sys.exit(main())
