import argparse
import glob
import os
import sys

import numpy as np

from pa import spice
from pa.raw import read_raw, RawError
from pa.rf import MeasureError

# RATINGS, SKY130 DEVICE DETAILS
THIN = {("g", "s"): 1.95, ("g", "d"): 1.95, ("d", "s"): 1.95, ("b", "s"): 1.95}
THICK = {("g", "s"): 5.5, ("d", "s"): 10.5, ("g", "d"): 10.5}
NATIVE = {("g", "s"): 5.0, ("d", "s"): 5.0, ("g", "d"): 5.0}
RATINGS = {
    "sky130_fd_pr__nfet_01v8": (("d", "g", "s", "b"), THIN),
    "sky130_fd_pr__nfet_01v8_lvt": (("d", "g", "s", "b"), THIN),
    "sky130_fd_pr__pfet_01v8": (("d", "g", "s", "b"), THIN),
    "sky130_fd_pr__nfet_g5v0d10v5": (("d", "g", "s", "b"), THICK),
    "sky130_fd_pr__pfet_g5v0d10v5": (("d", "g", "s", "b"), THICK),
    "sky130_fd_pr__nfet_05v0_nvt": (("d", "g", "s", "b"), NATIVE),
    "sky130_fd_pr__cap_mim_m3_1": (("c0", "c1"), {("c0", "c1"): 5.0}),
}
UNRATED_PREFIXES = ("sky130_fd_pr__res_",)
GROUNDS = ("0", "gnd")


def parse_netlist(texts):
    """Subcircuits by lower-case name and the top-level instances, every name in lower case."""
    subcircuits = {}
    top = []
    for text in texts:
        found, lines = spice.read(text.lower())
        subcircuits.update(found)
        top += [spice.instance(line) for line in lines if line.startswith("x")]
    return subcircuits, top


def flatten(subcircuits, top, models=None):
    """Kit devices under one top instance, with their terminals as top-level node names.

    With models given, devices of other rated models are left out.
    """
    devices = []
    unrated = []

    def walk(path, model, nodes):
        if model not in subcircuits:
            raise MeasureError(f"no subcircuit {model} in the netlist")
        ports = subcircuits[model].ports
        if len(ports) != len(nodes):
            raise MeasureError(f"{path} has {len(nodes)} nodes where {model} has {len(ports)} ports")
        mapping = dict(zip(ports, nodes))
        for device in subcircuits[model].instances:
            child = device.cell
            resolved = [mapping.get(n, n if n in GROUNDS else f"{path}.{n}") for n in device.nodes]
            child_path = f"{path}.{device.name}"
            if child in RATINGS:
                if models is None or child in models:
                    terminals = RATINGS[child][0]
                    devices.append((child_path, child, dict(zip(terminals, resolved))))
            elif child.startswith(UNRATED_PREFIXES):
                unrated.append(child_path)
            else:
                walk(child_path, child, resolved)

    walk(top.name, top.cell, top.nodes)
    return devices, unrated


def margins(devices, plots):
    """(margin, device, model, pair, file, time) for every rated terminal pair."""
    results = []
    for label, plot in plots:
        time = plot.vector("time")
        zero = np.zeros_like(time)

        def voltage(node):
            if node in GROUNDS:
                return zero
            return plot.vector(f"v({node})")

        for path, model, terminals in devices:
            for (first, second), limit in RATINGS[model][1].items():
                difference = np.abs(voltage(terminals[first]) - voltage(terminals[second]))
                index = int(np.argmax(difference))
                results.append((limit - float(difference[index]), path, model,
                                f"v{first}{second}", label,
                                float(time[index])))
    if not results:
        raise MeasureError("no rated device found")
    return results


def read_run_netlist(folder):
    paths = sorted(glob.glob(os.path.join(folder, "*.sp")) + glob.glob(os.path.join(folder, "*.spice")))
    if not paths:
        raise MeasureError(f"no netlist in {folder}")
    return [open(path).read() for path in paths]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", nargs="+")
    parser.add_argument("--dir", required=True, help="run folder holding run.sp and cells.spice")
    parser.add_argument("--top", default="xdut")
    parser.add_argument("--models", help="comma-separated kit models to rate; default every rated model")
    args = parser.parse_args(argv)
    try:
        subcircuits, top = parse_netlist(read_run_netlist(args.dir))
        chosen = [device for device in top if device.name == args.top.lower()]
        if len(chosen) != 1:
            raise MeasureError(f"top instance {args.top} found {len(chosen)} times")
        models = None
        if args.models:
            models = {f"sky130_fd_pr__{name.strip()}" for name in args.models.split(",")}
            unknown = sorted(models - set(RATINGS))
            if unknown:
                raise MeasureError(f"no rating for {', '.join(unknown)}")
        devices, unrated = flatten(subcircuits, chosen[0], models)
        plots = []
        for path in args.raw:
            for plot in read_raw(path):
                plots.append((os.path.basename(path), plot))
        results = margins(devices, plots)
    except (RawError, MeasureError, spice.SpiceError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    margin, path, model, pair, label, time = min(results)
    print(f"margin_v = {margin:.4f}")
    print(f"worst device {path} ({model.replace('sky130_fd_pr__', '')}) {pair} "
          f"in {label} at {time * 1e9:.3f} ns")
    for name in sorted({result[2] for result in results}):
        margin, path, model, pair, label, time = min(r for r in results if r[2] == name)
        print(f"least for {model.replace('sky130_fd_pr__', '')}: {margin:.4f} V at {path} {pair} "
              f"in {label} at {time * 1e9:.3f} ns")
    print(f"devices rated {len(devices)}, resistors not rated {len(unrated)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
