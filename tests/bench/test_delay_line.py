import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import delay_line  # noqa: E402
import fit  # noqa: E402
from common import BenchError  # noqa: E402

PERIOD = 400e-12
PS = 1e-12


def clock(count, start=100e-12, period=PERIOD):
    return [start + index * period for index in range(count)]


class PairDelays(unittest.TestCase):
    def test_delay_from_the_last_root_rise(self):
        roots = clock(5)
        outs = [time + 70e-12 for time in roots]
        pairs = delay_line.pair_delays(roots, outs, PERIOD)
        self.assertEqual(len(pairs), 5)
        for (time, delay), out in zip(pairs, outs):
            self.assertEqual(time, out)
            self.assertAlmostEqual(delay, 70e-12, delta=1e-18)

    def test_a_late_edge_is_not_paired_with_the_next_root(self):
        # 330 ps after a root rise and 70 ps before the next: the delay is 330, not -70 or 730
        roots = clock(4)
        pairs = delay_line.pair_delays(roots, [roots[1] + 330e-12], PERIOD)
        self.assertAlmostEqual(pairs[0][1], 330e-12, delta=1e-18)

    def test_out_before_the_first_root_is_skipped(self):
        roots = clock(3)
        pairs = delay_line.pair_delays(roots, [50e-12, roots[0] + 60e-12], PERIOD)
        self.assertEqual(len(pairs), 1)
        self.assertAlmostEqual(pairs[0][1], 60e-12, delta=1e-18)

    def test_a_single_root_rise_pairs(self):
        pairs = delay_line.pair_delays([50e-12], [50e-12 + 123e-12], PERIOD)
        self.assertEqual(len(pairs), 1)
        self.assertAlmostEqual(pairs[0][1], 123e-12, delta=1e-18)
        with self.assertRaises(BenchError):
            delay_line.pair_delays([50e-12], [50e-12 + PERIOD + 1e-12], PERIOD)

    def test_missing_edges_fail(self):
        with self.assertRaises(BenchError):
            delay_line.pair_delays([], [1e-9], PERIOD)
        with self.assertRaises(BenchError):
            delay_line.pair_delays(clock(3), [], PERIOD)
        with self.assertRaises(BenchError):
            delay_line.pair_delays(clock(3), [10e-12], PERIOD)

    def test_a_missing_root_edge_fails(self):
        roots = clock(5)
        del roots[2]
        outs = [time + 70e-12 for time in clock(5)]
        with self.assertRaises(BenchError):
            delay_line.pair_delays(roots, outs, PERIOD)


class SettledDelay(unittest.TestCase):
    def test_mean_of_the_last_two_in_the_window(self):
        pairs = [(1e-9, 60e-12), (1.4e-9, 80e-12), (1.8e-9, 90.05e-12), (2.2e-9, 89.95e-12), (2.6e-9, 40e-12)]
        self.assertAlmostEqual(delay_line.settled_delay(pairs, 0.9e-9, 2.5e-9), 90e-12, delta=1e-18)

    def test_unsettled_window_fails_in_either_order(self):
        for last, previous in ((90e-12, 91e-12), (91e-12, 90e-12)):
            pairs = [(1e-9, previous), (1.4e-9, last)]
            with self.assertRaises(BenchError):
                delay_line.settled_delay(pairs, 0, 2e-9)

    def test_too_few_edges_fail(self):
        with self.assertRaises(BenchError):
            delay_line.settled_delay([(1e-9, 60e-12)], 0, 2e-9)
        with self.assertRaises(BenchError):
            delay_line.settled_delay([(1e-9, 60e-12), (1.4e-9, 60e-12)], 2e-9, 3e-9)


def waveform(delays, high=PERIOD / 2, start=1e-9):
    rises = [start + index * PERIOD + delay for index, delay in enumerate(delays)]
    falls = [rise + high for rise in rises]
    return rises, falls


