import math
import statistics
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import fit  # noqa: E402
from common import BenchError  # noqa: E402

# a ring whose period grows with the load left in: 110 ps with every element out, 2.9 ps a band unit,
# 0.17 ps a fine unit, with small bend and cross terms and a 0.1 ps error on band bit 4
KNOWN = [110e-12, 0.0, 0.0, 0.0, 0.0, 0.1e-12, 0.004e-12, 0.0001e-12, 0.17e-12, 0.0005e-12, 0.0002e-12,
         0.00001e-12]
for bit in range(5):
    KNOWN[1 + bit] += 2.9e-12 * (1 << bit)


def synthetic(codes, coefficients=KNOWN):
    return [(band, fine, fit.fitted_period(coefficients, band, fine)) for band, fine in codes]


CODES = fit.ANCHOR_POINTS + fit.FIT_POINTS + [(19, 31)]


class DcoStep(unittest.TestCase):
    def test_a_hundredth_of_the_period_between_the_bounds(self):
        self.assertAlmostEqual(fit.dco_step(1 / 6e9), 1e-12 / 0.6, delta=1e-16)
        self.assertEqual(fit.dco_step(1 / 4e9), 2e-12)
        self.assertEqual(fit.dco_step(20e-12), 0.5e-12)


class PeriodFit(unittest.TestCase):
    def test_known_table_recovered(self):
        coefficients = fit.fit_periods(synthetic(CODES))
        table = fit.period_table(coefficients)
        for band, fine in ((0, 0), (5, 40), (19, 27), (31, 63)):
            expected = fit.fitted_period(KNOWN, band, fine)
            self.assertAlmostEqual(table[(band, fine)] / expected, 1, places=9)
        self.assertAlmostEqual(fit.worst_error(coefficients, synthetic(CODES))[0], 0, places=7)

    def test_known_fine_step(self):
        # one fine unit up at band 19, fine 31: 0.17 + 0.0005 * 12 + 0.0002 * (2 * 32 - 1) + 0.00001 * 144 ps
        step = fit.fine_step(KNOWN, 19, 31)
        self.assertAlmostEqual(step * 1e12, 0.17 + 0.0005 * 12 + 0.0002 * 63 + 0.00001 * 144, places=9)

    def test_factor_of_two_is_seen(self):
        doubled = list(KNOWN)
        doubled[8] *= 2
        coefficients = fit.fit_periods(synthetic(CODES))
        error, band, fine = fit.worst_error(coefficients, synthetic(CODES, doubled))
        # twice the fine load reads short, most at fine 0
        self.assertLess(error, -1.0)
        self.assertEqual(fine, 0)

    def test_swapped_fine_sign_fails(self):
        swapped = list(KNOWN)
        swapped[8] = -swapped[8]
        with self.assertRaises(BenchError):
            fit.period_table(fit.fit_periods(synthetic(CODES, swapped)))

    def test_swapped_band_sign_fails(self):
        swapped = [KNOWN[0] + 100e-12] + [-value for value in KNOWN[1:6]] + KNOWN[6:]
        with self.assertRaises(BenchError):
            fit.period_table(fit.fit_periods(synthetic(CODES, swapped)))

    def test_nearest_code_for_five_gigahertz(self):
        table = fit.period_table(KNOWN)
        band, fine = fit.nearest_code(table, 5e9)
        periods = [table[(band, code)] for code in range(64)]
        self.assertTrue(periods[63] <= 200e-12 <= periods[0])
        self.assertLess(abs(periods[fine] - 200e-12), 0.6 * fit.fine_step(KNOWN, band, min(fine, 62)))


