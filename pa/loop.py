import argparse
import sys

import numpy as np

from pa.raw import read_raw
from pa.rf import MeasureError, crossings, print_figures

CASES = ("one", "all", "none")


class NoCrossover(MeasureError):
    pass


def loop_gain(v_sense, v_force, i_probe):
    """Return ratio from Middlebrook's double injection.

    The voltage run drives sense 1 V above force. The current run injects 1 A
    into sense, and i_probe is the current that flows on from sense to force.
    """
    voltage_ratio = -v_force / v_sense
    current_ratio = i_probe / (1 - i_probe)
    gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the loop gain is not finite")
    return gain


def unwrapped_phase(frequency, gain, largest_step=90.0):
    """Phase in degrees, continuous from a low-frequency value near 0."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    steps = np.abs(np.diff(phase))
    if steps.size and steps.max() > largest_step:
        k = int(np.argmax(steps))
        raise MeasureError(f"the phase moves {steps[k]:.0f} degrees between {frequency[k]:.4g} and "
                           f"{frequency[k + 1]:.4g} Hz, too far to unwrap")
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop gain has a phase of {phase[0]:.0f} degrees at {frequency[0]:.4g} Hz, "
                           "so the loop is not negative feedback there")
    return phase


def margins(frequency, gain):
    """Least phase margin, least gain margin (None where the phase never reaches -180 degrees)
    and the highest unity-gain frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep needs rising frequencies, one loop gain each")
    log_frequency = np.log10(frequency)
    gain_db = 20 * np.log10(np.abs(gain))
    phase = unwrapped_phase(frequency, gain)

    unity = np.concatenate([crossings(log_frequency, gain_db, 0.0, rising) for rising in (False, True)])
    if unity.size == 0:
        raise NoCrossover(f"the loop gain never crosses 0 dB from {frequency[0]:.4g} to "
                          f"{frequency[-1]:.4g} Hz (at most {gain_db.max():.1f} dB)")
    phase_margin = float(np.min(180 + np.interp(unity, log_frequency, phase)))

    inverted = np.concatenate([crossings(log_frequency, phase, -180.0, rising) for rising in (False, True)])
    gain_margin = None
    if inverted.size:
        gain_margin = float(np.min(-np.interp(inverted, log_frequency, gain_db)))
    return phase_margin, gain_margin, float(10 ** unity.max())


def measure(plot, cases=CASES, name="loop"):
    """Margins of every case, and the least of them under `name`.

    A case whose loop gain stays below 0 dB has no phase margin. It is reported
    on its own line and left out of the least margin.
    """
    frequency = plot.vector("frequency")
    figures = {}
    phase_margins = []
    gain_margins = []
    for case in cases:
        gain = loop_gain(plot.vector(f"vs_{case}"), plot.vector(f"vf_{case}"),
                         plot.vector(f"i(ip_{case})"))
        try:
            phase_margin, gain_margin, unity = margins(frequency, gain)
        except NoCrossover as error:
            print(f"{case}: {error}, so it has no phase margin")
            continue
        figures[f"pm_{case}_deg"] = phase_margin
        if gain_margin is not None:
            figures[f"gm_{case}_db"] = gain_margin
            gain_margins.append(gain_margin)
        figures[f"unity_{case}_mhz"] = unity / 1e6
        phase_margins.append(phase_margin)
    if not phase_margins:
        raise MeasureError("no loop gain crosses 0 dB, so there is no phase margin to report")
    figures[f"{name}_pm_deg"] = min(phase_margins)
    if gain_margins:
        figures[f"{name}_gm_db"] = min(gain_margins)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", required=True)
    parser.add_argument("--cases", default=",".join(CASES), help="probe suffixes, with commas between them")
    parser.add_argument("--name", default="loop", help="prefix of the least margins")
    args = parser.parse_args(argv)
    cases = tuple(case for case in args.cases.split(",") if case)
    return print_figures("loop", lambda: measure(read_raw(args.raw)[0], cases, args.name))


if __name__ == "__main__":
    sys.exit(main())
