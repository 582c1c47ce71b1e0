import contextlib
import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
from dac_linearity import linearity, main, read_parameters, read_weights_log, worst  # noqa: E402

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
            self.assertEqual(main(["params", bad, table, summary]), 1)
        self.assertIn("missing weight_n7", errors.getvalue())
        self.assertFalse(os.path.exists(table))
        self.assertEqual(main(["params", TYPICAL, table, summary, "--command", "make model-records"]), 0)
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


def weights_log(weights_p, weights_n, extra=""):
    lines = ["offset_zero_uv = 0.481"]
    for dac, weights in (("p", weights_p), ("n", weights_n)):
        lines += [f"weight_{dac}{k}_uv = {weight * 1e6:.4f}" for k, weight in enumerate(weights)]
    return "\n".join(lines) + "\n" + extra


class SamplesTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.runs = os.path.join(self.folder.name, "runs")
        self.output = os.path.join(self.folder.name, "records")

    def write_sample(self, sample, text):
        folder = os.path.join(self.runs, "spec", "weights", f"tt_sample_{sample}")
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, "command.log")
        with open(path, "w") as file:
            file.write(text)
        return path

    def run_main(self, count):
        printed, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(errors):
            status = main(["samples", self.runs, str(count), self.output, "--command", "make model-records"])
        return status, printed.getvalue(), errors.getvalue()

    def test_log_in_volts(self):
        path = self.write_sample(1, weights_log(binary(-1.0), binary(1.0)))
        values = read_weights_log(path)
        self.assertAlmostEqual(values["weight_p7"], -4480e-6, delta=1e-12)
        self.assertAlmostEqual(values["weight_n0"], 35e-6, delta=1e-12)

    def test_bad_logs_fail(self):
        good = weights_log(binary(-1.0), binary(1.0))
        cases = {
            "0 lines of weight_n7_uv": good.replace("weight_n7_uv", "weight_n8_uv"),
            "2 lines of weight_p3_uv": good + "weight_p3_uv = -280.0000\n",
            "cannot read the value of weight_p3_uv": good.replace("weight_p3_uv = -280.0000", "weight_p3_uv = -28x"),
        }
        for message, text in cases.items():
            with self.assertRaisesRegex(ValueError, message):
                read_weights_log(self.write_sample(1, text))
        with self.assertRaisesRegex(ValueError, "cannot read the value"):
            read_weights_log(self.write_sample(1, good.replace("weight_p3_uv = -280.0000", "weight_p3_uv = nan")))

    def test_records_and_the_worst_of_all(self):
        # sample 2 has a bit 7 of trimn 1% low, the largest error of the three
        self.write_sample(1, weights_log(binary(-1.0, {5: 0.005}), binary(1.0)))
        self.write_sample(2, weights_log(binary(-1.0), binary(1.0, {7: -0.01})))
        self.write_sample(3, weights_log(binary(-1.0, {6: -0.004}), binary(1.0)))
        status, printed, errors = self.run_main(3)
        self.assertEqual(status, 0, errors)
        _, lsb, inl, dnl = linearity(binary(1.0, {7: -0.01}))
        self.assertEqual(printed.splitlines(), [
            f"worst_inl_lsb = {inl[127]:.4f} (sample 2, trimn, code 127)",
            f"worst_dnl_lsb = {dnl[128]:.4f} (sample 2, trimn, code 128)",
        ])
        names = sorted(os.listdir(self.output))
        self.assertEqual(names, ["dac_linearity_sample_01.csv", "dac_linearity_sample_02.csv",
                                 "dac_linearity_sample_03.csv", "dac_linearity_samples.csv"])
        for name in names:
            with open(os.path.join(self.output, name)) as file:
                self.assertTrue(file.readline().startswith("# made by make model-records from "))
        with open(os.path.join(self.output, "dac_linearity_sample_02.csv")) as file:
            rows = file.read().splitlines()
        self.assertEqual(len(rows), 2 + 256)
        self.assertEqual(rows[2 + 128].split(",")[6], f"{dnl[128]:.4f}")
        with open(os.path.join(self.output, "dac_linearity_samples.csv")) as file:
            rows = file.read().splitlines()[2:]
        self.assertEqual(len(rows), 6)
        self.assertEqual(rows[3].split(",")[:2], ["2", "trimn"])
        self.assertEqual(rows[3].split(",")[-2:], ["128", f"{dnl[128]:.4f}"])

    def test_a_missing_sample_fails(self):
        self.write_sample(1, weights_log(binary(-1.0), binary(1.0)))
        status, printed, errors = self.run_main(2)
        self.assertEqual(status, 1)
        self.assertEqual(printed, "")
        self.assertIn("tt_sample_2", errors)
        self.assertFalse(os.path.exists(self.output))

    def test_no_samples_fails(self):
        self.assertEqual(self.run_main(0)[0], 1)


if __name__ == "__main__":
    unittest.main()
