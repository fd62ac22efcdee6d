#!/usr/bin/env python3
"""Copy kit standard cells out of the ASAP7 netlists in a form ngspice runs.

The devices come from the kit's CDL schematics, because the extracted .sp
views carry hundreds of femto-farad fragments each and slowed the closed
loop by more than ten times. The port order is the .sp view's (VSS VDD A Y),
and each internal net gets the same 0.15 fF wire estimate as the project's
own blocks. The kit names its FinFETs M and gives a W; the OSDI model wants N
and nfin alone.
"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["BUFx2_ASAP7_75t_L", "BUFx4_ASAP7_75t_L", "INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L", "TIEHIx1_ASAP7_75t_L",
         "TIELOx1_ASAP7_75t_L"]
SUPPLIES = {"vdd", "vss"}


def kit_file(name):
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "", "asap7/netlist", name)
    if not root or not path.exists():
        raise SystemExit(f"no kit netlist at {path}")
    return path.read_text()


def subcircuits(text):
    parts = re.split(r"(?i)\n\.subckt\s", "\n" + text.replace("\n+", " "))[1:]
    return {part.split(None, 1)[0]: part.split("\n") for part in parts}


def convert(cdl, extracted, names):
    schematic, ports = subcircuits(cdl), subcircuits(extracted)
    out = []
    for name in names:
        if name not in schematic or name not in ports:
            raise SystemExit(f"the kit has no cell {name}")
        order = ports[name][0].split()[1:]
        devices = []
        for line in schematic[name][1:]:
            if re.match(r"(?i)^\.ends", line):
                break
            if re.match(r"(?i)^m\w*\s", line):
                devices.append("N" + re.sub(r"(?i)\s+w=\S+", "", line.strip())[1:])
        if not devices:
            raise SystemExit(f"the kit's CDL holds no device for {name}")
        nets = dict.fromkeys(net for line in devices for net in line.split()[1:5])
        inner = [net for net in nets if net not in order and net.lower() not in SUPPLIES]
        body = [f".subckt {name} {' '.join(order)}", *devices]
        body += [f"Cwire_{net} {net} VSS 0.15f" for net in inner]
        out.append("\n".join(body) + "\n.ends\n")
    return "".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "kit" / "cells.spice"))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    text = convert(kit_file("asap7sc7p5t_28_L.cdl"), kit_file("asap7sc7p5t_28_L.sp"), CELLS)
    out.write_text("* kit cells from the ASAP7 CDL, written by tools/kitcells.py\n" + text)


if __name__ == "__main__":
    sys.exit(main())
