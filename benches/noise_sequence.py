"""Seeded sequences of the amplifier's input-referred noise, with the density of a .noise run."""
import cmath
import math
import random

# Log-spaced tones carry the density above the white floor down to 0.01 Hz, at a few hundred tones
# in place of a 1e9-point record, and a Gaussian sample at each point carries the floor to 5 MHz.

SETTINGS = ("low_hz", "step_s", "points", "tones_per_decade")


class NoiseError(Exception):
    pass


def read_settings(path):
    """Generator settings and the list of seeds from a file of "name value" lines."""
    settings, seeds = {}, None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#")[0].split()
            if not fields:
                continue
            where = f"{path}:{number}"
            name, values = fields[0], fields[1:]
            if name in settings or (name == "seeds" and seeds is not None):
                raise NoiseError(f"{where}: {name} given twice")
            try:
                if name == "seeds":
                    seeds = [int(value) for value in values]
                elif name in SETTINGS and len(values) == 1:
                    settings[name] = int(values[0]) if name in ("points", "tones_per_decade") else float(values[0])
                else:
                    raise NoiseError(f"{where}: unread line {line.strip()!r}")
            except ValueError:
                raise NoiseError(f"{where}: unread value in {line.strip()!r}") from None
    missing = [name for name in SETTINGS if name not in settings]
    if missing:
        raise NoiseError(f"{path}: missing {', '.join(missing)}")
    if not seeds:
        raise NoiseError(f"{path}: no seeds")
    if len(set(seeds)) != len(seeds):
        raise NoiseError(f"{path}: a seed is listed twice")
    return settings, seeds


def check_table(frequencies, densities, low, high):
    """A density table in V2/Hz on rising frequencies that spans the band."""
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise NoiseError("the density table needs at least two frequencies, each with one density")
    for value in list(frequencies) + list(densities):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise NoiseError(f"the density table holds {value!r}")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise NoiseError("the density table's frequencies do not rise")
    # the sweep lands on the band's edges up to rounding
    if frequencies[0] > low * (1 + 1e-6) or frequencies[-1] < high * (1 - 1e-6):
        raise NoiseError(f"the density table spans {frequencies[0]:g} Hz to {frequencies[-1]:g} Hz, "
                         f"not {low:g} Hz to {high:g} Hz")


def segment_power(f1, s1, f2, s2, a, b):
    """Integral from a to b of the power law through (f1, s1) and (f2, s2)."""
    slope = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(b / a)
    return s1 * f1 * ((b / f1) ** (slope + 1) - (a / f1) ** (slope + 1)) / (slope + 1)


def band_power(frequencies, densities, a, b):
    """Noise power from a to b of the table, interpolated as straight lines in log-log."""
    total = 0.0
    for i in range(len(frequencies) - 1):
        start, stop = max(a, frequencies[i]), min(b, frequencies[i + 1])
        if stop > start:
            total += segment_power(frequencies[i], densities[i], frequencies[i + 1], densities[i + 1], start, stop)
    return total


def density_at(frequencies, densities, f):
    for i in range(len(frequencies) - 1):
        if frequencies[i] <= f <= frequencies[i + 1]:
            slope = math.log(densities[i + 1] / densities[i]) / math.log(frequencies[i + 1] / frequencies[i])
            return densities[i] * (f / frequencies[i]) ** slope
    raise NoiseError(f"{f:g} Hz is outside the density table")


class Generator:
    """Sequences of a density, one per seed, at points step_s apart from time 0."""

    def __init__(self, frequencies, densities, settings):
        self.step = settings["step_s"]
        self.points = settings["points"]
        self.low = settings["low_hz"]
        per_decade = settings["tones_per_decade"]
        if not (self.step > 0 and self.points > 1 and per_decade > 0 and 0 < self.low):
            raise NoiseError("step_s, low_hz, points and tones_per_decade must be positive")
        self.high = 1 / (2 * self.step)
        if self.low >= self.high:
            raise NoiseError(f"low_hz {self.low:g} is not below the Nyquist frequency {self.high:g} Hz")
        frequencies, densities = list(frequencies), list(densities)
        check_table(frequencies, densities, self.low, self.high)
        self.frequencies, self.densities = frequencies, densities

        # white floor, the least density in the band, which log-log lines reach at a table point or an edge
        inside = [density_at(frequencies, densities, f) for f in (self.low, self.high)]
        inside += [s for f, s in zip(frequencies, densities) if self.low < f < self.high]
        self.white = min(inside)

        # one tone a bin, carrying the power above the floor
        count = math.ceil(math.log10(self.high / self.low) * per_decade - 1e-9)
        edges = [self.low * (self.high / self.low) ** (i / count) for i in range(count + 1)]
        self.bins = []
        for a, b in zip(edges, edges[1:]):
            power = band_power(frequencies, densities, a, b) - self.white * (b - a)
            self.bins.append((a, b, max(power, 0.0)))

    def sequence(self, seed):
        rng = random.Random(seed)
        values = [0.0] * self.points

        # each tone at a log-uniform frequency of its bin with Gaussian quadrature parts, which
        # gives a 1/f density within the bin and a Rayleigh amplitude with a uniform phase
        for a, b, power in self.bins:
            frequency = a * (b / a) ** rng.random()
            sigma = math.sqrt(power)
            phasor = complex(rng.gauss(0.0, sigma), -rng.gauss(0.0, sigma))
            turn = cmath.exp(2j * math.pi * frequency * self.step)
            for j in range(self.points):
                values[j] += phasor.real
                phasor *= turn

        # independent points have a flat one-sided density of 2 sigma^2 step up to 1 / (2 step)
        sigma = math.sqrt(self.white / (2 * self.step))
        return [value + rng.gauss(0.0, sigma) for value in values]

    def density(self, frequency):
        """The table's density at a frequency, in V2/Hz."""
        return density_at(self.frequencies, self.densities, frequency)

    def variance(self):
        """Expected mean square of a sequence, the table's power over the band."""
        return self.white * self.high + sum(power for _, _, power in self.bins)
