import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import spine_path  # noqa: E402
from common import MEASURE, Bench, BenchError  # noqa: E402

PS = 1e-12
NS = 1e-9


class Probe:
    """Just enough of a bench to run the measure tool on a written wave."""
    vdd = 0.7
    measure = Bench.measure
    edge_times = Bench.edge_times


def square(period, delay, start, stop, edge=20 * PS):
    """(time, level) corners of a 0/1 square wave whose first rise is at start + delay."""
    points = [(0.0, 0.0)]
    time = start + delay
    while time + period <= stop:
        points += [(time - edge / 2, 0.0), (time + edge / 2, 1.0),
                   (time + period / 2 - edge / 2, 1.0), (time + period / 2 + edge / 2, 0.0)]
        time += period
    points.append((stop, 0.0))
    return points


def level_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def write_wave(folder, signals, stop, step=2 * PS):
    names = list(signals)
    lines = ["time " + " ".join(names)]
    count = int(stop / step)
    for index in range(count + 1):
        time = index * step
        lines.append(f"{time:.6e} " + " ".join(f"{0.7 * level_at(signals[name], time):.6e}" for name in names))
    (folder / "wave.txt").write_text("\n".join(lines) + "\n")


class CountedDelays(unittest.TestCase):
    def test_delay_longer_than_a_period(self):
        triggers = [1 * NS, 2 * NS, 3 * NS, 4 * NS]
        targets = [2.5 * NS, 3.5 * NS, 4.5 * NS]
        delays = spine_path.counted_delays(triggers, targets, 0.5 * NS)
        self.assertEqual(len(delays), 3)
        for delay in delays:
            self.assertAlmostEqual(delay / PS, 1500, places=6)

    def test_edges_before_start_are_ignored(self):
        delays = spine_path.counted_delays([0.2 * NS, 1 * NS, 2 * NS], [0.1 * NS, 1.3 * NS, 2.3 * NS], 0.5 * NS)
        self.assertEqual([round(delay / PS, 6) for delay in delays], [300, 300])

    def test_target_ahead_of_trigger_fails(self):
        with self.assertRaises(BenchError):
            spine_path.counted_delays([1.3 * NS, 2.3 * NS], [1 * NS, 2 * NS], 0.5 * NS)

    def test_missing_and_garbled_edges_fail(self):
        with self.assertRaises(BenchError):
            spine_path.counted_delays([1 * NS], [], 0.5 * NS)
        with self.assertRaises(BenchError):
            spine_path.counted_delays([2 * NS, 1 * NS], [2.1 * NS, 1.1 * NS], 0.5 * NS)


class PrecedingDelays(unittest.TestCase):
    def test_against_the_last_trigger(self):
        triggers = [index * 100 * PS for index in range(10)]
        targets = [30 * PS + index * 200 * PS for index in range(4)]
        delays = spine_path.preceding_delays(triggers, targets)
        self.assertEqual([round(delay / PS, 6) for delay in delays], [30, 30, 30, 30])

    def test_target_before_every_trigger_is_skipped(self):
        delays = spine_path.preceding_delays([100 * PS, 300 * PS], [50 * PS, 140 * PS])
        self.assertEqual([round(delay / PS, 6) for delay in delays], [40])

    def test_no_edges_fail(self):
        with self.assertRaises(BenchError):
            spine_path.preceding_delays([], [100 * PS])
        with self.assertRaises(BenchError):
            spine_path.preceding_delays([100 * PS], [50 * PS])


class Settled(unittest.TestCase):
    def test_mean_of_the_window(self):
        delays = [90 * PS, 95 * PS, 100.1 * PS, 100.3 * PS, 100.2 * PS, 140 * PS]
        self.assertAlmostEqual(spine_path.settled(delays, 2, 3) / PS, 100.2, places=6)

    def test_spread_and_shortage_fail(self):
        with self.assertRaises(BenchError):
            spine_path.settled([100 * PS, 100 * PS, 101 * PS], 0, 3)
        with self.assertRaises(BenchError):
            spine_path.settled([100 * PS, 100 * PS], 0, 3)


class WorstDistance(unittest.TestCase):
    def test_both_orders(self):
        self.assertAlmostEqual(spine_path.worst_distance([48.0, 51.0]), 2.0)
        self.assertAlmostEqual(spine_path.worst_distance([51.0, 48.0]), 2.0)
        self.assertAlmostEqual(spine_path.worst_distance([52.5, 49.0]), 2.5)
        self.assertAlmostEqual(spine_path.worst_distance([49.0, 52.5]), 2.5)

    def test_empty_fails(self):
        with self.assertRaises(BenchError):
            spine_path.worst_distance([])


class Sensitivity(unittest.TestCase):
    def test_known_slope_and_sign(self):
        # 2 % less delay for 2 % more supply
        self.assertAlmostEqual(spine_path.sensitivity(101 * PS, 99 * PS, 0.99, 1.01), -1.0, places=9)
        self.assertAlmostEqual(spine_path.sensitivity(99 * PS, 101 * PS, 0.99, 1.01), 1.0, places=9)

    def test_bad_points_fail(self):
        with self.assertRaises(BenchError):
            spine_path.sensitivity(101 * PS, 99 * PS, 1.01, 0.99)
        with self.assertRaises(BenchError):
            spine_path.sensitivity(-1 * PS, 99 * PS, 0.99, 1.01)


