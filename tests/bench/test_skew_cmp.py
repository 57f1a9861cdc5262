import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import skew_cmp  # noqa: E402
from common import BenchError  # noqa: E402

PS = 1e-12
PERIOD = skew_cmp.PERIOD


def vernier(start, step, cycles, flip_at, swap, first=1e-9):
    """Edges of a noiseless comparator: a fixed, b sliding by step, early moving after the clock fall."""
    a_rises = [first + cycle * PERIOD for cycle in range(cycles)]
    skews = [start - cycle * step for cycle in range(cycles)]
    b_rises = [rise - skew for rise, skew in zip(a_rises, skews)]
    levels = [int((skew < flip_at) != bool(swap)) for skew in skews]
    early_rises, early_falls = [], []
    level = 1 - levels[0]
    for rise, new in zip(a_rises, levels):
        if new != level:
            (early_rises if new else early_falls).append(rise + 0.55 * PERIOD)
            level = new
    return a_rises, b_rises, early_rises, early_falls


class Decisions(unittest.TestCase):
    def test_known_vernier(self):
        edges = vernier(3 * PS, 1 * PS, 7, 0.4 * PS, swap=0)
        pairs = skew_cmp.decisions(*edges, PERIOD)
        self.assertEqual([early for _, early in pairs], [0, 0, 0, 1, 1, 1, 1])
        for (skew, _), expected in zip(pairs, (3, 2, 1, 0, -1, -2, -3)):
            self.assertAlmostEqual(skew / PS, expected, places=6)

    def test_sign_of_the_skew(self):
        # b rising 2 ps after a is a minus b = -2 ps, never +2 ps
        pairs = skew_cmp.decisions([1e-9], [1e-9 + 2 * PS], [1e-9 + 0.5 * PERIOD], [], PERIOD)
        self.assertAlmostEqual(pairs[0][0] / PS, -2, places=6)
        self.assertEqual(pairs[0][1], 1)

    def test_level_before_the_first_move(self):
        a_rises = [1e-9 + cycle * PERIOD for cycle in range(4)]
        pairs = skew_cmp.decisions(a_rises, a_rises, [], [a_rises[2] + 0.5 * PERIOD], PERIOD)
        self.assertEqual([early for _, early in pairs], [1, 1, 0, 0])

    def test_move_outside_the_window_fails(self):
        a_rises = [1e-9 + cycle * PERIOD for cycle in range(4)]
        with self.assertRaises(BenchError):
            skew_cmp.decisions(a_rises, a_rises, [a_rises[1] + 0.2 * PERIOD], [], PERIOD)
        with self.assertRaises(BenchError):
            skew_cmp.decisions(a_rises, a_rises, [a_rises[1] + 0.9 * PERIOD], [], PERIOD)

    def test_early_that_never_moved_reads_its_preset(self):
        a_rises = [1e-9 + cycle * PERIOD for cycle in range(3)]
        for preset in (0, 1):
            pairs = skew_cmp.decisions(a_rises, a_rises, [], [], PERIOD, preset=preset)
            self.assertEqual([early for _, early in pairs], [preset] * 3)
        with self.assertRaises(BenchError):
            skew_cmp.decisions(a_rises, a_rises, [], [], PERIOD, preset=2)

    def test_garbled_edges_fail(self):
        a_rises = [1e-9 + cycle * PERIOD for cycle in range(4)]
        window = 0.5 * PERIOD
        cases = [
            ([], [], [1e-9 + window], []),                                    # no edges at a
            (a_rises, a_rises[:3], [a_rises[1] + window], []),                # b missing in one cycle
            (a_rises, a_rises + [a_rises[0] + 1 * PS], [a_rises[1] + window], []),  # two b edges near one a
            (a_rises, a_rises, [], []),                                       # early never moved
            (a_rises, a_rises, [a_rises[1] + window, a_rises[2] + window], []),  # two rises in a row
            (a_rises[:3] + [math.nan], a_rises, [a_rises[1] + window], []),  # not a number
        ]
        for edges in cases:
            with self.subTest(edges=edges), self.assertRaises(BenchError):
                skew_cmp.decisions(*edges, PERIOD)


