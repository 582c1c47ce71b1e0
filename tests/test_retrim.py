import os
import re
import sys
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import retrim  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

CHECKS = """temperature = -40
code_loaded = -3
done_loaded = 1
offset_loaded_uv = 51.0989
retrim_started = 1
"""

FINISHED = CHECKS + """retrim_finished = 1
after               =  -1.000000e+00 from=  2.680090e-05 to=  2.880100e-05
retrim_cycles = 49
code = -1
range_err = 0
retrim_offset_uv = -21.4554
"""

UNFINISHED = CHECKS + "retrim_finished = 0\n"


def figures(offset_loaded, offset, cycles, code, range_err=0):
    return {
        "offset_loaded_uv": offset_loaded,
        "retrim_offset_uv": offset,
        "retrim_cycles": cycles,
        "code": code,
        "range_err": range_err,
    }


class CodeInTest(unittest.TestCase):
    def test_sign_then_magnitude_from_the_msb(self):
        self.assertEqual(retrim.code_in_levels(0), [0] * 9)
        self.assertEqual(retrim.code_in_levels(5), [0, 0, 0, 0, 0, 0, 1, 0, 1])
        self.assertEqual(retrim.code_in_levels(-13), [1, 0, 0, 0, 0, 1, 1, 0, 1])
        self.assertEqual(retrim.code_in_levels(255), [0] + [1] * 8)
        self.assertEqual(retrim.code_in_levels(-255), [1] * 9)

    def test_a_code_past_full_scale_or_not_an_integer_fails(self):
        for code in (256, -256, 1.0, True, "3"):
            with self.assertRaises(retrim.BenchError):
                retrim.code_in_levels(code)


def include_line(start):
    with open(os.path.join(ROOT, "benches", "controller.inc")) as handle:
        return next(line for line in handle.read().splitlines() if line.startswith(start))


class DeckTest(unittest.TestCase):
    def setUp(self):
        self.deck = retrim.retrim_deck(-13, -40, "/h.spice", "/n.spice", ROOT, data="cold.dat")

    def test_code_in_sources_carry_the_levels(self):
        for bit, level in zip(range(8, -1, -1), retrim.code_in_levels(-13)):
            self.assertIn(f"vcode_in{bit} code_in{bit} 0 {{{level}*vdd}}\n", self.deck)

    def test_controller_wiring_and_library_under_the_root(self):
        self.assertIn(f"\n.include {ROOT}/benches/controller.inc\n", self.deck)
        self.assertIn(f'\n.model ctrl d_cosim simulation="{ROOT}/build/rtl/coifa_ctrl_cosim.so" delay=100p\n', self.deck)
        self.assertNotIn("$ROOT", self.deck)

    def test_the_include_needs_no_root_from_signoff(self):
        # the command benches hand the include to ngspice unchanged
        with open(os.path.join(ROOT, "benches", "controller.inc")) as handle:
            lines = [line for line in handle.read().splitlines() if not line.startswith("*")]
        self.assertFalse([line for line in lines if "$ROOT" in line])
        self.assertFalse([line for line in lines if line.startswith(".model ctrl ")])

    def test_controller_inputs_follow_the_wrapper(self):
        line = include_line("actrl ")
        inputs = re.match(r"actrl \[([^]]*)\]", line).group(1).split()
        expected = ["dclk", "drst_n", "dstart", "dgamma2", "dgamma1", "dgamma0", "dcomp", "dretrim", "dload"]
        expected += [f"dperiod{bit}" for bit in range(3, -1, -1)] + [f"dcode_in{bit}" for bit in range(8, -1, -1)]
        self.assertEqual(inputs, expected)

    def test_every_controller_input_is_driven(self):
        line = include_line("abits ")
        analog = re.match(r"abits \[([^]]*)\]", line).group(1).split()
        self.assertEqual(len(analog), 22)
        # comp comes from the amplifier
        for node in analog:
            if node != "comp":
                self.assertRegex(self.deck, rf"\nv\w* {node} 0 ")

    def test_temperature_stop_and_data(self):
        self.assertIn("\n.temp -40\n", self.deck)
        self.assertIn(f"tran 1n {retrim.SHORT_STOP * 1e6:.4f}u 0 5n\n", self.deck)
        self.assertIn("wrdata cold.dat ", self.deck)
        long_deck = retrim.retrim_deck(0, 105, "/h.spice", "/n.spice", ROOT, stop=retrim.LONG_STOP)
        self.assertIn(f"tran 1n {retrim.LONG_STOP * 1e6:.4f}u 0 5n\n", long_deck)

    def test_stops_leave_the_window_after_the_limits(self):
        settle = retrim.SETTLED + retrim.WINDOW
        self.assertGreaterEqual(retrim.SHORT_STOP, retrim.RETRIM_RISE + 100 * retrim.CLOCK + settle)
        self.assertGreaterEqual(retrim.LONG_STOP, retrim.RETRIM_RISE + (4 + 27 * 9) * retrim.CLOCK + settle)
        # the retrim edge falls midway between clock edges, and the launch comes on the third after it
        self.assertLess(retrim.LOADED_WINDOW[1], retrim.RETRIM_RISE + 2.5 * retrim.CLOCK)


