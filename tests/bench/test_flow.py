import sys
import tempfile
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


class Constraints(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "constraints.rpt").read_text()

    def test_known_report(self):
        self.assertEqual(flow.clock_periods(self.text), {"ref_clk": 4000.0, "div4_clk": 387.2})
        found = flow.crossings(self.text)
        self.assertEqual(sum(1 for entry in found if entry[:3] == ("max", "ref_clk", "div4_clk")), 23)
        self.assertEqual(sum(1 for entry in found if entry[:3] == ("max", "div4_clk", "ref_clk")), 12)
        self.assertEqual(flow.constraint_faults(self.text), [])

    def test_periods_in_ns(self):
        text = self.text.replace("4000.00        0.00   2000.00", "4.00        0.00   2.00")
        text = text.replace("387.20        0.00    193.60", "0.39        0.00    0.19")
        faults = flow.constraint_faults(text)
        self.assertEqual(len(faults), 2)
        self.assertTrue(all("clock period mismatch" in line for line in faults))

    def test_swapped_periods(self):
        text = self.text.replace("4000.00", "4000.xx").replace("387.20 ", "4000.00 ").replace("4000.xx", "387.20")
        faults = flow.constraint_faults(text)
        self.assertEqual(len(faults), 2)
        self.assertIn("ref_clk", faults[0])

    def test_div4_period_halved(self):
        faults = flow.constraint_faults(self.text.replace("387.20 ", "193.60 "))
        self.assertEqual(len(faults), 1)
        self.assertIn("div4_clk", faults[0])

    def test_unit_and_extra_clock(self):
        text = self.text.replace("time unit ps", "time unit ns")
        self.assertIn("time unit ns", flow.constraint_faults(text)[0])
        text = self.text.replace("div4_clk                387.20", "div2_clk                387.20")
        faults = flow.constraint_faults(text)
        self.assertTrue(any("div4_clk is not defined" in line for line in faults))
        self.assertTrue(any("div2_clk is not one of" in line for line in faults))

    def test_crossing_without_exception(self):
        line = "crossing max div4_clk ref_clk path_delay u_core.u_count.u_sync.meta[3]$_DFF_PN0_/D"
        faults = flow.constraint_faults(self.text.replace(line, line.replace("path_delay", "check")))
        self.assertEqual(len(faults), 1)
        self.assertIn("meta[3]", faults[0])

    def test_hold_crossing(self):
        text = self.text.replace("crossings min ref_clk div4_clk 0",
                                 "crossing min ref_clk div4_clk check u_core.u_fine.fine[0]$_DFFE_PP_/D\n"
                                 "crossings min ref_clk div4_clk 1")
        faults = flow.constraint_faults(text)
        self.assertEqual(len(faults), 1)
        self.assertIn("hold check", faults[0])

    def test_missing_direction(self):
        lines = [line for line in self.text.splitlines() if not line.startswith("crossing max div4_clk ref_clk")]
        text = "\n".join(lines).replace("crossings max div4_clk ref_clk 12", "crossings max div4_clk ref_clk 0")
        faults = flow.constraint_faults(text)
        self.assertEqual(faults, ["no crossing from div4_clk to ref_clk found"])

    def test_check_setup_warning(self):
        text = self.text.replace("check_setup begin\n", "check_setup begin\nWarning: There are 3 unclocked register/latch pins.\n")
        faults = flow.constraint_faults(text)
        self.assertEqual(len(faults), 1)
        self.assertIn("unclocked", faults[0])

    def test_garbled_report_fails(self):
        first = "crossing max ref_clk div4_clk path_delay u_core.u_fine.fine[9]$_DFFE_PP_/D\n"
        for broken in (self.text.replace("time unit ps\n", ""),
                       self.text.replace("Clock                   Period", "Clocks"),
                       self.text.replace("4000.00        0.00", "four        0.00"),
                       self.text.replace(first, ""),
                       self.text.replace("crossings min div4_clk ref_clk 0\n", ""),
                       self.text.replace("check_setup end", ""),
                       self.text[:len(self.text) // 3],
                       ""):
            with self.assertRaises(BenchError):
                flow.constraint_faults(broken)


class WordPaths(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "constraints.rpt").read_text()

    def test_known_report(self):
        found = flow.word_paths(self.text)
        for group in ("load", "bus", "fall"):
            listed = [entry for entry in found if entry[0] == group]
            self.assertEqual(len(listed), 20)
            self.assertTrue(all(entry[1:3] == ("path_delay", 285.7) for entry in listed))
        self.assertIn(("load", "path_delay", 285.7, "u_core.u_fine.fraction[9]$_DFFE_PP_/D"), found)
        self.assertEqual(flow.word_faults(found), [])

    def test_one_of_each(self):
        found = [("load", "path_delay", 285.7, "fine[0]"), ("bus", "path_delay", 571.4, "fine[1]"),
                 ("fall", "check", 193.6, "fine[2]")]
        faults = flow.word_faults(found)
        self.assertEqual(len(faults), 2)
        self.assertIn("fine[1] has a max delay of 571.4 ps", faults[0])
        self.assertIn("fine[2] is timed by its clock edges (193.6 ps)", faults[1])
        self.assertEqual(flow.word_faults(found[::-1]), faults[::-1])

    def test_load_without_exception(self):
        text = self.text.replace("word_path load path_delay 285.700", "word_path load check 193.600")
        text = text.replace("word_path fall path_delay 285.700", "word_path fall check 193.600")
        faults = flow.constraint_faults(text)
        self.assertEqual(len(faults), 40)
        self.assertTrue(all("clock edges (193.6 ps)" in line for line in faults))

    def test_delays_in_ns(self):
        faults = flow.constraint_faults(self.text.replace(" 285.700 ", " 0.286 "))
        self.assertEqual(len(faults), 60)
        self.assertTrue(all("max delay of 0.286 ps" in line for line in faults))

    def test_half_of_fast_period(self):
        text = self.text.replace("word_path bus path_delay 285.700", "word_path bus path_delay 193.600")
        faults = flow.constraint_faults(text)
        self.assertEqual(len(faults), 20)
        self.assertTrue(all(line.startswith("bus path") for line in faults))

    def test_missing_group(self):
        lines = [line for line in self.text.splitlines() if not line.startswith("word_path bus ")]
        text = "\n".join(lines).replace("word_paths bus 20", "word_paths bus 0")
        self.assertEqual(flow.constraint_faults(text), ["no bus path into the fine registers found"])

    def test_garbled_report_fails(self):
        first = "word_path load path_delay 285.700 u_core.u_fine.fine[0]$_DFFE_PP_/D"
        for broken in (self.text.replace(first, first.replace("285.700", "28x.700")),
                       self.text.replace(first + "\n", ""),
                       self.text.replace("word_paths fall 20\n", ""),
                       self.text.replace("word_paths bus 20", "word_paths bus twenty"),
                       self.text.replace(first, first.replace(" load ", " lode ")),
                       ""):
            with self.assertRaises(BenchError):
                flow.word_paths(broken)


class StepTimes(unittest.TestCase):
    LINE = "Elapsed time: {}[h:]min:sec. CPU time: user 39.39 sys 0.49 (101%). Peak memory: 180080KB.\n"

    def log(self, elapsed):
        return "[INFO] step\n" + self.LINE.format(elapsed) + "cp a b\n"

    def test_known_lines(self):
        self.assertAlmostEqual(flow.step_seconds(self.log("0:39.33")), 39.33, places=9)
        self.assertAlmostEqual(flow.step_seconds(self.log("15:42.50")), 942.5, places=9)
        self.assertAlmostEqual(flow.step_seconds(self.log("1:02:03.25")), 3723.25, places=9)

    def test_folder_in_flow_order(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "5_2_route.log").write_text(self.log("15:42.50"))
            Path(folder, "1_2_yosys.log").write_text(self.log("0:39.33"))
            Path(folder, "2_1_floorplan.json").write_text("{}")
            times = flow.step_times(folder)
        self.assertEqual(list(times), ["1_2_yosys", "5_2_route"])
        self.assertAlmostEqual(times["5_2_route"], 942.5, places=9)

    def test_garbled_log_fails(self):
        for broken in ("[INFO] step\n", self.log("0:39.33") * 2, self.log("0:3x.33"), self.log("39.33"),
                       self.log("0:39.33").replace("[h:]min:sec.", "s.")):
            with self.assertRaises(BenchError):
                flow.step_seconds(broken)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                flow.step_times(folder)
            Path(folder, "4_1_cts.log").write_text(self.log("2:01.00"))
            Path(folder, "4_2_cts.tmp.log").write_text("[INFO] step\n")
            with self.assertRaises(BenchError):
                flow.step_times(folder)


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