class Tracking(unittest.TestCase):
    def test_halvings_down_to_the_dither_step(self):
        # 8, 4, 2, 1, 0.5, 0.25, 0.125, 0.0625 ps are above 0.05 ps
        self.assertEqual(skew_cmp.halvings(8 * PS, 0.05 * PS), 8)
        self.assertEqual(skew_cmp.halvings(1 * PS, 0.05 * PS), 5)
        self.assertEqual(skew_cmp.halvings(0.05 * PS, 0.05 * PS), 0)

    def test_tail_from_the_quarter_picosecond_step(self):
        # steps of 0.25, 0.125 and 0.0625 ps and five dither cycles
        self.assertEqual(skew_cmp.tail_cycles(8 * PS, 0.05 * PS, 0.25 * PS, 5), 8)
        self.assertEqual(skew_cmp.tail_cycles(1 * PS, 0.05 * PS, 0.25 * PS, 5), 8)

    def test_bad_steps_fail(self):
        for first, dither in ((0.0, 0.05 * PS), (1 * PS, 0.0), (-1 * PS, 0.05 * PS), (math.nan, 0.05 * PS)):
            with self.subTest(first=first, dither=dither), self.assertRaises(BenchError):
                skew_cmp.halvings(first, dither)

    def test_bisection_read_by_the_flip(self):
        # a noiseless comparator moved as the deck moves b's lead ends within one dither step of its flip
        for swap, flip_at in ((0, -0.16 * PS), (1, 3.3 * PS), (0, -11.2 * PS)):
            lead, pairs = 0.0, []
            steps = [8 * PS * 0.5 ** k for k in range(skew_cmp.halvings(8 * PS))]
            steps += [skew_cmp.DITHER_STEP] * skew_cmp.DITHER_CYCLES
            for step in [None] + steps:
                early = int((lead < flip_at) != bool(swap))
                pairs.append((lead, early))
                if step is not None:
                    lead += step if early != swap else -step
            tail = pairs[-skew_cmp.tail_cycles(8 * PS):]
            self.assertTrue(skew_cmp.crossed(tail))
            offset, overlap, bracket = skew_cmp.flip(tail, swap)
            with self.subTest(swap=swap, flip_at=flip_at):
                self.assertAlmostEqual(offset / PS, flip_at / PS, delta=skew_cmp.DITHER_STEP / PS)
                self.assertEqual(overlap, 0)
                self.assertLessEqual(bracket, skew_cmp.DITHER_STEP + 1e-18)

    def test_gain_moves_the_lead_by_one_step_each_way(self):
        for swap in (0, 1):
            values = skew_cmp.params({}, swap, 8 * PS, 0.7)
            area = float(values["gate_width"]) + 5e-12
            self.assertAlmostEqual(float(values["track_gain"]) * area / 1e-12, 1 - 2 * swap, places=6)
            self.assertAlmostEqual(float(values["step_from"]) - float(values["gate_from"]),
                                   -(skew_cmp.GATE_DELAY - 0.5 * PERIOD), delta=1e-18)

    def test_moves_before_the_gate_pass_and_later_ones_are_listed(self):
        source = skew_cmp.A_DELAY + 3 * PERIOD
        before = source + skew_cmp.GATE_DELAY - 2 * PS
        after = source + skew_cmp.GATE_DELAY + 2 * PS
        self.assertEqual(skew_cmp.moves_in_gate([before]), [])
        self.assertEqual(skew_cmp.moves_in_gate([after, before]), [after])
        self.assertEqual(skew_cmp.moves_in_gate([before, after]), [after])
        # a move just after a source edge belongs to the new cycle and is early in it
        self.assertEqual(skew_cmp.moves_in_gate([source + PERIOD + 5 * PS]), [])

    def test_gate_check_fails_on_garbled_input(self):
        with self.assertRaises(BenchError):
            skew_cmp.moves_in_gate([math.nan])
        with self.assertRaises(BenchError):
            skew_cmp.moves_in_gate([1e-9], gate_delay=PERIOD)

    def test_crossed(self):
        self.assertTrue(skew_cmp.crossed([(1e-12, 0), (0.0, 1)]))
        self.assertFalse(skew_cmp.crossed([(1e-12, 1), (0.0, 1)]))
        self.assertFalse(skew_cmp.crossed([]))


