"""Reader for ngspice raw files (binary and ascii, real transient data)."""

import numpy as np


class RawFileError(ValueError):
    pass


def read_raw(path):
    """Return a dict of name -> numpy array for the first plot in an ngspice raw file."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawFileError(f"{path}: empty raw file")

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: raw file ends inside its header")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    count = _count(header, path)
    points = int(header.get("no. points", "-1"))
    if points < 0:
        raise RawFileError(f"{path}: no point count in header")
    if "complex" in header.get("flags", "").lower():
        raise RawFileError(f"{path}: complex data is not read here")
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variables listed, {count} declared")

    if key == "binary":
        needed = points * count * 8
        body = data[position:position + needed]
        if len(body) < needed:
            raise RawFileError(f"{path}: binary data cut short ({len(body)} of {needed} bytes)")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        table = _ascii_values(data[position:].decode("latin-1"), points, count, path)

    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _count(header, path):
    try:
        return int(header["no. variables"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: no variable count in header") from None


def _ascii_values(text, points, count, path):
    tokens = text.split()
    table = np.empty((points, count))
    index = 0
    try:
        for point in range(points):
            if int(tokens[index]) != point:
                raise RawFileError(f"{path}: point {point} out of order")
            index += 1
            for variable in range(count):
                table[point, variable] = float(tokens[index].split(",")[0])
                index += 1
    except (IndexError, ValueError):
        raise RawFileError(f"{path}: ascii data garbled or cut short near point {point}") from None
    return table