class PulseFigures(unittest.TestCase):
    def test_steady_clock(self):
        rises, falls = waveform([70e-12] * 8, high=180e-12)
        marks = [(rises[1], 70e-12), (rises[-1], 70e-12)]
        found = delay_line.pulse_figures(rises, falls[:-1], PERIOD, 2e-12, marks)
        self.assertAlmostEqual(found["period_min"], PERIOD, delta=1e-18)
        self.assertAlmostEqual(found["period_max"], PERIOD, delta=1e-18)
        self.assertAlmostEqual(found["high_min"], 180e-12, delta=1e-18)
        self.assertAlmostEqual(found["low_min"], 220e-12, delta=1e-18)
        self.assertEqual(found["bad"], 0)

    def test_expected_delay_change_is_not_bad(self):
        # the code moves the delay down by 3 ps at the fifth edge: one period 3 ps short
        delays = [70e-12] * 4 + [67e-12] * 4
        rises, falls = waveform(delays)
        marks = [(rises[2], 70e-12), (rises[-1], 67e-12)]
        found = delay_line.pulse_figures(rises, falls[:-1], PERIOD, 2e-12, marks)
        self.assertAlmostEqual(found["period_min"], PERIOD - 3e-12, delta=1e-18)
        self.assertEqual(found["bad"], 0)

    def test_mixed_code_period_is_bad_either_way(self):
        # a passing code 20 ps away shows as one short and one long period, whatever its sign
        for detour in (-20e-12, 20e-12):
            delays = [70e-12] * 4 + [70e-12 + detour] + [72e-12] * 4
            rises, falls = waveform(delays)
            marks = [(rises[2], 70e-12), (rises[-1], 72e-12)]
            found = delay_line.pulse_figures(rises, falls[:-1], PERIOD, 2e-12, marks)
            self.assertEqual(found["bad"], 2)
            self.assertAlmostEqual(found["period_min"], PERIOD - abs(detour) + (2e-12 if detour > 0 else 0), delta=1e-18)

    def test_runt_high_and_low_are_counted(self):
        rises, falls = waveform([70e-12] * 6, high=180e-12)
        marks = [(rises[0], 70e-12), (rises[-1], 70e-12)]
        # a 60 ps high pulse inside one low time: 0.4 of the 200 ps half period is 80 ps
        extra_rise, extra_fall = falls[2] + 50e-12, falls[2] + 110e-12
        found = delay_line.pulse_figures(sorted(rises + [extra_rise]), sorted(falls[:-1] + [extra_fall]),
                                         PERIOD, 2e-12, marks)
        self.assertAlmostEqual(found["high_min"], 60e-12, delta=1e-18)
        self.assertAlmostEqual(found["low_min"], 50e-12, delta=1e-18)
        self.assertGreaterEqual(found["bad"], 3)

    def test_narrow_high_alone_and_narrow_low_alone(self):
        for high, narrow in ((70e-12, "high_min"), (330e-12, "low_min")):
            rises, falls = waveform([70e-12] * 6, high=high)
            marks = [(rises[0], 70e-12), (rises[-1], 70e-12)]
            found = delay_line.pulse_figures(rises, falls[:-1], PERIOD, 2e-12, marks)
            self.assertAlmostEqual(found[narrow], 70e-12, delta=1e-18)
            self.assertEqual(found["bad"], 5)

    def test_exchanged_edges_swap_high_and_low(self):
        rises, falls = waveform([70e-12] * 8, high=180e-12)
        marks = [(falls[1], 70e-12), (falls[-1], 70e-12)]
        found = delay_line.pulse_figures(falls, rises[1:], PERIOD, 2e-12, marks)
        self.assertAlmostEqual(found["high_min"], 220e-12, delta=1e-18)
        self.assertAlmostEqual(found["low_min"], 180e-12, delta=1e-18)

    def test_edges_out_of_order_fail(self):
        rises, falls = waveform([70e-12] * 6)
        marks = [(rises[0], 70e-12), (rises[-1], 70e-12)]
        with self.assertRaises(BenchError):
            delay_line.pulse_figures(rises, list(reversed(falls[:-1])), PERIOD, 2e-12, marks)

    def test_garbled_or_missing_input_fails(self):
        rises, falls = waveform([70e-12] * 6)
        marks = [(rises[0], 70e-12), (rises[-1], 70e-12)]
        with self.assertRaises(BenchError):
            delay_line.pulse_figures(rises[:2], falls[:1], PERIOD, 2e-12, marks)
        with self.assertRaises(BenchError):
            delay_line.pulse_figures(rises, falls[:-1], PERIOD, 2e-12, marks[:1])
        with self.assertRaises(BenchError):
            delay_line.pulse_figures(rises, [falls[0], falls[0] + 1e-12] + falls[1:-1], PERIOD, 2e-12, marks)


