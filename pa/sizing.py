import argparse
import pathlib

import numpy as np

from pa.gmid import read_csv

# TARGETS
UNITS = 7                  # 1x + 2x + 4x
QUIESCENT_A = 1.1e-3       # per side per unit
PEAK_A = 30e-3 / UNITS     # per side per unit at OP1dB, about four times quiescent
INPUT_DENSITY = 20e-6      # A/um, where gain expansion offsets the early sag
CASCODE_OVERDRIVE_V = 0.3  # at the peak current
REPLICA_A = 147e-6         # five reference currents of 29.3 uA
VCAS_V = 1.5
INPUT_FINGER_UM = 6.0


def at_gm_id(table, gm_id):
    """Row of the table nearest a gm/ID, on the strong-inversion side."""
    order = np.argsort(table["gm_id"])
    index = np.interp(gm_id, table["gm_id"][order], np.arange(len(order)))
    row = order[int(round(index))]
    return {name: values[row] for name, values in table.items()}


def vgs_at_density(table, id_per_w):
    return float(np.interp(id_per_w, table["id_per_w"], table["vgs"]))


def size(tables):
    input_table = tables["nfet_01v8"]
    cascode_table = tables["nfet_g5v0d10v5"]

    # input device
    input_w = QUIESCENT_A / INPUT_DENSITY
    input_fingers = max(1, int(round(input_w / INPUT_FINGER_UM)))
    input_w = input_fingers * INPUT_FINGER_UM
    density = QUIESCENT_A / input_w
    vbias = vgs_at_density(input_table, density)
    idle_row = int(np.argmin(abs(input_table["vgs"] - vbias)))
    vgs_peak = vgs_at_density(input_table, PEAK_A / input_w)

    # cascode, square-law overdrive 2/(gm/ID) at the peak
    peak = at_gm_id(cascode_table, 2.0 / CASCODE_OVERDRIVE_V)
    cascode_w = PEAK_A / peak["id_per_w"]
    cascode_vgs_idle = vgs_at_density(cascode_table, QUIESCENT_A / cascode_w)
    cascode_vgs_peak = vgs_at_density(cascode_table, PEAK_A / cascode_w)

    # replicas at the unit's current density
    replica_w = REPLICA_A / density
    return {
        "input_w_um": input_w,
        "input_fingers": input_fingers,
        "vbias_v": vbias,
        "input_gm_id": input_table["gm_id"][idle_row],
        "input_gm_ms": input_table["gm_id"][idle_row] * QUIESCENT_A * 1e3,
        "input_ft_ghz": input_table["ft_hz"][idle_row] / 1e9,
        "input_vgs_peak_v": vgs_peak,
        "cascode_w_um": cascode_w,
        "cascode_vgs_idle_v": cascode_vgs_idle,
        "cascode_vgs_peak_v": cascode_vgs_peak,
        "input_vds_idle_v": VCAS_V - cascode_vgs_idle,
        "input_vds_peak_v": VCAS_V - cascode_vgs_peak,
        "replica_w_um": replica_w,
        "replica_ratio": input_w / replica_w,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tables", default="build/gmid")
    args = parser.parse_args()

    folder = pathlib.Path(args.tables)
    tables = {key: read_csv(folder / f"{key}.csv") for key in ("nfet_01v8", "nfet_g5v0d10v5")}
    for name, value in size(tables).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