class WorstError(unittest.TestCase):
    def points(self):
        points = synthetic(CODES)
        # the fit reads 0.3 % high at the first point and 0.5 % low at the second
        first, second = points[0], points[1]
        points[0] = (first[0], first[1], first[2] / 1.003)
        points[1] = (second[0], second[1], second[2] / 0.995)
        return points

    def test_worst_in_both_orders(self):
        points = self.points()
        for order in (points, list(reversed(points))):
            error, band, fine = fit.worst_error(KNOWN, order)
            self.assertAlmostEqual(error, -0.5, places=6)
            self.assertEqual((band, fine), points[1][:2])

    def test_left_out_points(self):
        self.assertAlmostEqual(fit.leave_one_out(synthetic(CODES))[0], 0, places=6)
        # a point 1 % off is predicted about 1 % wrong by the fit made without it
        points = synthetic(CODES)
        band, fine, period = points[-1]
        points[-1] = (band, fine, period * 1.01)
        for order in (points, list(reversed(points))):
            error, worst_band, worst_fine = fit.leave_one_out(order)
            self.assertAlmostEqual(error, 100 * (1 / 1.01 - 1), delta=0.05)
            self.assertEqual((worst_band, worst_fine), (band, fine))

    def test_sign_of_the_error(self):
        error, _, _ = fit.worst_error(KNOWN, [self.points()[0]])
        self.assertAlmostEqual(error, 0.3, places=6)


class GarbledPoints(unittest.TestCase):
    def test_bad_points_fail(self):
        good = synthetic(CODES)
        for bad in ((0, 0, math.nan), (0, 0, -1e-12), (32, 0, 1e-10), (0, 64, 1e-10), (0, -1, 1e-10),
                    (1.5, 0, 1e-10), (0, 0, "1e-10"), (0, 0)):
            with self.subTest(bad=bad), self.assertRaises(BenchError):
                fit.fit_periods(good + [bad])

    def test_duplicate_code_fails(self):
        with self.assertRaises(BenchError):
            fit.fit_periods(synthetic(CODES) + synthetic(CODES[:1]))

    def test_too_few_or_one_band_fails(self):
        with self.assertRaises(BenchError):
            fit.fit_periods(synthetic(CODES[:6]))
        with self.assertRaises(BenchError):
            fit.fit_periods(synthetic([(16, fine) for fine in range(0, 64, 4)]))
        with self.assertRaises(BenchError):
            fit.worst_error(KNOWN, [])


class Pushing(unittest.TestCase):
    def test_known_pushing(self):
        nominal = 5e9
        value = fit.pushing(nominal * (1 - 0.0005), nominal, nominal * (1 + 0.0005), 0.693, 0.7, 0.707)
        self.assertAlmostEqual(value, 0.05, places=9)
        falling = fit.pushing(nominal * (1 + 0.0005), nominal, nominal * (1 - 0.0005), 0.693, 0.7, 0.707)
        self.assertAlmostEqual(falling, -0.05, places=9)

    def test_bad_input_fails(self):
        with self.assertRaises(BenchError):
            fit.pushing(5e9, 5e9, 5e9, 0.707, 0.7, 0.693)
        with self.assertRaises(BenchError):
            fit.pushing(math.nan, 5e9, 5e9, 0.693, 0.7, 0.707)
        with self.assertRaises(BenchError):
            fit.pushing(0, 5e9, 5e9, 0.693, 0.7, 0.707)


