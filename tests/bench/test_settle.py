import math
import sys
import tempfile
import types
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import fit  # noqa: E402
import loop  # noqa: E402
import settle  # noqa: E402
from common import Bench, BenchError  # noqa: E402

# a band of 200 ps at fine 0 that shortens by 0.34 ps a code, plus a small bend
PERIODS = [200e-12 - 0.34e-12 * fine + 0.001e-12 * fine * fine for fine in range(64)]
TABLE = {(band, fine): period * (1 + 0.035 * (19 - band)) for band in (18, 19, 20)
         for fine, period in enumerate(PERIODS)}


def registers(**changes):
    values = {"n_sel": 1, "gear5_kp_select": 1, "start_state": 2, "start_gear": 3, "preset_fine": 27 * 1024 + 300,
              "preset_band": 19, "lock_threshold": loop.LOCK_THRESHOLD, "lock_window": loop.LOCK_WINDOW,
              "shift_threshold": loop.SHIFT_THRESHOLD, "gear_min_cycles": 4, "ki_codes": 0x56_3_9B}
    values.update(changes)
    return values


TIMING = {"prescaler_rise": 22e-12, "prescaler_fall": 24e-12, "div_rise": 31e-12, "div_fall": 29e-12,
          "div_b_rise": 30e-12, "div_b_fall": 32e-12, "div_rise_time": 9e-12, "div_fall_time": 7.5e-12,
          "div_b_rise_time": 9.6e-12, "div_b_fall_time": 6e-12, "high_cycles": 2}


def ramps(edges, high, length):
    """Corner points of a signal from its (start, rising) edges with linear ramps of the given length."""
    points = [(0.0, 0.0 if edges[0][1] else high)]
    for start, rising in edges:
        points += [(start, 0.0 if rising else high), (start + length, high if rising else 0.0)]
    return points


def level_at(points, time):
    for (time_a, value_a), (time_b, value_b) in zip(points, points[1:]):
        if time_a <= time <= time_b:
            return value_a if time_b == time_a else value_a + (value_b - value_a) * (time - time_a) / (time_b - time_a)
    return points[-1][1]


def divider_wave(path, swap=False, vdd=0.7):
    """dco_out at 200 ps and 1 ps edges; div4 22 ps (rise) and 18 ps (fall) after its clocking edge's mid-rail;
    div high for two of five div4 periods, rising 23 and falling 26 ps after div4 with 12.5 and 10 ps ramps;
    div_b falling 23.5 and rising 27 ps after div4 with 7 ps ramps."""
    period = 200e-12
    clock = [(index * period + 10e-12 + rising * period / 2, not rising) for index in range(60) for rising in (0, 1)]
    clock_mid = [start + 0.5e-12 for start, rising in clock if rising]
    div4 = [(clock_mid[index] + (22e-12 if index % 4 == 0 else 18e-12) - 0.5e-12, index % 4 == 0)
            for index in range(len(clock_mid)) if index % 2 == 0]
    div4_mid = [start + 0.5e-12 for start, rising in div4 if rising]
    div, div_b = [], []
    for index, mid in enumerate(div4_mid):
        if index % 5 == 0:
            div.append((mid + 23e-12 - 6.25e-12, True))
            div_b.append((mid + 23.5e-12 - 3.5e-12, False))
        elif index % 5 == 2:
            div.append((mid + 26e-12 - 5e-12, False))
            div_b.append((mid + 27e-12 - 3.5e-12, True))
    signals = {"v(dco_out)": ramps(clock, vdd, 1e-12), "v(div4)": ramps(div4, vdd, 1e-12)}
    signals["v(div)"] = [(0.0, 0.0)] + [point for start, rising in div for point in
                                        ((start, 0.0 if rising else vdd), (start + (12.5e-12 if rising else 10e-12),
                                                                           vdd if rising else 0.0))]
    signals["v(div_b)"] = ramps(div_b, vdd, 7e-12)
    if swap:
        signals["v(div)"], signals["v(div_b)"] = signals["v(div_b)"], signals["v(div)"]
    times = sorted({time for points in signals.values() for time, _ in points} | {index * 5e-12 for index in range(2400)})
    rows = ["time " + " ".join(signals)]
    rows += [f"{time:.15e} " + " ".join(f"{level_at(points, time):.12e}" for points in signals.values())
             for time in times]
    Path(path).write_text("\n".join(rows) + "\n")


