"""Node voltages from an ngspice log, as a nodeset for a later run of the same deck."""

import re

TITLE = "Initial Transient Solution"
ROW = re.compile(r"^(\S+)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


def initial_solution(text):
    """Return {node: volts} from the log's initial transient solution, branch currents left out."""
    if text.count(TITLE) != 1:
        raise ValueError(f"the log holds {text.count(TITLE)} initial transient solutions, one expected")
    lines = text.split(TITLE, 1)[1].splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.split() == ["Node", "Voltage"])
    except StopIteration:
        raise ValueError("the initial transient solution has no node table") from None
    if not lines[start + 1:start + 2] or set(lines[start + 1].replace(" ", "")) != {"-"}:
        raise ValueError("the node table has no ruled line under its heading")
    voltages = {}
    for line in lines[start + 2:]:
        line = line.strip()
        if not line:
            break
        match = ROW.match(line)
        if not match:
            raise ValueError(f"unreadable line in the node table: {line!r}")
        if "#" not in match[1]:
            voltages[match[1]] = float(match[2])
    if not voltages:
        raise ValueError("the node table is empty")
    return voltages


def nodeset(voltages, skip=()):
    """.nodeset lines for every node but those in skip."""
    return "".join(f".nodeset v({node})={value:.9g}\n" for node, value in voltages.items() if node not in skip)
