import math
import sys
import tempfile
import types
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import detector_seeds  # noqa: E402
import fit  # noqa: E402
from common import BenchError  # noqa: E402

PS = 1e-12
PERIOD = fit.REFERENCE_PERIOD


def stair(start, step, probes, flip):
    """(div minus ref, early) of a noiseless detector on probes start + k * step, k = 1 to probes."""
    times = [start + index * step for index in range(1, probes + 1)]
    return [(time, 1 if time < flip else 0) for time in times]


class WorstChange(unittest.TestCase):
    def test_larger_total_wins_in_both_orders(self):
        for changes in ([1.5, -1.8], [-1.8, 1.5]):
            with self.subTest(changes=changes):
                self.assertEqual(detector_seeds.worst_change(2.0, changes), 1.5)
                self.assertEqual(detector_seeds.worst_change(-1.0, changes), -1.8)

    def test_sign_of_the_mean_counts_not_the_change_alone(self):
        # -1.0 is the larger change, but +0.8 moves a mean of +0.3 further from zero
        for changes in ([-1.0, 0.8], [0.8, -1.0]):
            with self.subTest(changes=changes):
                self.assertEqual(detector_seeds.worst_change(0.3, changes), 0.8)

    def test_empty_or_garbled_fails(self):
        for mean, changes in ((1.0, []), (math.nan, [1.0]), (1.0, [0.5, math.nan]), (1.0, [math.inf])):
            with self.subTest(mean=mean, changes=changes), self.assertRaises(BenchError):
                detector_seeds.worst_change(mean, changes)


class SingleFlip(unittest.TestCase):
    def test_known_bracket_either_direction(self):
        rising = stair(-6 * PS, 1 * PS, 15, 1.3 * PS)
        falling = list(reversed(rising))
        for pairs in (rising, falling):
            early, late = detector_seeds.single_flip(pairs)
            self.assertAlmostEqual(early / PS, 1.0, places=9)
            self.assertAlmostEqual(late / PS, 2.0, places=9)

    def test_no_flip_fails(self):
        for flip in (-20 * PS, 20 * PS):
            with self.subTest(flip=flip), self.assertRaises(BenchError):
                detector_seeds.single_flip(stair(-6 * PS, 1 * PS, 15, flip))

    def test_two_flips_fail(self):
        pairs = stair(-6 * PS, 1 * PS, 15, 1.3 * PS)
        pairs[2] = (pairs[2][0], 0)
        with self.assertRaises(BenchError):
            detector_seeds.single_flip(pairs)

    def test_swapped_sign_fails(self):
        pairs = [(time, 1 - early) for time, early in stair(-6 * PS, 1 * PS, 15, 1.3 * PS)]
        with self.assertRaises(BenchError):
            detector_seeds.single_flip(pairs)

    def test_garbled_pair_fails(self):
        for pair in ((math.nan, 1), (0.0, 2), (0.0,)):
            with self.subTest(pair=pair), self.assertRaises(BenchError):
                detector_seeds.single_flip(stair(-6 * PS, 1 * PS, 15, 1.3 * PS) + [pair])


class FineStarts(unittest.TestCase):
    def test_probes_interleave_about_the_centre(self):
        centre = 1.5 * PS
        rising_start, falling_start = detector_seeds.fine_starts(centre)
        step, probes = detector_seeds.FINE_STEP, detector_seeds.FINE_PROBES
        rising = [rising_start + index * step for index in range(1, probes + 1)]
        falling = [falling_start - index * step for index in range(1, probes + 1)]
        expected = [centre + (index - 3.5) * 0.25 * PS for index in range(8)]
        for probe, value in zip(rising, expected):
            self.assertAlmostEqual(probe / PS, value / PS, places=9)
        for probe, value in zip(sorted(falling), expected):
            self.assertAlmostEqual(probe / PS, value / PS + 0.125, places=9)

    def test_each_way_covers_the_coarse_bracket(self):
        # a flip anywhere within half a coarse step of the centre lies inside both fine stairs
        rising_start, falling_start = detector_seeds.fine_starts(0.0)
        reach = detector_seeds.COARSE_STEP / 2
        step, probes = detector_seeds.FINE_STEP, detector_seeds.FINE_PROBES
        self.assertLess(rising_start + step, -reach)
        self.assertGreater(rising_start + probes * step, reach)
        self.assertGreater(falling_start - step, reach)
        self.assertLess(falling_start - probes * step, -reach)


