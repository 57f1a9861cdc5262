import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import wires  # noqa: E402
from common import BenchError  # noqa: E402


class Margin(unittest.TestCase):
    def test_upper_limit(self):
        self.assertAlmostEqual(wires.margin(4.0, None, 6.0), 2.0)
        self.assertAlmostEqual(wires.margin(7.5, None, 6.0), -1.5)

    def test_lower_limit(self):
        self.assertAlmostEqual(wires.margin(3.0, 1.0, None), 2.0)
        self.assertAlmostEqual(wires.margin(0.5, 1.0, None), -0.5)

    def test_nearer_of_two_limits_in_both_orders(self):
        self.assertAlmostEqual(wires.margin(50.5, 48.0, 52.0), 1.5)
        self.assertAlmostEqual(wires.margin(48.5, 48.0, 52.0), 0.5)

    def test_no_limit_fails(self):
        with self.assertRaises(BenchError):
            wires.margin(1.0, None, None)


class Rows(unittest.TestCase):
    def test_bench_and_figure(self):
        table = wires.rows({"spec": [{"name": "trunk_skew", "figure": "spine.skew_ps", "max": 6}]})
        self.assertEqual(table, [("trunk_skew", "spine", "skew_ps", None, 6, None, False)])

    def test_figure_without_bench_fails(self):
        with self.assertRaises(BenchError):
            wires.rows({"spec": [{"name": "x", "figure": "skew_ps", "max": 6}]})

    def test_missing_signoff_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                wires.read_figures(Path(folder) / "command.log")


if __name__ == "__main__":
    unittest.main()
