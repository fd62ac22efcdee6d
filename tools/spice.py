#!/usr/bin/env python3
"""Run an ngspice deck at one corner in a run folder of its own.

The folder gets the same three files that signoff gives a command bench:
.spiceinit (the kit's OSDI model, one thread), header.spice (models,
temperature and corner parameters) and cells.spice (every leaf netlist).
A deck includes the last two by name.
"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"
NETLISTS = ROOT / "build" / "netlist"
KIT_CELLS = ROOT / "build" / "kit" / "cells.spice"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
FINISHED = re.compile(r"(?m)^\s*Total analysis time")
FAILED = re.compile(r"(?mi)^(error|.*\bfatal\b|.*timestep too small|.*simulation\(s\) aborted)")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7").is_dir():
        raise SystemExit("PDK_ROOT does not hold the asap7 kit")
    return Path(root)


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def header(corner, overrides=None, temp=None):
    params = dict(corner.get("params", {})) | dict(overrides or {})
    supply = params.pop("vdd", corner["vdd"])
    lines = [f"* {corner['name']}", f".include {pdk_root() / 'asap7/models/ngspice' / MODEL_FILES[corner['process']]}",
             f".temp {corner['temp'] if temp is None else temp}", f".param vdd={supply}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def spiceinit():
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      f"osdi {pdk_root() / 'asap7/models/osdi/bsimcmg.osdi'}"]) + "\n"


def link_logic(folder):
    """Decks name their d_cosim libraries as logic/NAME.so, relative to the run folder."""
    link = folder / "logic"
    if not link.is_symlink():
        link.symlink_to(ROOT / "build" / "logic", target_is_directory=True)


def prepare(folder, corner_name, overrides=None, temp=None):
    """Fill a run folder and return the environment that ngspice needs there."""
    corner = corners()[corner_name]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "header.spice").write_text(header(corner, overrides, temp))
    cells = sorted(NETLISTS.glob("*.spice")) + [KIT_CELLS]
    (folder / "cells.spice").write_text("".join(f'.include "{path}"\n' for path in cells))
    link_logic(folder)
    return os.environ | {"SPICE_USERINIT_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"}


def prepare_under_signoff(folder):
    """The same files from what signoff hands a command bench: its header, its cells and the kit cells."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(os.environ["SIGNOFF_HEADER"], folder / "header.spice")
    (folder / "cells.spice").write_text(f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n.include "{KIT_CELLS}"\n')
    link_logic(folder)
    return os.environ | {"OPENBLAS_NUM_THREADS": "1"}


def run_folder(name, corner, overrides=None, out=None):
    """A command bench's run folder, environment, supply and temperature, under signoff or at a corner."""
    if os.environ.get("SIGNOFF_HEADER"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / name
        return folder, prepare_under_signoff(folder), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    overrides = dict(overrides or {})
    tag = "-".join([name, corner] + [f"{key}{value}" for key, value in overrides.items()])
    folder = Path(out).resolve() if out else ROOT / "build" / "runs" / tag
    if folder.exists():
        shutil.rmtree(folder)
    values = corners()[corner]
    return (folder, prepare(folder, corner, overrides), float(overrides.get("vdd", values["vdd"])),
            float(values["temp"]))


def run(deck, folder, environment, checked=None):
    """Run ngspice in batch mode and fail on any error or an unfinished analysis.

    `checked` may take out of the log the errors that the deck itself answered before it is searched.
    """
    log = folder / "run.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, stdout=stream,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or FAILED.search(checked(text) if checked else text) or not FINISHED.search(text):
        tail = "\n".join(text.splitlines()[-20:])
        raise SystemExit(f"ngspice failed on {deck} (log {log}):\n{tail}")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], help="a corner parameter or vdd, as NAME=VALUE")
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's")
    parser.add_argument("--out", help="run folder (default build/runs/DECK-CORNER)")
    arguments = parser.parse_args()
    deck = Path(arguments.deck).resolve()
    overrides = dict(item.split("=", 1) for item in arguments.set)
    tag = "-".join([deck.parent.name, deck.stem, arguments.corner] + [f"{k}{v}" for k, v in overrides.items()]
                   + ([] if arguments.temp is None else [f"temp{arguments.temp:g}"]))
    if os.environ.get("SIGNOFF_HEADER"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / deck.stem
        environment = prepare_under_signoff(folder)
    else:
        folder = Path(arguments.out).resolve() if arguments.out else ROOT / "build" / "runs" / tag
        if folder.exists():
            shutil.rmtree(folder)
        environment = prepare(folder, arguments.corner, overrides, arguments.temp)
    shutil.copy(deck, folder / deck.name)
    text = run(folder / deck.name, folder, environment)
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            print(f"{match[1]} = {match[2]}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.3f}")
    print(f"run folder: {folder}")


if __name__ == "__main__":
    sys.exit(main())