class Codes(unittest.TestCase):
    def test_binary_coarse_and_thermometer_fine(self):
        params = spine_path.code_params("b", 5, 3)
        self.assertEqual([params[f"code_b_coarse{bit}"] for bit in range(4)], [1, 0, 1, 0])
        self.assertEqual([params[f"code_b_fine{bit}"] for bit in range(16)], [1] * 3 + [0] * 13)
        self.assertEqual(sum(spine_path.code_params("b", 5, 16)[f"code_b_fine{bit}"] for bit in range(16)), 16)

    def test_out_of_range_fails(self):
        with self.assertRaises(BenchError):
            spine_path.code_params("a", 16, 0)
        with self.assertRaises(BenchError):
            spine_path.code_params("a", 4, 17)


class PathDelayPair(unittest.TestCase):
    def test_written_wave(self):
        period = 400 * PS
        start = spine_path.QUIET + 100 * PS
        stop = start + (spine_path.SETTLE_CYCLES + spine_path.WINDOW_CYCLES + 3) * period
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_wave(folder, {"v(root)": square(period, 0, start, stop),
                                "v(clk_a)": square(period, 450 * PS, start, stop),
                                "v(clk_b)": square(period, 120 * PS, start, stop)}, stop)
            delay_a, delay_b = spine_path.path_delay_pair(Probe(), folder)
        self.assertAlmostEqual(delay_a / PS, 450, delta=0.1)
        self.assertAlmostEqual(delay_b / PS, 120, delta=0.1)

    def test_garbled_wave_fails(self):
        self.assertTrue(MEASURE.is_file(), f"{MEASURE} is missing")
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            (folder / "wave.txt").write_text("time v(root) v(clk_a)\n0 0 zero\n")
            with self.assertRaises(BenchError):
                spine_path.path_delay_pair(Probe(), folder)
            with self.assertRaises(BenchError):
                spine_path.path_delay_pair(Probe(), folder / "missing")


class Swing(unittest.TestCase):
    def test_levels_of_a_written_wave(self):
        period = 400 * PS
        stop = 4 * NS
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_wave(folder, {"v(line_a)": square(period, 0, 0.1 * NS, stop),
                                "v(clk_a)": [(0.0, 0.1), (stop, 0.9)]}, stop)
            signals = spine_path.read_signals(folder / "wave.txt", ("v(line_a)", "v(clk_a)"))
        low, high = spine_path.swing(*signals["v(line_a)"], 1 * NS, 3 * NS, 0.7)
        self.assertAlmostEqual(low, 0, delta=0.01)
        self.assertAlmostEqual(high, 100, delta=0.01)
        # a ramp from 10 to 90 % over 4 ns reads 30 to 70 % between 1 and 3 ns
        low, high = spine_path.swing(*signals["v(clk_a)"], 1 * NS, 3 * NS, 0.7)
        self.assertAlmostEqual(low, 30, delta=0.1)
        self.assertAlmostEqual(high, 70, delta=0.1)

    def test_empty_window_and_bad_supply_fail(self):
        times, values = [0.0, 1 * NS], [0.0, 0.7]
        with self.assertRaises(BenchError):
            spine_path.swing(times, values, 2 * NS, 3 * NS, 0.7)
        with self.assertRaises(BenchError):
            spine_path.swing(times, values, 0, 1 * NS, 0)
        with self.assertRaises(BenchError):
            spine_path.swing(times, values, 1 * NS, 0, 0.7)

    def test_narrowest_in_both_orders(self):
        short = {"line_a": (0.0, 95.0), "line_b": (0.1, 99.9)}
        self.assertEqual(spine_path.narrowest_swing(short), (95.0, "line_a"))
        self.assertEqual(spine_path.narrowest_swing(dict(reversed(list(short.items())))), (95.0, "line_a"))
        # a low that stays up counts as much as a high that falls short
        self.assertEqual(spine_path.narrowest_swing({"clk_a": (4.0, 100.0), "clk_b": (0.0, 97.0)})[1], "clk_a")
        with self.assertRaises(BenchError):
            spine_path.narrowest_swing({})

    def test_missing_or_garbled_wave_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            (folder / "wave.txt").write_text("time v(line_a)\n0 0\n1e-9 zero\n")
            with self.assertRaises(BenchError):
                spine_path.read_signals(folder / "wave.txt", ("v(line_a)",))
            (folder / "wave.txt").write_text("time v(line_a)\n0 0\n1e-9 0.7\n")
            with self.assertRaises(BenchError):
                spine_path.read_signals(folder / "wave.txt", ("v(clk_a)",))
            with self.assertRaises(BenchError):
                spine_path.read_signals(folder / "missing.txt", ("v(line_a)",))


if __name__ == "__main__":
    unittest.main()


class Retry(unittest.TestCase):
    def test_max_step_line_is_replaced(self):
        deck = "title\n.param stop=900p\n.param max_step=2p\n.tran 0.1p {stop} 0 {max_step} uic\n"
        self.assertEqual(spine_path.retry_deck(deck, 1e-12).split("\n")[2], ".param max_step=1p")
        self.assertIn("{max_step} uic", spine_path.retry_deck(deck, 1e-12))

    def test_deck_without_or_with_two_max_steps_fails(self):
        with self.assertRaises(BenchError):
            spine_path.retry_deck("title\n.param stop=900p\n")
        with self.assertRaises(BenchError):
            spine_path.retry_deck("title\n.param max_step=2p\n.param max_step=3p\n")

    def test_only_a_time_step_stop_is_retried(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            self.assertFalse(spine_path.stopped_on_step(folder))
            (folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 9.24e-10\n")
            self.assertTrue(spine_path.stopped_on_step(folder))
            (folder / "run.log").write_text("Error: singular matrix\n")
            self.assertFalse(spine_path.stopped_on_step(folder))
