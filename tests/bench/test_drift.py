import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import drift  # noqa: E402
from common import BenchError  # noqa: E402

UNIT = 0.0017


class FineUnit(unittest.TestCase):
    def test_known_unit(self):
        self.assertAlmostEqual(drift.fine_unit(4.0e9, 4.0e9 * (1 + UNIT) ** 63), UNIT, places=12)
        self.assertAlmostEqual(drift.fine_unit(6.0e9, 6.0e9 * (1 + 2 * UNIT) ** 63), 2 * UNIT, places=12)

    def test_swapped_or_garbled_ends_fail(self):
        for low, high in ((5.0e9, 4.0e9), (4.0e9, 4.0e9), (0.0, 4.0e9), (-4.0e9, 4.0e9), (math.nan, 5.0e9),
                          (4.0e9, math.inf)):
            with self.subTest(low=low, high=high), self.assertRaises(BenchError):
                drift.fine_unit(low, high)


class Drift(unittest.TestCase):
    def test_percent_and_units(self):
        reference = 5.0e9
        result = drift.drift({25.0: reference, -40.0: reference * (1 + UNIT) ** 10,
                              125.0: reference * (1 + UNIT) ** -20}, UNIT)
        self.assertEqual(sorted(result), [-40.0, 125.0])
        self.assertAlmostEqual(result[-40.0][1], 10.0, places=9)
        self.assertAlmostEqual(result[125.0][1], -20.0, places=9)
        self.assertAlmostEqual(result[-40.0][0], 100 * ((1 + UNIT) ** 10 - 1), places=9)
        self.assertAlmostEqual(result[125.0][0], 100 * ((1 + UNIT) ** -20 - 1), places=9)

    def test_plan_range_at_five_gigahertz(self):
        # 16 units of 0.17 % are about 2.7 % of frequency
        result = drift.drift({25.0: 5.0e9, 125.0: 5.0e9 * 1.0275}, UNIT)
        self.assertAlmostEqual(result[125.0][0], 2.75, places=9)
        self.assertAlmostEqual(result[125.0][1], 16.0, delta=0.05)

    def test_missing_or_garbled_input_fails(self):
        for frequencies, unit in (({-40.0: 5.0e9, 125.0: 5.1e9}, UNIT),
                                  ({25.0: 5.0e9, 125.0: 5.1e9}, 0.0),
                                  ({25.0: 5.0e9, 125.0: 5.1e9}, -UNIT),
                                  ({25.0: 5.0e9, 125.0: 5.1e9}, math.nan),
                                  ({25.0: 5.0e9, 125.0: 0.0}, UNIT),
                                  ({25.0: math.nan, 125.0: 5.1e9}, UNIT)):
            with self.subTest(frequencies=frequencies, unit=unit), self.assertRaises(BenchError):
                drift.drift(frequencies, unit)


class Span(unittest.TestCase):
    def test_opposite_signs_add_in_both_orders(self):
        self.assertAlmostEqual(drift.span({-40.0: (1.0, 6.0), 125.0: (-2.0, -11.0)}), 17.0)
        self.assertAlmostEqual(drift.span({-40.0: (-2.0, -11.0), 125.0: (1.0, 6.0)}), 17.0)

    def test_one_sided_drift_counts_from_the_reference(self):
        self.assertAlmostEqual(drift.span({-40.0: (0.5, 3.0), 125.0: (1.5, 9.0)}), 9.0)
        self.assertAlmostEqual(drift.span({-40.0: (-1.5, -9.0), 125.0: (-0.5, -3.0)}), 9.0)

    def test_no_or_garbled_drift_fails(self):
        for drifts in ({}, {125.0: (1.0, math.nan)}, {-40.0: (1.0, 2.0), 125.0: (1.0, math.inf)}):
            with self.subTest(drifts=drifts), self.assertRaises(BenchError):
                drift.span(drifts)


class Widening(unittest.TestCase):
    def test_units_beyond_the_range_left_on_both_sides(self):
        self.assertAlmostEqual(drift.widening(20.0), 8.0)
        self.assertAlmostEqual(drift.widening(16.0), 0.0)
        self.assertAlmostEqual(drift.widening(9.0), 0.0)
        self.assertAlmostEqual(drift.widening(20.0, left=12), 16.0)

    def test_garbled_drift_fails(self):
        for worst in (math.nan, -1.0, math.inf):
            with self.subTest(worst=worst), self.assertRaises(BenchError):
                drift.widening(worst)


if __name__ == "__main__":
    unittest.main()
