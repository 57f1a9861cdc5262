import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import flow  # noqa: E402
from common import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parents[1] / "cases" / "flow"


def report(slow_max, fast_max, slow_min=5.0, fast_min=5.0, unit="ps", order=("slow", "fast")):
    values = {"slow": (slow_max, slow_min), "fast": (fast_max, fast_min)}
    lines = [f"time unit {unit}"]
    for corner in order:
        lines.append(f"corner {corner} worst slack max {values[corner][0]:.3f}")
        lines.append(f"corner {corner} worst slack min {values[corner][1]:.3f}")
    return "\n".join(lines) + "\n"


class CornerSlack(unittest.TestCase):
    def test_known_report(self):
        slacks = flow.corner_slacks((CASES / "corner_slack.rpt").read_text())
        self.assertAlmostEqual(slacks["max"]["slow"], -0.0125, places=9)
        self.assertAlmostEqual(slacks["max"]["fast"], 0.0483, places=9)
        self.assertAlmostEqual(flow.worst(slacks["max"]), -0.0125, places=9)
        self.assertAlmostEqual(flow.worst(slacks["min"]), 0.007125, places=9)

    def test_worst_in_both_orders(self):
        for order in (("slow", "fast"), ("fast", "slow")):
            slacks = flow.corner_slacks(report(30.0, -5.0, slow_min=-2.0, fast_min=9.0, order=order))
            self.assertAlmostEqual(flow.worst(slacks["max"]), -0.005, places=9)
            self.assertAlmostEqual(flow.worst(slacks["min"]), -0.002, places=9)
            slacks = flow.corner_slacks(report(-5.0, 30.0, slow_min=9.0, fast_min=-2.0, order=order))
            self.assertAlmostEqual(flow.worst(slacks["max"]), -0.005, places=9)
            self.assertAlmostEqual(flow.worst(slacks["min"]), -0.002, places=9)

    def test_unit_in_ns(self):
        slacks = flow.corner_slacks(report(0.25, 0.5, unit="ns"))
        self.assertAlmostEqual(flow.worst(slacks["max"]), 0.25, places=9)

    def test_garbled_report_fails(self):
        text = report(10.0, 20.0)
        for broken in (text.replace("time unit ps", "time unit us"),
                       text.replace("time unit ps\n", ""),
                       text.replace("corner fast worst slack min", "corner fast worst slack"),
                       text.replace("-", "").replace("corner slow", "corner typical"),
                       text.replace("20.000", "twenty"),
                       ""):
            with self.assertRaises(BenchError):
                flow.corner_slacks(broken)


class Routing(unittest.TestCase):
    def test_last_iteration_counts(self):
        self.assertEqual(flow.route_violations((CASES / "route.log").read_text()), 3)

    def test_clean_route(self):
        text = (CASES / "route.log").read_text().replace("= 3.", "= 0.")
        self.assertEqual(flow.route_violations(text), 0)

    def test_unfinished_route_fails(self):
        text = (CASES / "route.log").read_text()
        with self.assertRaises(BenchError):
            flow.route_violations(text.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
        with self.assertRaises(BenchError):
            flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


class Design(unittest.TestCase):
    def test_missing_metric_fails(self):
        metrics = {"finish__design__instance__count__stdcell": 9000,
                   "finish__design__instance__area__stdcell": 1200.5}
        with self.assertRaises(BenchError):
            flow.design_figures(metrics)
        metrics["finish__design__instance__utilization"] = 0.52
        self.assertEqual(flow.design_figures(metrics),
                         {"cells": 9000.0, "area_um2": 1200.5, "utilisation": 0.52})


if __name__ == "__main__":
    unittest.main()
