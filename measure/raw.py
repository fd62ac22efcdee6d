"""Reader for ngspice raw files (real transient data, binary or ASCII)."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def _header(data):
    fields, position = {}, 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError("raw file ends inside its header")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            break
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    return fields, position


def read(path):
    """Return {vector name: numpy array} of the first plot in a raw file."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"no raw file {path}")
    data = path.read_bytes()
    fields, position = _header(data)
    if "complex" in fields.get("flags", "").lower():
        raise RawError(f"{path} holds complex data, not a transient")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path} has no variable or point count") from None
    names = []
    for _ in range(count):
        end = data.find(b"\n", position)
        words = data[position:end].decode("ascii", errors="replace").split()
        position = end + 1
        if len(words) < 3 or end < 0:
            raise RawError(f"{path} has a garbled variable list")
        names.append(words[1].lower())
    end = data.find(b"\n", position)
    marker = data[position:end].decode("ascii", errors="replace").strip().lower()
    position = end + 1
    if marker == "binary:":
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=position) \
            if len(data) - position >= 8 * count * points else None
        if values is None:
            raise RawError(f"{path} is cut short: {points} points of {count} vectors announced")
        table = values.reshape(points, count)
    elif marker == "values:":
        numbers = data[position:].decode("ascii", errors="replace").split()
        try:
            flat = [float(word) for index, word in enumerate(numbers) if index % (count + 1) != 0]
        except ValueError:
            raise RawError(f"{path} has a value that is not a number") from None
        if len(flat) < count * points:
            raise RawError(f"{path} is cut short: {points} points of {count} vectors announced")
        table = np.array(flat[: count * points]).reshape(points, count)
    else:
        raise RawError(f"{path} has neither a Binary nor a Values section")
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path} holds values that are not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def vector(vectors, name):
    key = name.lower()
    for candidate in (key, f"v({key})", key[2:-1] if key.startswith("v(") and key.endswith(")") else None):
        if candidate in vectors:
            return vectors[candidate]
    raise RawError(f"no vector {name} in the raw file (it has {', '.join(sorted(vectors))})")
