import contextlib
import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
from dac_linearity import linearity, main, read_parameters, worst  # noqa: E402

LSB = 35e-6
TYPICAL = os.path.join(ROOT, "tests", "cases", "model_typical.params")


def binary(sign=1.0, errors=None):
    weights = [sign * LSB * 2**k for k in range(8)]
    for bit, error in (errors or {}).items():
        weights[bit] *= 1.0 + error
    return weights


class LinearityTest(unittest.TestCase):
    def test_binary_weights_are_linear(self):
        outputs, lsb, inl, dnl = linearity(binary())
        self.assertAlmostEqual(lsb, LSB, delta=1e-12)
        self.assertAlmostEqual(outputs[255], 255 * LSB, delta=1e-12)
        self.assertLess(max(abs(value) for value in inl + dnl), 1e-9)

    def test_low_msb_gives_the_carry_step(self):
        # bit 7 one percent low: the step from 127 to 128 is 1 - 1.28 LSB, measured against the end-point line
        _, lsb, inl, dnl = linearity(binary(errors={7: -0.01}))
        fitted = (255 - 1.28) / 255
        self.assertAlmostEqual(lsb / LSB, fitted, places=9)
        self.assertAlmostEqual(dnl[128], (1 - 1.28) / fitted - 1, places=9)
        self.assertAlmostEqual(dnl[127], 1 / fitted - 1, places=9)
        self.assertAlmostEqual(inl[127], 127 / fitted - 127, places=9)
        self.assertAlmostEqual(inl[128], (128 - 1.28) / fitted - 128, places=9)
        self.assertGreater(inl[127], 0.0)

    def test_both_dacs_read_alike(self):
        positive = linearity(binary(1.0, {6: 0.02}))
        negative = linearity(binary(-1.0, {6: 0.02}))
        self.assertAlmostEqual(negative[1], -positive[1], delta=1e-15)
        for index in (2, 3):
            for code in range(256):
                self.assertAlmostEqual(negative[index][code], positive[index][code], places=9)

    def test_worst_in_both_orders(self):
        # the larger error wins whichever bit it is on; a bit-6 error steps alike at 64 and 192
        _, _, _, dnl = linearity(binary(errors={6: -0.01, 7: -0.03}))
        self.assertEqual(worst(dnl), (128, dnl[128]))
        self.assertAlmostEqual(dnl[128], (1 - 3.84 + 0.64) * 255 / (255 - 3.84 - 0.64) - 1, places=9)
        _, _, _, dnl = linearity(binary(errors={6: -0.03, 7: -0.01}))
        code, value = worst(dnl)
        self.assertIn(code, (64, 192))
        self.assertAlmostEqual(value, (1 - 1.92) * 255 / (255 - 1.28 - 1.92) - 1, places=9)
        self.assertEqual(worst([0.0, -2.0, 1.0, 2.0]), (1, -2.0))
        self.assertEqual(worst([0.0, 1.0, 3.0, -0.5]), (2, 3.0))

    def test_zero_full_scale_fails(self):
        with self.assertRaises(ValueError):
            linearity([0.0] * 8)


class ParameterTest(unittest.TestCase):
    def write(self, text):
        file = tempfile.NamedTemporaryFile("w", suffix=".params", delete=False)
        file.write(text)
        file.close()
        self.addCleanup(os.unlink, file.name)
        return file.name

    def typical(self):
        with open(TYPICAL) as file:
            return file.read()

    def test_typical_file(self):
        values = read_parameters(TYPICAL)
        self.assertEqual(values["weight_p7"], -4480e-6)
        self.assertEqual(values["weight_n0"], 35e-6)

    def test_bad_files_fail(self):
        text = self.typical()
        cases = {
            "missing weight_n7": text.replace("weight_n7 4480e-6\n", ""),
            "unknown name weight_p8": text + "weight_p8 1e-3\n",
            "cannot read the value of weight_p3": text.replace("weight_p3 -280e-6", "weight_p3 -280e-6x"),
            "given twice": text + "dc_gain 1e4\n",
            "a name and one value": text.replace("ugf_hz 4.1e7", "ugf_hz"),
        }
        for message, bad in cases.items():
            with self.assertRaisesRegex(ValueError, message):
                read_parameters(self.write(bad))
        with self.assertRaisesRegex(ValueError, "cannot read the value"):
            read_parameters(self.write(text.replace("weight_p3 -280e-6", "weight_p3 nan")))

    def test_command_writes_both_files_and_fails_on_bad_input(self):
        folder = tempfile.mkdtemp()
        table = os.path.join(folder, "table.csv")
        summary = os.path.join(folder, "summary.txt")
        bad = self.write(self.typical().replace("weight_n7 4480e-6\n", ""))
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors):
            self.assertEqual(main([bad, table, summary]), 1)
        self.assertIn("missing weight_n7", errors.getvalue())
        self.assertFalse(os.path.exists(table))
        self.assertEqual(main([TYPICAL, table, summary, "--command", "make model-records"]), 0)
        with open(table) as file:
            lines = file.read().splitlines()
        self.assertEqual(len(lines), 2 + 256)
        self.assertTrue(lines[0].startswith("# made by make model-records"))
        self.assertEqual(lines[-1], "255,-8925.000,0.0000,0.0000,8925.000,0.0000,0.0000")
        with open(summary) as file:
            self.assertEqual(len(file.read().splitlines()), 4)
        for path in (table, summary):
            os.unlink(path)
        os.rmdir(folder)


if __name__ == "__main__":
    unittest.main()