class Boundary(unittest.TestCase):
    def ramp(self, flip, start=-3e-12, step=0.25e-12, count=25):
        times = [start + index * step for index in range(count)]
        return [(time, 1 if time < flip else 0) for time in times]

    def test_known_flip(self):
        offset, window, bracket = fit.boundary(self.ramp(1.8e-12))
        # the flip lies between the probes at 1.75 and 2.0 ps
        self.assertAlmostEqual(offset, 1.875e-12, places=16)
        self.assertEqual(window, 0.0)
        self.assertAlmostEqual(bracket, 0.25e-12, places=16)
        offset, _, _ = fit.boundary(self.ramp(-1.8e-12))
        self.assertAlmostEqual(offset, -1.875e-12, places=16)

    def test_overlap_in_both_orders(self):
        # rising: early up to 1.0 ps; falling: late down to 0.5 ps, so 0.5 ps of decisions depend on history
        rising = [(time, 1 if time <= 1.0e-12 else 0) for time in (0.0, 0.5e-12, 1.0e-12, 1.5e-12)]
        falling = [(time, 0 if time >= 0.5e-12 else 1) for time in (1.5e-12, 1.0e-12, 0.5e-12, 0.0)]
        for pairs in (rising + falling, falling + rising):
            offset, window, bracket = fit.boundary(pairs)
            self.assertAlmostEqual(window, 0.5e-12, places=16)
            self.assertAlmostEqual(offset, 0.75e-12, places=16)
            self.assertEqual(bracket, 0.0)

    def test_swapped_decision_fails(self):
        swapped = [(time, 1 - early) for time, early in self.ramp(0.0)]
        with self.assertRaises(BenchError):
            fit.boundary(swapped)

    def test_no_flip_or_garbled_fails(self):
        for pairs in ([(time, 1) for time, _ in self.ramp(0.0)], [], [(math.nan, 1), (1e-12, 0)],
                      [(0.0, 2), (1e-12, 0)], [(0.0,)]):
            with self.subTest(pairs=pairs), self.assertRaises(BenchError):
                fit.boundary(pairs)


class CyclePairs(unittest.TestCase):
    period = 4e-9

    def edges(self, offsets, decisions):
        rises = [1e-9 + index * self.period for index in range(len(offsets))]
        falls = [rise + self.period / 2 for rise in rises]
        divs = [rise + offset for rise, offset in zip(rises, offsets)]
        early_rises, early_falls, level = [], [], 0
        for fall, decision in zip(falls, decisions):
            if decision != level:
                (early_rises if decision else early_falls).append(fall + 40e-12)
                level = decision
        return rises, falls, divs, early_rises, early_falls

    def test_known_pairs(self):
        offsets = [-3e-12, -1e-12, 2e-12, 4e-12]
        decisions = [1, 1, 0, 0]
        pairs = fit.cycle_pairs(*self.edges(offsets, decisions), 0, 1e-9, self.period)
        self.assertEqual([early for _, early in pairs], decisions)
        for (time, _), offset in zip(pairs, offsets):
            self.assertAlmostEqual(time, offset, places=18)

    def test_early_read_after_the_fall_not_before(self):
        rises, falls, divs, early_rises, early_falls = self.edges([-3e-12, 3e-12], [1, 0])
        pairs = fit.cycle_pairs(rises, falls, divs, early_rises, early_falls, 0, 1e-9, self.period)
        self.assertEqual([early for _, early in pairs], [1, 0])

    def test_missing_edges_fail(self):
        rises, falls, divs, early_rises, early_falls = self.edges([-3e-12, 3e-12], [1, 0])
        with self.assertRaises(BenchError):
            fit.cycle_pairs(rises, falls, divs[:1], early_rises, early_falls, 0, 1e-9, self.period)
        with self.assertRaises(BenchError):
            fit.cycle_pairs(rises, falls[:1], divs, early_rises, early_falls, 0, 1e-9, self.period)
        with self.assertRaises(BenchError):
            fit.cycle_pairs([], [], [], [], [], 0, 1e-9, self.period)
        with self.assertRaises(BenchError):
            fit.cycle_pairs(rises, falls, [math.nan, divs[1]], early_rises, early_falls, 0, 1e-9, self.period)