class DividerTiming(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.wave = Path(self.folder.name) / "wave.txt"
        self.bench = Bench.__new__(Bench)
        self.bench.vdd = 0.7

    def tearDown(self):
        self.folder.cleanup()

    def test_known_delays_edges_and_high_time(self):
        divider_wave(self.wave)
        timing = settle.divider_timing(self.bench, self.wave, 200e-12, 1e-9, 11e-9)
        expected = {"prescaler_rise": 22, "prescaler_fall": 18, "div_rise": 23, "div_fall": 26,
                    "div_b_rise": 27, "div_b_fall": 23.5, "div_rise_time": 7.5, "div_fall_time": 6,
                    "div_b_rise_time": 4.2, "div_b_fall_time": 4.2}
        for name, value in expected.items():
            self.assertAlmostEqual(timing[name] * 1e12, value, places=6, msg=name)
        self.assertEqual(timing["high_cycles"], 2)

    def test_swapped_outputs_are_seen(self):
        divider_wave(self.wave, swap=True)
        timing = settle.divider_timing(self.bench, self.wave, 200e-12, 1e-9, 11e-9)
        self.assertAlmostEqual(timing["div_rise"] * 1e12, 27, places=6)
        self.assertAlmostEqual(timing["div_fall"] * 1e12, 23.5, places=6)
        self.assertEqual(timing["high_cycles"], 3)

    def test_missing_signal_fails(self):
        divider_wave(self.wave)
        text = self.wave.read_text().replace("v(div_b)", "v(other)", 1)
        self.wave.write_text(text)
        with self.assertRaises(BenchError):
            settle.divider_timing(self.bench, self.wave, 200e-12, 1e-9, 11e-9)


class ModelsAgainstTable(unittest.TestCase):
    """The behavioural DCO and dividers in ngspice against a known table and known divider timing."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        bench = Bench.__new__(Bench)
        bench.vdd, bench.workers, bench.dir, bench.point_cpu = 0.7, 1, Path(cls.folder.name), {}
        bench.header = bench.dir / "header.spice"
        bench.header.write_text(".param vdd=0.7\n.param rscale=1\n.param cscale=1\n.param wscale=1\n")
        parameters = settle.dco_parameters(TABLE, 19, 0.6)
        parameters.update(settle.divider_parameters(TIMING))
        check = settle.model_check(bench, parameters, PERIODS, 0.6, 27, 20, 1, 2e-12)
        cls.swept, cls.held, cls.timing = settle.model_results(bench, *check, 200e-12)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_every_code_and_dither_within_a_hundredth_of_a_unit(self):
        self.assertEqual(len(self.swept), 128)
        self.assertLess(abs(settle.code_errors(self.swept, PERIODS, 0.6)[0]), 0.01)
        self.assertLess(abs(settle.held_error(self.held, PERIODS, 27, 0.6)), 0.01)

    def test_one_code_moves_one_step(self):
        self.assertLess(abs(settle.step_errors({fine: self.swept[(fine, 0)] for fine in range(64)}, PERIODS)[0]), 0.02)

    def test_dither_of_other_size_or_sign_is_seen(self):
        self.assertGreater(abs(settle.code_errors(self.swept, PERIODS, 0.3)[0]), 0.25)
        self.assertGreater(abs(settle.code_errors(self.swept, PERIODS, -0.6)[0]), 1.0)

    def test_divider_chain_holds_the_fitted_timing(self):
        (delay, _), (edge, _) = settle.compare_timing(self.timing, TIMING)
        self.assertLess(abs(delay), settle.DELAY_LIMIT)
        self.assertLess(abs(edge), settle.EDGE_LIMIT)


class DeckOptions(unittest.TestCase):
    def test_registers_written_back_exactly(self):
        options, preset = settle.deck_options(registers(), 20, {"dco_dither_unit": 0.5})
        self.assertEqual(loop.loop_registers(options, preset, 20), registers())
        self.assertEqual(preset[:3], (19, 27 + 300 / 1024, {}))
        self.assertEqual(options.ki_codes, {1: 0xB, 2: 0x9, 3: 0x3, 4: 0x6, 5: 0x5})
        self.assertEqual(options.models, {"dco", "bias", "prescaler", "counter", "div2"})

    def test_register_the_deck_cannot_carry_fails(self):
        with self.assertRaises(BenchError):
            settle.deck_options(registers(lock_window=loop.LOCK_WINDOW + 1), 20, {})
        with self.assertRaises(BenchError):
            settle.deck_options(registers(n_sel=2), 20, {})

    def test_fitted_values_fill_every_model_parameter(self):
        values = settle.dco_parameters(TABLE, 19, 0.5)
        values.update(settle.divider_parameters(TIMING))
        self.assertEqual(set(values), settle.model_parameter_names())


class Netlist(unittest.TestCase):
    netlist = """* cells
.subckt dco vdd vss out
Nn out out vss vss nmos_lvt l=20n nfin=1
.ends dco
.subckt bbpd vdd vss ref early
Nn early ref vss vss nmos_lvt l=20n nfin=1
.ends bbpd
.SUBCKT counter vdd vss clk div
Nn div clk vss vss nmos_lvt l=20n nfin=1
.ENDS counter
"""

    def test_named_cells_taken_out(self):
        text = settle.without_subcircuits(self.netlist, {"dco", "counter"})
        self.assertIn(".subckt bbpd", text)
        self.assertNotIn("dco", text)
        self.assertNotIn("counter", text)
        self.assertEqual(text.count(".ends"), 1)

    def test_missing_or_open_cell_fails(self):
        with self.assertRaises(BenchError):
            settle.without_subcircuits(self.netlist, {"dco", "prescaler"})
        with self.assertRaises(BenchError):
            settle.without_subcircuits(self.netlist.replace(".ENDS counter", ""), {"counter"})
        with self.assertRaises(BenchError):
            settle.without_subcircuits(self.netlist + self.netlist, {"dco"})

    def test_models_keep_the_ports_of_their_cells(self):
        def ports(path, name):
            lines = []
            for line in path.read_text().splitlines():
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                else:
                    lines.append(line)
            header = next(line for line in lines if line.lower().startswith(f".subckt {name} "))
            return header.split()[2:]

        for name in settle.MODELS:
            self.assertEqual(ports(settle.ROOT / "bench" / "models" / f"{name}_model.sp", name),
                             ports(settle.ROOT / "spice" / f"{name}.sp", name))


class DcoParameters(unittest.TestCase):
    def test_frequencies_of_the_band(self):
        values = settle.dco_parameters(TABLE, 19, 0.42)
        self.assertEqual(len(values), 65)
        self.assertAlmostEqual(values["dco_frequency0"], 5e9, delta=1)
        self.assertAlmostEqual(values["dco_frequency63"] * TABLE[(19, 63)], 1, places=12)
        self.assertEqual(values["dco_dither_unit"], 0.42)

    def test_rising_period_fails(self):
        with self.assertRaises(BenchError):
            settle.dco_parameters({**TABLE, (19, 40): TABLE[(19, 38)]}, 19, 0.5)

    def test_missing_or_garbled_code_fails(self):
        with self.assertRaises(BenchError):
            settle.dco_parameters({key: value for key, value in TABLE.items() if key != (19, 63)}, 19, 0.5)
        with self.assertRaises(BenchError):
            settle.dco_parameters({**TABLE, (19, 5): math.nan}, 19, 0.5)
        with self.assertRaises(BenchError):
            settle.dco_parameters(TABLE, 21, 0.5)

    def test_dither_unit_of_wrong_sign_fails(self):
        for unit in (-0.5, 0.0, math.nan):
            with self.assertRaises(BenchError):
                settle.dco_parameters(TABLE, 19, unit)


class TablePeriod(unittest.TestCase):
    def test_dither_moves_by_its_share_of_the_step(self):
        step = PERIODS[10] - PERIODS[11]
        self.assertEqual(settle.table_period(PERIODS, 10, 0, 0.4), PERIODS[10])
        self.assertAlmostEqual(settle.table_period(PERIODS, 10, 1, 0.4), PERIODS[10] - 0.4 * step, delta=1e-20)

    def test_top_code_takes_the_step_below(self):
        step = PERIODS[62] - PERIODS[63]
        self.assertAlmostEqual(settle.table_period(PERIODS, 63, 1, 0.5), PERIODS[63] - 0.5 * step, delta=1e-20)

    def test_no_such_code_fails(self):
        for fine, dither in ((64, 0), (-1, 0), (3, 2)):
            with self.assertRaises(BenchError):
                settle.table_period(PERIODS, fine, dither, 0.5)


class WindowPeriods(unittest.TestCase):
    edges = [index * 200e-12 for index in range(20)] + [4e-9 + index * 400e-12 for index in range(1, 10)]

    def test_known_periods(self):
        periods = settle.window_periods(self.edges, [(0, 3.9e-9), (4.1e-9, 8e-9)])
        self.assertAlmostEqual(periods[0], 200e-12, delta=1e-18)
        self.assertAlmostEqual(periods[1], 400e-12, delta=1e-18)

    def test_too_few_edges_fails(self):
        with self.assertRaises(BenchError):
            settle.window_periods(self.edges, [(0.1e-9, 0.45e-9)])
        with self.assertRaises(BenchError):
            settle.window_periods([], [(0, 1e-9)])

    def test_garbled_edges_fail(self):
        with self.assertRaises(BenchError):
            settle.window_periods(self.edges[:5] + [math.nan], [(0, 1e-9)])
        with self.assertRaises(BenchError):
            settle.window_periods(list(reversed(self.edges)), [(0, 1e-9)])


class CodeErrors(unittest.TestCase):
    def exact(self):
        return {(fine, dither): settle.table_period(PERIODS, fine, dither, 0.5) for dither in (0, 1)
                for fine in range(64)}

    def test_exact_model_reads_zero(self):
        error, _, _ = settle.code_errors(self.exact(), PERIODS, 0.5)
        self.assertAlmostEqual(error, 0, places=9)

    def test_half_unit_slow_found_with_its_sign_and_code(self):
        measured = self.exact()
        measured[(30, 1)] += 0.5 * (PERIODS[30] - PERIODS[31])
        self.assertEqual(settle.code_errors(measured, PERIODS, 0.5)[1:], (30, 1))
        self.assertAlmostEqual(settle.code_errors(measured, PERIODS, 0.5)[0], 0.5, places=6)
        measured[(30, 1)] -= 1.0 * (PERIODS[30] - PERIODS[31])
        self.assertAlmostEqual(settle.code_errors(measured, PERIODS, 0.5)[0], -0.5, places=6)

    def test_worst_in_either_order(self):
        unit = PERIODS[5] - PERIODS[6]
        for first, second in ((0.1, -0.3), (-0.3, 0.1)):
            measured = self.exact()
            measured[(5, 0)] += first * unit
            measured[(6, 0)] += second * (PERIODS[6] - PERIODS[7])
            self.assertAlmostEqual(settle.code_errors(measured, PERIODS, 0.5)[0], -0.3, places=6)

    def test_dither_read_as_a_whole_code_is_seen(self):
        measured = {(fine, 1): settle.table_period(PERIODS, fine, 1, 1.0) for fine in range(64)}
        self.assertAlmostEqual(abs(settle.code_errors(measured, PERIODS, 0.5)[0]), 0.5, places=3)

    def test_no_periods_fails(self):
        with self.assertRaises(BenchError):
            settle.code_errors({}, PERIODS, 0.5)


class StepErrors(unittest.TestCase):
    def test_exact_steps(self):
        error, _ = settle.step_errors(dict(enumerate(PERIODS)), PERIODS)
        self.assertAlmostEqual(error, 0, places=9)

    def test_doubled_step_found(self):
        measured = {fine: period - (PERIODS[40] - PERIODS[41]) * (fine > 40) for fine, period in enumerate(PERIODS)}
        error, fine = settle.step_errors(measured, PERIODS)
        self.assertAlmostEqual(error, 1.0, places=6)
        self.assertEqual(fine, 40)

    def test_missing_code_fails(self):
        measured = dict(enumerate(PERIODS))
        del measured[12]
        with self.assertRaises(BenchError):
            settle.step_errors(measured, PERIODS)


class TriggerDelays(unittest.TestCase):
    triggers = [index * 200e-12 for index in range(10)]
    targets = [25e-12 + index * 800e-12 for index in range(2)]

    def test_known_delay(self):
        delays = settle.trigger_delays(self.triggers, self.targets, 200e-12)
        self.assertEqual(len(delays), 2)
        for delay in delays:
            self.assertAlmostEqual(delay, 25e-12, delta=1e-18)

    def test_swapped_edges_read_the_rest_of_the_period(self):
        delays = settle.trigger_delays([25e-12, 225e-12, 425e-12], [400e-12], 200e-12)
        self.assertAlmostEqual(delays[0], 175e-12, delta=1e-18)

    def test_target_past_the_trigger_period_fails(self):
        with self.assertRaises(BenchError):
            settle.trigger_delays([0.0], [250e-12], 200e-12)

    def test_missing_or_garbled_edges_fail(self):
        with self.assertRaises(BenchError):
            settle.trigger_delays(self.triggers, [], 200e-12)
        with self.assertRaises(BenchError):
            settle.trigger_delays([100e-12], [50e-12], 200e-12)
        with self.assertRaises(BenchError):
            settle.trigger_delays(self.triggers, [math.nan], 200e-12)


class RampTimes(unittest.TestCase):
    def test_known_ramps(self):
        times = settle.ramp_times([1e-9, 2e-9], [0.5e-9, 1e-9 + 12e-12, 2e-9 + 9e-12], 100e-12)
        self.assertAlmostEqual(times[0], 12e-12, delta=1e-18)
        self.assertAlmostEqual(times[1], 9e-12, delta=1e-18)

    def test_missing_or_late_end_fails(self):
        with self.assertRaises(BenchError):
            settle.ramp_times([1e-9], [0.9e-9], 100e-12)
        with self.assertRaises(BenchError):
            settle.ramp_times([1e-9], [1.2e-9], 100e-12)
        with self.assertRaises(BenchError):
            settle.ramp_times([], [1e-9], 100e-12)
        with self.assertRaises(BenchError):
            settle.ramp_times([math.nan], [1e-9], 100e-12)


class HighCycles(unittest.TestCase):
    def test_known_count_with_a_last_rise_left_out(self):
        rises = [0.0, 4e-9, 8e-9]
        falls = [1.62e-9, 5.61e-9]
        self.assertEqual(settle.high_cycles(rises, falls, 0.8e-9), 2)

    def test_count_that_changes_or_is_not_whole_fails(self):
        with self.assertRaises(BenchError):
            settle.high_cycles([0.0, 4e-9], [1.6e-9, 6.4e-9], 0.8e-9)
        with self.assertRaises(BenchError):
            settle.high_cycles([0.0], [2.0e-9], 0.8e-9)

    def test_no_fall_fails(self):
        with self.assertRaises(BenchError):
            settle.high_cycles([1e-9], [0.5e-9], 0.8e-9)


class DividerParameters(unittest.TestCase):
    def test_model_reproduces_the_mid_rail_delays(self):
        values = settle.divider_parameters(TIMING)
        # the bridge's 1 ps and half the 1 ps div4 edge, or the bridge, divider and half the linear ramp
        self.assertAlmostEqual(values["prescaler_rise_delay"], 20.5e-12, delta=1e-18)
        self.assertAlmostEqual(values["prescaler_fall_delay"], 22.5e-12, delta=1e-18)
        self.assertAlmostEqual(values["counter_div_rise"], 15e-12, delta=1e-18)
        self.assertAlmostEqual(values["counter_div_b_fall"], 10e-12, delta=1e-18)
        self.assertAlmostEqual(values["counter_div_rise_delay"], 31e-12 - 2e-12 - 7.5e-12, delta=1e-18)
        self.assertAlmostEqual(values["counter_div_b_fall_delay"], 32e-12 - 2e-12 - 5e-12, delta=1e-18)
        self.assertEqual(values["counter_high_cycles"], 2)

    def test_delay_shorter_than_the_bridges_fails(self):
        with self.assertRaises(BenchError):
            settle.divider_parameters(dict(TIMING, prescaler_rise=2.4e-12))
        with self.assertRaises(BenchError):
            settle.divider_parameters(dict(TIMING, div_rise=10.4e-12))
        with self.assertRaises(BenchError):
            settle.divider_parameters(dict(TIMING, div_fall=math.nan))


class CompareTiming(unittest.TestCase):
    def test_worst_delay_and_edge(self):
        for first, second in ((0.1e-12, -0.3e-12), (-0.3e-12, 0.1e-12)):
            model = dict(TIMING, div_rise=TIMING["div_rise"] + first, div_b_fall=TIMING["div_b_fall"] + second,
                         div_fall_time=TIMING["div_fall_time"] * 1.02)
            (delay, _), (edge, name) = settle.compare_timing(model, TIMING)
            self.assertAlmostEqual(delay, -0.3e-12, delta=1e-18)
            self.assertAlmostEqual(edge, 0.15e-12, delta=1e-18)
            self.assertEqual(name, "div_fall_time")

    def test_other_high_time_fails(self):
        with self.assertRaises(BenchError):
            settle.compare_timing(dict(TIMING, high_cycles=3), TIMING)


class MeanOf(unittest.TestCase):
    def test_mean_and_spread(self):
        self.assertAlmostEqual(settle.mean_of([20e-12, 20.2e-12], "x", 0.5e-12), 20.1e-12, delta=1e-18)
        with self.assertRaises(BenchError):
            settle.mean_of([20e-12, 21e-12], "x", 0.5e-12)


class LockRule(unittest.TestCase):
    def test_lock(self):
        self.assertTrue(settle.locked_from(0, 1, 0, 4e-12))

    def test_each_failure(self):
        self.assertFalse(settle.locked_from(1, 1, 0, 4e-12))
        self.assertFalse(settle.locked_from(0, 0, 0, 4e-12))
        self.assertFalse(settle.locked_from(0, 1, 1, 4e-12))
        self.assertFalse(settle.locked_from(0, 1, 0, 21e-12))

    def test_garbled_figures_fail(self):
        for figures in ((math.nan, 1, 0, 1e-12), (0, -1, 0, 1e-12), (0, 1, 0, math.inf), (0, 1, None, 1e-12)):
            with self.assertRaises(BenchError):
                settle.locked_from(*figures)


class ProbeCodes(unittest.TestCase):
    def bench(self, fine, dither):
        means = {"v(fine_units)": fine, "v(dither)": dither}
        return types.SimpleNamespace(vdd=0.7, measure=lambda *arguments: {"mean": means[arguments[3]]})

    def test_held_code_and_dither_share(self):
        self.assertEqual(settle.probe_codes(self.bench(27.0, 0.7), "wave.txt", 0), (27, 1.0))
        fine, share = settle.probe_codes(self.bench(27.004, 0.21), "wave.txt", 0)
        self.assertEqual(fine, 27)
        self.assertAlmostEqual(share, 0.3, places=12)

    def test_moving_or_garbled_code_fails(self):
        for fine, dither in ((27.5, 0.0), (64.0, 0.0), (math.nan, 0.0), (27.0, 0.9), (27.0, math.nan)):
            with self.assertRaises(BenchError):
                settle.probe_codes(self.bench(fine, dither), "wave.txt", 0)


class DitheredPeriod(unittest.TestCase):
    def test_mean_frequency_of_the_two_codes(self):
        low = PERIODS[20]
        high = settle.table_period(PERIODS, 20, 1, 0.5)
        self.assertEqual(settle.dithered_period(PERIODS, 20, 0.0, 0.5), low)
        self.assertAlmostEqual(settle.dithered_period(PERIODS, 20, 1.0, 0.5), high, delta=1e-24)
        self.assertAlmostEqual(settle.dithered_period(PERIODS, 20, 0.25, 0.5), 1 / (0.75 / low + 0.25 / high),
                               delta=1e-24)

    def test_share_outside_fails(self):
        with self.assertRaises(BenchError):
            settle.dithered_period(PERIODS, 20, 1.5, 0.5)


class Decks(unittest.TestCase):
    def test_titles_and_parameters(self):
        for name in ("settle_divider", "settle_models"):
            lines = (fit.DECKS / f"{name}.sp").read_text().splitlines()
            self.assertTrue(lines[0].startswith(name))
            self.assertEqual(lines[-1].lower(), ".end")
        with self.assertRaises(BenchError):
            fit.fill("settle_divider", {"no_such_value": 1})


if __name__ == "__main__":
    unittest.main()
