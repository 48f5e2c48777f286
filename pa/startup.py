import sys

import numpy as np

from pa.rf import MeasureError, first_crossing, raw_main, window_mean


def logic_edge(time, signal, swing=0.5):
    """Rising edge of a logic signal at half its swing."""
    low, high = signal.min(), signal.max()
    if high - low < swing:
        raise MeasureError(f"a logic signal swings only {high - low:.3g} V")
    return first_crossing(time, signal, (low + high) / 2, True, "a logic signal")


def settle_time(time, signal, start, final, tolerance, stop=None):
    """Time from start until the signal stays within tolerance of final, relative."""
    if not np.isfinite(final) or final == 0:
        raise MeasureError(f"final value {final} cannot set a band")
    stop = time[-1] if stop is None else stop
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"too few samples from {start:g} to {stop:g} s")
    t, y = time[mask], signal[mask]
    if not np.all(np.isfinite(y)):
        raise MeasureError("the signal is not finite")
    outside = np.abs(y - final) > tolerance * abs(final)
    if outside[-1]:
        raise MeasureError(f"still outside the {tolerance:.0%} band at {t[-1]:g} s")
    if not outside.any():
        return 0.0
    k = np.nonzero(outside)[0][-1]
    # Interpolate to the band edge between the last sample out and the next one in.
    edge = final + np.sign(y[k] - final) * tolerance * abs(final)
    share = (edge - y[k]) / (y[k + 1] - y[k])
    return t[k] + share * (t[k + 1] - t[k]) - start


def droop(time, signal, start, before):
    """Drop below the value held before start, and that value."""
    held = window_mean(time, signal, start - before, start)
    after = signal[time >= start]
    if len(after) == 0:
        raise MeasureError("no samples after the step")
    return held - after.min(), held


def measure(plot, tail=100e-9, hold=20e-9):
    """All startup figures, in seconds and volts."""
    time = plot.vector("time")
    end = time[-1]
    figures = {}

    # threshold reference (vcas) and transistor reference (vbias replica), judged until cas_en
    # The replica's scale follows the cells, so both currents are judged against the value held
    # before the cells switch on, and the printed current is the one at the end, in high mode.
    suffixes = ("", "_slow")
    bias_edges = {suffix: logic_edge(time, plot.vector("bias_en" + suffix)) for suffix in suffixes}
    cas_edges = {suffix: logic_edge(time, plot.vector("cas_en" + suffix)) for suffix in suffixes}
    cell_edge = logic_edge(time, plot.vector("cell_en"))
    settles = []
    for suffix, held in zip(suffixes, (cell_edge, end)):
        edge, cas_edge = bias_edges[suffix], cas_edges[suffix]
        if held - tail < cas_edge:
            raise MeasureError(f"the bias{suffix} is not held for {tail * 1e9:.0f} ns after cas_en")
        for name, current in (("iref", "iref"), ("iref_replica", "ireplica")):
            signal = plot.vector(f"i({current}{suffix})")
            final = window_mean(time, signal, held - tail, held)
            try:
                settles.append(settle_time(time, signal, edge, final, 0.02, stop=cas_edge))
            except MeasureError as error:
                raise MeasureError(f"{name}{suffix} has not settled when cas_en rises: {error}") from None
            figures[f"{name}{suffix}_ua"] = window_mean(time, signal, end - tail, end) * 1e6
    figures["settle_ns"] = max(settles) * 1e9

    # vcas settle, with the cells off (slow case) and before the cells switch on
    vcas = plot.vector("vcas")
    cas_edge = cas_edges[""]
    if cell_edge <= cas_edge + hold:
        raise MeasureError("the cells switch on before vcas can settle")
    held = window_mean(time, vcas, cell_edge - hold, cell_edge)
    before = settle_time(time, vcas, cas_edge, held, 0.01, stop=cell_edge)
    vcas_slow = plot.vector("vcas_slow")
    final_slow = window_mean(time, vcas_slow, end - tail, end)
    alone = settle_time(time, vcas_slow, cas_edges["_slow"], final_slow, 0.01)
    figures["vcas_settle_ns"] = max(before, alone) * 1e9

    # vcas while bias_en is high and cas_en still low, and the step that cas_en makes
    lows, steps = [], []
    for suffix, signal, working in zip(suffixes, (vcas, vcas_slow), (held, final_slow)):
        bias_edge, edge = bias_edges[suffix], cas_edges[suffix]
        if edge <= bias_edge + hold:
            raise MeasureError(f"cas_en{suffix} rises before the bias{suffix} is up")
        waiting = (time >= bias_edge) & (time <= edge)
        lows.append(signal[waiting].max())
        steps.append(working - window_mean(time, signal, edge - hold, edge))
    figures["vcas_cas_low_v"] = max(lows)
    figures["vcas_cas_step_v"] = min(steps)

    # all seven units switching at once
    drop, _ = droop(time, vcas, cell_edge, hold)
    final = window_mean(time, vcas, end - tail, end)
    figures["vcas_v"] = final
    figures["vcas_droop_mv"] = drop * 1e3
    figures["vcas_recover_ns"] = settle_time(time, vcas, cell_edge, final, 0.01) * 1e9
    return figures


def main(argv=None):
    return raw_main("startup", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
