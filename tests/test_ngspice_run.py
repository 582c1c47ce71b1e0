import os
import signal
import subprocess
import sys
import tempfile
import time
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ngspice_run  # noqa: E402

# cat stands in for ngspice: the deck it is given becomes the log
ECHO = ("cat",)
BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")

# a bench whose run writes its pid and sleeps, for the tests that end the bench from outside
SLEEPER = """
import sys
sys.path.insert(0, sys.argv[1])
import ngspice_run
ngspice_run.run("* deck", "run", sys.argv[2], command=("sh", "-c", "echo $$ > pid.tmp; mv pid.tmp pid; exec sleep 60"))
"""


def running(pid):
    try:
        with open(f"/proc/{pid}/stat") as handle:
            state = handle.read().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state != "Z"


def stop(pid):
    if running(pid):
        os.kill(pid, signal.SIGKILL)

GOOD = """coifa stand-in run
Warning: redefinition of .subckt x, ignored
Note: Dynamic gmin stepping completed
Doing analysis at TEMP = 27.000000
offset = -4.194915904e-04
code = -12
"""


class RunTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.directory = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def run_deck(self, text, **options):
        return ngspice_run.run(text, "run", self.directory, command=options.pop("command", ECHO), **options)

    def test_a_good_log(self):
        log, figures = self.run_deck(GOOD, figures=("offset", "code"))
        self.assertEqual(figures, {"offset": -4.194915904e-04, "code": -12.0})
        self.assertEqual(log, GOOD)
        with open(os.path.join(self.directory, "run.sp")) as deck, open(os.path.join(self.directory, "run.log")) as kept:
            self.assertEqual(deck.read(), GOOD)
            self.assertEqual(kept.read(), GOOD)

    def test_an_error_line(self):
        for line in (
            'Error: RHS "v(out) - v(vcm)" invalid',
            "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06",
            "Warning: singular matrix:  check node out",
            "vector t_done is not available",
            "Unknown model type d_cosim",
            "MIF-ERROR - unable to open library",
            "Note: can't find init file.",
        ):
            with self.assertRaises(ngspice_run.BenchError):
                self.run_deck(GOOD + line + "\n", figures=("offset",))

    def test_a_missing_or_unreadable_figure(self):
        for text in (
            "coifa stand-in run\nNo. of Data Rows : 1\n",
            GOOD.replace("-4.194915904e-04", "-4.19x-04"),
            GOOD.replace("-4.194915904e-04", "nan"),
            GOOD + "offset = 2e-4\n",
        ):
            with self.assertRaises(ngspice_run.BenchError):
                self.run_deck(text, figures=("offset",))

    def test_a_failed_simulator(self):
        for command in (("false",), ("/nonexistent/ngspice",)):
            with self.assertRaises(ngspice_run.BenchError):
                self.run_deck(GOOD, command=command)

    def test_a_run_past_its_time(self):
        # the child sleep holds the log pipe open, so the whole session must be ended
        started = time.monotonic()
        with self.assertRaises(ngspice_run.BenchError) as caught:
            self.run_deck(GOOD, command=("sh", "-c", "sleep 60; cat \"$0\""), timeout=1)
        self.assertLess(time.monotonic() - started, 30)
        self.assertIn("no end after", str(caught.exception))
        with open(os.path.join(self.directory, "run.log")) as kept:
            self.assertIn("stopped", kept.read())


class EndedBenchTest(unittest.TestCase):
    def end_bench(self, number):
        with tempfile.TemporaryDirectory() as directory:
            bench = subprocess.Popen([sys.executable, "-c", SLEEPER, BENCHES, directory])
            pid_path = os.path.join(directory, "pid")
            for _ in range(200):
                if os.path.exists(pid_path):
                    break
                time.sleep(0.05)
            else:
                bench.kill()
                bench.wait()
                self.fail("the run never started")
            with open(pid_path) as handle:
                pid = int(handle.read())
            self.addCleanup(stop, pid)
            self.assertTrue(running(pid))

            bench.send_signal(number)
            bench.wait(timeout=20)
            for _ in range(200):
                if not running(pid):
                    break
                time.sleep(0.05)
            self.assertFalse(running(pid))

    def test_a_terminated_bench_ends_its_run(self):
        self.end_bench(signal.SIGTERM)

    def test_a_killed_bench_ends_its_run(self):
        self.end_bench(signal.SIGKILL)


if __name__ == "__main__":
    unittest.main()


class EnvironmentTest(unittest.TestCase):
    SET = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "SIGNOFF_DIR": "/run", "SIGNOFF_TEMP": "-40"}

    def environment(self, values):
        return mock.patch.dict(os.environ, values, clear=True)

    def test_paths_then_numbers(self):
        with self.environment(self.SET):
            self.assertEqual(ngspice_run.bench_environment("TEMP"), ("/h.spice", "/n.spice", "/run", -40.0))
            self.assertEqual(ngspice_run.bench_environment(), ("/h.spice", "/n.spice", "/run"))

    def test_a_missing_name_fails(self):
        for name in self.SET:
            values = {key: value for key, value in self.SET.items() if key != name}
            with self.environment(values), self.assertRaisesRegex(ngspice_run.BenchError, name):
                ngspice_run.bench_environment("TEMP")

    def test_a_garbled_number_fails(self):
        with self.environment(dict(self.SET, SIGNOFF_TEMP="cold")), self.assertRaises(ngspice_run.BenchError):
            ngspice_run.bench_environment("TEMP")