class StairShift(unittest.TestCase):
    def test_known_shift(self):
        pairs = [(time + 0.7 * PS, early) for time, early in stair(-6 * PS, 1 * PS, 15, 0.0)]
        self.assertAlmostEqual(detector_seeds.stair_shift(pairs, -6 * PS, 1 * PS) / PS, 0.7, places=9)

    def test_stray_probe_or_none_fails(self):
        pairs = stair(-6 * PS, 1 * PS, 15, 0.0)
        pairs[4] = (pairs[4][0] + 0.5 * PS, pairs[4][1])
        with self.assertRaises(BenchError):
            detector_seeds.stair_shift(pairs, -6 * PS, 1 * PS)
        with self.assertRaises(BenchError):
            detector_seeds.stair_shift([], -6 * PS, 1 * PS)
        # a run read against a doubled step is off the stair
        with self.assertRaises(BenchError):
            detector_seeds.stair_shift(stair(-6 * PS, 1 * PS, 15, 0.0), -6 * PS, 2 * PS)


class SyntheticRuns(unittest.TestCase):
    """Seeds.run on noiseless copies with known flips, each copy's reference shifted by its own amount."""

    flips = [1.2, 1.95, 1.96, 2.2, 0.96, 2.71, 1.45, 0.95, 2.47, 0.46, -3.9]
    shifts = [0.3, -0.2, 0.0, 0.45, 0.1, -0.4, 0.2, 0.0, 0.3, -0.1, 0.05]

    def seeds(self, flips, broken=None):
        seeds = detector_seeds.Seeds.__new__(detector_seeds.Seeds)
        seeds.bench = types.SimpleNamespace(point_cpu={})
        runs = []

        def vernier(name, starts, step, probes):
            point = f"seeds_{name}"
            seeds.points.append(point)
            seeds.bench.point_cpu[point] = 30.0
            runs.append(name)
            found = []
            for copy, start in enumerate(starts):
                pairs = stair(start + self.shifts[copy] * PS, step, probes, flips[copy] * PS)
                if broken and broken[0] == name and broken[1] == copy:
                    pairs = broken[2](pairs)
                found.append(pairs)
            return found

        seeds.vernier = vernier
        return seeds, runs

    def test_offsets_within_the_resolution(self):
        seeds, runs = self.seeds(self.flips)
        seeds.run()
        self.assertEqual(sorted(runs), ["coarse", "falling", "rising"])
        for copy, seed in enumerate(detector_seeds.COPIES):
            with self.subTest(copy=copy):
                self.assertAlmostEqual(seeds.found[seed]["offset"] / PS, self.flips[copy],
                                       delta=detector_seeds.RESOLUTION / PS / 2 + 1e-9)
        self.assertAlmostEqual(seeds.nominal / PS, 1.2, delta=0.0625 + 1e-9)
        self.assertAlmostEqual(seeds.changes[5] / PS, 2.71 - 1.2, delta=0.125 + 1e-9)
        self.assertAlmostEqual(seeds.cpu_minutes, 1.5)

    def test_copy_that_never_flips_fails_with_its_name(self):
        flips = list(self.flips)
        flips[3] = 30.0
        seeds, _ = self.seeds(flips)
        with self.assertRaisesRegex(BenchError, r"coarse run, copy 3 \(seed 3\)"):
            seeds.run()

    def test_copy_that_flips_twice_fails_with_its_name(self):
        def twice(pairs):
            return [(time, 1 - early) if index == 1 else (time, early) for index, (time, early) in enumerate(pairs)]

        for run in ("coarse", "rising", "falling"):
            seeds, _ = self.seeds(self.flips, broken=(run, 7, twice))
            with self.subTest(run=run), self.assertRaisesRegex(BenchError, rf"{run} run, copy 7 \(seed 7\)"):
                seeds.run()


