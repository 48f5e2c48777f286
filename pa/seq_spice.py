import argparse
import pathlib
import re
import sys

from pa import spice

POWER = {"VPWR": "VDD18", "VPB": "VDD18", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'b0": "vss", "1'b1": "VDD18"}
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET = rf"(?:{IDENTIFIER}(?:\s*\[\d+\])?|1'b[01])"


class ConvertError(ValueError):
    pass


def read_kit(text):
    """Each subcircuit of the kit's cell netlist: its pins, and whether it holds any device."""
    try:
        subcircuits, _ = spice.read(text)
    except spice.SpiceError as error:
        raise ConvertError(f"the kit's netlist: {error}") from error
    return {name: {"pins": cell.ports, "devices": len(cell.lines)} for name, cell in subcircuits.items()}


def read_outputs(text):
    """Output pins of each cell in the kit's blackbox Verilog."""
    outputs = {}
    for match in re.finditer(r"^module\s+(\w+)\s*\((.*?)^endmodule", text, flags=re.M | re.S):
        outputs[match.group(1)] = set(re.findall(r"^\s*output\s+(\w+)\s*;", match.group(2), flags=re.M))
    return outputs


def read_def_masters(text):
    """Count of each master among the placed components of a DEF."""
    match = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, flags=re.M | re.S)
    if not match:
        raise ConvertError("no COMPONENTS section in the DEF")
    counts = {}
    for master in re.findall(r"^\s*-\s+\S+\s+(\S+)", match.group(1), flags=re.M):
        counts[master] = counts.get(master, 0) + 1
    return counts


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def node_name(net):
    net = net.strip()
    if net.startswith("\\"):
        net = net[1:]
    net = re.sub(r"\s*\[(\d+)\]", r"_\1", net)
    return re.sub(r"\W", "_", net)


def read_netlist(text):
    """Module name, declared ports with their bit lists, and instances of a flat gate netlist."""
    statements = [item.strip() for item in strip_comments(text).split(";")]
    header = statements[0]
    match = re.fullmatch(r"module\s+(\w+)\s*\((.*)\)", header, flags=re.S)
    if not match:
        raise ConvertError(f"no module header in: {header[:80]}")
    module = match.group(1)
    order = [name.strip() for name in match.group(2).split(",")]

    ports = {}
    instances = []
    for statement in statements[1:]:
        statement = " ".join(statement.split())
        if statement in ("", "endmodule"):
            continue
        if statement.startswith("endmodule"):
            raise ConvertError(f"text after endmodule: {statement[:80]}")
        match = re.fullmatch(
            rf"(input|output|inout|wire)\s*(?:\[(\d+):(\d+)\])?\s*({IDENTIFIER})", statement)
        if match:
            kind, high, low, name = match.groups()
            if kind != "wire":
                if high is None:
                    ports[name] = [name]
                else:
                    step = -1 if int(high) >= int(low) else 1
                    ports[name] = [f"{name}[{bit}]" for bit in range(int(high), int(low) + step, step)]
            continue
        match = re.fullmatch(rf"(\w+)\s+({IDENTIFIER})\s*\((.*)\)", statement)
        if match:
            cell, instance, body = match.groups()
            pins = {}
            for item in [part.strip() for part in body.split(",")]:
                pin = re.fullmatch(rf"\.(\w+)\s*\(\s*({NET})?\s*\)", item)
                if not pin:
                    raise ConvertError(f"unreadable connection '{item}' of {instance}")
                if pin.group(2):
                    pins[pin.group(1)] = pin.group(2)
            instances.append((cell, instance.strip(), pins))
            continue
        raise ConvertError(f"unreadable statement: {statement[:80]}")

    if sorted(order) != sorted(ports):
        raise ConvertError("the module header and the port declarations differ")
    return module, ports, instances


