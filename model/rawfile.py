"""Reads an ngspice raw file (binary or ascii, real values) into named numpy vectors."""

import numpy as np


class RawError(Exception):
    pass


def read(path):
    with open(path, "rb") as source:
        data = source.read()
    names, points, variables, binary, start = [], None, None, None, None
    position = 0
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: the header has no data section")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            variables = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "flags" and "complex" in line.lower():
            raise RawError(f"{path}: complex data is not read here")
        elif key == "variables":
            if variables is None:
                raise RawError(f"{path}: variables listed before their count")
            for _ in range(variables):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: a garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            binary, start = key == "binary", position
            break
    if start is None or points is None or not names:
        raise RawError(f"{path}: no variables, point count or data section")
    if binary:
        count = points * len(names)
        if len(data) - start < 8 * count:
            raise RawError(f"{path}: the data section is shorter than {points} points")
        table = np.frombuffer(data, dtype="<f8", count=count, offset=start).reshape(points, len(names))
    else:
        numbers = data[start:].decode("latin-1").split()
        values = [float(text) for index, text in enumerate(numbers) if index % (len(names) + 1) != 0]
        if len(values) < points * len(names):
            raise RawError(f"{path}: the data section is shorter than {points} points")
        table = np.array(values[: points * len(names)]).reshape(points, len(names))
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def value_at(vectors, name, time):
    """A vector's value at a time, interpolated between the points around it."""
    return float(np.interp(time, vectors["time"], vectors[name]))