def wave(path, columns, rows):
    lines = [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


class ReadColumns(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "wave.txt"
        self.rows = [[index * 1e-12, 0.1 * index, 0.7 - 0.1 * index] for index in range(5)]

    def tearDown(self):
        self.folder.cleanup()

    def test_named_columns(self):
        wave(self.path, ["time", "v(div)", "v(ref0)"], self.rows)
        columns = detector_seeds.read_columns(self.path, ["v(ref0)", "v(div)"])
        self.assertAlmostEqual(columns["v(ref0)"][2], 0.5)
        self.assertAlmostEqual(columns["v(div)"][4], 0.4)
        self.assertAlmostEqual(columns["time"][1], 1e-12)

    def test_missing_column_or_file_fails(self):
        wave(self.path, ["time", "v(div)", "v(ref0)"], self.rows)
        with self.assertRaisesRegex(BenchError, r"v\(early0\)"):
            detector_seeds.read_columns(self.path, ["v(div)", "v(early0)"])
        with self.assertRaises(BenchError):
            detector_seeds.read_columns(Path(self.folder.name) / "none.txt", ["v(div)"])

    def test_garbled_table_fails(self):
        good = "\n".join(["time v(div)", "0 0", "1e-12 0.1", "2e-12 0.2"])
        for text in (good.replace("0.1", "0.1x"), good.replace("0.1", "nan"), good + "\n3e-12",
                     good.replace("2e-12", "1e-12"), "time v(div)\n", ""):
            with self.subTest(text=text):
                self.path.write_text(text)
                with self.assertRaises(BenchError):
                    detector_seeds.read_columns(self.path, ["v(div)"])


class Crossings(unittest.TestCase):
    def test_known_crossings(self):
        times = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0]) * PS
        values = numpy.array([0.0, 0.7, 0.7, 0.0, 0.0])
        rises = detector_seeds.crossings(times, values, 0.35, "rise")
        falls = detector_seeds.crossings(times, values, 0.35, "fall")
        self.assertEqual(len(rises), 1)
        self.assertEqual(len(falls), 1)
        self.assertAlmostEqual(rises[0] / PS, 0.5, places=9)
        self.assertAlmostEqual(falls[0] / PS, 2.5, places=9)
        self.assertAlmostEqual(detector_seeds.crossings(times, values, 0.175, "rise")[0] / PS, 0.25, places=9)
        with self.assertRaises(BenchError):
            detector_seeds.crossings(times, values, 0.35, "either")


class CopyPairs(unittest.TestCase):
    """Edges of a two-copy run on a 1 ps grid: copy 1 is the same as copy 0 but for its decisions."""

    def columns(self, offsets, decisions):
        step = 1e-12
        times = numpy.arange(0, len(offsets) * PERIOD + 1e-9, step)

        def ramp(edge):
            return numpy.clip((times - edge) / 10e-12 + 0.5, 0, 1)

        def pulse(rises, width):
            return 0.7 * sum(ramp(rise) - ramp(rise + width) for rise in rises)

        rises = [1e-9 + index * PERIOD for index in range(len(offsets))]
        columns = {"time": times, "v(div)": pulse([rise + offset for rise, offset in zip(rises, offsets)], 1.6e-9)}
        for copy, levels in enumerate(decisions):
            columns[f"v(ref{copy})"] = pulse(rises, PERIOD / 2)
            early = numpy.zeros_like(times)
            for rise, level in zip(rises, levels):
                early[times > rise + PERIOD / 2 + 40e-12] = 0.7 * level
            columns[f"v(early{copy})"] = early
        return columns

    def test_known_pairs_drop_the_first_cycle(self):
        offsets = [0.0, -3e-12, -1e-12, 2e-12, 4e-12]
        decisions = [[0, 1, 1, 0, 0], [1, 1, 0, 0, 0]]
        columns = self.columns(offsets, decisions)
        for copy in (0, 1):
            pairs = detector_seeds.copy_pairs(columns, copy, 0.35)
            self.assertEqual([early for _, early in pairs], decisions[copy][1:])
            for (time, _), offset in zip(pairs, offsets[1:]):
                # div minus ref, never ref minus div
                self.assertAlmostEqual(time / PS, offset / PS, places=6)

    def test_missing_div_edge_fails(self):
        columns = self.columns([0.0, -3e-12, 2e-12], [[0, 1, 0]])
        columns["v(div)"][columns["time"] > 5e-9] = 0.0
        with self.assertRaises(BenchError):
            detector_seeds.copy_pairs(columns, 0, 0.35)


