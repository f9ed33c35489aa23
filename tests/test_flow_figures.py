import contextlib
import io
import os
import sys
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import flow_figures  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
ROUTE = os.path.join(CASES, "flow_route.json")
SLOW = os.path.join(CASES, "flow_slack_slow.txt")
FAST = os.path.join(CASES, "flow_slack_fast.txt")


def case(name):
    return os.path.join(CASES, name)


def run(argv):
    """flow_figures.main; returns the exit code and the printed figures as a dict of strings."""
    out, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(errors):
        code = flow_figures.main(argv)
    printed = dict(line.split(" = ") for line in out.getvalue().splitlines())
    return code, printed, errors.getvalue()


class Route(unittest.TestCase):
    def test_final_count_not_an_iteration(self):
        # the case's iterations end with 7 and 4 violations, and routing with 2
        self.assertEqual(flow_figures.route_violations(ROUTE), 2)

    def test_unfinished_routing_fails(self):
        with self.assertRaisesRegex(flow_figures.FigureError, "no detailedroute__route__drc_errors"):
            flow_figures.route_violations(case("flow_route_unfinished.json"))

    def test_garbled_metrics_fail(self):
        with self.assertRaisesRegex(flow_figures.FigureError, "not JSON"):
            flow_figures.route_violations(case("flow_route_garbled.json"))

    def test_missing_metrics_fail(self):
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.route_violations(case("flow_route_absent.json"))


class Slack(unittest.TestCase):
    def test_known_corner(self):
        self.assertEqual(flow_figures.corner_slacks(FAST), {"setup_slack": 9.719, "hold_slack": -0.05})

    def test_worst_of_each_slack_from_either_corner(self):
        # setup is worst at the slow corner and hold at the fast one; each order, and with the files swapped
        for corners in ([("slow", SLOW), ("fast", FAST)], [("fast", FAST), ("slow", SLOW)],
                        [("slow", FAST), ("fast", SLOW)]):
            result = dict(flow_figures.figures(ROUTE, corners))
            self.assertEqual(result["setup_slack_ns"], 9.3469)
            self.assertEqual(result["hold_slack_ns"], -0.05)

    def test_each_corner_keeps_its_own_figures(self):
        result = dict(flow_figures.figures(ROUTE, [("slow", FAST), ("fast", SLOW)]))
        self.assertEqual(result["setup_slack_slow_ns"], 9.719)
        self.assertEqual(result["hold_slack_slow_ns"], -0.05)
        self.assertEqual(result["setup_slack_fast_ns"], 9.3469)
        self.assertEqual(result["hold_slack_fast_ns"], 0.8213)

    def test_unconstrained_corner_fails(self):
        with self.assertRaisesRegex(flow_figures.FigureError, "no constrained path"):
            flow_figures.corner_slacks(case("flow_slack_unconstrained.txt"))

    def test_unread_line_fails(self):
        with self.assertRaisesRegex(flow_figures.FigureError, "unread line"):
            flow_figures.corner_slacks(case("flow_slack_garbled.txt"))

    def test_missing_hold_fails(self):
        with self.assertRaisesRegex(flow_figures.FigureError, "no hold_slack"):
            flow_figures.corner_slacks(case("flow_slack_no_hold.txt"))

    def test_missing_file_fails(self):
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.corner_slacks(case("flow_slack_absent.txt"))


class Command(unittest.TestCase):
    def test_printed_figures(self):
        code, printed, _ = run(["--route", ROUTE, "--corner", f"slow={SLOW}", "--corner", f"fast={FAST}"])
        self.assertEqual(code, 0)
        self.assertEqual(printed, {
            "route_violations": "2",
            "setup_slack_ns": "9.3469",
            "hold_slack_ns": "-0.0500",
            "setup_slack_slow_ns": "9.3469",
            "setup_slack_fast_ns": "9.7190",
            "hold_slack_slow_ns": "0.8213",
            "hold_slack_fast_ns": "-0.0500",
        })

    def test_bad_corner_prints_nothing_and_fails(self):
        code, printed, errors = run(["--route", ROUTE, "--corner", f"slow={SLOW}",
                                     "--corner", f"fast={case('flow_slack_garbled.txt')}"])
        self.assertEqual(code, 1)
        self.assertEqual(printed, {})
        self.assertIn("unread line", errors)

    def test_no_corner_fails(self):
        code, printed, _ = run(["--route", ROUTE])
        self.assertEqual(code, 1)
        self.assertEqual(printed, {})


if __name__ == "__main__":
    unittest.main()
