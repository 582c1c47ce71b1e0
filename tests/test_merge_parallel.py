import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
from merge_parallel import merge  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell a b vdd vss
X0 vdd g a vdd sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.2 as=0.24 ps=2.2 w=0.8 l=20
X1 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.36 pd=2.2 as=0.24 ps=2.2 w=0.8 l=20
X2 vdd g a vdd sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.2 as=0.24 ps=2.2 w=0.8 l=20
X3 vdd g b vdd sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.2 as=0.24 ps=2.2 w=0.8 l=20
X4 vdd g a vdd sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.2 as=0.24 ps=2.2 w=1.6 l=20
X5 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2k as=0.1 ps=1.2 w=0.42 l=0.5
X6 vdd a vss sky130_fd_pr__res_high_po w=2 l=36
X7 a vdd sky130_fd_pr__cap_mim_m3_1 l=22 w=22
Cw0 a b 1.5e-16
Cw1 a vss 2e-17
.ends cell
"""


def devices(lines):
    return [line for line in lines if line.startswith("X")]


class MergeTest(unittest.TestCase):
    def test_parallel_units_become_one_device(self):
        merged = devices(merge(NETLIST.splitlines()))
        self.assertEqual(len(merged), 6)
        self.assertIn("mult=3 m=3", merged[0])
        self.assertIn("ad=0.24 as=0.28 ", merged[0])

    def test_other_nets_and_sizes_stay_apart(self):
        merged = devices(merge(NETLIST.splitlines()))
        self.assertTrue(merged[1].startswith("X3 vdd g b vdd"))
        self.assertNotIn("m=", merged[1])
        self.assertIn("w=1.6", merged[2])
        self.assertIn("pd=1200 ", merged[3])

    def test_resistors_and_mim_pass_unchanged(self):
        merged = devices(merge(NETLIST.splitlines()))
        self.assertEqual(merged[4], "X6 vdd a vss sky130_fd_pr__res_high_po w=2 l=36")
        self.assertEqual(merged[5], "X7 a vdd sky130_fd_pr__cap_mim_m3_1 l=22 w=22")

    def test_capacitors_kept(self):
        lines = merge(NETLIST.splitlines())
        self.assertEqual([line for line in lines if line.startswith("C")], ["Cw0 a b 1.5e-16", "Cw1 a vss 2e-17"])
        self.assertEqual(lines[-1], ".ends cell")

    def test_unread_lines_fail(self):
        for garbled in ("X9 a g vdd sky130_fd_pr__pfet_01v8 w=1 l=1",
                        "X9 a g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=2",
                        "R0 a b 100",
                        "Cw9 a 1e-15"):
            lines = NETLIST.splitlines()
            lines.insert(5, garbled)
            with self.assertRaises(ValueError, msg=garbled):
                merge(lines)

    def test_missing_file_fails(self):
        script = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_parallel.py")
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, script, os.path.join(folder, "none.spice"),
                                     os.path.join(folder, "out.spice")], capture_output=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
