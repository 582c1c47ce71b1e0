import cmath
import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noise_sequence  # noqa: E402
from noise_sequence import Generator, NoiseError  # noqa: E402

SETTINGS, SEEDS = noise_sequence.read_settings(os.path.join(ROOT, "tests", "cases", "noise_seeds.txt"))

# a white floor of 20 nV/rtHz with a flicker corner at 20 kHz, tabulated from 0.01 Hz to 10 MHz
WHITE = 20e-9 ** 2
CORNER_HZ = 2e4
TABLE_HZ = [0.01 * 10 ** (i / 10) for i in range(91)]


def known(scale=1.0):
    return [scale * WHITE * (1 + CORNER_HZ / f) for f in TABLE_HZ]


def settings(step_s, points=512):
    return dict(SETTINGS, step_s=step_s, points=points)


def hann(points):
    return [0.5 - 0.5 * math.cos(2 * math.pi * j / points) for j in range(points)]


def periodogram(sequence, step, bins, window):
    """One-sided density at each DFT bin, Hann window."""
    points = len(sequence)
    power = sum(w * w for w in window)
    result = []
    for k in bins:
        turn = cmath.exp(-2j * math.pi * k / points)
        phasor, total = 1 + 0j, 0j
        for value, w in zip(sequence, window):
            total += value * w * phasor
            phasor *= turn
        result.append(2 * step * abs(total) ** 2 / power)
    return result


def density_ratios(generator, density, frequencies, seeds):
    """Mean periodogram over the seeds and 24 bins from each frequency, over the density there."""
    points, step = generator.points, generator.step
    window = hann(points)
    ratios = []
    for frequency in frequencies:
        first = round(frequency * points * step)
        # every bin of the span takes an equal share of a tone wherever it falls, and the span holds
        # several tones of the flicker
        bins = [first + i for i in range(24)]
        total = sum(sum(periodogram(generator.sequence(seed), step, bins, window)) for seed in seeds)
        expected = sum(density(k / (points * step)) for k in bins)
        ratios.append(total / len(seeds) / expected)
    return ratios


def table_density(scale=1.0):
    return lambda f: scale * WHITE * (1 + CORNER_HZ / f)


# four records of 512 points, from 100 ns to 0.1 s a point, check the density over the whole band
RECORDS = [(100e-9, (2e5, 8e5, 4e6)), (10e-6, (2e3, 8e3)), (1e-3, (20, 80)), (0.1, (0.2, 0.8))]
# 40 seeds of 24 bins each leave under 8% rms in the mean where the tones carry the density
TEST_SEEDS = range(1, 41)
TOLERANCE = 0.25


