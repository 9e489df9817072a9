import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import flow  # noqa: E402

LOG = """---- check_setup
Warning: There is 1 unconstrained endpoint.
  clk_logic
---- figures
setup_slack_ps 20.13
hold_slack_ps -3.50
"""


class TimingFigures(unittest.TestCase):
    def test_known_figures_and_signs(self):
        slack, unconstrained = flow.timing_figures(LOG, "log")
        self.assertEqual(slack, {"setup_slack": 20.13, "hold_slack": -3.5})
        self.assertEqual(unconstrained, 1)

    def test_missing_garbled_or_doubled_lines_fail(self):
        for text in (LOG.replace("hold_slack_ps -3.50\n", ""), LOG.replace("20.13", "INF?"),
                     LOG + "setup_slack_ps 1.0\n", LOG + "[ERROR STA-0001] no design\n",
                     LOG.replace("20.13", "1e30"), ""):
            with self.assertRaises(flow.FlowError):
                flow.timing_figures(text, "log")


class RouterDrc(unittest.TestCase):
    def write(self, route_log, report):
        d = tempfile.mkdtemp()
        logs, reports = os.path.join(d, "logs"), os.path.join(d, "reports")
        os.makedirs(logs)
        os.makedirs(reports)
        if route_log is not None:
            with open(os.path.join(logs, "5_2_route.log"), "w") as f:
                f.write(route_log)
        if report is not None:
            with open(os.path.join(reports, "5_route_drc.rpt"), "w") as f:
                f.write(report)
        return logs, reports

    def test_last_count_agrees_with_the_report(self):
        entry = "violation type: Metal Spacing\n\tsrcs: net:a\n\tbbox = (0, 0) - (1, 1) on Layer M2\n"
        logs, reports = self.write("Number of violations = 51.\nNumber of violations = 2.\n", entry * 2)
        self.assertEqual(flow.router_drc(logs, reports), 2)
        logs, reports = self.write("Number of violations = 7.\nNumber of violations = 0.\n", "")
        self.assertEqual(flow.router_drc(logs, reports), 0)

    def test_disagreement_or_missing_files_fail(self):
        entry = "violation type: Metal Spacing\n"
        for route_log, report in (("Number of violations = 0.\n", entry), ("no count\n", ""),
                                  (None, ""), ("Number of violations = 0.\n", None)):
            logs, reports = self.write(route_log, report)
            with self.assertRaises(flow.FlowError):
                flow.router_drc(logs, reports)


class RouteCpu(unittest.TestCase):
    def write(self, text):
        logs = tempfile.mkdtemp()
        with open(os.path.join(logs, "5_2_route.log"), "w") as f:
            f.write(text)
        return logs

    def test_user_and_system_minutes(self):
        line = "Elapsed time: 12:20.45[h:]min:sec. CPU time: user 1382.06 sys 48.45 (193%). Peak memory: 2684788KB.\n"
        self.assertAlmostEqual(flow.route_cpu(self.write("[INFO DRT-0198] Complete detail routing.\n" + line)),
                               (1382.06 + 48.45) / 60)

    def test_missing_or_doubled_lines_fail(self):
        line = "Elapsed time: 0:01.00[h:]min:sec. CPU time: user 1.00 sys 0.10 (110%).\n"
        for text in ("", "CPU time: user x sys 1\n", line + line):
            with self.assertRaises(flow.FlowError):
                flow.route_cpu(self.write(text))
        with self.assertRaises(flow.FlowError):
            flow.route_cpu(tempfile.mkdtemp())


STAT = """16. Printing statistics.

=== lahar_logic ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        | 
     7858        - wires
       24        - ports
       20    1.234 cells
        6    0.525   AND2x2_ASAP7_75t_R
        3    1.137   DFFASRHQNx1_ASAP7_75t_R
        2    0.583   DHLx1_ASAP7_75t_R
        1    0.292   DLLx2_ASAP7_75t_R
        1    0.262   ICGx1_ASAP7_75t_R
        4     0.44   SDFHx1_ASAP7_75t_R
        1    0.044   TIEHIx1_ASAP7_75t_R
        2    0.146   DFFHQNV2Xx1_ASAP7_75t_L

   Chip area for module '\\lahar_logic': 1.234000
     of which used for sequential elements: 1.137000 (92.14%)
"""

SIZE_LOG = """OpenROAD 26Q2
size_cells 9254
size_nets 9312
size_pins 30851
"""


class SynthSize(unittest.TestCase):
    def test_cells_and_flops_of_each_kind(self):
        self.assertEqual(flow.synth_size(STAT, "stat"), (20, 12))

    def test_missing_garbled_doubled_or_unmapped_fail(self):
        hierarchy = STAT + "\n=== design hierarchy ===\n\n       20    1.234 cells\n"
        for text in (STAT.replace("cells\n", "cell\n"), STAT.replace("   20 ", "   21 "), hierarchy,
                     STAT.replace("AND2x2_ASAP7_75t_R", "$_DFF_PN0_"),
                     STAT.replace("      1    0.044   TIEHIx1_ASAP7_75t_R\n", "      1    0.044\n"),
                     "   Number of cells:                 20\n", ""):
            with self.assertRaises(flow.FlowError):
                flow.synth_size(text, "stat")


class SizeFigures(unittest.TestCase):
    def test_known_counts(self):
        self.assertEqual(flow.size_figures(SIZE_LOG, "log"), {"cells": 9254, "nets": 9312, "pins": 30851})

    def test_missing_garbled_doubled_or_failed_fail(self):
        for text in (SIZE_LOG.replace("size_nets 9312\n", ""), SIZE_LOG.replace("30851", "3e4"),
                     SIZE_LOG + "size_cells 9000\n", SIZE_LOG + "[ERROR ORD-0007] no odb\n", ""):
            with self.assertRaises(flow.FlowError):
                flow.size_figures(text, "log")


if __name__ == "__main__":
    unittest.main()
