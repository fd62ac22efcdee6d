#!/usr/bin/env python3
"""Netlist each leaf schematic with xschem and add its estimated wire load."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

# blocks whose wire load follows the corner's wire_scale
SCALED_WIRE = {"ring", "auxdelay", "mixer", "tia", "vga", "vcdl"}
SUPPLIES = {"vdd", "vss", "0", "gnd"}
WIRE_FARADS = "0.15f"


def run_xschem(schematic, folder, home):
    name = schematic.stem
    command = [
        "xschem", "-n", "-s", "-q", "-x",
        "--tcl", "set top_is_subckt 1; set undo_type memory",
        "-o", str(folder), "-N", f"{name}.raw.spice", str(schematic),
    ]
    environment = os.environ | {"HOME": str(home)}
    done = subprocess.run(command, cwd=CIRCUITS, env=environment, capture_output=True, text=True)
    output = folder / f"{name}.raw.spice"
    if done.returncode != 0 or not output.exists():
        raise SystemExit(f"xschem failed on {schematic}:\n{done.stdout}{done.stderr}")
    return output.read_text()


def nets_of(line):
    """Nodes of one device line, by the element letter."""
    words = line.split()
    letter = words[0][0].lower()
    if letter == "n":
        return words[1:5]
    if letter in "rcl":
        return words[1:3]
    if letter == "x":
        return [word for word in words[1:-1] if "=" not in word]
    return []


def add_wire_load(text, block):
    """Put 0.15 fF on every local net of each subcircuit, to the block's own vss."""
    scale = "*wire_scale" if block in SCALED_WIRE else ""
    lines, result, nets, subckt = text.splitlines(), [], [], None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt, nets = words[1], []
        elif words and words[0].lower() == ".ends" and subckt:
            for net in dict.fromkeys(nets):
                tag = re.sub(r"\W", "_", net)
                result.append(f"Cwire_{tag} {net} vss {{{WIRE_FARADS}{scale}}}")
            subckt = None
        elif words and subckt and not line.startswith(("*", ".")):
            nets += [net for net in nets_of(line) if net.lower() not in SUPPLIES]
        result.append(line)
    return "\n".join(result) + "\n"


def netlist(block, out):
    schematic = CIRCUITS / block / f"{block}.sch"
    if not schematic.exists():
        raise SystemExit(f"no schematic {schematic}")
    with tempfile.TemporaryDirectory(dir=out) as scratch:
        scratch = Path(scratch)
        (scratch / "home" / ".xschem").mkdir(parents=True)
        raw = run_xschem(schematic, scratch, scratch / "home")
    if ".subckt" not in raw.lower():
        raise SystemExit(f"{schematic} gave no subcircuit")
    text = f"* {block}: netlisted from circuits/{block}/{block}.sch by tools/netlist.py\n"
    text += add_wire_load(raw, block)
    (out / f"{block}.spice").write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="*", help="default: every folder of circuits/ with a schematic of its name")
    parser.add_argument("--out", default=str(ROOT / "build" / "netlist"))
    arguments = parser.parse_args()
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    blocks = arguments.blocks or sorted(path.parent.name for path in CIRCUITS.glob("*/*.sch") if path.stem == path.parent.name)
    for block in blocks:
        netlist(block, out)
        print(f"netlisted {block}")


if __name__ == "__main__":
    sys.exit(main())
