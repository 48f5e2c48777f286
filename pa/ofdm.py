from dataclasses import dataclass

import numpy as np


class SignalError(ValueError):
    pass


# HE 80 MHZ NUMEROLOGY
SPACING_HZ = 78.125e3
FFT_SIZE = 1024
TONES = np.concatenate([np.arange(-500, -2), np.arange(3, 501)])    # 996-tone RU
PILOTS = np.array([-468, -400, -334, -266, -226, -158, -92, -24, 24, 92, 158, 226, 266, 334, 400, 468])
DATA = np.setdiff1d(TONES, PILOTS)
QAM_LEVELS = (2 * np.arange(16) - 15) / np.sqrt(170.0)               # I or Q, points of unit mean power
CHANNEL_HALF_HZ = TONES.max() * SPACING_HZ + SPACING_HZ / 2

# TRANSMIT SPECTRUM MASK, 80 MHZ
# Offset from the centre (Hz) and level (dBr), linear in dB between points and -40 dBr beyond
# the last, from IEEE Std 802.11ax-2021, 27.3.19.1 (transmit spectrum mask).
MASK_POINTS = ((0.0, 0.0), (39.5e6, 0.0), (40.5e6, -20.0), (80e6, -28.0), (120e6, -40.0))


@dataclass
class Signal:
    envelope: np.ndarray       # complex, unit mean power
    symbols: np.ndarray        # sent data points, one row per OFDM symbol
    sample_rate: float
    oversample: int
    guard: int                 # samples
    transition: int            # samples
    fft_starts: np.ndarray     # first sample of each symbol's FFT window


def he80_signal(symbols=24, seed=2024, oversample=8, guard_s=3.2e-6, transition_s=0.8e-6):
    """Data field of an HE SU PPDU on the 996-tone RU, with raised-cosine symbol edges."""
    if symbols < 1 or oversample < 2:
        raise SignalError("need at least one symbol and an oversampling of 2")
    length = FFT_SIZE * oversample
    sample_rate = SPACING_HZ * length
    guard = int(round(guard_s * sample_rate))
    transition = int(round(transition_s * sample_rate))
    if transition > guard:
        raise SignalError("the window transition must fit in the guard interval")

    rng = np.random.default_rng(seed)
    points = (QAM_LEVELS[rng.integers(0, 16, (symbols, DATA.size))]
              + 1j * QAM_LEVELS[rng.integers(0, 16, (symbols, DATA.size))])

    # SYMBOLS, OVERLAPPED AT THE WINDOW EDGES
    # Each symbol is guard + FFT + a cyclic suffix of one transition, and its raised-cosine edges
    # overlap the next symbol's guard, so the FFT windows stay clean.
    step = guard + length
    envelope = np.zeros(symbols * step + transition, dtype=complex)
    rise = 0.5 * (1.0 - np.cos(np.pi * (np.arange(transition) + 0.5) / max(transition, 1)))
    for k in range(symbols):
        spectrum = np.zeros(length, dtype=complex)
        spectrum[DATA % length] = points[k]
        spectrum[PILOTS % length] = 1.0
        body = np.fft.ifft(spectrum) * length
        extended = np.concatenate([body[length - guard:], body, body[:transition]])
        if transition:
            extended[:transition] *= rise
            extended[-transition:] *= rise[::-1]
        envelope[k * step:k * step + extended.size] += extended

    scale = np.sqrt(np.mean(np.abs(envelope) ** 2))
    fft_starts = np.arange(symbols) * step + guard
    return Signal(envelope / scale, points, sample_rate, oversample, guard, transition, fft_starts)


def received_points(signal, envelope):
    """Data-tone values of each symbol of a received envelope, before equalisation."""
    envelope = np.asarray(envelope, dtype=complex)
    if envelope.shape != signal.envelope.shape:
        raise SignalError(f"{envelope.size} samples where the signal has {signal.envelope.size}")
    if not np.all(np.isfinite(envelope)):
        raise SignalError("the received envelope holds NaN or infinity")
    length = FFT_SIZE * signal.oversample
    windows = np.stack([envelope[start:start + length] for start in signal.fft_starts])
    return np.fft.fft(windows, axis=1)[:, DATA % length] / length


