import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import spine  # noqa: E402
from common import BenchError  # noqa: E402


def line_steps(coarse_ps=10.0, fine_low_ps=2.0, fine_high_ps=1.0):
    """A line with even coarse steps and fine steps of one size at coarse 4 and another at coarse 12."""
    delays = {(coarse, 0): 50e-12 + coarse * coarse_ps * 1e-12 for coarse in range(16)}
    for coarse, step in ((4, fine_low_ps), (12, fine_high_ps)):
        for fine in range(1, 17):
            delays[(coarse, fine)] = delays[(coarse, 0)] + fine * step * 1e-12
    return {"delays": delays}


class BPath(unittest.TestCase):
    def test_default_code_reads_the_measured_path(self):
        table = spine.b_path(line_steps(), 300e-12)
        self.assertAlmostEqual(table[(0, 0)], 300e-12, delta=1e-16)

    def test_coarse_and_fine_steps_add(self):
        table = spine.b_path(line_steps(), 300e-12)
        self.assertAlmostEqual(table[(5, 0)] - table[(4, 0)], 10e-12, delta=1e-16)
        self.assertAlmostEqual(table[(4, 3)] - table[(4, 0)], 6e-12, delta=1e-16)
        self.assertAlmostEqual(table[(12, 3)] - table[(12, 0)], 3e-12, delta=1e-16)

    def test_fine_steps_interpolate_between_the_measured_coarse_codes(self):
        table = spine.b_path(line_steps(), 300e-12)
        self.assertAlmostEqual(table[(8, 8)] - table[(8, 0)], 12e-12, delta=1e-16)
        self.assertAlmostEqual(table[(0, 8)] - table[(0, 0)], 20e-12, delta=1e-16)
        self.assertAlmostEqual(table[(15, 16)] - table[(15, 0)], 16 * 0.625e-12, delta=1e-16)

    def test_path_moves_with_the_measured_code(self):
        table = spine.b_path(line_steps(), 300e-12, code_b=(6, 2))
        self.assertAlmostEqual(table[(6, 2)], 300e-12, delta=1e-16)
        self.assertAlmostEqual(table[(4, 0)], 276.5e-12, delta=1e-16)

    def test_missing_code_fails(self):
        steps = line_steps()
        del steps["delays"][(12, 5)]
        with self.assertRaises(BenchError):
            spine.b_path(steps, 300e-12)


class Table(unittest.TestCase):
    def test_rows_in_ps(self):
        text = spine.table_text({(0, 0): 250e-12, (0, 1): 252e-12}, (4, 0), 301.5e-12)
        self.assertEqual(text.splitlines(), ["kind,coarse,fine,delay_ps", "b,0,0,250.0000", "b,0,1,252.0000",
                                             "a,4,0,301.5000"])


class Duty(unittest.TestCase):
    def test_farthest_from_half_in_both_orders(self):
        self.assertEqual(spine.farthest_from_half([49.0, 52.5]), 52.5)
        self.assertEqual(spine.farthest_from_half([52.5, 49.0]), 52.5)
        self.assertEqual(spine.farthest_from_half([47.0, 51.0]), 47.0)

    def test_nothing_fails(self):
        with self.assertRaises(BenchError):
            spine.farthest_from_half([])


class Cpu(unittest.TestCase):
    def test_runs_add_up_by_part(self):
        runs = [("nominal_swap0_track", 10.0), ("seed03_swap1_guess", 4.0), ("seed10_swap1_track", 1.0),
                ("codes0", 100.0), ("codes3", 50.0), ("carry", 50.0), ("default_5.00", 7.0), ("start", 3.0)]
        parts = spine.cpu_by_part(runs)
        self.assertEqual(parts, {"comparator": 15.0, "delay table": 150.0, "carry run": 50.0, "spine path": 7.0,
                                 "start run": 3.0})

    def test_unknown_run_fails(self):
        for name in ("path_c4_f0", "seed01_swap2_track", "codes", "carry_up", "start_a"):
            with self.subTest(name=name), self.assertRaises(BenchError):
                spine.cpu_by_part([(name, 1.0)])

    def test_analysis_time_from_the_log(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            log.write_text("No. of Data Rows : 229\nTotal analysis time (seconds) = 12.5\n")
            self.assertEqual(spine.analysis_seconds(log), 12.5)
            twice = "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n"
            for text in ("No. of Data Rows : 229\n", twice, "Total analysis time (seconds) = fast\n"):
                log.write_text(text)
                with self.subTest(text=text), self.assertRaises(BenchError):
                    spine.analysis_seconds(log)


if __name__ == "__main__":
    unittest.main()
