#!/usr/bin/env python3
"""Copy kit standard cells out of the ASAP7 SPICE netlist in a form ngspice runs.

The kit names its FinFETs M, which ngspice gives to its own MOS models, and
gives a W that BSIM-CMG does not take. The OSDI model wants N and nfin alone.
"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["BUFx2_ASAP7_75t_L", "BUFx4_ASAP7_75t_L", "INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L", "TIEHIx1_ASAP7_75t_L",
         "TIELOx1_ASAP7_75t_L"]


def kit_netlist():
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "", "asap7/netlist/asap7sc7p5t_28_L.sp")
    if not root or not path.exists():
        raise SystemExit(f"no kit netlist at {path}")
    return path.read_text()


def convert(text, names):
    subcircuits = {part.split(None, 1)[0]: part for part in re.split(r"(?i)\n\.subckt\s", "\n" + text)[1:]}
    out, todo, done = [], list(names), set()
    while todo:
        name = todo.pop(0)
        if name in done:
            continue
        done.add(name)
        if name not in subcircuits:
            raise SystemExit(f"the kit has no cell {name}")
        body = subcircuits[name].split("\n.ends")[0]
        lines = []
        for line in body.splitlines():
            line = line.split("$")[0].rstrip()
            if re.match(r"(?i)^m\w*\s", line):
                line = "N" + line[1:]
                line = re.sub(r"(?i)\s+w=\S+", "", line)
            if line and not line.startswith("*"):
                lines.append(line)
        joined = "\n".join(lines).replace("\n+", " ")
        todo += [line.split()[-1] for line in joined.splitlines()[1:] if line[:1].lower() == "x"]
        out.append(".subckt " + "\n".join(lines) + "\n.ends\n")
    return "".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "kit" / "cells.spice"))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("* kit cells, converted from the ASAP7 netlist by tools/kitcells.py\n" + convert(kit_netlist(), CELLS))


if __name__ == "__main__":
    sys.exit(main())