class BiasSettle(unittest.TestCase):
    def test_known_settling(self):
        settle = fit.bias_settle(20e-9, 250e-9, 20e-9, 0.7, 0.355, [12e-9, 31e-9, 59.7e-9, 44e-9])
        self.assertAlmostEqual(settle, 39.7e-9, places=15)
        self.assertEqual(fit.bias_settle(20e-9, 250e-9, 20e-9, 0.7, 0.355, []), 0.0)

    def test_no_start(self):
        self.assertIsNone(fit.bias_settle(20e-9, 250e-9, 20e-9, 0.7, 0.69999, []))
        self.assertIsNone(fit.bias_settle(20e-9, 250e-9, 20e-9, 0.7, 0.355, [235e-9]))

    def test_garbled_fails(self):
        with self.assertRaises(BenchError):
            fit.bias_settle(20e-9, 250e-9, 20e-9, 0.7, math.nan, [])
        with self.assertRaises(BenchError):
            fit.bias_settle(240e-9, 250e-9, 20e-9, 0.7, 0.355, [])


class HeldBias(unittest.TestCase):
    def test_known_last_value(self):
        samples = [(0.0, 0.3553), (10e-9, 0.3556), (40e-9, 0.3551)]
        self.assertAlmostEqual(fit.held_bias(0.7, samples), 0.3551, places=12)

    def test_moved_in_both_orders_fails(self):
        # 1.5 mV between the highest and lowest sample, rising first or falling first
        for values in ((0.355, 0.3565, 0.356), (0.3565, 0.355, 0.356)):
            samples = list(zip((0.0, 20e-9, 40e-9), values))
            with self.subTest(values=values), self.assertRaises(BenchError):
                fit.held_bias(0.7, samples)
        self.assertAlmostEqual(fit.held_bias(0.7, list(zip((0.0, 20e-9, 40e-9), (0.355, 0.3559, 0.3555)))),
                               0.3555, places=12)

    def test_zero_current_state_fails(self):
        with self.assertRaises(BenchError):
            fit.held_bias(0.7, [(0.0, 0.6995), (40e-9, 0.6995)])

    def test_garbled_fails(self):
        for samples in ([(0.0, 0.355)], [(0.0, 0.355), (0.0, 0.355)], [(0.0, 0.355), (1e-9, math.nan)], []):
            with self.subTest(samples=samples), self.assertRaises(BenchError):
                fit.held_bias(0.7, samples)


class RailFinder(unittest.TestCase):
    def test_known_settled_value(self):
        # means of 0.470 + 6 mV exp(-t / 5 ns) over three 4 ns windows from 2.5 ns
        tau, level, step = 5e-9, 0.470, 6e-3
        means = [level + step * tau / 4e-9 * (math.exp(-start / tau) - math.exp(-(start + 4e-9) / tau))
                 for start in (2.5e-9, 6.5e-9, 10.5e-9)]
        self.assertAlmostEqual(fit.settled_from_windows(means), level, places=12)
        rising = [2 * level - mean for mean in means]
        self.assertAlmostEqual(fit.settled_from_windows(rising), level, places=12)

    def test_not_geometric_keeps_the_last_mean(self):
        self.assertEqual(fit.settled_from_windows([0.460, 0.462, 0.461]), 0.461)
        self.assertEqual(fit.settled_from_windows([0.460, 0.461, 0.463]), 0.463)

    def test_garbled_fails(self):
        for means in ([0.46, 0.47], [0.46, math.nan, 0.47], []):
            with self.subTest(means=means), self.assertRaises(BenchError):
                fit.settled_from_windows(means)


