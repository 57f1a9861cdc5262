import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

from common import BenchError, highest_passing, parse_figures, run_figures  # noqa: E402


class HighestPassing(unittest.TestCase):
    ladder = [3.0, 5.0, 8.0, 11.0]

    def test_stops_below_the_first_failure(self):
        self.assertEqual(highest_passing(self.ladder, {3.0: True, 5.0: True, 8.0: False, 11.0: True}), 5.0)
        self.assertEqual(highest_passing(self.ladder, {3.0: True, 5.0: False, 8.0: True, 11.0: True}), 3.0)

    def test_all_or_none(self):
        self.assertEqual(highest_passing(self.ladder, dict.fromkeys(self.ladder, True)), 11.0)
        self.assertEqual(highest_passing(self.ladder, {3.0: False, 5.0: True, 8.0: True, 11.0: True}), 0.0)

    def test_bad_ladder_fails(self):
        with self.assertRaises(BenchError):
            highest_passing([5.0, 3.0], {3.0: True, 5.0: True})
        with self.assertRaises(BenchError):
            highest_passing(self.ladder, {3.0: True})


class Figures(unittest.TestCase):
    def test_only_name_number_lines(self):
        text = "fmax_ghz = 18\nnote: done\nratio_ok = 1.0\npower_uw = 6.2e+00\n"
        self.assertEqual(parse_figures(text), {"fmax_ghz": 18.0, "ratio_ok": 1.0, "power_uw": 6.2})

    def test_garbled_number_fails(self):
        with self.assertRaises(BenchError):
            parse_figures("fmax_ghz = 1.2.3\n")


class RunFigures(unittest.TestCase):
    def test_figures_and_log(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            figures = run_figures([sys.executable, "-c", "print('a = 2'); print('b = -3e-1')"], ["a", "b"], log=log)
            self.assertEqual(figures, {"a": 2.0, "b": -0.3})
            self.assertIn("a = 2", log.read_text())

    def test_missing_figure_fails(self):
        with self.assertRaises(BenchError):
            run_figures([sys.executable, "-c", "print('a = 2')"], ["a", "b"])

    def test_exit_code_fails(self):
        with self.assertRaises(BenchError):
            run_figures([sys.executable, "-c", "print('a = 2'); raise SystemExit(3)"], ["a"])


if __name__ == "__main__":
    unittest.main()
