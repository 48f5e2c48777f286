from dataclasses import dataclass, field
from functools import cached_property


class SpiceError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)

    @cached_property
    def instances(self):
        return [instance(line) for line in self.lines if line[0] in "xX"]


def strip_comment(line):
    """The line without its comment. A $ starts one only at the line's start or after a blank,
    so that a $ inside a name is kept."""
    if line.lstrip().startswith("*"):
        return ""
    for index, char in enumerate(line):
        if char == "$" and (index == 0 or line[index - 1] in " \t"):
            return line[:index].strip()
    return line.strip()


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = strip_comment(raw)
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise SpiceError(f"continuation with no line before it: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(line):
    """Name, nodes, cell and parameters of an instance line; parameter values stay text."""
    words, params = [], {}
    for token in strip_comment(line).split():
        if "=" in token:
            key, value = token.split("=", 1)
            if not key or not value:
                raise SpiceError(f"unreadable parameter '{token}' in: {line}")
            params[key.lower()] = value
        elif params:
            raise SpiceError(f"'{token}' follows the parameters in: {line}")
        else:
            words.append(token)
    if len(words) < 2:
        raise SpiceError(f"instance without a cell: {line}")
    return Instance(words[0], words[1:-1], words[-1], params)


def read(text):
    """Subcircuits by name, and the lines outside every subcircuit, in order."""
    subcircuits = {}
    top = []
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SpiceError(f"subcircuit {tokens[1] if len(tokens) > 1 else ''} opens inside {current.name}")
            if len(tokens) < 2:
                raise SpiceError(".subckt without a name")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                ports.append(token)
            current = Subcircuit(tokens[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise SpiceError(".ends without .subckt")
            subcircuits[current.name] = current
            current = None
        else:
            (current.lines if current is not None else top).append(line)
    if current is not None:
        raise SpiceError(f"subcircuit {current.name} has no .ends")
    return subcircuits, top
