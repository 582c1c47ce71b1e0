import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import drift  # noqa: E402


def linear(offset_zero, lsb):
    return lambda code: offset_zero - code * lsb


def sweep_text(offsets):
    return "".join(f" {temp:.10e} {value:.10e}\n" for temp, value in offsets.items())


class SearchTest(unittest.TestCase):
    def test_nulls_a_positive_offset(self):
        code, offsets = drift.search(linear(1.0e-3, 35e-6))
        self.assertEqual(code, 29)
        self.assertAlmostEqual(offsets[code], -15e-6, places=12)
        self.assertEqual(len(offsets), 9)

    def test_nulls_a_negative_offset(self):
        code, _ = drift.search(linear(-419e-6, 35e-6))
        self.assertEqual(code, -12)

    def test_takes_the_nearer_side_in_both_orders(self):
        self.assertEqual(drift.search(linear(10e-6, 35e-6))[0], 0)
        self.assertEqual(drift.search(linear(25e-6, 35e-6))[0], 1)
        self.assertEqual(drift.search(linear(-10e-6, 35e-6))[0], 0)
        self.assertEqual(drift.search(linear(-25e-6, 35e-6))[0], -1)

    def test_stops_at_full_scale(self):
        self.assertEqual(drift.search(linear(20e-3, 35e-6))[0], 255)
        self.assertEqual(drift.search(linear(-20e-3, 35e-6))[0], -255)

    def test_a_missing_offset_fails(self):
        with self.assertRaises(drift.BenchError):
            drift.search(lambda code: float("nan"))
        with self.assertRaises(drift.BenchError):
            drift.search(lambda code: None)


class BitsTest(unittest.TestCase):
    def test_sign_magnitude(self):
        self.assertEqual(drift.bits(5), ([1, 0, 1, 0, 0, 0, 0, 0], [0] * 8))
        self.assertEqual(drift.bits(-130), ([0] * 8, [0, 1, 0, 0, 0, 0, 0, 1]))
        with self.assertRaises(drift.BenchError):
            drift.bits(256)


class DeckTest(unittest.TestCase):
    def test_negative_code_drives_the_inverting_dac(self):
        text = drift.deck(-3, ["op"], "header.spice", "cells.spice", "/root")
        for line in ("vn0 trimn0 0 {1*vdd}", "vn1 trimn1 0 {1*vdd}", "vn2 trimn2 0 {0*vdd}", "vp0 trimp0 0 {0*vdd}"):
            self.assertIn(line, text.splitlines())
        self.assertTrue(text.splitlines()[0].startswith("coifa"))


class DriftTest(unittest.TestCase):
    def curve(self, cold_slope, hot_slope):
        return {
            temp: 4e-6 + (cold_slope if temp < 27 else hot_slope) * (temp - 27) for temp in drift.SWEEP
        }

    def test_known_slope(self):
        slope, _ = drift.drift(4e-6, self.curve(3e-6, 3e-6))
        self.assertAlmostEqual(slope, 3e-6, places=12)

    def test_a_factor_of_two_is_caught(self):
        slope, _ = drift.drift(4e-6, self.curve(6e-6, 6e-6))
        self.assertAlmostEqual(slope, 6e-6, places=12)

    def test_worst_end_in_both_orders(self):
        for cold, hot, worst in ((138e-6, -74e-6, (2e-6, -40)), (71e-6, -152e-6, (2e-6, 105))):
            offsets = {temp: 4e-6 for temp in drift.SWEEP}
            offsets[-40], offsets[105] = cold, hot
            slope, temp = drift.drift(4e-6, offsets)
            self.assertAlmostEqual(slope, worst[0], places=12)
            self.assertEqual(temp, worst[1])

    def test_a_missing_temperature_fails(self):
        offsets = self.curve(1e-6, 1e-6)
        del offsets[105]
        with self.assertRaises(drift.BenchError):
            drift.drift(4e-6, offsets)


class TrimTermTest(unittest.TestCase):
    def zeros(self, slope):
        return {temp: 5e-6 + slope * (temp - 27) for temp in drift.SWEEP}

    def test_weight_slope_apart_from_the_amplifier(self):
        # a code of 20 LSB whose LSB grows by 0.1 nV/C a code, on an amplifier drifting 1 uV/C
        zeros = self.zeros(1e-6)
        offsets = {temp: zeros[temp] - 20 * (35e-6 + 0.1e-9 * (temp - 27)) for temp in drift.SWEEP}
        slope, _ = drift.trim_term(5e-6 - 20 * 35e-6, offsets, 5e-6, zeros)
        self.assertAlmostEqual(slope, 2e-9, delta=1e-15)
        self.assertAlmostEqual(drift.drift(5e-6, zeros)[0], 1e-6, delta=1e-15)

    def test_weight_and_amplifier_in_both_orders(self):
        small, large = self.zeros(0.2e-6), self.zeros(2e-6)
        self.assertAlmostEqual(drift.trim_term(5e-6, large, 5e-6, small)[0], 1.8e-6, delta=1e-15)
        self.assertAlmostEqual(drift.trim_term(5e-6, small, 5e-6, large)[0], 1.8e-6, delta=1e-15)

    def test_sweeps_of_other_temperatures_fail(self):
        zeros = self.zeros(1e-6)
        offsets = dict(zeros)
        del offsets[105]
        with self.assertRaises(drift.BenchError):
            drift.trim_term(5e-6, offsets, 5e-6, zeros)


class OutputTest(unittest.TestCase):
    def test_reads_the_sweep(self):
        offsets = {temp: 1e-6 * temp for temp in drift.SWEEP}
        read = drift.read_sweep(sweep_text(offsets), "sweep")
        self.assertEqual(sorted(read), sorted(offsets))
        for temp, value in offsets.items():
            self.assertAlmostEqual(read[temp], value, places=15)

    def test_a_short_or_garbled_sweep_fails(self):
        offsets = {temp: 1e-6 * temp for temp in drift.SWEEP}
        text = sweep_text(offsets)
        for broken in (
            "",
            "\n".join(text.splitlines()[:-1]),
            text.replace("1.0500000000e+02", "1.0000000000e+02"),
            text.replace("e-05", "e-0x", 1),
            text + " 1.1e+02 1e-6\n",
        ):
            with self.assertRaises(drift.BenchError):
                drift.read_sweep(broken, "sweep")


if __name__ == "__main__":
    unittest.main()