class Flip(unittest.TestCase):
    def test_known_flip_in_each_swap_state(self):
        for swap, flip_at in ((0, 1.3 * PS), (1, -2.7 * PS)):
            edges = vernier(3 * PS, 0.1 * PS, 61, flip_at, swap)
            offset, overlap, bracket = skew_cmp.flip(skew_cmp.decisions(*edges, PERIOD), swap)
            self.assertAlmostEqual(offset / PS, flip_at / PS, delta=0.051)
            self.assertEqual(overlap, 0.0)
            self.assertAlmostEqual(bracket / PS, 0.1, places=6)

    def test_both_directions_give_the_same_flip(self):
        falling = vernier(1.5 * PS, 0.1 * PS, 31, -0.42 * PS, 0)
        rising = vernier(-1.5 * PS, -0.1 * PS, 31, -0.42 * PS, 0)
        pairs = skew_cmp.decisions(*falling, PERIOD) + skew_cmp.decisions(*rising, PERIOD)
        offset, _, _ = skew_cmp.flip(pairs, 0)
        self.assertAlmostEqual(offset / PS, -0.45, delta=0.051)

    def test_wrong_sign_fails(self):
        # a swap-0 vernier read as swap 1, and a swap-1 one read as swap 0
        for made, read in ((0, 1), (1, 0)):
            edges = vernier(3 * PS, 1 * PS, 7, 0.0, made)
            with self.subTest(made=made), self.assertRaises(BenchError):
                skew_cmp.flip(skew_cmp.decisions(*edges, PERIOD), read)

    def test_overlap_when_decisions_cross(self):
        pairs = [(-2 * PS, 1), (-1 * PS, 1), (0.5 * PS, 1), (-0.5 * PS, 0), (1 * PS, 0), (2 * PS, 0)]
        offset, overlap, bracket = skew_cmp.flip(pairs, 0)
        self.assertAlmostEqual(overlap / PS, 1.0, places=9)
        self.assertEqual(bracket, 0.0)
        self.assertAlmostEqual(offset / PS, 0.0, places=9)

    def test_garbled_pairs_fail(self):
        for pairs in ([(0.0, 2), (1e-12, 0)], [(math.nan, 1), (1e-12, 0)], [(0.0, 1, 0)], [(0.0, 1), (1e-12, 1)], []):
            with self.subTest(pairs=pairs), self.assertRaises(BenchError):
                skew_cmp.flip(pairs, 0)
        with self.assertRaises(BenchError):
            skew_cmp.flip([(-1e-12, 1), (1e-12, 0)], 2)


class Spread(unittest.TestCase):
    def test_known_spread(self):
        mean, sigma, worst = skew_cmp.spread([1.0, 2.0, 3.0, 6.0])
        self.assertEqual(mean, 3.0)
        self.assertAlmostEqual(sigma, math.sqrt(14 / 3), places=12)
        self.assertEqual(worst, 6.0)

    def test_worst_by_magnitude_in_both_orders(self):
        self.assertEqual(skew_cmp.spread([-2.0, 1.5])[2], -2.0)
        self.assertEqual(skew_cmp.spread([1.5, -2.0])[2], -2.0)
        self.assertEqual(skew_cmp.spread([2.0, -1.5])[2], 2.0)
        self.assertEqual(skew_cmp.spread([-1.5, 2.0])[2], 2.0)

    def test_too_few_or_garbled_fails(self):
        for values in ([1.0], [], [1.0, math.nan], [1.0, math.inf]):
            with self.subTest(values=values), self.assertRaises(BenchError):
                skew_cmp.spread(values)


class Hooks(unittest.TestCase):
    def test_every_product_device_has_a_hook(self):
        devices = skew_cmp.hooks(skew_cmp.CELL.read_text())
        text = skew_cmp.CELL.read_text()
        self.assertEqual(len(devices), sum(1 for line in text.splitlines() if line.startswith("N")))

    def test_deck_passes_every_hook(self):
        deck = (skew_cmp.DECKS / "skew_cmp.sp").read_text()
        for _, hook, _ in skew_cmp.hooks(skew_cmp.CELL.read_text()):
            self.assertIn(f"{hook}={{{hook}}}", deck)


if __name__ == "__main__":
    unittest.main()
