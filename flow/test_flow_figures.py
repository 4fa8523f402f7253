"""Tests of flow_figures.py"""

import os
import subprocess
import sys
import tempfile
import unittest

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import flow_figures  # noqa: E402

METRICS_CLEAN = '{"detailedroute__route__drc_errors__iter:0": 25, "detailedroute__route__drc_errors": 0}'
REPORT_TWO = """violation type: Short
\tsrcs: net7 net9
\tbbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net3 net4
\tbbox = ( 5.0, 2.0 ) - ( 5.2, 2.1 ) on Layer met2
"""


def corner_log(setup, hold, cells=111, area=1632.82):
    return (
        "worst slack max 3.49\n"
        f"kt_slack setup {setup}\nkt_slack hold {hold}\nkt_cells {cells}\nkt_area {area}\n"
    )


def figure_map(lines):
    return dict(line.split(" = ") for line in lines)


class Corners(unittest.TestCase):
    def test_known_answer(self):
        lines = flow_figures.figures(
            {"slow": corner_log(3.4882, 0.6695), "fast": corner_log(4.5272, 0.2037)},
            METRICS_CLEAN, "")
        got = figure_map(lines)
        self.assertEqual(got["setup_slack_ns"], "3.4882")
        self.assertEqual(got["hold_slack_ns"], "0.2037")
        self.assertEqual(got["route_violations"], "0")
        self.assertEqual(got["cells"], "111")
        self.assertEqual(got["area_um2"], "1632.82")
        self.assertEqual(got["setup_slack_fast_ns"], "4.5272")
        self.assertEqual(got["hold_slack_slow_ns"], "0.6695")

    def test_worst_in_both_orders(self):
        for slow, fast in (((1.0, -0.5), (2.0, 0.25)), ((2.0, 0.25), (1.0, -0.5))):
            got = figure_map(flow_figures.figures(
                {"slow": corner_log(*slow), "fast": corner_log(*fast)}, METRICS_CLEAN, ""))
            self.assertEqual(got["setup_slack_ns"], "1.0000")
            self.assertEqual(got["hold_slack_ns"], "-0.5000")

    def test_negative_slack_kept(self):
        got = figure_map(flow_figures.figures(
            {"slow": corner_log(-6000.5, 0.1), "fast": corner_log(2.0, 0.2)}, METRICS_CLEAN, ""))
        self.assertEqual(got["setup_slack_ns"], "-6000.5000")

    def test_missing_line_fails(self):
        text = corner_log(1.0, 0.5).replace("kt_slack hold 0.5\n", "")
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.read_corner(text, "slow")

    def test_repeated_line_fails(self):
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.read_corner(corner_log(1.0, 0.5) + "kt_slack setup 2.0\n", "slow")

    def test_garbled_number_fails(self):
        for bad in ("1.0x", "nan", "inf", "1e30", ""):
            with self.subTest(bad=bad), self.assertRaises(flow_figures.FigureError):
                flow_figures.read_corner(corner_log(bad, 0.5), "fast")

    def test_cell_counts_must_agree(self):
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.figures(
                {"slow": corner_log(1.0, 0.5, cells=111), "fast": corner_log(1.0, 0.5, cells=112)},
                METRICS_CLEAN, "")


class Route(unittest.TestCase):
    def test_clean(self):
        self.assertEqual(flow_figures.route_violations(METRICS_CLEAN, ""), 0)

    def test_counted(self):
        metrics = '{"detailedroute__route__drc_errors": 2}'
        self.assertEqual(flow_figures.route_violations(metrics, REPORT_TWO), 2)

    def test_report_and_metrics_disagree(self):
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.route_violations(METRICS_CLEAN, REPORT_TWO)
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.route_violations('{"detailedroute__route__drc_errors": 3}', REPORT_TWO)

    def test_bad_metrics_fail(self):
        for text in ("", "{", '{"detailedroute__route__drc_errors__iter:2": 0}',
                     '{"detailedroute__route__drc_errors": "0"}',
                     '{"detailedroute__route__drc_errors": -1}',
                     '{"detailedroute__route__drc_errors": 0.0}'):
            with self.subTest(text=text), self.assertRaises(flow_figures.FigureError):
                flow_figures.route_violations(text, "")


class Command(unittest.TestCase):
    def run_script(self, names):
        script = os.path.join(os.path.dirname(os.path.abspath(__file__)), "flow_figures.py")
        return subprocess.run([sys.executable, script, *names], capture_output=True, text=True)

    def test_missing_report_fails_without_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = {}
            for name, text in (("slow", corner_log(1.0, 0.5)), ("fast", corner_log(1.0, 0.5)),
                               ("json", METRICS_CLEAN)):
                paths[name] = os.path.join(folder, name)
                with open(paths[name], "w") as handle:
                    handle.write(text)
            missing = os.path.join(folder, "5_route_drc.rpt")
            result = self.run_script([paths["slow"], paths["fast"], paths["json"], missing])
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("=", result.stdout)
            with open(missing, "w"):
                pass
            result = self.run_script([paths["slow"], paths["fast"], paths["json"], missing])
            self.assertEqual(result.returncode, 0)
            self.assertIn("route_violations = 0", result.stdout)


if __name__ == "__main__":
    unittest.main()