class Stimulus(unittest.TestCase):
    def test_table_codes(self):
        codes = delay_line.table_codes()
        self.assertEqual(len(codes), len(set(codes)))
        self.assertEqual(codes[:16], [(coarse, 0) for coarse in range(16)])
        self.assertEqual(sorted(codes[16:]), [(coarse, fine) for coarse in (4, 12) for fine in range(1, 17)])
        self.assertEqual(delay_line.FINE_STEPS, 16)

    def test_held_codes_in_binary_and_thermometer(self):
        codes = [(0, 0), (5, 0), (12, 3), (15, 16), (9, 11)]
        params = delay_line.codes_params(codes)
        for index, (coarse, fine) in enumerate(codes):
            self.assertEqual(sum(params[f"code{index}_coarse{bit}"] << bit for bit in range(4)), coarse)
            self.assertEqual([params[f"code{index}_fine{bit}"] for bit in range(16)], [1] * fine + [0] * (16 - fine))

    def test_short_group_repeats_its_last_code(self):
        params = delay_line.codes_params([(6, 0), (9, 2)])
        for index in range(2, delay_line.LINES_PER_RUN):
            self.assertEqual([params[f"code{index}_coarse{bit}"] for bit in range(4)], [1, 0, 0, 1])
            self.assertEqual(sum(params[f"code{index}_fine{bit}"] for bit in range(16)), 2)

    def test_bad_groups_fail(self):
        for codes in ([], [(0, 0)] * (delay_line.LINES_PER_RUN + 1), [(16, 0)], [(3, 17)], [(-1, 0)], [(2, -1)]):
            with self.subTest(codes=codes), self.assertRaises(BenchError):
                delay_line.codes_params(codes)

    def test_every_parameter_reaches_the_deck(self):
        deck = fit.fill("delay_codes", delay_line.codes_params([(4, 0)]))
        self.assertIn(".param code7_fine0=0", deck)
        self.assertIn(".param code7_fine15=0", deck)
        lines = [line for line in deck.splitlines() if line.startswith("xcode") and line.endswith(" code_point")]
        self.assertEqual(len(lines), delay_line.LINES_PER_RUN)

    def test_presets_reach_each_line(self):
        lines = delay_line.codes_presets([(3, 0), (12, 5)], 0.7)
        self.assertEqual(len(lines), 2 * delay_line.LINES_PER_RUN)
        self.assertIn("v(xcode0.xline.held3)=0.7", lines[0])
        self.assertIn("v(xcode0.xline.select3)=0 ", lines[0])
        self.assertIn("v(xcode1.xline.fine_on4)=0.7", lines[2])
        self.assertIn("v(xcode1.xline.fine_on5)=0 ", lines[2])
        self.assertIn("v(xcode7.xline.held12)=0.7", lines[14])
        self.assertEqual(lines[15], ".ic v(xcode7.root_b)=0.7 v(xcode7.root)=0")

    def test_carry_run_follows_the_controller(self):
        codes = delay_line.CARRY_RUNS["carry"]
        self.assertEqual(codes, ((7, 15), (7, 16), (8, 6), (8, 5), (8, 1), (8, 0), (7, 10)))
        params = delay_line.carry_params(codes, 1e-9, 0.7)
        self.assertEqual([params[f"level_coarse{bit}_2"] for bit in range(4)], [0, 0, 0, 0.7])
        self.assertEqual([params[f"level_fine{bit}_1"] for bit in range(16)], [0.7] * 16)
        self.assertEqual([params[f"level_fine{bit}_2"] for bit in range(16)], [0.7] * 6 + [0] * 10)
        self.assertEqual([params[f"level_fine{bit}_6"] for bit in range(16)], [0.7] * 10 + [0] * 6)
        fit.fill("spine_carry", params)

    def test_presets_select_one_stage(self):
        line, = delay_line.latch_presets(4, 3, 0.7)
        self.assertIn("v(xline.select4)=0 ", line)
        self.assertIn("v(xline.held4)=0.7", line)
        self.assertIn("v(xline.select5)=0.7", line)
        self.assertIn("v(xline.held5)=0 ", line)
        self.assertIn("v(xline.fine_on2)=0.7", line)
        self.assertIn("v(xline.fine_on3)=0 ", line)
        self.assertIn("v(xline.fine_off15)=0.7", line)
        # one held, fifteen selects, three fine_on and thirteen fine_off high; the line at rest adds
        # broadcast, sixteen pass nodes and drive
        self.assertEqual(line.count("=0.7"), 1 + 15 + 3 + 13 + 1 + 16 + 1)

    def test_unknown_parameter_fails(self):
        with self.assertRaises(BenchError):
            fit.fill("delay_codes", {"nokit_value": 1})
        with self.assertRaises(BenchError):
            fit.fill("nokit", {})


