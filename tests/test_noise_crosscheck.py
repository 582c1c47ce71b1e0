import os
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noise_crosscheck  # noqa: E402
import noise_top  # noqa: E402
from ngspice_run import BenchError  # noqa: E402


class Top(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(ROOT, "spice", "coifa.spice")) as handle:
            self.text = handle.read()

    def test_copy_of_the_top(self):
        copy = noise_top.noise_top(self.text)
        lines = copy.splitlines()
        self.assertTrue(lines[1].startswith(".subckt coifa_noise inp inn out"))
        self.assertIn("+ comp vdd vss gp gp_switches", lines)
        switches = [line for line in lines if line.startswith("xswitches")]
        self.assertEqual(switches, ["xswitches inp inn vcm out gp_switches gn cal hold vdd vss coifa_switches"])
        # the core and the wire load keep gp
        self.assertIn("xcore gp gn v1 vbp vbpc ibias vbnc vbt", lines)
        self.assertIn("cgp gp vss 10f", lines)
        self.assertEqual(lines[-1], ".ends coifa_noise")
        self.assertNotIn(".subckt coifa ", copy)

    def test_top_without_the_switches_or_twice_fails(self):
        for text in (self.text.replace("xswitches", "xswitch_bank"),
                     self.text.replace("xswitches inp inn vcm out gp gn", "xswitches inp inn vcm out gp gp"),
                     self.text.replace(".ends coifa", ".ends"),
                     self.text + "\n" + self.text,
                     ""):
            with self.assertRaises(noise_top.TopError):
                noise_top.noise_top(text)


class Waveform(unittest.TestCase):
    def test_points_to_the_cycle_bound(self):
        # 250 cycles of 200 ns and a point more, from half a point before the cal edge
        self.assertEqual(noise_crosscheck.noise_points(100e-9), 501)
        self.assertEqual(noise_crosscheck.noise_points(200e-9), 251)

    def test_pwl_holds_each_point_and_ends_at_zero(self):
        pairs = noise_crosscheck.pwl_points([1e-6, -2e-6, 3e-6], 10e-6, 100e-9)
        times = [time for time, _ in pairs]
        self.assertEqual(times, sorted(times))
        self.assertEqual(len(pairs), 8)
        self.assertEqual(pairs[0][1], 0.0)
        self.assertEqual(pairs[-1][1], 0.0)
        for k, value in enumerate([1e-6, -2e-6, 3e-6]):
            start, stop = pairs[1 + 2 * k], pairs[2 + 2 * k]
            self.assertEqual((start[1], stop[1]), (value, value))
            self.assertAlmostEqual(start[0], 10e-6 + k * 100e-9 + 0.5e-9, delta=1e-15)
            self.assertAlmostEqual(stop[0], 10e-6 + (k + 1) * 100e-9 - 0.5e-9, delta=1e-15)
        self.assertAlmostEqual(pairs[-1][0], 10.3e-6 + 0.5e-9, delta=1e-15)

    def test_source_line_carries_every_pair(self):
        pairs = noise_crosscheck.pwl_points([1e-6] * 10, 1e-6, 100e-9)
        line = noise_crosscheck.source_line(pairs)
        self.assertTrue(line.startswith("vnoise gp gp_switches pwl(\n"))
        numbers = line.replace("vnoise gp gp_switches pwl(", "").replace("+", "").replace(")", "").split()
        self.assertEqual(len(numbers), 2 * len(pairs))

    def test_deck_takes_the_waveform_in_place_of_its_source(self):
        environment = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice"}
        with mock.patch.dict(os.environ, environment):
            noiseless = noise_crosscheck.deck()
            noisy = noise_crosscheck.deck(noise_crosscheck.pwl_points([1e-6, 2e-6], 1e-6, 100e-9))
        self.assertIn("\nvnoise gp gp_switches 0\n", noiseless)
        self.assertNotIn("vnoise gp gp_switches 0\n", noisy)
        self.assertIn("vnoise gp gp_switches pwl(", noisy)
        self.assertIn("coifa_noise", noiseless)
        self.assertNotIn("error_flag", noiseless)


class Seeds(unittest.TestCase):
    def read(self, text):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write(text)
        self.addCleanup(os.unlink, handle.name)
        return noise_crosscheck.read_seeds(handle.name)

    def test_case_file_names_three_seeds_of_the_statistics(self):
        seeds = noise_crosscheck.read_seeds(noise_crosscheck.SEEDS)
        self.assertEqual(len(seeds), 3)
        self.assertTrue(all(1 <= seed <= 100 for seed in seeds))

    def test_refused_files(self):
        self.assertEqual(self.read("# x\nseeds 4 7\n"), [4, 7])
        for text in ("", "seeds\n", "seeds 1 1\n", "seeds 1 x\n", "seed 1\n", "seeds 1\nseeds 2\n"):
            with self.assertRaises(BenchError, msg=text):
                self.read(text)


if __name__ == "__main__":
    unittest.main()
