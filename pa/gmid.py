import argparse
import os
import pathlib
import subprocess
import tempfile

import numpy as np

from pa.raw import read_raw

# DEVICES
# Each is swept as one finger of the cell, at a drain voltage near its operating point there.
DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "w": 6.0, "l": 0.15, "vds": 0.5, "vgs_max": 1.8},
    "nfet_g5v0d10v5": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "w": 10.0, "l": 0.5, "vds": 1.5, "vgs_max": 3.3},
}

COLUMNS = ["vgs", "id_per_w", "gm_id", "ft_hz", "gds_id"]
VGS_STEP = 0.01

# CORNERS, PROCESS AND TEMPERATURE
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ss_hot": ("ss", 85), "ff_hot": ("ff", 85)}

# Gate amplitudes up to the swing near OP1dB in high mode
AMPLITUDES_V = np.linspace(0.02, 0.3, 15)


def deck(device, corner, raw_path, temp=27):
    name = device["model"]
    width = device["w"]
    junction = width * 0.29
    perimeter = 2 * (width + 0.29)
    probe = f"@m.xm1.m{name}"
    return f"""* gm/ID sweep of {name}
.lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.option temp={temp}
vd d 0 {device['vds']}
vg g 0 0
xm1 d g 0 0 {name} w={width} l={device['l']} nf=1 ad={junction} as={junction} pd={perimeter} ps={perimeter}
.save v(g) {probe}[id] {probe}[gm] {probe}[gds] {probe}[cgg]
.control
set num_threads=1
dc vg 0 {device['vgs_max']} {VGS_STEP}
let id = {probe}[id]
let gm = {probe}[gm]
let gds = {probe}[gds]
let cgg = {probe}[cgg]
write {raw_path} v(g) id gm gds cgg
.endc
.end
"""


def sweep(key, corner="tt", work=None, temp=27):
    device = DEVICES[key]
    with tempfile.TemporaryDirectory(dir=work) as folder:
        raw_path = (pathlib.Path(folder) / f"{key}.raw").resolve()
        deck_path = pathlib.Path(folder) / f"{key}.sp"
        deck_path.write_text(deck(device, corner, raw_path, temp))

        # the kit's models are read in HSPICE compatibility mode, as in every bench
        (pathlib.Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        run = subprocess.run(["ngspice", "-b", deck_path.name], capture_output=True, text=True, cwd=folder)
        if run.returncode != 0 or not raw_path.exists():
            raise RuntimeError(f"ngspice failed on the {key} sweep:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        plot = read_raw(raw_path)[-1]
    return table(plot, device["w"])


def table(plot, width):
    vgs = np.real(plot.vector("g"))
    drain = np.abs(np.real(plot.vector("i(id)")))
    gm = np.real(plot.vector("gm"))
    gds = np.real(plot.vector("gds"))
    cgg = np.abs(np.real(plot.vector("cgg")))

    # drop the cut-off end, where ID is numerical noise
    keep = drain > 1e-9 * width
    if keep.sum() < 10:
        raise ValueError("fewer than ten points above cut-off")
    return {
        "vgs": vgs[keep],
        "id_per_w": drain[keep] / width,
        "gm_id": gm[keep] / drain[keep],
        "ft_hz": gm[keep] / (2 * np.pi * cgg[keep]),
        "gds_id": gds[keep] / drain[keep],
    }


def describing_gain(vgs, drain, bias, amplitude, points=256):
    """Fundamental drain current over gate amplitude for a sine on the gate, quasi-static."""
    phase = np.linspace(0, 2 * np.pi, points, endpoint=False)
    current = np.interp(bias + amplitude * np.sin(phase), vgs, drain)
    return 2.0 * np.mean(current * np.sin(phase)) / amplitude


def flattest_bias(columns, amplitudes=AMPLITUDES_V):
    """Gate bias, current density and worst gain deviation in dB where the AM-AM is flattest.

    The gain at each amplitude is taken against the smallest amplitude's. Scanning up
    from low bias, class-AB expansion gives way to compression, and the flat point is
    the bias next to that change with the smaller deviation. Deep strong inversion,
    where the gain is flat again but the device is far past its class-AB point, is
    never reached by the scan.
    """
    vgs = np.asarray(columns["vgs"], dtype=float)
    density = np.asarray(columns["id_per_w"], dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if vgs.size < 10 or np.any(np.diff(vgs) <= 0):
        raise ValueError("the table needs rising gate voltages")
    if amplitudes.size < 2 or np.any(amplitudes <= 0):
        raise ValueError("need two or more positive amplitudes")

    top = amplitudes.max()
    biases = vgs[(vgs - top >= vgs[0]) & (vgs + top <= vgs[-1])]
    previous = None
    for bias in biases:
        gains = np.array([describing_gain(vgs, density, bias, a) for a in amplitudes])
        if gains[0] <= 0:
            continue
        deviation = 20 * np.log10(np.abs(gains / gains[0]))
        worst = float(deviation[np.argmax(np.abs(deviation))])
        here = (float(bias), float(np.interp(bias, vgs, density)), worst)
        if worst <= 0:
            if previous is None:
                raise ValueError("the gain compresses at the lowest bias in the table")
            return min(previous, here, key=lambda row: abs(row[2]))
        previous = here
    raise ValueError("the gain never turns from expansion to compression")


def write_csv(path, columns):
    data = np.column_stack([columns[name] for name in COLUMNS])
    np.savetxt(path, data, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6e")


def read_csv(path):
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != len(COLUMNS) or len(data) < 10:
        raise ValueError(f"{path} is not a gm/ID table")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    tables = {}
    for key in DEVICES:
        columns = tables[key] = sweep(key, args.corner, work=out)
        write_csv(out / f"{key}.csv", columns)
        print(f"{key}: {len(columns['vgs'])} points, gm/ID {columns['gm_id'].min():.1f} to "
              f"{columns['gm_id'].max():.1f} 1/V, written to {out / (key + '.csv')}")

    # FLATTEST AM-AM OF THE INPUT DEVICE AT EACH CORNER
    rows = []
    for name, (process, temp) in CORNERS.items():
        if (process, temp) == (args.corner, 27):
            columns = tables["nfet_01v8"]
        else:
            columns = sweep("nfet_01v8", process, work=out, temp=temp)
        bias, density, worst = flattest_bias(columns)
        rows.append(f"{name},{bias:.3f},{density * 1e6:.2f},{worst:.3f}")
        print(f"flattest AM-AM at {name}: vgs {bias:.3f} V, {density * 1e6:.1f} uA/um, "
              f"worst deviation {worst:+.2f} dB up to {AMPLITUDES_V.max():.2f} V")
    (out / "flat_density.csv").write_text("corner,vgs,id_per_w_ua,worst_db\n" + "\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
