import numpy as np


class ModelError(ValueError):
    pass


# ENVELOPE UNITS
# A complex envelope x is scaled so that |x|^2 is the power of the carrier it stands for, in W:
# the available power at the input and the delivered power at the output.

NEPER_DB = np.log(10.0) / 10.0            # 10^(dB / 10) = exp(NEPER_DB dB)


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

        # Each interval's cubic in the distance from its left point, for Horner's rule
        self.linear = slope - h * (2.0 * curvature[:-1] + curvature[1:]) / 6.0
        self.square = curvature[:-1] / 2.0
        self.cube = np.diff(curvature) / (6.0 * h)

    def __call__(self, at):
        at = np.asarray(at, dtype=float)
        i = np.clip(np.searchsorted(self.x, at) - 1, 0, self.x.size - 2)
        t = at - self.x[i]
        return ((self.cube[i] * t + self.square[i]) * t + self.linear[i]) * t + self.y[i]


class Model:
    """y = G(|x|) x + n.

    G(A) = 10^(g(P) / 20) exp(j phi(P)) with P the drive in dBm, and g (AM-AM, dB) and phi
    (AM-PM, degrees) are natural cubic splines through the swept points, so an expansion
    before compression is kept. Below the lowest point G is the lowest point's gain. Above the
    highest point the output amplitude and phase are held at the highest point's, as at
    saturation. n is white complex Gaussian noise of one-sided density noise_w_hz at the output.
    The supply power, where the sweep gives it, is a third spline against P, held at the lowest
    point's value below the sweep and at the highest point's above it.
    """

    def __init__(self, drive_dbm, gain_db, phase_deg, noise_w_hz=0.0, supply_mw=None):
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
        self.supply_mw = None
        self.supply_curve = None
        if supply_mw is not None:
            supply = np.asarray(supply_mw, dtype=float)
            if supply.size != drive.size:
                raise ModelError("the supply must have one value per swept point")
            if not np.all(np.isfinite(supply)) or np.any(supply <= 0):
                raise ModelError("a swept supply power is not finite and positive")
            self.supply_mw = supply
            self.supply_curve = Spline(drive, supply)

    @property
    def small_signal_db(self):
        return float(self.gain_db[0])

    def curves(self, drive_dbm):
        """Gain (dB) and phase (degrees) at the given drive."""
        drive = np.asarray(drive_dbm, dtype=float)
        phase = self.am_pm(np.clip(drive, self.drive_dbm[0], self.drive_dbm[-1]))
        return self.gain_at(drive), phase

    def gain_at(self, drive_dbm):
        drive = np.asarray(drive_dbm, dtype=float)
        high = self.drive_dbm[-1]
        gain = self.am_am(np.clip(drive, self.drive_dbm[0], high))

        # Held output amplitude above the sweep, so the gain falls dB for dB.
        return np.where(drive > high, self.gain_db[-1] - (drive - high), gain)

    def supply_w(self, drive_dbm):
        """Supply power (W) at the given drive."""
        if self.supply_curve is None:
            raise ModelError("the model has no supply curve")
        drive = np.clip(np.asarray(drive_dbm, dtype=float), self.drive_dbm[0], self.drive_dbm[-1])
        return 1e-3 * self.supply_curve(drive)

    def drive_of(self, amplitude):
        """Drive (dBm) of each amplitude, the lowest swept drive where it is zero."""
        power = np.square(np.abs(np.asarray(amplitude)))
        drive = np.full(power.shape, self.drive_dbm[0])
        live = power > 0
        drive[live] = 10.0 * np.log10(power[live] / 1e-3)
        return drive

    def complex_gain(self, amplitude):
        gain, phase = self.curves(self.drive_of(amplitude))
        return np.exp(NEPER_DB / 2.0 * gain + 1j * np.radians(phase))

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


class OutOfReach(ModelError):
    pass