class HeldCodeRuns(unittest.TestCase):
    def test_first_rise_in_the_window(self):
        pairs = [(0.1e-9, 5e-12), (0.3e-9, 150e-12), (0.7e-9, 150.02e-12)]
        self.assertAlmostEqual(delay_line.first_delay(pairs, 0.15e-9, 0.8e-9), 150e-12, delta=1e-18)
        with self.assertRaises(BenchError):
            delay_line.first_delay(pairs, 0.8e-9, 1.0e-9)

    def test_only_the_fine_codes_at_coarse_4_read_two_rises(self):
        groups = [codes for codes in (delay_line.table_codes()[index:index + 8] for index in range(0, 48, 8))]
        self.assertEqual([delay_line.checked(codes) for codes in groups], [False, False, True, False, False, False])
        stops = [delay_line.code_stop(codes) for codes in groups]
        # a tail for the slowest code after the last root rise read: coarse 7, 15, 4/8, 4/16, 12/8 and 12/16
        tails = [90 + 14 * 7, 90 + 14 * 15, 90 + 14 * 4 + 1.5 * 8, 90 + 14 * 4 + 1.5 * 16,
                 90 + 14 * 12 + 1.5 * 8, 90 + 14 * 12 + 1.5 * 16]
        reads = [50, 50, 450, 50, 50, 50]
        for stop, tail, read in zip(stops, tails, reads):
            self.assertAlmostEqual(stop / PS, read + tail, delta=1e-6)

    def test_tail_grows_with_the_wire_loads(self):
        codes = delay_line.table_codes()[8:16]
        normal = delay_line.code_stop(codes) - delay_line.CODE_CLOCK
        doubled = delay_line.code_stop(codes, wscale=2) - delay_line.CODE_CLOCK
        self.assertAlmostEqual(doubled, 1.4 * normal, delta=1e-18)
        self.assertEqual(delay_line.code_stop(codes, wscale=0.5), delay_line.code_stop(codes))

    def test_power_run_covers_two_whole_cycles(self):
        codes = delay_line.table_codes()[:8]
        self.assertGreater(delay_line.code_stop(codes, power=True), delay_line.CODE_CLOCK + 2 * PERIOD)
        self.assertEqual(delay_line.code_stop(codes[5:], power=True), delay_line.code_stop(codes[5:]))


