"""Control logic under cocotb with the model's ring, divider, pump and filter closing its loops."""

import argparse
import json
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.control import SOURCES  # noqa: E402

CASES = ["channel_3600", "channel_4000_then_4400", "inside_lowest_band", "inside_highest_band",
         "unreachable_above", "unreachable_below", "recalibration_after_cal_fail", "lock_timeout", "standby_and_wake",
         "frequency_error_drops_lock", "calibration_disabled", "register_read_back", "reset_during_calibration"]
UNREACHABLE = ("unreachable_above", "unreachable_below")


def read_results(path, cases):
    """Case records of the cocotb run; a case that left no record counts as failed."""
    if not path.exists():
        raise SystemExit(f"no results file {path}: the simulation did not run")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            name, failures = record["case"], record["failures"]
        except (ValueError, KeyError, TypeError) as error:
            raise SystemExit(f"{path}:{number}: unreadable case record ({error})")
        if not isinstance(failures, list):
            raise SystemExit(f"{path}:{number}: failures of {name} is not a list")
        records[name] = record
    for name in cases:
        records.setdefault(name, {"case": name, "failures": ["no record: the case stopped before its checks"],
                                  "figures": {}})
    return records


def summary(records, cases):
    failed = [name for name in cases if records[name]["failures"]]
    flagged = sum(1 for name in UNREACHABLE if name in records and not records[name]["failures"]
                  and records[name]["figures"].get("flagged") == 1)
    return {"failures": len(failed), "cases": len(cases), "unreachable_flagged": flagged}, failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR or build/runs/logic)")
    parser.add_argument("--case", action="append", help="run only this case")
    parser.add_argument("--plant", default="tt", choices=("tt", "ss", "ff"),
                        help="corner of the fitted parameters (the sign-off runs tt)")
    arguments = parser.parse_args()
    folder = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "logic")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = arguments.case or CASES

    from cocotb_tools.runner import get_runner

    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, includes=[ROOT / "logic"],
                 hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build", timescale=("1ps", "1fs"), always=True,
                 log_file=folder / "build.log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner.test(hdl_toplevel="pll_ctrl", test_module="cases", test_dir=ROOT / "benches" / "logic",
                build_dir=folder / "sim_build", testcase=cases, results_xml=folder / "results.xml",
                extra_env={"LOGIC_RESULTS": str(results), "PYTHONPATH": str(ROOT),
                           "LOGIC_PLANT": str(ROOT / "benches" / "logic" / f"plant_{arguments.plant}.toml")}, log_file=folder / "test.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    records = read_results(results, cases)
    figures, failed = summary(records, cases)
    for name in cases:
        record = records[name]
        verdict = "failed: " + "; ".join(record["failures"]) if record["failures"] else "passed"
        print(f"* {name} {verdict}")
        for key, value in record.get("figures", {}).items():
            print(f"*   {key} {value}")
    for name in failed:
        print(f"* listed miss: {name}")
    for key, value in figures.items():
        print(f"{key} = {value}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"cpu_minutes = {cpu / 60:.2f}")


if __name__ == "__main__":
    sys.exit(main())
