"""flow/figures.py against short reports whose figures are known."""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "..", "cases")
SCRIPT = os.path.join(HERE, "..", "..", "flow", "figures.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import figures  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run_script(files):
    """Runs figures.py on a work folder holding the given cases under the flow's own names."""
    with tempfile.TemporaryDirectory() as work:
        for target, name in files.items():
            path = os.path.join(work, target)
            os.makedirs(os.path.dirname(path), exist_ok=True)
            shutil.copy(os.path.join(CASES, name), path)
        done = subprocess.run([sys.executable, SCRIPT, work], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


WHOLE = {
    figures.METRICS: "flow_route_metrics.json",
    "slack_slow.rpt": "flow_setup_first.rpt",
    "slack_fast.rpt": "flow_hold_violated.rpt",
}


class KnownSlacks(unittest.TestCase):
    def test_setup_then_hold(self):
        self.assertEqual(figures.worst_slacks(case("flow_setup_first.rpt")), (449.509, 0.432))

    def test_hold_then_setup(self):
        self.assertEqual(figures.worst_slacks(case("flow_hold_first.rpt")), (98.836, 0.214))

    def test_negative_hold(self):
        self.assertEqual(figures.worst_slacks(case("flow_hold_violated.rpt")), (98.836, -0.052))


class KnownViolations(unittest.TestCase):
    def test_routing_and_antenna(self):
        self.assertEqual(figures.violations(case("flow_route_metrics.json")), 3)


class BadReports(unittest.TestCase):
    def test_garbled_slack(self):
        with self.assertRaises(figures.ReportError):
            figures.worst_slacks(case("flow_garbled.rpt"))

    def test_truncated(self):
        with self.assertRaises(figures.ReportError):
            figures.worst_slacks(case("flow_truncated.rpt"))

    def test_no_hold_path(self):
        with self.assertRaises(figures.ReportError):
            figures.worst_slacks(case("flow_no_hold.rpt"))

    def test_constraint_warning(self):
        with self.assertRaises(figures.ReportError):
            figures.worst_slacks(case("flow_unconstrained.rpt"))

    def test_no_antenna_count(self):
        with self.assertRaises(figures.ReportError):
            figures.violations(case("flow_route_metrics_no_antenna.json"))

    def test_truncated_metrics(self):
        with self.assertRaises(figures.ReportError):
            figures.violations(case("flow_route_metrics_truncated.json"))


class Script(unittest.TestCase):
    def test_figures(self):
        code, out, err = run_script(WHOLE)
        self.assertEqual(code, 0, err)
        printed = dict(line.split(" = ") for line in out.splitlines())
        self.assertEqual(printed["violations"], "3")
        self.assertEqual(float(printed["slack_slow_ns"]), 0.432)
        self.assertEqual(float(printed["slack_fast_ns"]), -0.052)

    def test_missing_report_fails(self):
        files = dict(WHOLE)
        del files["slack_fast.rpt"]
        code, out, err = run_script(files)
        self.assertNotEqual(code, 0)
        self.assertNotIn("slack_fast_ns", out)

    def test_garbled_report_fails(self):
        code, out, err = run_script(dict(WHOLE, **{"slack_slow.rpt": "flow_garbled.rpt"}))
        self.assertNotEqual(code, 0)
        self.assertIn("unread slack line", err)


if __name__ == "__main__":
    unittest.main()
