"""Tests of figures.py on made-up router metrics and timing logs."""

import contextlib
import io
import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import figures  # noqa: E402


def timing_log(setup, hold, slew=0, capacitance=0, end=True):
    lines = ["Startpoint: sync_p[0]", "worst slack max ignored 99.0",
             f"figure setup_ns {setup}", f"figure hold_ns {hold}",
             f"figure slew_violations {slew}", f"figure capacitance_violations {capacitance}"]
    return "\n".join(lines + ["figure end 1"] * end) + "\n"


ROUTE = {"detailedroute__route__drc_errors__iter:0": 394, "detailedroute__route__drc_errors": 3,
         "detailedroute__antenna__violating__nets": 2, "detailedroute__antenna__violating__pins": 5}


class Figures(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.route = self.write("5_2_route.json", json.dumps(ROUTE))

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def corners(self, slow, fast):
        return [self.write("ss_n40C_1v60.log", timing_log(*slow)), self.write("ff_n40C_1v95.log", timing_log(*fast))]

    def test_known_answer(self):
        found = figures.figures(self.route, self.corners((12.5, 0.5, 1, 0), (30.25, 0.125, 0, 2)))
        self.assertEqual(found["route_violations"], 3)
        self.assertEqual(found["antenna_nets"], 2)
        self.assertEqual(found["antenna_pins"], 5)
        self.assertEqual(found["setup_slack_ns"], 12.5)
        self.assertEqual(found["hold_slack_ns"], 0.125)
        self.assertEqual(found["slew_violations"], 1)
        self.assertEqual(found["capacitance_violations"], 2)
        self.assertEqual(found["worst_setup_corner"], "ss_n40C_1v60")
        self.assertEqual(found["worst_hold_corner"], "ff_n40C_1v95")

    def test_worst_in_both_orders(self):
        first = figures.figures(self.route, self.corners((-0.75, 0.5), (2.0, -0.25)))
        second = figures.figures(self.route, self.corners((2.0, -0.25), (-0.75, 0.5)))
        for found in (first, second):
            self.assertEqual(found["setup_slack_ns"], -0.75)
            self.assertEqual(found["hold_slack_ns"], -0.25)
        self.assertEqual(first["worst_setup_corner"], "ss_n40C_1v60")
        self.assertEqual(second["worst_setup_corner"], "ff_n40C_1v95")

    def test_printed_lines(self):
        logs = self.corners((122.1109, 0.499), (124.06, 0.1923))
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            self.assertEqual(figures.main([str(self.route), *map(str, logs)]), 0)
        lines = printed.getvalue().splitlines()
        self.assertIn("route_violations = 3", lines)
        self.assertIn("setup_slack_ns = 122.1109", lines)
        self.assertIn("hold_slack_ns = 0.1923", lines)

    def test_missing_timing_log(self):
        logs = [self.folder / "absent.log", self.corners((1, 1), (1, 1))[0]]
        with self.assertRaises(figures.Unreadable):
            figures.figures(self.route, logs)

    def test_log_cut_short(self):
        log = self.write("ss_n40C_1v60.log", timing_log(1.0, 0.2, end=False))
        with self.assertRaises(figures.Unreadable):
            figures.figures(self.route, [log])

    def test_garbled_slack(self):
        for bad in ("abc", "INF", "nan", "1e30"):
            log = self.write("ss_n40C_1v60.log", timing_log(bad, 0.2))
            with self.assertRaises(figures.Unreadable, msg=bad):
                figures.figures(self.route, [log])

    def test_fractional_count(self):
        log = self.write("ss_n40C_1v60.log", timing_log(1.0, 0.2, slew=1.5))
        with self.assertRaises(figures.Unreadable):
            figures.figures(self.route, [log])

    def test_route_metrics_without_final_count(self):
        route = self.write("bad.json", json.dumps({"detailedroute__route__drc_errors__iter:0": 4}))
        with self.assertRaises(figures.Unreadable):
            figures.figures(route, self.corners((1, 1), (1, 1)))

    def test_route_metrics_garbled(self):
        route = self.write("bad.json", "{ not json")
        with self.assertRaises(figures.Unreadable):
            figures.figures(route, self.corners((1, 1), (1, 1)))

    def test_no_timing_logs(self):
        with self.assertRaises(figures.Unreadable):
            figures.figures(self.route, [])

    def test_failure_exits_non_zero(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(figures.main([str(self.folder / "absent.json"), str(self.folder / "absent.log")]), 1)


if __name__ == "__main__":
    unittest.main()
