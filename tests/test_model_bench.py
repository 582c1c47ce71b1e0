import math
import os
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402

UNIT = 35e-6


def ideal(sign=1, unit=UNIT):
    return [sign * unit * 2 ** k for k in range(model.BITS)]


class Runner(unittest.TestCase):
    """run_model against a stand-in runner, a shell script that prints what a case needs."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.runner = os.path.join(self.folder.name, "runner")
        patcher = mock.patch.multiple(model, RUNNER=self.runner)
        patcher.start()
        self.addCleanup(patcher.stop)
        environment = mock.patch.dict(os.environ, {"SIGNOFF_DIR": self.folder.name})
        environment.start()
        self.addCleanup(environment.stop)

    def stand_in(self, text, status=0):
        with open(self.runner, "w") as handle:
            handle.write(f"#!/bin/sh\ncat <<'EOF'\n{text}EOF\nexit {status}\n")
        os.chmod(self.runner, 0o755)

    def test_four_figures_in_order(self):
        self.stand_in("code = -12\ncycles = 118\ndone = 1\nrange_err = 0\n")
        self.assertEqual(model.run_model({"vdd": 1.8}), [-12, 118, 1, 0])
        with open(os.path.join(self.folder.name, "model.params")) as handle:
            self.assertEqual(handle.read(), "vdd 1.8\n")

    def test_arguments_and_log_name(self):
        self.stand_in("code = 3\ncycles = 40\ndone = 1\nrange_err = 0\n")
        self.assertEqual(model.run_model({"vdd": 1.8}, "model_retrim", ("+load=7", "+retrim"))[0], 3)
        self.assertTrue(os.path.exists(os.path.join(self.folder.name, "model_retrim.log")))

    def test_missing_repeated_or_garbled_figure_fails(self):
        for text in ("code = -12\ncycles = 118\ndone = 1\n",
                     "code = -12\ncode = -11\ncycles = 118\ndone = 1\nrange_err = 0\n",
                     "code = abc\ncycles = 118\ndone = 1\nrange_err = 0\n",
                     "code = nan\ncycles = 118\ndone = 1\nrange_err = 0\n"):
            self.stand_in(text)
            with self.assertRaises(model.BenchError):
                model.run_model({"vdd": 1.8})

    def test_exit_status_fails(self):
        self.stand_in("code = -12\ncycles = 118\ndone = 1\nrange_err = 0\n", status=1)
        with self.assertRaises(model.BenchError):
            model.run_model({"vdd": 1.8})

    def test_missing_runner_fails(self):
        with self.assertRaisesRegex(model.BenchError, "no model runner"):
            model.run_model({"vdd": 1.8})


class Weights(unittest.TestCase):
    def test_bit_weights_against_code_zero(self):
        zero = 4e-4
        offsets = [zero + weight for weight in ideal(-1)]
        for got, want in zip(model.bit_weights(offsets, zero), ideal(-1)):
            self.assertAlmostEqual(got, want, delta=1e-12)

    def test_lsb_of_either_sign(self):
        self.assertAlmostEqual(model.lsb(ideal(1)), UNIT, delta=1e-12)
        self.assertAlmostEqual(model.lsb(ideal(-1)), UNIT, delta=1e-12)

    def test_lsb_catches_doubled_units(self):
        self.assertAlmostEqual(model.lsb(ideal(1, 2 * UNIT)), 2 * UNIT, delta=1e-12)

    def test_ideal_dac_has_no_carry_dnl(self):
        for sign in (1, -1):
            for value in model.carry_dnl(ideal(sign)):
                self.assertAlmostEqual(value, 0, delta=1e-9)

    def test_short_msb_gives_negative_dnl_at_the_major_carry(self):
        for sign in (1, -1):
            weights = ideal(sign)
            weights[7] -= sign * 0.5 * UNIT
            dnl = model.carry_dnl(weights)
            self.assertAlmostEqual(dnl[-1], 0.5 * 255 / 254.5 - 1, delta=1e-9)
            self.assertLess(dnl[-1], -0.49)
            self.assertTrue(all(value > 0 for value in dnl[:-1]))

    def test_long_bit_3_gives_positive_dnl_at_its_carry(self):
        weights = ideal(1)
        weights[3] += 0.5 * UNIT
        dnl = model.carry_dnl(weights)
        self.assertGreater(dnl[2], 0.49)
        self.assertLess(dnl[3], -0.49)

    def test_zero_full_scale_fails(self):
        with self.assertRaises(model.BenchError):
            model.carry_dnl([0.0] * model.BITS)


class NullCode(unittest.TestCase):
    def test_positive_offset_takes_a_positive_code(self):
        self.assertEqual(model.null_code(1e-3, ideal(-1), ideal(1)), 29)

    def test_negative_offset_takes_a_negative_code(self):
        self.assertEqual(model.null_code(-1e-3, ideal(-1), ideal(1)), -29)

    def test_code_offset_uses_the_dac_of_its_sign(self):
        self.assertAlmostEqual(model.code_offset(3, 0, ideal(-1), ideal(1)), -3 * UNIT, delta=1e-12)
        self.assertAlmostEqual(model.code_offset(-3, 0, ideal(-1), ideal(1)), 3 * UNIT, delta=1e-12)


class Release(unittest.TestCase):
    def excursion(self, offset, gain=300.0, shift=5e-6):
        return (offset + shift) * (1 + gain)

    def test_known_gain_and_offset(self):
        offsets = [-1e-4, 1.2e-4]
        gain, shift = model.release_fit(offsets, [self.excursion(v) for v in offsets], 1.8)
        self.assertAlmostEqual(gain, 300.0, delta=1e-6)
        self.assertAlmostEqual(shift, 5e-6, delta=1e-12)

    def test_either_order_of_codes(self):
        offsets = [1.2e-4, -1e-4]
        gain, shift = model.release_fit(offsets, [self.excursion(v) for v in offsets], 1.8)
        self.assertAlmostEqual(gain, 300.0, delta=1e-6)
        self.assertAlmostEqual(shift, 5e-6, delta=1e-12)

    def test_inverted_excursion_fails(self):
        with self.assertRaises(model.BenchError):
            model.release_fit([-1e-4, 1e-4], [0.03, -0.03], 1.8)

    def test_equal_offsets_fail(self):
        with self.assertRaises(model.BenchError):
            model.release_fit([1e-4, 1e-4], [0.03, 0.03], 1.8)

    def test_linear_range_follows_the_supply(self):
        self.assertEqual(model.linear_range(1.8), (0.35 - 0.45, 1.8 - 0.3 - 0.45))
        lowest, highest = model.linear_range(1.7)
        self.assertAlmostEqual(lowest, -0.1, delta=1e-12)
        self.assertAlmostEqual(highest, 0.95, delta=1e-12)

    def test_far_guess_below_the_null_fails(self):
        # both codes 8 mV off: the output sits near ground and the chord reads a gain of about 2
        offsets = [-8.0e-3, -7.7e-3]
        with self.assertRaisesRegex(model.BenchError, "outside the linear range"):
            model.release_fit(offsets, [-0.445, -0.444], 1.8)

    def test_one_excursion_past_the_floor_fails(self):
        offsets = [-4e-4, -1e-4]
        excursions = [self.excursion(v) for v in offsets]
        self.assertLess(model.VCM + excursions[0], model.OUTPUT_FLOOR_V)
        self.assertGreater(model.VCM + excursions[1], model.OUTPUT_FLOOR_V)
        with self.assertRaisesRegex(model.BenchError, "outside the linear range"):
            model.release_fit(offsets, excursions, 1.8)

    def test_high_excursion_passes_or_fails_with_the_supply(self):
        # outputs of 1.35 V and 1.44 V: inside the range at 1.8 V, past its top at 1.7 V
        offsets = [3.0e-3, 3.3e-3]
        excursions = [self.excursion(v) for v in offsets]
        gain, _ = model.release_fit(offsets, excursions, 1.8)
        self.assertAlmostEqual(gain, 300.0, delta=1e-6)
        with self.assertRaisesRegex(model.BenchError, "outside the linear range"):
            model.release_fit(offsets, excursions, 1.7)

    def test_ugf_round_trip(self):
        dc_gain, seconds, ugf = 3.5e4, 1.5e-6, 45e6
        gain = dc_gain * (1 - math.exp(-2 * math.pi * ugf * seconds / dc_gain))
        self.assertAlmostEqual(model.ugf_from_release(gain, dc_gain, seconds), ugf, delta=1)

    def test_ugf_is_not_the_half(self):
        gain = 2 * math.pi * 45e6 * 1.5e-6
        self.assertGreater(model.ugf_from_release(gain, 1e9, 1.5e-6), 44e6)

    def test_gain_above_dc_gain_fails(self):
        with self.assertRaises(model.BenchError):
            model.ugf_from_release(4e4, 3.5e4, 1.5e-6)


class Comparator(unittest.TestCase):
    levels = [-3e-4, -1e-4, 1e-4, 3e-4, 5e-4]

    def test_rising_staircase(self):
        self.assertAlmostEqual(model.comparator_threshold(self.levels, [0, 0, 0, 1, 1]), 2e-4, delta=1e-12)

    def test_falling_staircase(self):
        levels = self.levels[::-1]
        self.assertAlmostEqual(model.comparator_threshold(levels, [1, 1, 1, 0, 0]), 0.0, delta=1e-12)

    def test_no_change_fails(self):
        with self.assertRaises(model.BenchError):
            model.comparator_threshold(self.levels, [1] * 5)

    def test_two_changes_fail(self):
        with self.assertRaises(model.BenchError):
            model.comparator_threshold(self.levels, [0, 1, 0, 1, 1])

    def test_unpaired_lists_fail(self):
        with self.assertRaises(model.BenchError):
            model.comparator_threshold(self.levels, [0, 1])


class RetrimStart(unittest.TestCase):
    def test_six_codes_toward_zero(self):
        self.assertEqual(model.retrim_start(-12), -6)
        self.assertEqual(model.retrim_start(12), 6)
        self.assertEqual(model.retrim_start(255), 249)
        self.assertEqual(model.retrim_start(-255), -249)

    def test_small_codes_cross_zero(self):
        self.assertEqual(model.retrim_start(3), -3)
        self.assertEqual(model.retrim_start(-3), 3)
        self.assertEqual(model.retrim_start(0), 6)

    def test_code_outside_the_range_fails(self):
        with self.assertRaises(model.BenchError):
            model.retrim_start(256)


class Staircase(unittest.TestCase):
    def test_levels_span_both_signs_once_each_way(self):
        rising, falling = model.comparator_levels()
        self.assertAlmostEqual(rising[0], -model.COMPARATOR_SPAN_V, delta=1e-12)
        self.assertAlmostEqual(rising[-1], model.COMPARATOR_SPAN_V, delta=1e-12)
        self.assertEqual(falling, rising[::-1])


class NoiseStatistics(unittest.TestCase):
    def test_largest_distance_and_counts(self):
        self.assertEqual(model.code_distances([-12, -11, -14, -12, -13], -12), (2, [2, 2, 1]))
        # the worst is found wherever it stands and whatever its sign
        self.assertEqual(model.code_distances([-9, -12, -12], -12), (3, [2, 0, 1]))
        self.assertEqual(model.code_distances([-12, -12, -9], -12), (3, [2, 0, 1]))
        self.assertEqual(model.code_distances([-15, -12], -12), (3, [1, 0, 1]))
        self.assertEqual(model.code_distances([3, -3], 0), (3, [0, 0, 2]))

    def test_no_codes_fail(self):
        with self.assertRaises(model.BenchError):
            model.code_distances([], 0)

    def test_seed_lines(self):
        text = "seed 2 code -12 cycles 118 done 1 range_err 0\nseed 1 code -10 cycles 127 done 1 range_err 0\n"
        self.assertEqual(model.seed_results(text, [1, 2]), [(-10, 127, 1, 0), (-12, 118, 1, 0)])

    def test_missing_repeated_or_garbled_seed_lines_fail(self):
        line = "seed 1 code -12 cycles 118 done 1 range_err 0\n"
        for text, seeds in ((line, [1, 2]),
                            (line + line, [1]),
                            (line + "seed 3 code -12 cycles 118 done 1 range_err 0\n", [1]),
                            (line.replace("-12", "x"), [1]),
                            (line.replace("done 1", "done 2"), [1]),
                            (line + "coifa_model_run: warning\n", [1]),
                            ("", [1])):
            with self.assertRaises(model.BenchError, msg=text):
                model.seed_results(text, seeds)

    def raw(self, names, rows):
        lines = ["Title: t", "Plotname: Noise Spectral Density Curves", "Flags: real",
                 f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
        lines += [f"\t{i}\t{name}\tnoise" for i, name in enumerate(names)]
        lines.append("Values:")
        for index, row in enumerate(rows):
            lines.append(f" {index}\t{row[0]:.6e}")
            lines += [f"\t{value:.6e}" for value in row[1:]]
        return "\n".join(lines) + "\n"

    def test_density_table_squares_the_spectrum(self):
        frequencies, densities = model.density_table(
            self.raw(["frequency", "inoise_spectrum"], [(0.01, 2e-6), (10.0, 1e-7), (1e7, 2e-8)]))
        self.assertEqual(frequencies, [0.01, 10.0, 1e7])
        for got, want in zip(densities, (4e-12, 1e-14, 4e-16)):
            self.assertAlmostEqual(got / want, 1.0, delta=1e-6)

    def test_density_table_without_its_vector_or_garbled_fails(self):
        for text in (self.raw(["frequency", "onoise_spectrum"], [(1.0, 1e-7), (2.0, 1e-7)]),
                     self.raw(["frequency", "inoise_spectrum"],
                              [(1.0, 1e-7), (2.0, 1e-7)]).replace("1.000000e-07", "x", 1),
                     "no raw file here\n"):
            with self.assertRaises(model.BenchError):
                model.density_table(text)

    def test_noise_deck_sweeps_the_band_with_the_sparse_solver(self):
        environment = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice"}
        with mock.patch.dict(os.environ, environment):
            lines = model.noise_deck(0.01, 1e7)
        control = lines[lines.index(".control"):]
        self.assertIn("option sparse", control)
        self.assertIn("noise v(out) vin dec 10 0.01 1e+07", control)
        self.assertIn("vin in_src 0 dc 0.45 ac 1", lines)
        self.assertEqual(sum(1 for line in lines if line.strip().lower() == ".control"), 1)
        self.assertFalse(any(line.startswith("noise ") and "0.1 10" in line for line in lines))


if __name__ == "__main__":
    unittest.main()