class WindowMean(unittest.TestCase):
    def test_known_mean_with_uneven_steps(self):
        # a ramp from 0 to 1 V over 10 ns, sampled unevenly, averages 0.75 V over its second half
        times = [0, 2e-9, 5e-9, 5.5e-9, 6e-9, 9e-9, 10e-9]
        samples = [(time, time / 10e-9) for time in times]
        self.assertAlmostEqual(fit.window_mean(samples, 5e-9), 0.75, places=12)
        self.assertAlmostEqual(fit.window_mean(samples, 0), 0.5, places=12)

    def test_garbled_fails(self):
        for samples in ([(0, 1.0)], [(0, 1.0), (0, 2.0), (1e-9, 2.0)], [(0, 1.0), (1e-9, math.nan)],
                        [(2e-9, 1.0), (1e-9, 1.0)]):
            with self.subTest(samples=samples), self.assertRaises(BenchError):
                fit.window_mean(samples, 0)

    def test_last_row(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        table = Path(folder.name) / "nodes.txt"
        table.write_text(" time vbp xbias.vs\n 0 0.7 0\n 2.5e-07 0.355 0.41\n")
        self.assertEqual(fit.read_last_row(table), {"time": 2.5e-07, "vbp": 0.355, "xbias.vs": 0.41})
        table.write_text(" time vbp xbias.vs\n 0 0.7 0\n 2.5e-07 0.355\n")
        with self.assertRaises(BenchError):
            fit.read_last_row(table)
        for garbled in (" time vbp\n 0 0.7?\n", " time vbp\n 0 nan\n", ""):
            table.write_text(garbled)
            with self.subTest(garbled=garbled), self.assertRaises(BenchError):
                fit.read_last_row(table)


class ParameterFile(unittest.TestCase):
    values = {"corner": "tt", "vdd_v": 0.7, "temperature_c": 25, "bias_settle_s": None,
              "detector_offset_s": 1.8e-12, "detector_window_s": 0.1e-12, "dco_dither_unit": 1.0,
              "dco_pushing_dc": 0.03, "dco_pushing_100mhz": 0.06, "dco_fit_error_pct": 0.05,
              "dco_white_jitter_s": 20e-15, "dco_flicker_l1mhz_dbc": -90.0}

    def test_lines(self):
        text = fit.parameter_text(self.values, fit.period_table(KNOWN), ["a comment"])
        lines = text.splitlines()
        self.assertEqual(lines[0], "# a comment")
        self.assertIn("bias_settle_s = none", lines)
        self.assertIn("detector_offset_s = 1.8e-12", lines)
        periods = [line for line in lines if line.startswith("period ")]
        self.assertEqual(len(periods), 32 * 64)
        band, fine, seconds = periods[-1].split()[1:]
        self.assertEqual((band, fine), ("31", "63"))
        self.assertAlmostEqual(float(seconds), KNOWN[0], delta=1e-20)

    def test_missing_or_garbled_fails(self):
        table = fit.period_table(KNOWN)
        for key in ("corner", "dco_white_jitter_s"):
            values = dict(self.values)
            del values[key]
            with self.subTest(key=key), self.assertRaises(BenchError):
                fit.parameter_text(values, table)
        for key, value in (("dco_pushing_dc", math.nan), ("corner", "t t")):
            with self.subTest(key=key), self.assertRaises(BenchError):
                fit.parameter_text(dict(self.values, **{key: value}), table)
        del table[(7, 7)]
        with self.assertRaises(BenchError):
            fit.parameter_text(self.values, table)


class Decks(unittest.TestCase):
    def test_filled_after_the_title(self):
        text = fit.fill("fit_bias", {"supply_scale": 1, "ramp": "10n", "enable": "20n", "stop": "250n"},
                        [".ic v(vbp)=0"], ["header.spice"])
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("fit_bias"))
        self.assertEqual(lines[1:7], [".include header.spice", ".param supply_scale=1", ".param ramp=10n",
                                      ".param enable=20n", ".param stop=250n", ".ic v(vbp)=0"])

    def test_held_bias_deck(self):
        text = fit.fill("fit_bias_held", {"supply_scale": 1, "stop": "40n"}, [".nodeset v(vbp)=0.35"])
        self.assertEqual(text.splitlines()[1:4], [".param supply_scale=1", ".param stop=40n", ".nodeset v(vbp)=0.35"])
        with self.assertRaises(BenchError):
            fit.fill("fit_bias_held", {"ramp": "10n"})

    def test_unknown_parameter_or_deck_fails(self):
        with self.assertRaises(BenchError):
            fit.fill("fit_bias", {"stopp": "250n"})
        with self.assertRaises(BenchError):
            fit.fill("fit_nokit", {})


