import argparse
import pathlib
import re
import sys

from pa import spice

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
SIZES = ("ad", "as", "pd", "ps", "w")


class NetlistError(ValueError):
    pass


def parse_device(line):
    """Name, nodes d g s b, model and parameters of a MOSFET line, or None for any other line."""
    tokens = line.split()
    if len(tokens) < 6 or not tokens[0].lower().startswith("x") or not MOS.fullmatch(tokens[5]):
        return None
    try:
        device = spice.instance(line)
    except spice.SpiceError as error:
        raise NetlistError(str(error)) from error
    if device.cell != tokens[5]:
        raise NetlistError(f"unreadable parameters after {tokens[5]} in: {line}")
    params = {key: number(value) for key, value in device.params.items()}
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"no {key} in: {line}")
    return device.name, device.nodes, device.cell, params


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: '{text}'")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def flatten(text, top):
    """Every MOSFET of subcircuit top, as (model, drain, gate, source, body), with inner nets
    named as Magic names them (instance, underscore, net)."""
    try:
        cells, _ = spice.read(text)
    except spice.SpiceError as error:
        raise NetlistError(f"the schematic: {error}") from error
    if top not in cells:
        raise NetlistError(f"no subcircuit {top} in the schematic")

    def walk(cell, nets, prefix):
        for device in cells[cell].instances:
            local = [nets.get(net, prefix + net) for net in device.nodes]
            if MOS.fullmatch(device.cell):
                yield (device.cell, *local[:4])
            elif device.cell in cells:
                inner = cells[device.cell].ports
                if len(inner) != len(local):
                    raise NetlistError(f"{device.name} gives {len(local)} nets to {device.cell}")
                yield from walk(device.cell, dict(zip(inner, local)), f"{prefix}{device.name}_")

    ports = cells[top].ports
    return list(walk(top, {port: port for port in ports}, ""))


def merge(text, schematic=()):
    """The netlist with parallel devices merged, and the counts of devices read and written.

    Devices are parallel when they share model, length, gate and body and the same pair of
    drain and source nets, either way round. A merged device takes its drain from the
    schematic device with the same model and nets (from flatten), else the first finger's,
    sums the widths, junction areas and perimeters, and counts its fingers in nf. A device
    whose four terminals are one net (a tied-off dummy) carries no current and is left out.
    """
    drains = {(model, gate, body, frozenset((drain, source))): drain
              for model, drain, gate, source, body in schematic}
    groups = {}
    order = []
    others = []
    read = 0
    for line in text.splitlines():
        device = parse_device(line)
        if device is None:
            others.append(line)
            continue
        read += 1
        name, (drain, gate, source, body), model, params = device
        if drain == gate == source == body:
            continue
        key = (model, params["l"], gate, body, frozenset((drain, source)))
        if key not in groups:
            nodes = (drain, gate, source, body)
            if drains.get((model, gate, body, frozenset((drain, source)))) == source:
                nodes = (source, gate, drain, body)
            groups[key] = {"name": name, "nodes": nodes, "model": model,
                           "l": params["l"], "nf": 0, **{size: 0.0 for size in SIZES}}
            order.append(key)
            others.append(key)
        merged = groups[key]
        swapped = drain != merged["nodes"][0]
        merged["w"] += params["w"]
        merged["nf"] += int(params.get("nf", 1))
        merged["ad"] += params.get("as" if swapped else "ad", 0.0)
        merged["as"] += params.get("ad" if swapped else "as", 0.0)
        merged["pd"] += params.get("ps" if swapped else "pd", 0.0)
        merged["ps"] += params.get("pd" if swapped else "ps", 0.0)

    if read == 0:
        raise NetlistError("no MOSFET in the netlist")
    lines = []
    for item in others:
        if isinstance(item, str):
            lines.append(item)
            continue
        device = groups[item]
        sizes = " ".join(f"{size}={device[size]:.6g}" for size in ("ad", "pd", "as", "ps"))
        lines.append(f"{device['name']} {' '.join(device['nodes'])} {device['model']} {sizes} "
                     f"w={device['w']:.6g} l={device['l']:.6g} nf={device['nf']}")
    return "\n".join(lines) + "\n", read, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("--out", required=True)
    parser.add_argument("--schematic", nargs="*", default=[], help="files of the schematic, for each device's drain")
    parser.add_argument("--top", help="the schematic's top subcircuit")
    args = parser.parse_args(argv)
    try:
        text = pathlib.Path(args.extracted).read_text()
        if ".subckt" not in text.lower() or ".ends" not in text.lower():
            raise NetlistError(f"{args.extracted} holds no subcircuit")
        schematic = []
        if args.schematic:
            if not args.top:
                raise NetlistError("--schematic needs --top")
            source = "\n".join(pathlib.Path(path).read_text() for path in args.schematic)
            schematic = flatten(source, args.top)
        merged, read, written = merge(text, schematic)
    except (OSError, NetlistError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(merged)
    print(f"{args.extracted}: {read} devices merged into {written}, written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
