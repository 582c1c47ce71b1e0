import os
import subprocess
import tempfile
import unittest

FIGURES = os.path.join(os.path.dirname(__file__), "..", "flow", "figures.sh")

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 69.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {route}.
[INFO DRT-0198] Complete detail routing.
"""

VIOLATION = """  violation type: Short
    srcs: net_a net_b
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""

DRC_ITEM = """  <item>
   <category>'m1.2'</category>
   <cell>coifa_ctrl</cell>
  </item>
"""


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as file:
        file.write(text)


class FlowFiguresTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = self.folder.name
        self.reports = os.path.join(self.work, "reports", "sky130hd", "coifa_ctrl", "base")
        self.logs = os.path.join(self.work, "logs", "sky130hd", "coifa_ctrl", "base")

    def tearDown(self):
        self.folder.cleanup()

    def flow(self, setup=(57.709, 59.046), hold=(0.634, 0.159), electrical=(0, 0), antenna=0,
             route=0, listed=0, drc_items=0):
        for index, corner in enumerate(("slow", "fast")):
            lines = [f"coifa {corner} setup_slack_ns {setup[index]:.3f}",
                     f"coifa {corner} hold_slack_ns {hold[index]:.3f}",
                     f"coifa {corner} electrical {electrical[index]}"]
            if corner == "slow":
                lines += [f"coifa physical antenna {antenna}",
                          "coifa physical cells 332",
                          "coifa physical area_um2 3413.3"]
            write(os.path.join(self.work, f"report_{corner}.log"), "\n".join(["Startpoint: clk"] + lines) + "\n")
        write(os.path.join(self.logs, "5_2_route.log"), ROUTE_LOG.format(route=route))
        write(os.path.join(self.reports, "5_route_drc.rpt"), VIOLATION * listed)
        write(os.path.join(self.reports, "6_drc.lyrdb"),
              "<?xml version=\"1.0\"?>\n<report-database>\n <items>\n" + DRC_ITEM * drc_items
              + " </items>\n</report-database>\n")

    def run_figures(self):
        done = subprocess.run(["bash", FIGURES, self.work], capture_output=True, text=True)
        figures = {}
        for line in done.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                figures[name] = float(value)
        return done.returncode, figures

    def test_known_figures(self):
        self.flow()
        status, figures = self.run_figures()
        self.assertEqual(status, 0)
        self.assertEqual(figures, {"setup_slack_ns": 57.709, "hold_slack_ns": 0.159, "violations": 0,
                                   "cells": 332, "area_um2": 3413.3})

    def test_worst_corner_in_both_orders(self):
        for setup, hold in (((3.0, -1.5), (-0.25, 0.5)), ((-1.5, 3.0), (0.5, -0.25))):
            self.flow(setup=setup, hold=hold)
            status, figures = self.run_figures()
            self.assertEqual(status, 0)
            self.assertEqual(figures["setup_slack_ns"], -1.5)
            self.assertEqual(figures["hold_slack_ns"], -0.25)

    def test_violations_add_up(self):
        self.flow(route=3, listed=3, antenna=1, drc_items=2, electrical=(1, 0))
        self.assertEqual(self.run_figures()[1]["violations"], 7)
        self.flow(route=3, listed=5, antenna=0, drc_items=0, electrical=(0, 2))
        self.assertEqual(self.run_figures()[1]["violations"], 7)

    def test_missing_or_garbled_input_fails(self):
        cases = {
            "report_fast.log": None,
            "report_slow.log": "coifa slow setup_slack_ns nan\n",
            os.path.join(self.logs, "5_2_route.log"): "[INFO DRT-0198] Complete detail routing.\n",
            os.path.join(self.reports, "5_route_drc.rpt"): None,
            os.path.join(self.reports, "6_drc.lyrdb"): "<?xml version=\"1.0\"?>\n<report-database>\n <items>\n",
        }
        for name, text in cases.items():
            self.flow()
            path = os.path.join(self.work, name)
            if text is None:
                os.remove(path)
            else:
                write(path, text)
            status, figures = self.run_figures()
            self.assertNotEqual(status, 0, name)
            self.assertEqual(figures, {}, name)

    def test_count_that_is_not_whole_fails(self):
        self.flow()
        path = os.path.join(self.work, "report_slow.log")
        with open(path) as file:
            text = file.read().replace("coifa physical cells 332", "coifa physical cells 33.2")
        write(path, text)
        self.assertNotEqual(self.run_figures()[0], 0)


if __name__ == "__main__":
    unittest.main()