class ReadTest(unittest.TestCase):
    def test_reads_a_finished_run(self):
        read = retrim.read_retrim(FINISHED, "cold", code=-3, temperature=-40)
        self.assertEqual(read, figures(51.0989, -21.4554, 49, -1))
        self.assertIsInstance(read["retrim_cycles"], int)

    def test_an_unfinished_run_asks_for_the_long_one(self):
        with self.assertRaises(retrim.Unfinished):
            retrim.read_retrim(UNFINISHED, "cold")

    def test_missing_or_wrong_figures_fail(self):
        for log in (
            FINISHED.replace("retrim_offset_uv = -21.4554\n", ""),
            FINISHED.replace("retrim_cycles = 49", "retrim_cycles = 49.5"),
            FINISHED.replace("code = -1", "code = x"),
            FINISHED.replace("done_loaded = 1", "done_loaded = 0"),
            FINISHED.replace("retrim_started = 1", "retrim_started = 0"),
            FINISHED.replace("temperature = -40\n", ""),
            FINISHED + "code = -2\n",
        ):
            with self.assertRaises(retrim.BenchError) as caught:
                retrim.read_retrim(log, "cold")
            self.assertNotIsInstance(caught.exception, retrim.Unfinished)

    def test_a_wrong_temperature_or_loaded_code_fails(self):
        with self.assertRaises(retrim.BenchError):
            retrim.read_retrim(FINISHED, "cold", temperature=105)
        with self.assertRaises(retrim.BenchError):
            retrim.read_retrim(FINISHED, "cold", code=3)


class RerunTest(unittest.TestCase):
    def test_an_unfinished_run_is_rerun_to_the_long_stop(self):
        logs = iter((UNFINISHED, FINISHED))
        calls = []

        def fake_run(deck, name, directory, **options):
            calls.append((name, deck))
            return next(logs), {}

        with mock.patch.object(retrim, "run", fake_run):
            read = retrim.retrim_run(-3, -40, "/h", "/n", ROOT, "/run", "retrim_cold")
        self.assertEqual([name for name, _ in calls], ["retrim_cold", "retrim_cold_long"])
        self.assertIn(f"tran 1n {retrim.LONG_STOP * 1e6:.4f}u ", calls[1][1])
        self.assertEqual(read["code"], -1)

    def test_a_long_run_that_never_ends_fails(self):
        with mock.patch.object(retrim, "run", lambda *arguments, **options: (UNFINISHED, {})):
            with self.assertRaises(retrim.BenchError):
                retrim.retrim_run(-3, -40, "/h", "/n", ROOT, "/run")


class WorseTest(unittest.TestCase):
    def test_picks_each_figure_from_its_worse_temperature(self):
        cold = figures(51.1, -21.5, 49, 2)
        hot = figures(-73.2, 12.0, 58, -1, range_err=1)
        self.assertEqual(retrim.worse(cold, hot, 0), figures(-73.2, -21.5, 58, 2, range_err=1))

    def test_the_code_is_the_one_that_moved_more(self):
        self.assertEqual(retrim.worse(figures(0, 0, 40, -5), figures(0, 0, 40, -1), -4)["code"], -1)

    def test_a_missing_figure_fails(self):
        cold = figures(51.1, -21.5, 49, 2)
        del cold["retrim_offset_uv"]
        with self.assertRaises(retrim.BenchError):
            retrim.worse(cold, figures(-73.2, 12.0, 58, -1), 0)


class PrintTest(unittest.TestCase):
    def test_the_trim_temperature_runs_cold_and_hot(self):
        self.assertEqual(retrim.temperatures(27.0), {"cold": -40, "hot": 105})
        self.assertEqual(retrim.temperatures(105.0), {"": 105.0})

    def test_a_corner_prints_its_figures(self):
        lines = retrim.figure_lines(-3, {"": figures(80.25, -12.5, 49, -1)})
        self.assertEqual(lines, [
            "code_27 = -3", "retrim_cycles = 49", "code = -1", "range_err = 0",
            "offset_loaded_uv = 80.250", "retrim_offset_uv = -12.500",
        ])

    def test_the_typical_corner_prints_the_worse_and_both(self):
        lines = retrim.figure_lines(0, {"cold": figures(51.1, -21.5, 49, 2), "hot": figures(-73.2, 12.0, 58, -1)})
        self.assertIn("retrim_offset_uv = -21.500", lines)
        self.assertIn("retrim_cycles = 58", lines)
        self.assertIn("retrim_offset_cold_uv = -21.500", lines)
        self.assertIn("retrim_offset_hot_uv = 12.000", lines)
        self.assertIn("retrim_cycles_hot = 58", lines)
        self.assertIn("code_cold = 2", lines)
        names = [line.split(" = ")[0] for line in lines]
        self.assertEqual(len(names), len(set(names)))
        self.assertEqual(len(names), 1 + 3 * len(retrim.FIGURES))


if __name__ == "__main__":
    unittest.main()
