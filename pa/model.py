import numpy as np


class ModelError(ValueError):
    pass


# ENVELOPE UNITS
# A complex envelope x is scaled so that |x|^2 is the power of the carrier it stands for, in W:
# the available power at the input and the delivered power at the output.

def power_dbm(amplitude):
    return 10.0 * np.log10(np.square(np.abs(amplitude)) / 1e-3)


def amplitude_of(dbm):
    return np.sqrt(1e-3 * 10.0 ** (np.asarray(dbm, dtype=float) / 10.0))


class Spline:
    """Natural cubic spline through (x, y), x strictly rising."""

    def __init__(self, x, y):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.size < 3 or x.size != y.size:
            raise ModelError("a spline needs at least three points of equal-length x and y")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ModelError("spline points must be finite")
        h = np.diff(x)
        if np.any(h <= 0):
            raise ModelError("spline abscissae must rise")

        # Second derivatives M, zero at both ends:
        # h[i-1] M[i-1] + 2 (h[i-1] + h[i]) M[i] + h[i] M[i+1] = 6 (s[i] - s[i-1])
        slope = np.diff(y) / h
        inner = x.size - 2
        system = np.zeros((inner, inner))
        for i in range(inner):
            system[i, i] = 2.0 * (h[i] + h[i + 1])
            if i > 0:
                system[i, i - 1] = h[i]
            if i < inner - 1:
                system[i, i + 1] = h[i + 1]
        curvature = np.zeros(x.size)
        curvature[1:-1] = np.linalg.solve(system, 6.0 * np.diff(slope))
        self.x, self.y, self.h, self.m = x, y, h, curvature

    def __call__(self, at):
        at = np.asarray(at, dtype=float)
        i = np.clip(np.searchsorted(self.x, at) - 1, 0, self.x.size - 2)
        h = self.h[i]
        a = (self.x[i + 1] - at) / h
        b = (at - self.x[i]) / h
        return (a * self.y[i] + b * self.y[i + 1]
                + ((a ** 3 - a) * self.m[i] + (b ** 3 - b) * self.m[i + 1]) * h * h / 6.0)


class Model:
    """y = G(|x|) x + n.

    G(A) = 10^(g(P) / 20) exp(j phi(P)) with P the drive in dBm, and g (AM-AM, dB) and phi
    (AM-PM, degrees) are natural cubic splines through the swept points, so an expansion
    before compression is kept. Below the lowest point G is the lowest point's gain. Above the
    highest point the output amplitude and phase are held at the highest point's, as at
    saturation. n is white complex Gaussian noise of one-sided density noise_w_hz at the output.
    """

    def __init__(self, drive_dbm, gain_db, phase_deg, noise_w_hz=0.0):
        drive = np.asarray(drive_dbm, dtype=float)
        gain = np.asarray(gain_db, dtype=float)
        phase = np.asarray(phase_deg, dtype=float)
        if not (drive.size == gain.size == phase.size):
            raise ModelError("drive, gain and phase must have one value per swept point")
        if drive.size < 4:
            raise ModelError(f"{drive.size} swept points, at least 4 are needed")
        if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(gain)) and np.all(np.isfinite(phase))):
            raise ModelError("a swept point is not finite")
        if np.any(np.diff(drive) <= 0):
            raise ModelError("swept drive must rise")
        if not np.isfinite(noise_w_hz) or noise_w_hz < 0:
            raise ModelError("output noise density must be finite and not negative")
        self.drive_dbm = drive
        self.gain_db = gain
        self.phase_deg = np.degrees(np.unwrap(np.radians(phase)))
        self.noise_w_hz = float(noise_w_hz)
        self.am_am = Spline(drive, gain)
        self.am_pm = Spline(drive, self.phase_deg)

    @property
    def small_signal_db(self):
        return float(self.gain_db[0])

    def curves(self, drive_dbm):
        """Gain (dB) and phase (degrees) at the given drive."""
        drive = np.asarray(drive_dbm, dtype=float)
        low, high = self.drive_dbm[0], self.drive_dbm[-1]
        inside = np.clip(drive, low, high)
        gain = self.am_am(inside)
        phase = self.am_pm(inside)

        # Held output amplitude above the sweep, so the gain falls dB for dB.
        gain = np.where(drive > high, self.gain_db[-1] - (drive - high), gain)
        return gain, phase

    def complex_gain(self, amplitude):
        amplitude = np.abs(np.asarray(amplitude, dtype=float))
        drive = np.full(amplitude.shape, self.drive_dbm[0])
        live = amplitude > 0
        drive[live] = power_dbm(amplitude[live])
        gain, phase = self.curves(drive)
        return 10.0 ** (gain / 20.0) * np.exp(1j * np.radians(phase))

    def amplify(self, envelope, sample_rate, rng=None):
        """Output envelope for an input envelope sampled at sample_rate (Hz)."""
        envelope = np.asarray(envelope, dtype=complex)
        output = self.complex_gain(np.abs(envelope)) * envelope
        if self.noise_w_hz > 0:
            if rng is None:
                raise ModelError("noise needs a seeded generator")
            sigma = np.sqrt(self.noise_w_hz * sample_rate / 2.0)
            output = output + sigma * (rng.standard_normal(output.shape)
                                       + 1j * rng.standard_normal(output.shape))
        return output

    def compression(self, drop_db=1.0, grid_db=0.01, halvings=40):
        """Input and output power (dBm) and gain where the gain first falls drop_db below the
        lowest point's gain."""
        target = self.small_signal_db - drop_db
        grid = np.arange(self.drive_dbm[0], self.drive_dbm[-1] + grid_db, grid_db)
        grid = np.minimum(grid, self.drive_dbm[-1])
        gain, _ = self.curves(grid)
        below = np.nonzero(gain <= target)[0]
        if below.size == 0:
            raise ModelError(f"the fitted gain never falls {drop_db} dB below its first point")
        if below[0] == 0:
            raise ModelError("the fitted gain starts compressed")
        low, high = grid[below[0] - 1], grid[below[0]]
        for _ in range(halvings):
            middle = 0.5 * (low + high)
            if self.curves(middle)[0] <= target:
                high = middle
            else:
                low = middle
        drive = 0.5 * (low + high)
        gain = float(self.curves(drive)[0])
        return drive, drive + gain, gain


