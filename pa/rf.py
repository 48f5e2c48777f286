import argparse
import sys

import numpy as np

from pa.raw import RawError, read_raw


class MeasureError(ValueError):
    pass


class NoCompression(MeasureError):
    pass


def print_figures(tool, compute):
    """Print `name = value` lines, or the reason on stderr and a failing exit code."""
    try:
        figures = compute()
    except (RawError, MeasureError, OSError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def raw_main(tool, measure, argv=None):
    """Command line of a post script that reads one raw file and prints its figures."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", required=True)
    args = parser.parse_args(argv)
    return print_figures(tool, lambda: measure(read_raw(args.raw)[0]))


def fundamental(time, signal, frequency, start, stop, harmonics=8):
    """Complex peak amplitude at `frequency` over the whole periods in [start, stop].

    A least-squares fit of a mean and the first harmonics on the simulator's own points.
    Linear resampling of a carrier stepped at 16 points a period would lose 0.11 dB.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.size != signal.size:
        raise MeasureError("time and signal must be equal-length arrays")
    period = 1.0 / frequency
    periods = int(np.floor((stop - start) / period + 1e-9))
    if periods < 1:
        raise MeasureError("window holds no whole period")
    end = start + periods * period
    if start < time[0] - 1e-15 or end > time[-1] + 1e-15:
        raise MeasureError("window lies outside the waveform")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("signal holds NaN or infinity")

    # The point at the window's end belongs to the next period, which may be the next step.
    inside = (time >= start - 1e-15) & (time < end - 1e-15)
    points = np.count_nonzero(inside)

    # Fit no harmonic that the coarsest step cannot resolve.
    widest = np.max(np.diff(time[inside])) if points > 1 else period
    order = min(harmonics, int(np.floor(0.5 * period / widest - 1e-9)))
    if order < 1 or points < 4 * order + 2:
        raise MeasureError("too few samples a period for the fundamental")
    phase = 2.0 * np.pi * frequency * (time[inside] - start)
    columns = [np.ones(points)]
    for k in range(1, order + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    weights = _shares(time[inside], start, end)
    basis = np.column_stack(columns) * weights[:, None]
    solution = np.linalg.lstsq(basis, signal[inside] * weights, rcond=None)[0]
    return complex(solution[1], -solution[2])


def _shares(time, start, end):
    """Square root of each point's share of the window, so that uneven steps weigh as time does."""
    bounds = np.concatenate([[start], 0.5 * (time[:-1] + time[1:]), [end]])
    return np.sqrt(np.diff(bounds))


def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.size != signal.size:
        raise MeasureError("time and signal must be equal-length arrays")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("signal holds NaN or infinity")
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_crossing(time, signal, level, rising, name):
    found = crossings(time, signal, level, rising)
    if found.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"{name} has no {edge} edge through {level:.3g} V")
    return float(found[0])


def window_mean(time, signal, start, stop):
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2 or stop <= start:
        raise MeasureError(f"too few samples from {start:g} to {stop:g} s")
    value = np.trapezoid(signal[mask], time[mask]) / (time[mask][-1] - time[mask][0])
    if not np.isfinite(value):
        raise MeasureError("the window average is not finite")
    return value


def dbm(watts):
    watts = np.asarray(watts, dtype=float)
    if np.any(watts <= 0):
        raise MeasureError("power must be positive to be given in dBm")
    return 10.0 * np.log10(watts / 1e-3)


def compression_point(pin_dbm, pout_dbm, drop_db=1.0):
    """Output power, input power and gain where gain first falls drop_db below small signal.

    Small-signal gain is the gain of the lowest drive. Points are interpolated linearly
    in dB between the two steps around the crossing.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.size < 2 or pin.size != pout.size:
        raise MeasureError("need at least two drive steps")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("drive steps must rise")
    gain = pout - pin
    target = gain[0] - drop_db
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise NoCompression(f"gain never falls {drop_db} dB below small signal")
    k = below[0]
    if k == 0:
        raise MeasureError("compressed at the lowest drive")
    share = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    at_pin = pin[k - 1] + share * (pin[k] - pin[k - 1])
    at_pout = pout[k - 1] + share * (pout[k] - pout[k - 1])
    return at_pout, at_pin, target, (k - 1, k, share)


def interpolate_at(x, y, x_target):
    """y where x first reaches x_target, linear between neighbours."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    above = np.nonzero(x >= x_target)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError(f"{x_target} lies outside {x.min()} to {x.max()}")
    k = above[0]
    share = (x_target - x[k - 1]) / (x[k] - x[k - 1])
    return y[k - 1] + share * (y[k] - y[k - 1])


def pae(pout_w, pin_w, pdc_w):
    if pdc_w <= 0:
        raise MeasureError("DC power must be positive")
    return 100.0 * (pout_w - pin_w) / pdc_w


def mu_factors(s11, s12, s21, s22):
    """Edwards-Sinsky mu (load side) and mu' (source side)."""
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    mu_load = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
    mu_source = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + np.abs(s12 * s21))
    return mu_load, mu_source


def worst(values):
    """Index and value of the least entry."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick from")
    index = int(np.argmin(values))
    return index, float(values[index])