class Deck(unittest.TestCase):
    timing = {"div_rise": 23.4e-12, "div_fall": 26.5e-12, "div_b_rise": 27.6e-12, "div_b_fall": 23.6e-12,
              "div_rise_time": 7.5e-12, "div_fall_time": 6.1e-12, "div_b_rise_time": 4.4e-12,
              "div_b_fall_time": 4.3e-12, "high_cycles": 2}

    def test_every_seeded_hook_reaches_its_copy(self):
        deck = (fit.DECKS / "detector_seeds.sp").read_text()
        devices = fit.hooks(detector_seeds.CELL.read_text())
        self.assertEqual(len(devices), sum(1 for line in detector_seeds.CELL.read_text().splitlines()
                                           if line.startswith("N")))
        for seed in fit.SEEDS:
            for _, hook, _ in devices:
                self.assertIn(f"{hook}={{seed{seed}_{hook}}}", deck)

    def test_every_parameter_is_used(self):
        devices = fit.hooks(detector_seeds.CELL.read_text())
        offsets = {seed: fit.draw(devices, seed) for seed in fit.SEEDS}
        divider = detector_seeds.div_params(self.timing, 20)
        values = detector_seeds.params(divider, offsets, [1.5e-9] * len(detector_seeds.COPIES), -1e-12, 15)
        text = fit.fill(detector_seeds.DECK, values)
        # the reference one step shorter than div, so div minus ref grows by a step every cycle
        self.assertTrue(".param ref_period=3.999000000e-09" in text)
        self.assertTrue(".param ref_delay10=1.500000e-09" in text)

    def test_div_edges_at_the_fitted_times(self):
        values = {key: float(value) for key, value in detector_seeds.div_params(self.timing, 20).items()}
        first = detector_seeds.DIV_FIRST
        high = 2 * 4 * PERIOD / 20
        # mid-rail of each source's ramps
        self.assertAlmostEqual(values["div_delay"] + values["div_rise"] / 2, first, delta=2e-15)
        self.assertAlmostEqual(values["div_rise"], 7.5e-12 / 0.6, delta=2e-15)
        self.assertAlmostEqual(values["div_delay"] + values["div_rise"] + values["div_width"] + values["div_fall"] / 2,
                               first + high + 3.1e-12, delta=2e-15)
        self.assertAlmostEqual(values["div_b_delay"] + values["div_b_fall"] / 2, first + 0.2e-12, delta=2e-15)
        self.assertAlmostEqual(values["div_b_delay"] + values["div_b_fall"] + values["div_b_width"]
                               + values["div_b_rise"] / 2, first + high + 4.2e-12, delta=2e-15)
        self.assertAlmostEqual(values["div_period"], PERIOD, delta=1e-18)

    def test_bad_timing_fails(self):
        for key, value in (("div_rise_time", 0.0), ("div_b_fall_time", math.nan), ("high_cycles", 6)):
            with self.subTest(key=key), self.assertRaises(BenchError):
                detector_seeds.div_params(dict(self.timing, **{key: value}), 20)


if __name__ == "__main__":
    unittest.main()