def drive_for_output(model, envelope, target_dbm, sample_rate, low_db=-60.0, high_db=40.0,
                     halvings=50):
    """Scale (dB) of a unit-power envelope that gives target_dbm mean output, noise left out."""
    envelope = np.asarray(envelope, dtype=complex)
    unit = np.sqrt(np.mean(np.abs(envelope) ** 2))
    if not np.isfinite(unit) or unit <= 0:
        raise ModelError("the envelope carries no power")
    quiet = Model(model.drive_dbm, model.gain_db, model.phase_deg)

    def output_dbm(scale_db):
        scaled = envelope / unit * amplitude_of(scale_db)
        return 10.0 * np.log10(np.mean(np.abs(quiet.amplify(scaled, sample_rate)) ** 2) / 1e-3)

    if not output_dbm(low_db) < target_dbm < output_dbm(high_db):
        raise ModelError(f"{target_dbm} dBm mean output lies outside the model's reach")
    scale_db = bisect(lambda scale: output_dbm(scale) < target_dbm, low_db, high_db, halvings)
    return scale_db, envelope / unit * amplitude_of(scale_db)


def bisect(below, low, high, halvings):
    """The edge between low, where below() holds, and high, where it does not."""
    for _ in range(halvings):
        middle = 0.5 * (low + high)
        if below(middle):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# SWEEP FILES
# Columns drive_dbm, gain_db and phase_deg, one row a swept point, and one line
# "# noise_w_hz VALUE" for the output noise density.

def write_sweep(path, model, generator):
    with open(path, "w") as handle:
        handle.write(f"# written by {generator}\n")
        handle.write(f"# noise_w_hz {model.noise_w_hz:.6e}\n")
        handle.write("drive_dbm,gain_db,phase_deg\n")
        for row in zip(model.drive_dbm, model.gain_db, model.phase_deg):
            handle.write("{:.6f},{:.6f},{:.6f}\n".format(*row))


def read_sweep(path):
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read the sweep {path}: {error}") from error
    noise, rows, header = None, [], None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            fields = text[1:].split()
            if fields and fields[0] == "noise_w_hz":
                if len(fields) != 2:
                    raise ModelError(f"{path}:{number}: unreadable noise line")
                noise = _number(fields[1], path, number)
            continue
        cells = [cell.strip() for cell in text.split(",")]
        if header is None:
            if cells != ["drive_dbm", "gain_db", "phase_deg"]:
                raise ModelError(f"{path}:{number}: header must be drive_dbm,gain_db,phase_deg")
            header = cells
            continue
        if len(cells) != 3:
            raise ModelError(f"{path}:{number}: {len(cells)} columns where 3 were expected")
        rows.append([_number(cell, path, number) for cell in cells])
    if header is None:
        raise ModelError(f"{path} holds no sweep header")
    if noise is None:
        raise ModelError(f"{path} gives no noise_w_hz line")
    if not rows:
        raise ModelError(f"{path} holds no swept point")
    drive, gain, phase = np.array(rows).T
    return Model(drive, gain, phase, noise)


def _number(text, path, number):
    try:
        value = float(text)
    except ValueError as error:
        raise ModelError(f"{path}:{number}: '{text}' is not a number") from error
    if not np.isfinite(value):
        raise ModelError(f"{path}:{number}: '{text}' is not finite")
    return value
