import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Vectors of the first plot of an ngspice raw file, by lower-case name."""
    with open(path, "rb") as handle:
        data = handle.read()

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            if count < 1:
                raise RawError(f"{path}: no variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list ends early")
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: unreadable variable line")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        if ":" not in line:
            raise RawError(f"{path}: unreadable header line {line!r}")
        header[key] = line.split(":", 1)[1].strip()

    points = int(header.get("no. points", "-1"))
    if points < 1:
        raise RawError(f"{path}: no points")
    complex_values = "complex" in header.get("flags", "").lower()
    width = len(names) * (2 if complex_values else 1)

    if key == "binary":
        body = data[position:]
        if len(body) != points * width * 8:
            raise RawError(f"{path}: {len(body)} bytes of values, {points * width * 8} expected")
        table = np.frombuffer(body, dtype="<f8").reshape(points, width)
    else:
        table = _ascii_values(path, data[position:].decode("ascii", "replace"), points, width, complex_values)

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: values that are not numbers")
    if complex_values:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return {name: table[:, index] for index, name in enumerate(names)}


def _ascii_values(path, text, points, width, complex_values):
    tokens = text.replace(",", " ").split()
    per_point = 1 + width
    if len(tokens) != points * per_point:
        raise RawError(f"{path}: {len(tokens)} fields, {points * per_point} expected")
    try:
        rows = np.array(tokens, dtype=object).reshape(points, per_point)[:, 1:]
        return rows.astype(float)
    except ValueError as error:
        raise RawError(f"{path}: {error}") from error