class FineRuns(unittest.TestCase):
    def test_probes_reach_a_fine_step_beyond_the_coarse_bracket_each_way(self):
        step, cycles = fit.FINE
        for coarse in (-1.3e-12, 2.52e-12):
            runs = dict((name, (start, direction)) for name, start, direction in fit.fine_runs(coarse))
            self.assertEqual(set(runs), {"rising", "falling"})
            for name, (start, direction) in runs.items():
                probes = [start + k * direction for k in range(1, cycles + 1)]
                with self.subTest(name=name, coarse=coarse):
                    self.assertLessEqual(min(probes), coarse - fit.COARSE[0] / 2 - step + 1e-18)
                    self.assertGreaterEqual(max(probes), coarse + fit.COARSE[0] / 2 + step - 1e-18)
            # the rising run steps up from below, the falling run down from above
            self.assertLess(runs["rising"][0], coarse)
            self.assertGreater(runs["rising"][1], 0)
            self.assertGreater(runs["falling"][0], coarse)
            self.assertLess(runs["falling"][1], 0)


CELL = """.subckt cell vdd vss a y dvt_one=0 dvt_two=0
None y a vss vss nmos_lvt l=20n nfin=4 delvtrand={dvt_one} $ four fins
Ntwo y a vdd vdd pmos_lvt l=40n nfin=1 nf=2 delvtrand={dvt_two}
Cy y vss {0.15f*wscale}
.ends cell
"""


class Hooks(unittest.TestCase):
    def test_devices_fins_and_hooks(self):
        self.assertEqual(fit.hooks(CELL), [("None", "dvt_one", 4), ("Ntwo", "dvt_two", 2)])

    def test_missing_hook_or_fins_fails(self):
        for broken in (CELL.replace(" delvtrand={dvt_one}", ""), CELL.replace("nfin=4", "nfin=four"),
                       CELL.replace(" nfin=4", ""), CELL.replace("{dvt_two}", "{dvt_one}"), "* no devices\n"):
            with self.subTest(broken=broken), self.assertRaises(BenchError):
                fit.hooks(broken)


class Draw(unittest.TestCase):
    devices = [("Nwide", "dvt_wide", 4), ("Nnarrow", "dvt_narrow", 1)]

    def test_nominal_is_zero(self):
        self.assertEqual(fit.draw(self.devices, None), {"dvt_wide": 0.0, "dvt_narrow": 0.0})

    def test_seed_one_draws(self):
        # numpy's default generator from seed 1, scaled by 15 and 30 mV
        offsets = fit.draw(self.devices, 1)
        self.assertAlmostEqual(offsets["dvt_wide"], 0.00518376288097179, delta=1e-15)
        self.assertAlmostEqual(offsets["dvt_narrow"], 0.02464854430503475, delta=1e-15)

    def test_fixed_seed_repeats(self):
        self.assertEqual(fit.draw(self.devices, 3), fit.draw(self.devices, 3))
        self.assertNotEqual(fit.draw(self.devices, 3), fit.draw(self.devices, 4))

    def test_sigma_follows_the_fins(self):
        # 30 mV on one fin, 15 mV on four; 2000 seeds put the sample sigma within 5 %
        wide = [fit.draw(self.devices, seed)["dvt_wide"] for seed in range(2000)]
        narrow = [fit.draw(self.devices, seed)["dvt_narrow"] for seed in range(2000)]
        self.assertAlmostEqual(statistics.stdev(wide) / 15e-3, 1, delta=0.05)
        self.assertAlmostEqual(statistics.stdev(narrow) / 30e-3, 1, delta=0.05)
        self.assertAlmostEqual(statistics.mean(wide) / 15e-3, 0, delta=0.1)


if __name__ == "__main__":
    unittest.main()
