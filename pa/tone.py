import argparse
import sys

import numpy as np

from pa.raw import read_raw, RawError
from pa.rf import (MeasureError, compression_point, dbm, fundamental, interpolate_at, pae,
                   window_mean)


def measure_steps(plot, f0, t0, step, steps, window_periods, source_ohm=50.0, load_ohm=100.0):
    """Per-step available, delivered and output power and DC power, in W."""
    time = plot.vector("time")
    src = plot.vector("v(srcp)") - plot.vector("v(srcn)")
    pin_p, pin_n = plot.vector("v(rfinp)"), plot.vector("v(rfinn)")
    src_p, src_n = plot.vector("v(srcp)"), plot.vector("v(srcn)")
    out = plot.vector("v(rfoutp)") - plot.vector("v(rfoutn)")
    supply = (plot.vector("v(vddpa)") * plot.vector("i(vvddpa)")
              + plot.vector("v(vdd18)") * plot.vector("i(vvdd18)"))
    delivered = pin_p * (src_p - pin_p) / source_ohm + pin_n * (src_n - pin_n) / source_ohm

    rows = []
    window = window_periods / f0
    for k in range(steps):
        stop = t0 + (k + 1) * step
        start = stop - window
        if start < t0 + k * step:
            raise MeasureError("the measuring window is longer than a step")
        mask = (time >= start) & (time <= stop)
        if mask.sum() < 8:
            raise MeasureError(f"step {k} has too few samples")
        source_amplitude = abs(fundamental(time, src, f0, start, stop))
        output_amplitude = abs(fundamental(time, out, f0, start, stop))
        available = source_amplitude ** 2 / (8.0 * 2.0 * source_ohm)
        output = output_amplitude ** 2 / (2.0 * load_ohm)
        pdc = -window_mean(time, supply, start, stop)
        pin = window_mean(time, delivered, start, stop)
        rows.append((available, pin, output, pdc, start, stop))
    return np.array(rows)


def unit_pairs(plot, patterns):
    """(p, n) vector names of every unit's cascode source node that the run saved."""
    names = sorted({name for pattern in patterns for name in plot.matching(pattern)})
    pairs = [(name, name[:-2] + "n)") for name in names if name.endswith("p)")]
    pairs = [(p, n) for p, n in pairs if n in names]
    if not pairs:
        raise MeasureError(f"no p and n pair matches {patterns}")
    return pairs


def am_pm(plot, rows, f0, output_dbm, mid_patterns, at_dbm=14.0, reach_db=1.5):
    """Phase change of the output against the source, and its split at the gate and midpoint.

    Phases are taken at every step up to the one whose output is nearest at_dbm, against the
    first step. The largest change of the whole path is returned with the split at that step:
    gate against source (input network and gate), midpoint against gate (input device into the
    cascode source node) and output against midpoint (cascode and the linear output network).
    """
    nearest = int(np.argmin(np.abs(np.asarray(output_dbm) - at_dbm)))
    if abs(output_dbm[nearest] - at_dbm) > reach_db:
        raise MeasureError(f"no step within {reach_db} dB of {at_dbm} dBm output")
    if nearest == 0:
        raise MeasureError("the first step is already the one nearest the AM-PM end point")

    time = plot.vector("time")
    nodes = {
        "source": plot.vector("v(srcp)") - plot.vector("v(srcn)"),
        "gate": plot.vector("v(xdut.gp)") - plot.vector("v(xdut.gn)"),
        "mid": sum(plot[p] - plot[n] for p, n in unit_pairs(plot, mid_patterns)),
        "output": plot.vector("v(rfoutp)") - plot.vector("v(rfoutn)"),
    }
    phases = []
    for row in rows[:nearest + 1]:
        start, stop = row[4], row[5]
        value = {name: fundamental(time, wave, f0, start, stop) for name, wave in nodes.items()}
        phases.append([value["output"] / value["source"], value["gate"] / value["source"],
                       value["mid"] / value["gate"], value["output"] / value["mid"]])
    phases = np.array(phases)
    change = np.degrees(np.angle(phases * np.conj(phases[0]) / np.abs(phases[0]) ** 2))
    worst = int(np.argmax(np.abs(change[:, 0])))
    return change[worst], worst, nearest


def least_node(plot, patterns, start, stop):
    """Least voltage over the nodes matching the patterns, within [start, stop]."""
    time = plot.vector("time")
    mask = (time >= start) & (time <= stop)
    names = sorted({name for pattern in patterns for name in plot.matching(pattern)})
    if not names:
        raise MeasureError(f"no vector matches {patterns}")
    lows = [(float(plot[name][mask].min()), name) for name in names]
    return min(lows)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", required=True)
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--t0-ns", type=float, default=0.0)
    parser.add_argument("--step-ns", type=float, required=True)
    parser.add_argument("--steps", type=int, required=True)
    parser.add_argument("--window-periods", type=int, default=10)
    parser.add_argument("--pae-at-dbm", type=float)
    parser.add_argument("--vds-nodes", default="v(xdut.xcore.xu*.mid[pn]),v(xdut.xcore.xu*_mid[pn])")
    parser.add_argument("--am-pm-dbm", type=float, default=14.0)
    args = parser.parse_args(argv)

    try:
        plot = read_raw(args.raw)[0]
        rows = measure_steps(plot, args.f0, args.t0_ns * 1e-9, args.step_ns * 1e-9,
                             args.steps, args.window_periods)
        available_dbm = dbm(rows[:, 0])
        output_dbm = dbm(rows[:, 2])
        efficiency = np.array([pae(r[2], r[1], r[3]) for r in rows])
        for k, row in enumerate(rows):
            print(f"step {k}: pavs {available_dbm[k]:.2f} dBm, pout {output_dbm[k]:.2f} dBm, "
                  f"gain {output_dbm[k] - available_dbm[k]:.2f} dB, pdc {row[3] * 1e3:.2f} mW, "
                  f"pae {efficiency[k]:.2f} %")

        if args.pae_at_dbm is not None:
            value = interpolate_at(output_dbm, efficiency, args.pae_at_dbm)
            print(f"pae_{args.pae_at_dbm:g}dbm_pct = {value:.4f}")
            return 0

        op1db, ip1db, gain_comp, (low, high, share) = compression_point(available_dbm, output_dbm)
        efficiency_op1db = efficiency[low] + share * (efficiency[high] - efficiency[low])
        nearest = high if share >= 0.5 else low
        vds, node = least_node(plot, args.vds_nodes.split(","), rows[nearest, 4], rows[nearest, 5])
        print(f"gain_ss_db = {output_dbm[0] - available_dbm[0]:.4f}")
        print(f"op1db_dbm = {op1db:.4f}")
        print(f"gain_comp_db = {gain_comp:.4f}")
        print(f"pae_op1db_pct = {efficiency_op1db:.4f}")
        print(f"psat_dbm = {output_dbm.max():.4f}")
        print(f"vds_min_op1db_v = {vds:.4f}")
        print(f"least input-device drain at the OP1dB step: {node}")

        (total, gate, mid, drain), worst, nearest = am_pm(
            plot, rows, args.f0, output_dbm, args.vds_nodes.split(","), args.am_pm_dbm)
        print(f"am_pm_deg = {total:.4f}")
        print(f"am_pm_gate_deg = {gate:.4f}")
        print(f"am_pm_mid_deg = {mid:.4f}")
        print(f"am_pm_drain_deg = {drain:.4f}")
        print(f"AM-PM: largest change at step {worst} of steps 0 to {nearest}, "
              f"{output_dbm[nearest]:.2f} dBm output at the last")
    except (RawError, MeasureError, OSError) as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
