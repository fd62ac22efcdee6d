#!/usr/bin/env python3
"""Every row's figure at each corner, from recorded bench logs or a sign-off's values, and two such sets side by side.

`logs` reads the figure lines (`name = number`) of the bench logs recorded
under runs/ and writes row,where,value in the form of the sign-off's
spec/values.csv. A log may hold several runs, each after a line `# CORNER`
or `# CORNER, wire_scale = 2`. `compare` prints a table of two such files.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = (ROOT / "signoff" / "pll.limits.toml", ROOT / "signoff" / "pll.toml")
CORNERS = ("tt", "ss", "ff")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
SECTION = re.compile(r"^#\s*(tt|ss|ff)(?:,\s*wire_scale\s*=\s*([0-9.]+))?\s*$")

# bench logs of the sign-off run recorded under runs/, by bench and corner
LOGS = {
    "model": "model-{corner}.txt",
    "loop": "loop-{corner}.txt",
    "loop_frac": "loop_frac-{corner}.txt",
    "duty": "duty-{corner}.txt",
    "mismatch": "mismatch-{corner}.txt",
    "vcdl_range": "blocks-{corner}/vcdl.txt",
    "logic": "logic.txt",
    "reset": "reset.txt",
}
EXTRA_LOGS = {("loop_frac", "tt", "wire_scale=2.0"): "loop_frac-tt-wire2.txt"}


def rows(configs=CONFIGS):
    """(name, bench, figure, corners, at) of every [[spec]] row."""
    found = []
    for path in configs:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            bench, figure = row["figure"].split(".", 1)
            at = ",".join(f"{key}={float(value)}" for key, value in sorted(row.get("at", {}).items())
                          if not isinstance(value, list))
            found.append((row["name"], bench, figure, tuple(row.get("corners", CORNERS)), at))
    return found


def where(corner, at):
    return f"{corner} {at.replace(',', ' ')}" if at else corner


def read_log(path):
    """{(corner or None, at): {figure: value}} of a log, split at its section lines."""
    sections, key = {}, (None, "")
    for line in path.read_text(errors="replace").splitlines():
        if match := SECTION.match(line.strip()):
            key = (match[1], f"wire_scale={float(match[2])}" if match[2] else "")
            continue
        if match := FIGURE.match(line.strip()):
            sections.setdefault(key, {})[match[1]] = float(match[2])
    return sections


def log_path(folder, bench, corner, at):
    if (bench, corner, at) in EXTRA_LOGS:
        return folder / EXTRA_LOGS[bench, corner, at], True
    if bench not in LOGS or (at and bench != "model"):
        return None, False
    return folder / LOGS[bench].format(corner=corner), False


def from_logs(folder, configs=CONFIGS):
    """[(row, where, value)] for every row and point that a log holds; a row with no log is left out."""
    table = []
    for name, bench, figure, corners, at in rows(configs):
        for corner in corners:
            path, whole = log_path(folder, bench, corner, at)
            if not path or not path.is_file():
                continue
            sections = read_log(path)
            values = sections.get((corner, at))
            if values is None and (whole or not at):
                values = sections.get((None, ""))
            if values and figure in values:
                table.append((name, where(corner, at), values[figure]))
    return table


def read_values(path):
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        table = {}
        for number, record in enumerate(reader, 2):
            try:
                table[record["row"], " ".join(record["where"].split())] = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: unreadable value {record.get('value')!r}") from None
    return table


def compare(before, after):
    keys = sorted(set(before) | set(after))
    lines = ["| Row | Where | Before | After | Change |", "| --- | --- | --- | --- | --- |"]
    for key in keys:
        old, new = before.get(key), after.get(key)
        change = f"{new - old:+.4g}" if old is not None and new is not None else ""
        lines.append(f"| {key[0]} | {key[1]} | {'' if old is None else f'{old:.6g}'} | "
                     f"{'' if new is None else f'{new:.6g}'} | {change} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    logs = commands.add_parser("logs")
    logs.add_argument("folder", type=Path)
    pair = commands.add_parser("compare")
    pair.add_argument("before", type=Path)
    pair.add_argument("after", type=Path)
    arguments = parser.parse_args()
    if arguments.command == "logs":
        table = from_logs(arguments.folder)
        if not table:
            raise SystemExit(f"no row's figure in the logs under {arguments.folder}")
        writer = csv.writer(sys.stdout, lineterminator="\n")
        writer.writerow(["row", "where", "value"])
        writer.writerows(table)
    else:
        try:
            print("\n".join(compare(read_values(arguments.before), read_values(arguments.after))))
        except (OSError, ValueError) as error:
            raise SystemExit(str(error)) from None
    return 0


if __name__ == "__main__":
    sys.exit(main())
