import math
import os
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RUNNER = os.path.join(ROOT, "build", "model", "coifa_model_run")
TYPICAL = os.path.join(ROOT, "tests", "cases", "model_typical.params")
LSB = 35e-6


def typical_text():
    with open(TYPICAL) as file:
        return file.read()


def read_typical():
    values = {}
    for line in typical_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            values[fields[0]] = fields[1]
    return values


def release_gain(values):
    dc_gain = float(values["dc_gain"])
    release = 7.5 / float(values["clock_hz"])
    return 1 + dc_gain * (1 - math.exp(-2 * math.pi * float(values["ugf_hz"]) * release / dc_gain))


class RunnerTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        subprocess.run(["make", "-s", "-C", os.path.join(ROOT, "model")], check=True)

    def run_text(self, text, *arguments):
        with tempfile.NamedTemporaryFile("w", suffix=".params", delete=False) as file:
            file.write(text)
        try:
            return self.run_file(file.name, *arguments)
        finally:
            os.unlink(file.name)

    def run_file(self, path, *arguments):
        return subprocess.run([RUNNER, "+params=" + path, *arguments], capture_output=True, text=True, timeout=60)

    def run_values(self, values, *arguments):
        return self.run_text("".join(f"{name} {value}\n" for name, value in values.items()), *arguments)

    def figures(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual([line.split(" = ")[0] for line in lines], ["code", "cycles", "done", "range_err"])
        return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in lines}

    def assertRejected(self, result, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(message, result.stderr)

    # known answers
    def test_typical_case(self):
        self.assertEqual(self.figures(self.run_file(TYPICAL)), {"code": -12, "cycles": 118, "done": 1, "range_err": 0})

    def test_gamma0_sets_the_first_step(self):
        self.assertEqual(self.figures(self.run_file(TYPICAL, "+gamma0=7"))["cycles"], 145)
        self.assertEqual(self.figures(self.run_file(TYPICAL, "+gamma0=0"))["cycles"], 73)

    def test_positive_offset_uses_the_other_dac(self):
        values = read_typical()
        values["offset_v"] = "419e-6"
        self.assertEqual(self.figures(self.run_values(values))["code"], 12)

    def test_weights_scale_the_code(self):
        values = read_typical()
        for k in range(8):
            values[f"weight_n{k}"] = repr(2 * (2**k) * LSB)
        self.assertEqual(self.figures(self.run_values(values))["code"], -6)

    def test_comparator_offset_is_divided_by_the_release_gain(self):
        for clock_hz in ("5e6", "2.5e6"):
            values = read_typical()
            values["comp_offset_v"] = "0.2"
            values["clock_hz"] = clock_hz
            null = (float(values["offset_v"]) - 0.2 / release_gain(values)) / LSB
            code = self.figures(self.run_values(values))["code"]
            self.assertLessEqual(abs(code - null), 1.0, f"clock {clock_hz}: code {code}, null {null:.2f}")

    def test_release_offset_adds_to_the_offset(self):
        values = read_typical()
        values["release_offset_v"] = "-3.5e-3"
        self.assertIn(self.figures(self.run_values(values))["code"], (-112, -111))

    def test_output_clips_at_the_supply(self):
        values = read_typical()
        values["vdd"] = "0.3"
        self.assertEqual(self.figures(self.run_values(values)), {"code": -255, "cycles": 100, "done": 1, "range_err": 1})

    def test_comments_and_blank_lines(self):
        values = read_typical()
        text = "# heading\n\n" + "".join(f"  {name}\t{value}   # note\n" for name, value in values.items())
        self.assertEqual(self.figures(self.run_text(text))["code"], -12)

    # re-trim from a loaded code
    def test_retrim_from_either_side_ends_at_the_null(self):
        for loaded in (-18, -16, -8, -6):
            figures = self.figures(self.run_file(TYPICAL, f"+load={loaded}", "+retrim"))
            self.assertEqual(figures["code"], -12, f"loaded {loaded}")
            self.assertEqual((figures["done"], figures["range_err"]), (1, 0), f"loaded {loaded}")

    def test_retrim_cycles(self):
        # three clocks to the launch and a settling clock, then steps of nine clocks: seven from the null
        # and from 6 LSB off, the search of four steps and three more of 1 LSB
        self.assertEqual(self.figures(self.run_file(TYPICAL, "+load=-12", "+retrim"))["cycles"], 4 + 7 * 9)
        self.assertEqual(self.figures(self.run_file(TYPICAL, "+load=-18", "+retrim"))["cycles"], 4 + 7 * 9)

    def test_retrim_ignores_gamma0(self):
        for gamma0 in ("0", "7"):
            result = self.run_file(TYPICAL, f"+gamma0={gamma0}", "+load=-16", "+retrim")
            self.assertEqual(self.figures(result), {"code": -12, "cycles": 67, "done": 1, "range_err": 0})

    def test_retrim_of_a_positive_code(self):
        # the null is at 11.97 LSB, and the last 1 LSB step may end on either side of it
        values = read_typical()
        values["offset_v"] = "419e-6"
        for loaded in (9, 15, 17):
            self.assertIn(self.figures(self.run_values(values, f"+load={loaded}", "+retrim"))["code"], (11, 12))

    def test_retrim_from_full_scale_runs_out_of_steps(self):
        # the search and 23 more steps of 1 LSB move the code by 38 LSB, short of a null 267 LSB away
        self.assertEqual(self.figures(self.run_file(TYPICAL, "+load=255", "+retrim")),
                         {"code": 255 - 38, "cycles": 4 + 27 * 9, "done": 1, "range_err": 1})

    # calibration under noise, one line a seed
    def run_noise(self, sequences, *arguments, step="1e-7"):
        text = f"step_s {step}\n" + "".join(f"seed {seed} " + " ".join(f"{v:.6e}" for v in values) + "\n"
                                             for seed, values in sequences)
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as file:
            file.write(text)
        self.addCleanup(os.unlink, file.name)
        return self.run_file(TYPICAL, "+noise=" + file.name, *arguments)

    def seeds(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        rows = {}
        for line in result.stdout.splitlines():
            fields = line.split()
            self.assertEqual(fields[0::2], ["seed", "code", "cycles", "done", "range_err"], line)
            rows[int(fields[1])] = tuple(int(field) for field in fields[3::2])
        return rows

    def test_zero_noise_is_the_noiseless_calibration(self):
        self.assertEqual(self.seeds(self.run_noise([(4, [0.0] * 1024)])), {4: (-12, 118, 1, 0)})

    def test_constant_noise_adds_to_the_offset(self):
        # 2 LSB either way, as an offset of 2 LSB does
        rows = self.seeds(self.run_noise([(1, [70e-6] * 1024), (2, [-70e-6] * 1024)]))
        values = read_typical()
        for seed, offset in ((1, -349e-6), (2, -489e-6)):
            values["offset_v"] = repr(offset)
            plain = self.figures(self.run_values(values))
            self.assertEqual(rows[seed], (plain["code"], plain["cycles"], 1, 0), f"seed {seed}")
        self.assertEqual((rows[1][0], rows[2][0]), (-10, -14))

    def test_noise_is_integrated_over_each_release(self):
        # a noise that alternates at every point sums to zero over the 15 points of a release, where a
        # noise read at the strobe alone would move the code by about 28 LSB
        alternating = [1e-3 * (-1) ** k for k in range(1024)]
        self.assertIn(self.seeds(self.run_noise([(1, alternating)]))[1][0], (-13, -12, -11))

    def test_seeds_in_file_order(self):
        result = self.run_noise([(9, [0.0] * 1024), (3, [70e-6] * 1024)])
        self.assertEqual([line.split()[1] for line in result.stdout.splitlines()], ["9", "3"])

    def test_bad_noise_files(self):
        zeros = " ".join(["0"] * 1024)
        for text, message in (("seed 1 " + zeros, "a seed before step_s"),
                              ("step_s 0\nseed 1 " + zeros, "step_s must be one positive number"),
                              ("step_s 1e-7\nstep_s 1e-7\nseed 1 " + zeros, "step_s given twice"),
                              ("step_s 1e-7\nseed x " + zeros, "cannot read the seed"),
                              ("step_s 1e-7\nseed 1 " + zeros.replace("0", "abc", 1), "cannot read the noise value"),
                              ("step_s 1e-7\nseed 1 " + zeros.replace("0", "nan", 1), "cannot read the noise value"),
                              ("step_s 1e-7\nseed 1 " + zeros + " 0", "2 to 1024 points"),
                              ("step_s 1e-7\nseed 1 0", "2 to 1024 points"),
                              ("step_s 1e-7\nseed 1 " + zeros + "\nseed 2 0 0", "differ in length"),
                              ("step_s 1e-7\nnoise 1 " + zeros, "unknown name noise"),
                              ("step_s 1e-7\n", "no sequence")):
            with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as file:
                file.write(text + "\n")
            self.addCleanup(os.unlink, file.name)
            self.assertRejected(self.run_file(TYPICAL, "+noise=" + file.name), message)
        self.assertRejected(self.run_file(TYPICAL, "+noise=/nonexistent/noise.txt"), "cannot read")

    def test_noise_shorter_than_the_calibration_fails(self):
        # 118 cycles after cal need 236 points of 100 ns
        self.assertRejected(self.run_noise([(1, [0.0] * 200)]), "past its noise")

    def test_noise_with_a_retrim_fails(self):
        self.assertRejected(self.run_noise([(1, [0.0] * 1024)], "+load=-16", "+retrim"), "not to a re-trim")

    # inputs that must fail
    def test_bad_load_values(self):
        for text in ("256", "-256", "", "abc", "12x", "1.5", "0x10", "99999999999999999999"):
            self.assertRejected(self.run_file(TYPICAL, f"+load={text}", "+retrim"), "load must be a code")

    def test_load_and_retrim_go_together(self):
        self.assertRejected(self.run_file(TYPICAL, "+retrim"), "+load and +retrim go together")
        self.assertRejected(self.run_file(TYPICAL, "+load=-16"), "+load and +retrim go together")
        self.assertRejected(self.run_file(TYPICAL, "+load=-16", "+load=-8", "+retrim"), "+load given twice")
        self.assertRejected(self.run_file(TYPICAL, "+load=-16", "+retrim=1"), "unknown argument")

    def test_missing_name(self):
        values = read_typical()
        del values["weight_n7"]
        self.assertRejected(self.run_values(values), "missing weight_n7")

    def test_garbled_values(self):
        for garbled in ("1.2.3", "abc", "35e-6x", "nan", "inf", "1e999"):
            values = read_typical()
            values["weight_p3"] = garbled
            self.assertRejected(self.run_values(values), "cannot read the value of weight_p3")

    def test_unknown_name(self):
        values = read_typical()
        values["weight_p8"] = "1e-3"
        self.assertRejected(self.run_values(values), "unknown name weight_p8")

    def test_repeated_name(self):
        text = typical_text() + "dc_gain 1e4\n"
        self.assertRejected(self.run_text(text), "dc_gain given twice")

    def test_name_without_value_or_with_two(self):
        text = typical_text()
        self.assertRejected(self.run_text(text.replace("ugf_hz 4.1e7", "ugf_hz")), "no value for ugf_hz")
        self.assertRejected(self.run_text(text.replace("ugf_hz 4.1e7", "ugf_hz 4.1e7 1")), "more than one value")

    def test_values_that_must_be_positive(self):
        for name in ("vdd", "clock_hz", "dc_gain", "ugf_hz"):
            values = read_typical()
            values[name] = "0"
            self.assertRejected(self.run_values(values), f"{name} must be positive")

    def test_bad_arguments(self):
        self.assertRejected(subprocess.run([RUNNER], capture_output=True, text=True), "usage")
        self.assertRejected(self.run_file(os.path.join(ROOT, "tests", "cases", "absent.params")), "cannot read")
        self.assertRejected(self.run_file(TYPICAL, "+gamma0=8"), "gamma0 must be 0 to 7")
        self.assertRejected(self.run_file(TYPICAL, "+gamma=5"), "unknown argument")


if __name__ == "__main__":
    unittest.main()