class StartFigures(unittest.TestCase):
    # root at 2.5 GHz from 0.1 ns; the trunk end follows out by 300 ps
    RELEASE, LOAD, STOP = 1.0e-9, 1.25e-9, 4.0e-9

    def edges(self, before=110e-12, after=190e-12, applied=2.5e-9, trunk=300e-12, end_from=0.4e-9):
        roots = clock(10, start=0.1e-9)
        outs = [root + (before if root < applied else after) for root in roots]
        ends = [out + trunk for out in outs if out + trunk >= end_from]
        return roots, outs, ends

    def figures(self, roots, outs, ends, expected=80e-12):
        return delay_line.start_figures(roots, outs, ends, PERIOD, self.RELEASE, self.LOAD, self.STOP, expected,
                                        10e-12)

    def test_first_clock_and_load(self):
        found = self.figures(*self.edges())
        self.assertEqual(found["ok"], 1)
        self.assertAlmostEqual(found["first_clock"], 0.1e-9 + 110e-12 + 300e-12, delta=1e-18)
        self.assertAlmostEqual(found["before"], 110e-12, delta=1e-18)
        self.assertAlmostEqual(found["change"], 80e-12, delta=1e-18)

    def test_a_load_not_applied_or_applied_the_wrong_way_fails(self):
        self.assertEqual(self.figures(*self.edges(after=110e-12))["ok"], 0)
        self.assertEqual(self.figures(*self.edges(before=190e-12, after=110e-12))["ok"], 0)
        # half an 8-step move, as a wrong coarse bit would give
        self.assertEqual(self.figures(*self.edges(after=150e-12))["ok"], 0)

    def test_first_clock_after_release_fails(self):
        found = self.figures(*self.edges(end_from=1.2e-9))
        self.assertEqual(found["ok"], 0)
        self.assertGreater(found["first_clock"], self.RELEASE)

    def test_unsteady_trunk_end_fails(self):
        roots, outs, ends = self.edges()
        ends[-2] += 30e-12
        self.assertEqual(self.figures(roots, outs, ends)["ok"], 0)

    def test_no_clock_or_too_few_edges_fail(self):
        roots, outs, ends = self.edges()
        with self.assertRaises(BenchError):
            self.figures(roots, outs, [])
        with self.assertRaises(BenchError):
            self.figures(roots, outs[-3:], ends)
        with self.assertRaises(BenchError):
            self.figures(roots, outs, ends[:2])
        with self.assertRaises(BenchError):
            delay_line.start_figures(roots, outs, ends, PERIOD, self.RELEASE, self.LOAD, self.STOP, 80e-12, 0)

    def test_every_parameter_reaches_the_deck(self):
        deck = fit.fill("spine_start", delay_line.start_params(0.7))
        self.assertIn("load start out delay_line", deck)
        self.assertNotIn(".ic", deck)


def table(coarse_step=10e-12, fine_step=0.9e-12, changes=None):
    """A held-code table with even steps, then the given delays changed."""
    delays = {(coarse, fine): 50e-12 + coarse * coarse_step + fine * fine_step
              for coarse, fine in delay_line.table_codes()}
    delays.update(changes or {})
    return delays


