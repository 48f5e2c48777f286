import re

import numpy as np


class RawError(ValueError):
    pass


class Plot(dict):
    """Vectors of one analysis, keyed by lower-case name."""

    def __init__(self, name, vectors):
        super().__init__(vectors)
        self.name = name

    def vector(self, name):
        key = normalise(name)
        if key not in self:
            raise RawError(f"no vector '{name}' in plot '{self.name}'")
        return self[key]

    def matching(self, pattern):
        import fnmatch
        pattern = normalise(pattern)
        return sorted(name for name in self if fnmatch.fnmatchcase(name, pattern))


def normalise(name):
    """One spelling for a vector: v(node) and i(source), lower case."""
    name = name.strip().lower()
    match = re.fullmatch(r"(.+)#branch", name)
    if match:
        return f"i({match.group(1)})"
    if name.startswith(("v(", "i(")) or name in ("time", "frequency"):
        return name
    if re.fullmatch(r"s_\d+_\d+", name) or "(" in name:
        return name
    return f"v({name})"


def read_raw(path):
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from error
    if not data:
        raise RawError(f"{path} is empty")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def _read_plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "-1"))
            if count <= 0:
                raise RawError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list ends early")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 2:
                    raise RawError(f"{path}: unreadable variable line {fields}")
                names.append(normalise(fields[1]))
            continue
        if line.startswith(("Binary:", "Values:")):
            binary = line.startswith("Binary:")
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    try:
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: no point count") from error
    if not names:
        raise RawError(f"{path}: no variables")
    is_complex = "complex" in header.get("flags", "").lower()
    width = 2 if is_complex else 1

    if binary:
        size = points * len(names) * width * 8
        block = data[position:position + size]
        if len(block) != size:
            raise RawError(f"{path}: {len(block)} bytes of data where {size} were expected")
        table = np.frombuffer(block, dtype="<f8").reshape(points, len(names) * width)
        position += size
    else:
        table, position = _read_values(data, position, points, len(names), is_complex, path)

    if is_complex:
        values = table[:, 0::2] + 1j * table[:, 1::2]
    else:
        values = table
    vectors = {name: np.array(values[:, index]) for index, name in enumerate(names)}
    if not is_complex:
        return Plot(header.get("plotname", ""), vectors), position
    scale = names[0]
    vectors[scale] = vectors[scale].real
    return Plot(header.get("plotname", ""), vectors), position


def _read_values(data, position, points, count, is_complex, path):
    width = 2 if is_complex else 1
    table = np.empty((points, count * width))
    tokens = []
    needed = points * (count + 1)
    while len(tokens) < needed:
        end = data.find(b"\n", position)
        if end < 0:
            end = len(data)
        line = data[position:end].decode("latin-1").strip()
        position = end + 1
        if line:
            tokens.extend(line.split())
        elif position >= len(data):
            break
    if len(tokens) < needed:
        raise RawError(f"{path}: {len(tokens)} values where {needed} were expected")
    try:
        for point in range(points):
            row = tokens[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise RawError(f"{path}: point {point} is numbered {row[0]}")
            for index, token in enumerate(row[1:]):
                if is_complex:
                    real, imaginary = token.split(",")
                    table[point, 2 * index] = float(real)
                    table[point, 2 * index + 1] = float(imaginary)
                else:
                    table[point, index] = float(token)
    except ValueError as error:
        raise RawError(f"{path}: unreadable value: {error}") from error
    return table, position
