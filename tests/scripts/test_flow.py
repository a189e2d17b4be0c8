"""Tests of flow/report.py on report excerpts in tests/cases."""
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "report.py"
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402


def case(name):
    return (CASES / name).read_text()


class RouteViolations(unittest.TestCase):
    def test_last_iteration_clean(self):
        # 27, 4, 4, then 0 in the last iteration
        self.assertEqual(report.route_violations(case("flow_route.log")), 0)

    def test_last_iteration_counts(self):
        # 12, 5, 3: neither the first nor the largest count
        self.assertEqual(report.route_violations(case("flow_route_three.log")), 3)

    def test_unfinished_routing_fails(self):
        with self.assertRaises(report.ReportError):
            report.route_violations(case("flow_route_unfinished.log"))

    def test_log_without_count_fails(self):
        with self.assertRaises(report.ReportError):
            report.route_violations(case("flow_route_no_count.log"))


class CornerSlacks(unittest.TestCase):
    def test_hold_worst_at_both_corners(self):
        worst = report.corner_slacks(case("flow_slack.rpt"))
        self.assertEqual(worst, {"slow": 0.4554, "fast": 0.1859})

    def test_setup_worst_at_one_corner(self):
        # fast listed first, setup -0.0312 against hold 0.21; slow hold 0.3 against setup 0.8
        worst = report.corner_slacks(case("flow_slack_setup_worse.rpt"))
        self.assertEqual(worst, {"slow": 0.3, "fast": -0.0312})

    def test_missing_hold_section_fails(self):
        with self.assertRaises(report.ReportError):
            report.corner_slacks(case("flow_slack_no_hold.rpt"))

    def test_section_without_paths_fails(self):
        with self.assertRaises(report.ReportError):
            report.corner_slacks(case("flow_slack_no_paths.rpt"))

    def test_garbled_slack_fails(self):
        with self.assertRaises(report.ReportError):
            report.corner_slacks(case("flow_slack_garbled.rpt"))


class Printed(unittest.TestCase):
    def run_script(self, route_log, slack_report):
        with tempfile.TemporaryDirectory() as work:
            route_path, slack_path = report.report_paths(work)
            route_path.parent.mkdir(parents=True)
            slack_path.parent.mkdir(parents=True)
            if route_log:
                shutil.copy(CASES / route_log, route_path)
            if slack_report:
                shutil.copy(CASES / slack_report, slack_path)
            return subprocess.run([sys.executable, str(SCRIPT), work],
                                  capture_output=True, text=True, timeout=60)

    def test_three_lines(self):
        result = self.run_script("flow_route_three.log", "flow_slack.rpt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), [
            "route_violations = 3", "slack_slow_ns = 0.4554", "slack_fast_ns = 0.1859"])

    def test_missing_slack_report_fails(self):
        result = self.run_script("flow_route.log", None)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_route_log_fails(self):
        result = self.run_script(None, "flow_slack.rpt")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
