#!/usr/bin/env python3
"""CPU of each bench run of a sign-off, from the command logs in its output folder.

Every command bench prints `cpu_minutes = N`, the CPU of its own simulator
runs on one thread. The spec group's runs lie in spec/BENCH/POINT and each
fault's in faults/NAME/run/spec/BENCH/POINT.
"""

import argparse
import re
import sys
from pathlib import Path

CPU = re.compile(r"(?m)^cpu_minutes\s*=\s*([-+0-9.eE]+)\s*$")


def point_name(folder):
    return re.sub(r"[^\w]+", "_", folder.replace(".", "p")).strip("_")


def log_minutes(log):
    """The last cpu_minutes that a command log holds."""
    found = CPU.findall(log.read_text(errors="replace"))
    if not found:
        raise ValueError(f"{log}: no cpu_minutes line")
    value = float(found[-1])
    if not value >= 0:
        raise ValueError(f"{log}: cpu_minutes {found[-1]} is not a time")
    return value


def bench_runs(spec):
    """{BENCH_POINT: minutes} for every run under a spec folder."""
    runs = {}
    for log in sorted(spec.glob("*/*/command.log")):
        runs[f"{log.parent.parent.name}_{point_name(log.parent.name)}"] = log_minutes(log)
    return runs


def collect(out):
    out = Path(out)
    if not (out / "spec").is_dir():
        raise ValueError(f"{out} holds no spec folder")
    spec = bench_runs(out / "spec")
    if not spec:
        raise ValueError(f"{out / 'spec'} holds no bench run")
    faults = {}
    for folder in sorted(path for path in (out / "faults").glob("*") if path.is_dir()):
        runs = bench_runs(folder / "run" / "spec")
        if not runs and not folder.name.startswith("clean-"):
            raise ValueError(f"{folder}: the fault ran no bench")
        faults.update({f"fault_{folder.name}_{name}": minutes for name, minutes in runs.items()})
    return spec, faults


def lines(spec, faults, wall=None):
    text = [f"{name}_cpu_minutes = {minutes:.3f}" for name, minutes in spec.items()]
    text += [f"{name}_cpu_minutes = {minutes:.3f}" for name, minutes in faults.items()]
    total_spec, total_faults = sum(spec.values()), sum(faults.values())
    text += [f"spec_cpu_minutes = {total_spec:.2f}", f"faults_cpu_minutes = {total_faults:.2f}",
             f"total_cpu_minutes = {total_spec + total_faults:.2f}"]
    largest = max(spec, key=spec.get)
    text.append(f"largest_bench_cpu_minutes = {spec[largest]:.3f}")
    text.append(f"# largest bench: {largest}")
    if faults:
        heaviest = max(faults, key=faults.get)
        text.append(f"largest_fault_cpu_minutes = {faults[heaviest]:.3f}")
        text.append(f"# largest fault run: {heaviest}")
    if wall is not None:
        text.append(f"ci_wall_minutes = {wall:.1f}")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("out", help="the sign-off's output folder, for example build/signoff/pll")
    parser.add_argument("--wall-minutes", type=float, help="wall time of the CI run, in minutes")
    arguments = parser.parse_args()
    try:
        spec, faults = collect(arguments.out)
    except ValueError as error:
        raise SystemExit(str(error)) from None
    print("\n".join(lines(spec, faults, arguments.wall_minutes)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
