import argparse
import os
import sys

import numpy as np

from pa.raw import read_raw
from pa.rf import MeasureError, first_crossing, fundamental, print_figures


def gain_db(time, source, output, f0, start, stop):
    """Transducer gain, equal source and load resistance, from one DFT over [start, stop]."""
    source_amplitude = abs(fundamental(time, source, f0, start, stop))
    output_amplitude = abs(fundamental(time, output, f0, start, stop))
    if source_amplitude <= 0 or output_amplitude <= 0:
        raise MeasureError(f"no signal between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return 20.0 * np.log10(2.0 * output_amplitude / source_amplitude)


def gain_trace(time, source, output, f0, start, stop, periods):
    """Gain in back-to-back windows of whole periods; window start and stop times and gains."""
    span = periods / f0
    count = int(np.floor((stop - start) / span + 1e-9))
    if count < 1:
        raise MeasureError("trace holds no window")
    starts = start + span * np.arange(count)
    gains = np.array([gain_db(time, source, output, f0, s, s + span) for s in starts])
    return starts, starts + span, gains


def wake_time(starts, stops, gains, final_db, band_db=0.5):
    """End of the last window outside final_db +- band_db; the trace must start outside."""
    outside = np.nonzero(np.abs(gains - final_db) > band_db)[0]
    if outside.size == 0:
        raise MeasureError("gain is already settled in the first window after release")
    last = outside[-1]
    if last == gains.size - 1:
        raise MeasureError("gain never settles within the band")
    return float(stops[last])


def measure(plot, f0, settle, periods, band_db=0.5):
    time = plot.vector("time")
    source = plot.vector("v(srcp)") - plot.vector("v(srcn)")
    output = plot.vector("v(rfoutp)") - plot.vector("v(rfoutn)")
    pd = plot.vector("v(pd)")
    mode0 = plot.vector("v(mode0)")
    mode1 = plot.vector("v(mode1)")
    en4 = plot.vector("v(en4)")
    logic_high = float(np.max(pd))
    if not np.isfinite(logic_high) or logic_high <= 0:
        raise MeasureError("pd never goes high")
    level = logic_high / 2

    # EVENTS
    release = first_crossing(time, pd, level, False, "pd")
    to_medium = first_crossing(time, mode0, level, False, "mode0")
    to_low = first_crossing(time, mode0, level, True, "mode0")
    second_bit = first_crossing(time, mode1, level, False, "mode1")
    end = float(time[-1])
    if not release < to_medium < to_low < second_bit < end:
        raise MeasureError("pd release and the mode changes are out of order")
    if to_medium - release < settle or to_low - to_medium < settle or end - second_bit < settle:
        raise MeasureError("a mode lasts less than the settled window")

    # SETTLED GAINS
    high = gain_db(time, source, output, f0, to_medium - settle, to_medium)
    medium = gain_db(time, source, output, f0, to_low - settle, to_low)
    low = gain_db(time, source, output, f0, end - settle, end)

    # WAKE-UP
    starts, stops, gains = gain_trace(time, source, output, f0, release, to_medium, periods)
    wake = wake_time(starts, stops, gains, high, band_db) - release

    # 10 TO 01 CHANGE
    _, _, during = gain_trace(time, source, output, f0, to_low, end - settle, periods)
    mask = (time >= to_low) & (time <= end)
    return {
        "wake_ns": wake * 1e9,
        "gain_high_db": high,
        "gain_med_db": medium,
        "gain_low_db": low,
        "mode_order_db": min(high - medium, medium - low),
        "step_peak_db": float(np.max(during)) - medium,
        "en4_step_peak_v": float(np.max(en4[mask])),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake.raw"))
    parser.add_argument("--f0", type=float, default=2.45e9)
    parser.add_argument("--settle-ns", type=float, default=100.0)
    parser.add_argument("--window-periods", type=int, default=4)
    args = parser.parse_args(argv)
    return print_figures("wake", lambda: measure(read_raw(args.raw)[0], args.f0, args.settle_ns * 1e-9,
                                                  args.window_periods))


if __name__ == "__main__":
    sys.exit(main())
