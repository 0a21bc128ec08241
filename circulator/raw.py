"""Reader for ngspice raw files."""

import math
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


def printed(log, name, where):
    """The one finite value that a run printed as 'name = number'."""
    import re
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise RawError(f"{where}: {len(found)} lines '{name} = number', one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise RawError(f"{where}: '{name} = {found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise RawError(f"{where}: '{name} = {found[0]}' is not finite")
    return value


def _header(lines, path):
    fields = {}
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Variables:"):
            count = int(fields.get("No. Variables", "0"))
            for row in lines[index:index + count]:
                parts = row.split()
                if len(parts) < 3 or not parts[0].isdigit():
                    raise RawError(f"{path}: bad variable line {row!r}")
                names.append(parts[1].lower())
            index += count
            continue
        if line.startswith(("Binary:", "Values:")):
            return fields, names, line.split(":")[0], index
        if ":" not in line:
            raise RawError(f"{path}: unexpected header line {line!r}")
        key, value = line.split(":", 1)
        fields[key.strip()] = value.strip()
    raise RawError(f"{path}: no Binary: or Values: section")


def read(path):
    """Return {vector name: numpy array} of the one plot in a raw file."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    for marker in (b"Binary:\n", b"Values:\n"):
        cut = data.find(marker)
        if cut >= 0:
            break
    else:
        raise RawError(f"{path}: not an ngspice raw file (no Binary: or Values: line)")
    try:
        text = data[:cut + len(marker)].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{path}: header is not text") from None
    lines = [line for line in text.splitlines() if line.strip()]
    fields, names, kind, _ = _header(lines, path)

    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks the variable or point count") from None
    if variables != len(names) or variables < 1 or points < 1:
        raise RawError(f"{path}: {len(names)} variables listed, {variables} declared, {points} points")
    is_complex = "complex" in fields.get("Flags", "")
    width = 2 if is_complex else 1
    body = data[cut + len(marker):]

    # decode values
    if kind == "Binary":
        expected = points * variables * width * 8
        if len(body) != expected:
            raise RawError(f"{path}: {len(body)} bytes of data, {expected} expected")
        values = np.frombuffer(body, dtype="<f8").reshape(points, variables, width)
    else:
        values = _ascii_values(body, points, variables, width, path)
    if is_complex:
        values = values[..., 0] + 1j * values[..., 1]
    else:
        values = values[..., 0]
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: values that are not finite")
    return {name: values[:, column] for column, name in enumerate(names)}


def _ascii_values(body, points, variables, width, path):
    tokens = body.decode("ascii", errors="replace").split()
    values = np.empty((points, variables, width))
    position = 0
    for point in range(points):
        # each point starts with its index
        if position >= len(tokens) or tokens[position] != str(point):
            raise RawError(f"{path}: point {point} is missing or out of order")
        position += 1
        for column in range(variables):
            if position >= len(tokens):
                raise RawError(f"{path}: data ends inside point {point}")
            parts = tokens[position].split(",")
            position += 1
            if len(parts) != width:
                raise RawError(f"{path}: value {tokens[position - 1]!r} at point {point} is not of the declared kind")
            try:
                values[point, column] = [float(part) for part in parts]
            except ValueError:
                raise RawError(f"{path}: value {tokens[position - 1]!r} at point {point} is not a number") from None
    if position != len(tokens):
        raise RawError(f"{path}: {len(tokens) - position} tokens after the last point")
    return values