class StepFigures(unittest.TestCase):
    def test_even_table(self):
        found = delay_line.step_figures(table())
        self.assertAlmostEqual(found["coarse_step_min"], 10e-12, delta=1e-18)
        self.assertAlmostEqual(found["coarse_step_max"], 10e-12, delta=1e-18)
        self.assertAlmostEqual(found["fine_step"], 0.9e-12, delta=1e-18)
        self.assertAlmostEqual(found["fine_range_ratio"], 1.44, delta=1e-9)
        # fifteen coarse steps and the sixteen fine steps
        self.assertAlmostEqual(found["deskew_range"], 150e-12 + 14.4e-12, delta=1e-18)

    def test_largest_and_smallest_fine_step_at_either_coarse_code(self):
        for large, small in ((4, 12), (12, 4)):
            changes = {(large, fine): table()[(large, fine)] + 0.8e-12 for fine in range(6, 17)}
            changes.update({(small, fine): table()[(small, fine)] - 0.4e-12 for fine in range(10, 17)})
            found = delay_line.step_figures(table(changes=changes))
            self.assertAlmostEqual(found["fine_step"], 1.7e-12, delta=1e-18)
            self.assertAlmostEqual(found["fine_step_min"], 0.5e-12, delta=1e-18)
            self.assertAlmostEqual(found["ratios"][large], (14.4 + 0.8) / 10, delta=1e-9)
            self.assertAlmostEqual(found["fine_range_ratio"], (14.4 - 0.4) / 10, delta=1e-9)
            self.assertAlmostEqual(found["fine_range_ratio_max"], (14.4 + 0.8) / 10, delta=1e-9)

    def test_coarse_steps_either_way(self):
        # coarse 9 moved 2 ps later: the step into it is 12 ps and the step out of it 8 ps
        found = delay_line.step_figures(table(changes={(9, 0): table()[(9, 0)] + 2e-12}))
        self.assertAlmostEqual(found["coarse_step_min"], 8e-12, delta=1e-18)
        self.assertAlmostEqual(found["coarse_step_max"], 12e-12, delta=1e-18)
        self.assertEqual(found["coarse_steps"].index(max(found["coarse_steps"])), 8)

    def test_deskew_range_extrapolates_the_fine_range_to_coarse_15(self):
        changes = {(12, fine): table()[(12, fine)] + fine * 0.1e-12 for fine in range(17)}
        found = delay_line.step_figures(table(changes=changes))
        fine = -0.375 * 14.4e-12 + 1.375 * 16e-12
        self.assertAlmostEqual(found["deskew_range"], 150e-12 + fine, delta=1e-18)

    def test_missing_or_falling_codes_fail(self):
        delays = table()
        del delays[(12, 16)]
        with self.assertRaises(BenchError):
            delay_line.step_figures(delays)
        with self.assertRaises(BenchError):
            delay_line.step_figures(table(changes={(4, 7): table()[(4, 6)]}))
        with self.assertRaises(BenchError):
            delay_line.step_figures(table(changes={(3, 0): table()[(4, 0)] + 1e-12}))


class FineStepLimit(unittest.TestCase):
    def write(self, text):
        import tempfile
        folder = Path(tempfile.mkdtemp())
        path = folder / "limits.toml"
        path.write_text(text)
        return path

    def test_the_project_limit(self):
        self.assertAlmostEqual(delay_line.fine_step_limit(), 3e-12, delta=1e-18)

    def test_row_read_by_name(self):
        path = self.write('[[spec]]\nname = "other"\nmax = 9\n\n[[spec]]\nname = "delay_fine_step"\nmax = 2.5\n')
        self.assertAlmostEqual(delay_line.fine_step_limit(path), 2.5e-12, delta=1e-18)

    def test_missing_or_garbled_limits_fail(self):
        texts = ('[[spec]]\nname = "other"\nmax = 3\n', '[[spec]]\nname = "delay_fine_step"\nmin = 3\n',
                 '[[spec]]\nname = "delay_fine_step"\nmax = 3\n[[spec]]\nname = "delay_fine_step"\nmax = 4\n',
                 '[[spec]\nname = "delay_fine_step"\nmax = 3\n', '[[spec]]\nname = "delay_fine_step"\nmax = "3"\n')
        for text in texts:
            with self.subTest(text=text), self.assertRaises(BenchError):
                delay_line.fine_step_limit(self.write(text))
        with self.assertRaises(BenchError):
            delay_line.fine_step_limit(Path("/nonexistent/nokit/limits.toml"))

    def test_verdict(self):
        delay_line.fine_step_verdict(2.9e-12, 3e-12)
        with self.assertRaisesRegex(BenchError, "fine step over"):
            delay_line.fine_step_verdict(3.1e-12, 3e-12)
        with self.assertRaises(BenchError):
            delay_line.fine_step_verdict(1e-12, 0)


if __name__ == "__main__":
    unittest.main()