def convert(verilog, kit_text, blackbox_text, port_order, def_text=None, source="the routed netlist"):
    """The SPICE subcircuit text, and the count of each cell left out for holding no device."""
    module, ports, instances = read_netlist(verilog)
    kit = read_kit(kit_text)
    outputs = read_outputs(blackbox_text)

    if sorted(port_order) != sorted(ports):
        raise ConvertError(f"ports given ({' '.join(port_order)}) are not the module's "
                           f"({' '.join(sorted(ports))})")
    bits = [bit for name in port_order for bit in ports[name]]

    names = {}
    taken = {name.lower() for name in POWER.values()}
    for bit in bits:
        names[bit] = node_name(bit)
        if names[bit].lower() in taken:
            raise ConvertError(f"port {bit} clashes with another node as {names[bit]}")
        taken.add(names[bit].lower())

    def net_node(net):
        net = " ".join(net.split()).replace(" [", "[")
        if net in CONSTANTS:
            return CONSTANTS[net]
        if net not in names:
            base = node_name(net)
            name = base
            suffix = 1
            while name.lower() in taken:
                suffix += 1
                name = f"{base}_{suffix}"
            names[net] = name
            taken.add(name.lower())
        return names[net]

    lines = [f"* {module} from {source}, written by pa/seq_spice.py",
             f".subckt {module} {' '.join(names[bit] for bit in bits)} VDD18 vss"]
    left_out = {}
    labels = set()
    for cell, instance, pins in instances:
        if cell not in kit:
            raise ConvertError(f"cell {cell} of {instance} is not in the kit's netlist")
        if kit[cell]["devices"] == 0:
            left_out[cell] = left_out.get(cell, 0) + 1
            continue
        nodes = []
        for pin in kit[cell]["pins"]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pin in pins:
                nodes.append(net_node(pins[pin]))
            elif pin in outputs.get(cell, ()):
                nodes.append(net_node(f"{instance}.{pin}"))
            else:
                raise ConvertError(f"pin {pin} of {instance} ({cell}) is not connected")
        extra = set(pins) - set(kit[cell]["pins"])
        if extra:
            raise ConvertError(f"{instance} connects pins that {cell} does not have: {sorted(extra)}")
        label = f"x{node_name(instance)}"
        if label.lower() in labels:
            raise ConvertError(f"instance {instance} clashes with another as {label}")
        labels.add(label.lower())
        lines.append(f"{label} {' '.join(nodes)} {cell}")
    lines.append(f".ends {module}")

    # PHYSICAL-ONLY CELLS
    # The flow writes its netlist without fill and tap cells, so the layout is
    # checked for cells missing from the netlist that would draw current.
    if def_text is not None:
        written = {}
        for cell, _, _ in instances:
            written[cell] = written.get(cell, 0) + 1
        for master, count in sorted(read_def_masters(def_text).items()):
            missing = count - written.get(master, 0)
            if missing <= 0:
                continue
            if master not in kit:
                raise ConvertError(f"cell {master} of the layout is not in the kit's netlist")
            if kit[master]["devices"] > 0:
                raise ConvertError(f"{missing} {master} in the layout hold devices and are not in the netlist")
            left_out[master] = left_out.get(master, 0) + missing

    if left_out:
        note = ", ".join(f"{count} {cell}" for cell, count in sorted(left_out.items()))
        lines.insert(1, f"* left out for holding no device: {note}")
    return "\n".join(lines) + "\n", left_out


def main():
    parser = argparse.ArgumentParser(
        description="Write the routed gate netlist as a SPICE subcircuit of the kit's cells.")
    parser.add_argument("verilog", type=pathlib.Path)
    parser.add_argument("--kit", type=pathlib.Path, required=True,
                        help="the kit's transistor netlist of the standard cells")
    parser.add_argument("--blackbox", type=pathlib.Path, required=True,
                        help="the kit's blackbox Verilog, for the direction of unconnected pins")
    parser.add_argument("--def", dest="def_file", type=pathlib.Path,
                        help="the routed DEF, to check the cells that the netlist leaves out")
    parser.add_argument("--ports", required=True, help="port names in subcircuit order")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args()

    try:
        text, left_out = convert(args.verilog.read_text(), args.kit.read_text(),
                                 args.blackbox.read_text(), args.ports.split(),
                                 args.def_file.read_text() if args.def_file else None,
                                 source=str(args.verilog))
    except (ConvertError, OSError) as error:
        print(f"seq_spice: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"{args.out}: {sum(left_out.values())} cells left out for holding no device")
    return 0


if __name__ == "__main__":
    sys.exit(main())
