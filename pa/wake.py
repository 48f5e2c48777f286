import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from pa.raw import read_raw
from pa.rf import MeasureError, crossings, first_crossing, fundamental, print_figures

MODES = {0b11: "high", 0b10: "medium", 0b01: "low", 0b00: "off"}

# Mode steps after the wake-up, as (from, intermediate code or None, to)
STEPS = (
    (0b11, None, 0b10),
    (0b10, 0b11, 0b01),
    (0b01, None, 0b11),
    (0b11, None, 0b01),
    (0b01, 0b00, 0b10),
    (0b10, None, 0b11),
)

# The sequencer's filter passes no code held for less than two 40 MHz periods,
# so bit changes closer than this belong to one step.
SKEW = 50e-9
SETTLED_DRIFT_DB = 0.05  # a settled window that moves more is still inside its step


@dataclass
class Step:
    first: float  # first bit change
    last: float  # last bit change
    before: int
    via: int | None
    after: int

    def name(self):
        return f"{MODES[self.before]}_to_{MODES[self.after]}"

    def describe(self):
        through = "" if self.via is None else f" through {self.via:02b}"
        return f"{self.before:02b} to {self.after:02b}{through}"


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

    # Each window sees only its own stretch of the waveform, for speed.
    low = max(int(np.searchsorted(time, start, "right")) - 1, 0)
    high = int(np.searchsorted(time, start + count * span, "left")) + 1
    time, source, output = time[low:high], source[low:high], output[low:high]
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


def excursion(gains, before_db, after_db):
    """How far the trace leaves the band between two settled gains; zero inside."""
    above = float(np.max(gains)) - max(before_db, after_db)
    below = min(before_db, after_db) - float(np.min(gains))
    return max(above, below, 0.0)


def mode_steps(time, mode0, mode1, level):
    """Steps of the mode bus, found from its bit edges; the code the bus starts in and the steps."""
    edges = []
    for bit, signal in ((0, mode0), (1, mode1)):
        for rising in (True, False):
            edges += [(float(at), bit, rising) for at in crossings(time, signal, level, rising)]
    edges.sort()
    code = (int(mode1[0] > level) << 1) | int(mode0[0] > level)
    start = code

    codes = []
    for at, bit, rising in edges:
        if bool(code >> bit & 1) == rising:
            raise MeasureError(f"mode bit {bit} has two edges the same way at {at * 1e9:.1f} ns")
        code ^= 1 << bit
        codes.append((at, code))

    steps = []
    for index, (at, code) in enumerate(codes):
        previous = codes[index - 1][1] if index else start
        if index and at - codes[index - 1][0] < SKEW:
            step = steps[-1]
            if step.via is not None:
                raise MeasureError(f"mode bus passes two intermediate codes near {at * 1e9:.1f} ns")
            steps[-1] = Step(step.first, at, step.before, previous, code)
        else:
            steps.append(Step(at, at, previous, None, code))
    return start, steps


def check_steps(start, steps, release):
    if start != 0b11:
        raise MeasureError(f"mode bus starts at {start:02b}, not in high mode")
    if steps and steps[0].first <= release:
        raise MeasureError("the mode changes before pd is released")
    for index, expected in enumerate(STEPS):
        wanted = Step(0.0, 0.0, *expected).describe()
        if index == len(steps):
            raise MeasureError(f"mode step {index + 1} ({wanted}) is missing")
        if (steps[index].before, steps[index].via, steps[index].after) != expected:
            raise MeasureError(f"mode step {index + 1} is {steps[index].describe()} at "
                               f"{steps[index].first * 1e9:.1f} ns where {wanted} is expected, "
                               "so a step is missing or out of order")
    if len(steps) > len(STEPS):
        raise MeasureError(f"an extra mode step {steps[len(STEPS)].describe()} follows the last one")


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
    start, steps = mode_steps(time, mode0, mode1, level)
    check_steps(start, steps, release)
    end = float(time[-1])
    if steps[0].first - release < settle:
        raise MeasureError("high mode after the wake-up lasts less than the settled window")
    ends = [step.first for step in steps[1:]] + [end]
    for step, stop in zip(steps, ends):
        if stop - step.last < settle:
            raise MeasureError(f"{MODES[step.after]} mode after step {step.describe()} lasts "
                               f"{(stop - step.last) * 1e9:.1f} ns, less than the settled window")

    # SETTLED GAINS
    settled = []
    for stop in [steps[0].first] + ends:
        drift = float(np.ptp(gain_trace(time, source, output, f0, stop - settle, stop, periods)[2]))
        if drift > SETTLED_DRIFT_DB:
            raise MeasureError(f"the gain moves {drift:.3f} dB in the settled window ending at "
                               f"{stop * 1e9:.1f} ns, so the mode is held too short")
        settled.append(gain_db(time, source, output, f0, stop - settle, stop))
    high, medium, low = settled[0], settled[1], settled[2]

    # WAKE-UP
    starts, stops, gains = gain_trace(time, source, output, f0, release, steps[0].first, periods)
    wake = wake_time(starts, stops, gains, high, band_db) - release

    # MODE STEPS
    traces = [gain_trace(time, source, output, f0, step.first, stop - settle, periods)[2]
              for step, stop in zip(steps, ends)]
    excursions = {f"excursion_{step.name()}_db": excursion(trace, before, after)
                  for step, trace, before, after in zip(steps, traces, settled, settled[1:])}

    # 10 TO 01 THROUGH 11
    glitch = steps[1]
    mask = (time >= glitch.first) & (time <= ends[1])
    figures = {
        "wake_ns": wake * 1e9,
        "gain_high_db": high,
        "gain_med_db": medium,
        "gain_low_db": low,
        "mode_order_db": min(high - medium, medium - low),
        "step_peak_db": float(np.max(traces[1])) - medium,
        "en4_step_peak_v": float(np.max(en4[mask])),
    }
    figures.update(excursions)
    figures["mode_step_gain_db"] = max(excursions.values())
    return figures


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
