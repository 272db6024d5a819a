"""Tests of the flow's figures"""

import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as handle:
        return handle.read()


def run(argv):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = figures.main(argv)
    return status, out.getvalue(), err.getvalue()


TIMING = """Found 0 unannotated drivers.
wakdet fast unannotated_drivers 0
wakdet fast constraint_problems 0
wakdet fast setup_slack_ns 8.4291
wakdet fast hold_slack_ns 0.1265
"""


class Timing(unittest.TestCase):
    def test_known_corner(self):
        corner, values = figures.parse_timing(read("timing_slow.log"))
        self.assertEqual(corner, "slow")
        self.assertAlmostEqual(values["setup_slack_ns"], 5.1)
        self.assertAlmostEqual(values["hold_slack_ns"], 0.3888)

    def test_missing_figure_fails(self):
        text = TIMING.replace("wakdet fast hold_slack_ns 0.1265\n", "")
        with self.assertRaisesRegex(figures.ReportError, "hold_slack_ns"):
            figures.parse_timing(text)

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(figures.ReportError, "not a number"):
            figures.parse_timing(TIMING.replace("8.4291", "8.42.91"))

    def test_untimed_slack_fails(self):
        with self.assertRaisesRegex(figures.ReportError, "no path"):
            figures.parse_timing(TIMING.replace("8.4291", "1e+30"))

    def test_repeated_figure_fails(self):
        with self.assertRaisesRegex(figures.ReportError, "twice"):
            figures.parse_timing(TIMING + "wakdet fast setup_slack_ns 1.0\n")

    def test_unannotated_net_fails(self):
        with self.assertRaisesRegex(figures.ReportError, "parasitics"):
            figures.parse_timing(TIMING.replace("unannotated_drivers 0", "unannotated_drivers 3"))

    def test_constraint_problem_fails(self):
        with self.assertRaisesRegex(figures.ReportError, "check_setup"):
            figures.parse_timing(TIMING.replace("constraint_problems 0", "constraint_problems 2"))

    def test_empty_report_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.parse_timing("")


class Route(unittest.TestCase):
    def test_clean_route(self):
        self.assertEqual(figures.parse_route(read("route_clean.json"), read("route_clean.rpt")), 0)

    def test_counted_violations(self):
        self.assertEqual(figures.parse_route(read("route_violations.json"), read("route_violations.rpt")), 2)

    def test_disagreement_fails(self):
        with self.assertRaisesRegex(figures.ReportError, "lists 2"):
            figures.parse_route(read("route_clean.json"), read("route_violations.rpt"))

    def test_missing_metric_fails(self):
        with self.assertRaisesRegex(figures.ReportError, "drc_errors"):
            figures.parse_route('{"detailedroute__route__wirelength": 10133}', "")

    def test_garbled_metrics_fail(self):
        with self.assertRaisesRegex(figures.ReportError, "not JSON"):
            figures.parse_route('{"detailedroute__route__drc_errors": ', "")


class Command(unittest.TestCase):
    def arguments(self, *timing):
        return ["--route-metrics", case("route_clean.json"), "--route-drc", case("route_clean.rpt"), *timing]

    def test_worst_of_both_corners(self):
        status, out, _ = run(self.arguments(case("timing_slow.log"), case("timing_fast.log")))
        self.assertEqual(status, 0)
        lines = out.splitlines()
        self.assertIn("setup_slack_ns = 5.1000", lines)
        self.assertIn("hold_slack_ns = 0.1265", lines)
        self.assertIn("route_violations = 0", lines)

    def test_missing_report_fails(self):
        status, out, err = run(self.arguments(case("timing_slow.log"), case("nokit.log")))
        self.assertEqual(status, 1)
        self.assertNotIn("setup_slack_ns", out)
        self.assertIn("nokit.log", err)

    def test_one_corner_twice_fails(self):
        status, out, _ = run(self.arguments(case("timing_slow.log"), case("timing_slow.log")))
        self.assertEqual(status, 1)
        self.assertNotIn("setup_slack_ns", out)


if __name__ == "__main__":
    unittest.main()