class Density(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.ratios = {}
        for step, frequencies in RECORDS:
            generator = Generator(TABLE_HZ, known(), settings(step))
            cls.ratios[step] = density_ratios(generator, table_density(), frequencies, TEST_SEEDS)

    def test_known_density_comes_back(self):
        for step, frequencies in RECORDS:
            for frequency, ratio in zip(frequencies, self.ratios[step]):
                self.assertAlmostEqual(ratio, 1.0, delta=TOLERANCE, msg=f"{frequency:g} Hz at {step:g} s a point")

    def test_density_of_twice_the_table_is_caught(self):
        # the same sequences against half their density, and a generator of twice the density
        for step, frequencies in RECORDS:
            for ratio in self.ratios[step]:
                self.assertGreater(abs(ratio / 0.5 - 1), TOLERANCE)
        step, frequencies = RECORDS[0]
        doubled = Generator(TABLE_HZ, known(2.0), settings(step))
        for ratio in density_ratios(doubled, table_density(), frequencies, TEST_SEEDS):
            self.assertGreater(abs(ratio - 1), TOLERANCE)

    def test_mean_square_is_the_band_power(self):
        generator = Generator(TABLE_HZ, known(), settings(100e-9))
        values = [value for seed in TEST_SEEDS for value in generator.sequence(seed)]
        mean_square = sum(value * value for value in values) / len(values)
        band = noise_sequence.band_power(TABLE_HZ, known(), SETTINGS["low_hz"], 5e6)
        self.assertAlmostEqual(generator.variance() / band, 1.0, delta=1e-3)
        self.assertAlmostEqual(mean_square / band, 1.0, delta=0.05)


class Sequences(unittest.TestCase):
    def setUp(self):
        self.generator = Generator(TABLE_HZ, known(), SETTINGS)

    def test_a_seed_gives_one_sequence(self):
        first = self.generator.sequence(7)
        self.assertEqual(len(first), SETTINGS["points"])
        self.assertEqual(first, self.generator.sequence(7))
        self.assertNotEqual(first, self.generator.sequence(8))

    def test_white_floor_and_tones(self):
        self.assertAlmostEqual(self.generator.white / WHITE, 1 + CORNER_HZ / 5e6, delta=1e-5)
        self.assertEqual(len(self.generator.bins), math.ceil(math.log10(5e6 / 0.01) * SETTINGS["tones_per_decade"]))
        self.assertAlmostEqual(self.generator.density(1e3) / WHITE, 21, delta=1e-6)

    def test_band_power_of_a_power_law(self):
        # 1/f over one decade, and a flat density
        self.assertAlmostEqual(noise_sequence.band_power([1, 100], [1, 0.01], 1, 10), math.log(10), delta=1e-12)
        self.assertAlmostEqual(noise_sequence.band_power([1, 100], [2, 2], 3, 5), 4, delta=1e-12)

    def test_rising_density_keeps_its_least_as_floor(self):
        densities = [WHITE * (1 + CORNER_HZ / f) * (1 + (f / 3e6) ** 2) for f in TABLE_HZ]
        generator = Generator(TABLE_HZ, densities, SETTINGS)
        least = min(generator.density(f) for f in [0.01 * 10 ** (i / 100) for i in range(870)])
        self.assertLessEqual(generator.white, least * (1 + 1e-9))
        self.assertGreater(generator.white, 0.99 * least)


class BadInput(unittest.TestCase):
    def assertRefused(self, frequencies, densities, message):
        with self.assertRaisesRegex(NoiseError, message):
            Generator(frequencies, densities, SETTINGS)

    def test_missing_or_short_table(self):
        self.assertRefused([], [], "at least two")
        self.assertRefused([1e3], [WHITE], "at least two")
        self.assertRefused(TABLE_HZ, known()[:-1], "at least two")

    def test_garbled_values(self):
        for garbled in (float("nan"), float("inf"), -WHITE, 0.0, "1e-16"):
            densities = known()
            densities[40] = garbled
            self.assertRefused(TABLE_HZ, densities, "holds")

    def test_frequencies_that_do_not_rise(self):
        frequencies = list(TABLE_HZ)
        frequencies[30], frequencies[31] = frequencies[31], frequencies[30]
        self.assertRefused(frequencies, known(), "do not rise")

    def test_table_short_of_the_band(self):
        self.assertRefused(TABLE_HZ[1:], known()[1:], "spans")
        self.assertRefused(TABLE_HZ[:-14], known()[:-14], "spans")

    def test_settings(self):
        with self.assertRaisesRegex(NoiseError, "Nyquist"):
            Generator(TABLE_HZ, known(), dict(SETTINGS, low_hz=1e7))
        with self.assertRaisesRegex(NoiseError, "positive"):
            Generator(TABLE_HZ, known(), dict(SETTINGS, points=0))


class SettingsFile(unittest.TestCase):
    def read(self, text):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write(text)
        self.addCleanup(os.unlink, handle.name)
        return noise_sequence.read_settings(handle.name)

    def test_case_file(self):
        self.assertEqual(SEEDS, list(range(1, 101)))
        self.assertEqual(SETTINGS["step_s"], 100e-9)
        self.assertEqual(SETTINGS["points"], 1024)

    def test_refused_files(self):
        good = "low_hz 0.01\nstep_s 1e-7\npoints 1024\ntones_per_decade 20\nseeds 1 2 3\n"
        self.assertEqual(self.read(good)[1], [1, 2, 3])
        for text, message in ((good.replace("points 1024\n", ""), "missing points"),
                              (good.replace("seeds 1 2 3", "seeds"), "no seeds"),
                              (good.replace("seeds 1 2 3", "seeds 1 2 1"), "twice"),
                              (good + "step_s 1e-7\n", "twice"),
                              (good.replace("step_s 1e-7", "step_s 1e-7x"), "unread value"),
                              (good.replace("seeds 1 2 3", "seeds 1 2.5"), "unread value"),
                              (good.replace("points 1024", "points 1024 2048"), "unread line"),
                              (good + "tones 20\n", "unread line")):
            with self.assertRaisesRegex(NoiseError, message):
                self.read(text)


if __name__ == "__main__":
    unittest.main()