class Drive:
    """One envelope scaled through a model's AM-AM, noise left out.

    The envelope is taken to unit mean power, and a scale of S dB makes its mean input S dBm.
    The mean output rises with the scale, so a safeguarded secant finds the scale of a given
    mean output in a few evaluations of the gain curve.
    """

    def __init__(self, model, envelope, low_db=-60.0, high_db=40.0):
        envelope = np.asarray(envelope, dtype=complex)
        power = np.square(np.abs(envelope))
        mean = np.mean(power)
        if not np.isfinite(mean) or mean <= 0:
            raise ModelError("the envelope carries no power")
        self.model = model
        self.envelope = envelope / np.sqrt(mean)
        self.power = power / mean

        # Sorted levels make the spline's interval search and lookups run in order.
        self.live_power = np.sort(self.power[self.power > 0])
        self.live_level_db = 10.0 * np.log10(self.live_power)
        self.low_db, self.high_db = low_db, high_db
        self.evaluations = 0
        self.scales = {}
        self._reach = None

    def output_dbm(self, scale_db):
        self.evaluations += 1
        gain = self.model.gain_at(self.live_level_db + scale_db)
        output = np.sum(self.live_power * np.exp(NEPER_DB * gain)) / self.power.size
        return scale_db + 10.0 * np.log10(output)

    @property
    def reach_dbm(self):
        """Mean output at the top of the scale range, the most the search can give."""
        if self._reach is None:
            self._reach = self.output_dbm(self.high_db)
        return self._reach

    def at(self, scale_db):
        return self.envelope * amplitude_of(scale_db)

    def scale_for(self, target_dbm, tolerance_db=1e-10, iterations=200):
        """Scale (dB) that gives target_dbm mean output."""
        target_dbm = float(target_dbm)
        if target_dbm not in self.scales:
            self.scales[target_dbm] = self._search(target_dbm, tolerance_db, iterations)
        return self.scales[target_dbm]

    def _search(self, target_dbm, tolerance_db, iterations):
        low, high = self.low_db, self.high_db
        if not self.output_dbm(low) < target_dbm < self.reach_dbm:
            raise OutOfReach(f"{target_dbm:.2f} dBm mean output lies outside the model's reach "
                             f"({self.reach_dbm:.2f} dBm)")

        # The first guess takes the small-signal gain and the second a slope of one. A secant
        # step that leaves the bracket, or three steps that do not halve it, give way to a
        # bisection, so the search cannot stall in saturation.
        guess = float(np.clip(target_dbm - self.model.small_signal_db, low, high))
        last, checked = None, high - low
        for count in range(1, iterations + 1):
            error = self.output_dbm(guess) - target_dbm
            if abs(error) <= tolerance_db:
                return guess
            if error < 0:
                low = guess
            else:
                high = guess
            if high - low <= 1e-12:
                return 0.5 * (low + high)
            if last is None:
                step = guess - error
            elif error != last[1]:
                step = guess - error * (guess - last[0]) / (error - last[1])
            else:
                step = np.nan
            if count % 3 == 0:
                if high - low > 0.5 * checked:
                    step = np.nan
                checked = high - low
            if not low < step < high:
                step = 0.5 * (low + high)
            last, guess = (guess, error), float(step)
        raise ModelError(f"the scale for {target_dbm:.2f} dBm did not settle in {iterations} steps")

    def powers(self, scale_db):
        return signal_powers(self.model, self.at(scale_db))


def drive_for_output(model, envelope, target_dbm, sample_rate=None, low_db=-60.0, high_db=40.0):
    """Scale (dB) of a unit-power envelope that gives target_dbm mean output, noise left out,
    and the envelope so scaled."""
    drive = Drive(model, envelope, low_db, high_db)
    scale_db = drive.scale_for(target_dbm)
    return scale_db, drive.at(scale_db)


def signal_powers(model, envelope):
    """Mean input, output and supply power (W) of an envelope through the model.

    Each sample draws the supply power of its own drive, and the output is noise-free.
    """
    envelope = np.asarray(envelope, dtype=complex)
    if envelope.size == 0 or not np.all(np.isfinite(envelope)):
        raise ModelError("the envelope is empty or not finite")
    power = np.square(np.abs(envelope))
    drive = model.drive_of(envelope)
    output = power * 10.0 ** (model.gain_at(drive) / 10.0)
    return float(np.mean(power)), float(np.mean(output)), float(np.mean(model.supply_w(drive)))


def pae_pct(input_w, output_w, supply_w):
    return 100.0 * (output_w - input_w) / supply_w


def signal_pae_pct(model, envelope):
    return pae_pct(*signal_powers(model, envelope))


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
# Columns drive_dbm, gain_db, phase_deg and supply_mw, one row a swept point, and one line
# "# noise_w_hz VALUE" for the output noise density.
COLUMNS = ["drive_dbm", "gain_db", "phase_deg", "supply_mw"]


def write_sweep(path, model, generator):
    if model.supply_mw is None:
        raise ModelError("a sweep file needs the supply curve")
    with open(path, "w") as handle:
        handle.write(f"# written by {generator}\n")
        handle.write(f"# noise_w_hz {model.noise_w_hz:.6e}\n")
        handle.write(",".join(COLUMNS) + "\n")
        for row in zip(model.drive_dbm, model.gain_db, model.phase_deg, model.supply_mw):
            handle.write("{:.6f},{:.6f},{:.6f},{:.6f}\n".format(*row))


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
            if cells != COLUMNS:
                raise ModelError(f"{path}:{number}: header must be {','.join(COLUMNS)}")
            header = cells
            continue
        if len(cells) != len(COLUMNS):
            raise ModelError(f"{path}:{number}: {len(cells)} columns where {len(COLUMNS)} were expected")
        rows.append([_number(cell, path, number) for cell in cells])
    if header is None:
        raise ModelError(f"{path} holds no sweep header")
    if noise is None:
        raise ModelError(f"{path} gives no noise_w_hz line")
    if not rows:
        raise ModelError(f"{path} holds no swept point")
    drive, gain, phase, supply = np.array(rows).T
    return Model(drive, gain, phase, noise, supply)


def _number(text, path, number):
    try:
        value = float(text)
    except ValueError as error:
        raise ModelError(f"{path}:{number}: '{text}' is not a number") from error
    if not np.isfinite(value):
        raise ModelError(f"{path}:{number}: '{text}' is not finite")
    return value