def evm_pct(signal, envelope):
    """RMS error vector against the sent points, after one least-squares complex gain.

    One gain stands for the receiver's channel estimate, which a memoryless model does not
    make frequency dependent.
    """
    received = received_points(signal, envelope)
    sent = signal.symbols
    gain = np.sum(received * np.conj(sent)) / np.sum(np.abs(sent) ** 2)
    if gain == 0:
        raise SignalError("the received envelope holds none of the sent signal")
    error = received / gain - sent
    return 100.0 * np.sqrt(np.sum(np.abs(error) ** 2) / np.sum(np.abs(sent) ** 2))


def spectrum(envelope, sample_rate, resolution_hz=100e3):
    """Welch power spectrum with Hann segments of noise bandwidth resolution_hz, half overlapped.

    Returns frequency offsets (Hz, rising) and power per bin.
    """
    envelope = np.asarray(envelope, dtype=complex)
    if not np.all(np.isfinite(envelope)):
        raise SignalError("the envelope holds NaN or infinity")
    segment = int(round(1.5 * sample_rate / resolution_hz))
    hop = segment // 2
    count = (envelope.size - segment) // hop + 1
    if count < 8:
        raise SignalError(f"{count} spectrum segments, at least 8 are needed")
    window = np.hanning(segment)
    power = np.zeros(segment)
    for k in range(count):
        power += np.abs(np.fft.fft(envelope[k * hop:k * hop + segment] * window)) ** 2
    frequency = np.fft.fftshift(np.fft.fftfreq(segment, 1.0 / sample_rate))
    return frequency, np.fft.fftshift(power / count)


def mask_dbr(offset_hz):
    offsets, levels = zip(*MASK_POINTS)
    return np.interp(np.abs(offset_hz), offsets, levels, right=levels[-1])


def reference_level(frequency, power, inner_hz=1e6, outer_hz=30e6):
    """0 dBr: the mean in-channel density away from the DC gap and the edges.

    The mean of a flat OFDM spectrum stands for its peak density, because the peak of a Welch
    estimate reads high by its own scatter.
    """
    inside = (np.abs(frequency) > inner_hz) & (np.abs(frequency) < outer_hz)
    if not np.any(inside):
        raise SignalError("no spectrum bin inside the channel")
    level = float(np.mean(power[inside]))
    if not level > 0:
        raise SignalError("the channel carries no power")
    return level


def band_mean(frequency, power, centre_hz, half_hz):
    inside = np.abs(frequency - centre_hz) <= half_hz
    if np.count_nonzero(inside) < 1:
        raise SignalError(f"no spectrum bin within {half_hz:g} Hz of {centre_hz:g} Hz")
    return float(np.mean(power[inside]))


def mask_margin_db(frequency, power, offset_hz=41e6, half_hz=0.25e6):
    """Least margin to the mask at +-offset_hz, the density averaged over +-half_hz.

    Returns the margin (dB, positive is inside the mask) and the side that sets it (+1 or -1).
    """
    reference = reference_level(frequency, power)
    margins = []
    for side in (-1, +1):
        level = 10.0 * np.log10(band_mean(frequency, power, side * offset_hz, half_hz) / reference)
        margins.append((float(mask_dbr(offset_hz)) - level, side))
    return min(margins)


def acpr_dbc(frequency, power, spacing_hz=80e6, half_hz=CHANNEL_HALF_HZ):
    """Adjacent-channel power over main-channel power (dBc), the worse of the two sides."""
    main = np.sum(power[np.abs(frequency) <= half_hz])
    if not main > 0:
        raise SignalError("the channel carries no power")
    if frequency.min() > -(spacing_hz + half_hz) or frequency.max() < spacing_hz + half_hz:
        raise SignalError("the adjacent channels reach beyond the sampled band")
    ratios = []
    for side in (-1, +1):
        inside = np.abs(frequency - side * spacing_hz) <= half_hz
        adjacent = np.sum(power[inside])
        if not adjacent > 0:
            raise SignalError("the adjacent channel holds no power to compare")
        ratios.append((10.0 * np.log10(adjacent / main), side))
    return max(ratios)
