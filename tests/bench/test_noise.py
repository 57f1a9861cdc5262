import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import noise  # noqa: E402
from common import BenchError  # noqa: E402

PERIOD = 200e-12


def ring_edges(count, steps, kicks, drift=0.0):
    """Rising edges of a ring with a slow period drift and a timing step after every kick."""
    index = numpy.arange(count)
    edges = 1e-9 + PERIOD * index + drift * (index / count) ** 2
    for kick, step in zip(kicks, steps):
        edges = edges + step * (edges > kick)
    return edges


class EdgeShifts(unittest.TestCase):
    kicks = [1e-9 + 10.3 * PERIOD, 1e-9 + 20.7 * PERIOD, 1e-9 + 31.1 * PERIOD]
    steps = [0.8e-12, -0.3e-12, 0.5e-12]

    def test_steps_and_signs(self):
        edges = ring_edges(45, self.steps, self.kicks, drift=2e-12)
        found, clean, residual = noise.edge_shifts(edges, self.kicks, 1.5 * PERIOD)
        numpy.testing.assert_allclose(found, self.steps, atol=1e-16)
        self.assertLess(residual, 1e-16)
        numpy.testing.assert_allclose(clean[:5], edges[:5], atol=1e-16)

    def test_phases(self):
        edges = ring_edges(45, self.steps, self.kicks)
        found, clean, _ = noise.edge_shifts(edges, self.kicks, 1.5 * PERIOD)
        # each phase is read from the preceding edge, which the earlier kicks have moved
        expected = [0.3, (0.7 * PERIOD - 0.8e-12) / PERIOD, (0.1 * PERIOD - 0.5e-12) / PERIOD]
        numpy.testing.assert_allclose(noise.kick_phases(clean, found, self.kicks), expected, atol=1e-9)

    def test_guard_leaves_out_the_edge_ahead_of_a_kick(self):
        # a kick just after an edge that it already moves by half its step, as out lags its ring node
        kicks = [1e-9 + 10.3 * PERIOD, 1e-9 + 20.02 * PERIOD, 1e-9 + 31.1 * PERIOD]
        edges = ring_edges(45, self.steps, kicks)
        edges[20] += self.steps[1] / 2
        _, _, residual = noise.edge_shifts(edges, kicks, 1.5 * PERIOD)
        self.assertGreater(residual, 1e-14)
        found, _, residual = noise.edge_shifts(edges, kicks, 1.5 * PERIOD, guard=0.2 * PERIOD)
        numpy.testing.assert_allclose(found, self.steps, atol=1e-16)
        self.assertLess(residual, 1e-16)

    def test_bad_input_fails(self):
        edges = ring_edges(45, self.steps, self.kicks)
        with self.assertRaises(BenchError):
            noise.edge_shifts(edges[::-1], self.kicks, 1.5 * PERIOD)
        with self.assertRaises(BenchError):
            noise.edge_shifts(edges, [self.kicks[0], self.kicks[0] + 0.5 * PERIOD], 1.5 * PERIOD)
        with self.assertRaises(BenchError):
            noise.edge_shifts(edges[:8], self.kicks, 1.5 * PERIOD)


class RailSteps(unittest.TestCase):
    def test_decaying_steps(self):
        tau = 5e-9
        edges = 1e-9 + PERIOD * numpy.arange(151)
        midpoints = (edges[1:] + edges[:-1]) / 2
        kicks = [4.03e-9, 9.1e-9, 17.3e-9]
        steps = [40e-6, 10e-6, 25e-6]
        means = 0.46 + 1e-4 * (midpoints / midpoints[-1])
        for kick, step in zip(kicks, steps):
            means = means + numpy.where(midpoints > kick, step * numpy.exp(-(midpoints - kick) / tau), 0.0)
        numpy.testing.assert_allclose(noise.rail_steps(edges, means, kicks, tau)[0], steps, atol=1e-9)
        settling = 2e-4 * numpy.exp(-(midpoints - edges[0]) / tau)
        found = noise.rail_steps(edges, means + settling, [edges[0]] + kicks, tau)[0]
        numpy.testing.assert_allclose(found, [2e-4] + steps, atol=1e-9)
        for guess in (3e-9, 9e-9):
            fitted = noise.rail_time_constant(edges, means + settling, [edges[0]] + kicks, guess)
            self.assertAlmostEqual(fitted / tau, 1.0, places=4)
        with self.assertRaises(BenchError):
            noise.rail_time_constant(edges, means + settling, [edges[0]] + kicks, 50e-9)
        with self.assertRaises(BenchError):
            noise.rail_steps(edges[:-1], means, kicks, tau)

    def test_tail_is_slope_times_integral(self):
        tau, slope, step = 5e-9, -0.036, 1e-3
        tails = noise.rail_tails([0.0, 1e-9, 1.0], [0.5e-9], [step], tau, slope)
        self.assertEqual(tails[0], 0.0)
        self.assertAlmostEqual(tails[1] / (slope * step * tau * (1 - math.exp(-0.1))), 1.0, places=12)
        self.assertAlmostEqual(tails[2] / (slope * step * tau), 1.0, places=12)
        self.assertLess(tails[2], 0.0)

    def test_cycle_means(self):
        time = numpy.linspace(0, 1e-9, 1001)
        value = 0.4 + 0.1 * numpy.sin(2 * math.pi * time / PERIOD) + 1e6 * time
        edges = [0.0, PERIOD, 2 * PERIOD + 0.3e-12]
        means = noise.cycle_means(time, value, edges)
        self.assertAlmostEqual(means[0], 0.4 + 1e6 * PERIOD / 2, places=6)
        with self.assertRaises(BenchError):
            noise.cycle_means(time, value, [0.0, 2e-9])
        with self.assertRaises(BenchError):
            noise.cycle_means(time, value[:-1], edges)


class RailFit(unittest.TestCase):
    high = {"rail": 0.470, "drift": -1e-3, "freq": 5.13e9, "header": 1.1e-3}
    low = {"rail": 0.455, "drift": 2e-3, "freq": 4.85e9, "header": 1.0e-3}

    def test_settled_point_and_sensitivity(self):
        fit = noise.rail_fit(0.475, self.high, 0.455, self.low, 40e-12)
        self.assertAlmostEqual(fit["rail"], 0.465, places=12)
        self.assertAlmostEqual(fit["preset"], 0.455 + 2 / 3 * 0.020, places=12)
        self.assertAlmostEqual(fit["header"], 1.0e-3 + 2 / 3 * 0.1e-3, places=15)
        relaxation = 3e-3 / (noise.dco.WINDOW / 2) / 0.015
        self.assertAlmostEqual(fit["rail_time_constant_s"] * relaxation, 1.0, places=12)
        slope = (1 / 5.13e9 - 1 / 4.85e9) / 0.015
        period = 1 / 4.85e9 + slope * 0.010
        self.assertAlmostEqual(fit["period"] / period, 1.0, places=12)
        self.assertAlmostEqual(fit["rail_s_per_c"] / (slope / (40e-12 * relaxation) / period), 1.0, places=12)
        self.assertLess(fit["rail_s_per_c"], 0.0)

    def test_runs_that_do_not_relax_fail(self):
        with self.assertRaises(BenchError):
            noise.rail_fit(0.475, dict(self.high, drift=3e-3), 0.455, self.low, 40e-12)
        with self.assertRaises(BenchError):
            noise.rail_fit(0.475, self.low, 0.455, self.high, 40e-12)


class Fourier(unittest.TestCase):
    def test_recovers_a_known_function(self):
        phases = (numpy.arange(16) * 0.618) % 1.0
        values = 300 * numpy.cos(2 * math.pi * phases) - 100 * numpy.sin(4 * math.pi * phases) + 20
        fitted = noise.fourier_fit(phases, values)
        numpy.testing.assert_allclose(fitted([0.0, 0.25, 0.5]), [320, 20, -280], atol=1e-6)

    def test_too_few_samples_fail(self):
        with self.assertRaises(BenchError):
            noise.fourier_fit([0.1, 0.2, 0.3], [1.0, 2.0, 3.0])
        with self.assertRaises(BenchError):
            noise.fourier_fit(numpy.full(16, 0.2), numpy.arange(16.0))

    def test_bunched_phases_fail(self):
        phases = numpy.linspace(0.9, 1.3, 16) % 1.0
        self.assertAlmostEqual(noise.largest_gap(phases), 0.6, places=9)
        self.assertAlmostEqual(noise.largest_gap(phases[::-1]), 0.6, places=9)
        with self.assertRaises(BenchError):
            noise.fourier_fit(phases, numpy.arange(16.0))


class Combination(unittest.TestCase):
    def test_white_period_variance(self):
        # h = 100 s/C, S = 1e-22 A^2/Hz one-sided, T = 200 ps: T h^2 S / 2
        variance = noise.white_period_variance(numpy.full(8, 100.0), numpy.full(8, 1e-22), PERIOD)
        self.assertAlmostEqual(variance / 1e-28, 1.0, places=12)
        half = noise.white_period_variance(numpy.array([100.0, 0.0]), numpy.full(2, 1e-22), PERIOD)
        self.assertAlmostEqual(half / 0.5e-28, 1.0, places=12)

    def test_stationary_matches_white_for_zero_mean(self):
        grid = numpy.arange(32) / 32
        h = 300 * numpy.cos(2 * math.pi * grid) + 100 * numpy.sin(4 * math.pi * grid)
        white = noise.white_period_variance(h, numpy.full(32, 1e-22), PERIOD)
        stationary = noise.stationary_period_variance(h, 1 / PERIOD, lambda frequency: 1e-22)
        self.assertAlmostEqual(stationary / white, 1.0, places=9)

    def test_stationary_reads_the_harmonic(self):
        grid = numpy.arange(32) / 32
        h = 300 * numpy.cos(4 * math.pi * grid)
        spectrum = {2 / PERIOD: 4e-22}
        variance = noise.stationary_period_variance(h, 1 / PERIOD, lambda frequency: spectrum.get(frequency, 0.0))
        self.assertAlmostEqual(variance / (PERIOD * 300 ** 2 / 2 * 4e-22 / 2), 1.0, places=9)

    def test_bad_samples_fail(self):
        with self.assertRaises(BenchError):
            noise.white_period_variance([1.0, 2.0], [1e-22], PERIOD)
        with self.assertRaises(BenchError):
            noise.white_period_variance([1.0], [-1e-22], PERIOD)
        with self.assertRaises(BenchError):
            noise.flicker_weight([1.0], [-1e-16])
        with self.assertRaises(BenchError):
            noise.stationary_period_variance(numpy.ones(4), 5e9, lambda frequency: 1e-22)

    def test_flicker(self):
        weight = noise.flicker_weight([100.0, -100.0, 300.0, 100.0], [1e-16, 1e-16, 4e-16, 0.0])
        self.assertAlmostEqual(weight / (100e-8 + -100e-8 + 600e-8) * 4, 1.0, places=12)
        ratio = noise.flicker_phase_noise(1e-9, 5e9, 1e6)
        self.assertAlmostEqual(ratio / (25e18 * 1e-18 / 2e18), 1.0, places=12)

    def test_white_phase_noise_and_decibels(self):
        ratio = noise.white_phase_noise((0.1e-12) ** 2, 5e9, 1e6)
        self.assertAlmostEqual(ratio / (125e27 * 1e-26 / 1e12), 1.0, places=12)
        self.assertAlmostEqual(noise.decibels(1e-9), -90.0, places=12)
        self.assertAlmostEqual(noise.decibels(2e-10), -96.98970004336019, places=9)
        with self.assertRaises(BenchError):
            noise.decibels(0.0)
        with self.assertRaises(BenchError):
            noise.white_phase_noise(-1.0, 5e9, 1e6)

    def test_integrated_jitter(self):
        variance, frequency = (0.1e-12) ** 2, 5e9
        expected = math.sqrt(2 * frequency ** 3 * variance * (1 / 1e4 - 1 / 125e6)) / (2 * math.pi * frequency)
        self.assertAlmostEqual(noise.integrated_jitter(variance, 0.0, frequency) / expected, 1.0, places=12)
        self.assertGreater(noise.integrated_jitter(variance, 1e-9, frequency), expected)

    def test_shares(self):
        self.assertEqual(noise.shares({"a": 1.0, "b": 3.0}), {"a": 0.25, "b": 0.75})
        with self.assertRaises(BenchError):
            noise.shares({"a": 0.0})


class ShapedNoise(unittest.TestCase):
    frequency = numpy.geomspace(1e3, 1e9, 61)

    def test_lorentzian_and_lowpass(self):
        self.assertAlmostEqual(noise.lorentzian(0.0, 1e6) * math.pi * 1e6 / 2, 1.0, places=12)
        self.assertAlmostEqual(noise.lorentzian(1e6, 1e6) * math.pi * 1e6, 1.0, places=12)
        tau = 1 / (2 * math.pi * 30e6)
        self.assertAlmostEqual(noise.rail_lowpass(30e6, tau), 0.5, places=12)
        self.assertEqual(noise.fm_corners().size, 25)
        self.assertAlmostEqual(noise.fm_corners()[-1] / 1e9, 1.0, places=9)

    def test_nonnegative_least_squares(self):
        matrix = numpy.array([[1.0, 0.0], [0.0, 1.0], [1.0, 1.0]])
        numpy.testing.assert_allclose(noise.nonnegative_least_squares(matrix, [2.0, 1.0, 3.0]), [2.0, 1.0], atol=1e-12)
        # the free solution would set the second term negative, so it is held at zero
        numpy.testing.assert_allclose(noise.nonnegative_least_squares(matrix, [2.0, -1.0, 1.0]), [1.5, 0.0], atol=1e-12)
        numpy.testing.assert_allclose(noise.nonnegative_least_squares(matrix, [-2.0, -1.0, -3.0]), [0.0, 0.0])

    def test_fit_recovers_known_processes(self):
        corners = noise.fm_corners()
        known = numpy.zeros(corners.size)
        known[0], known[12], known[19] = 5e-9, 1e-11, 2e-9
        variances, worst = noise.fit_processes(self.frequency, noise.processes_density(known, self.frequency))
        numpy.testing.assert_allclose(variances, known, rtol=1e-6, atol=1e-16)
        self.assertLess(abs(worst), 1e-6)

    def test_fit_of_flicker_and_filtered_white(self):
        # 1/f plus a white level behind a 30 MHz pole: the grid of four corners a decade holds both closely
        density = 1e-12 / self.frequency + 2e-17 * noise.rail_lowpass(self.frequency, 1 / (2 * math.pi * 30e6))
        variances, worst = noise.fit_processes(self.frequency, density)
        self.assertLess(abs(worst), 0.1)
        self.assertTrue(numpy.all(variances >= 0))

    def test_fit_reports_its_worst_error_with_sign(self):
        # a density that steps down by 10 inside the band cannot be followed, and the fit says so
        density = numpy.where(self.frequency < 1e6, 1e-14, 1e-15)
        _, worst = noise.fit_processes(self.frequency, density)
        self.assertGreater(abs(worst), 0.2)
        _, other = noise.fit_processes(self.frequency, numpy.where(self.frequency < 1e6, 1e-15, 1e-14))
        self.assertGreater(abs(other), 0.2)

    def test_fit_bad_input_fails(self):
        density = 1e-12 / self.frequency
        with self.assertRaises(BenchError):
            noise.fit_processes(self.frequency[self.frequency > 1e5], density[self.frequency > 1e5])
        with self.assertRaises(BenchError):
            noise.fit_processes(self.frequency[self.frequency < 1e8], density[self.frequency < 1e8])
        with self.assertRaises(BenchError):
            noise.fit_processes(self.frequency, numpy.where(self.frequency > 1e6, 0.0, density))
        with self.assertRaises(BenchError):
            noise.fit_processes(self.frequency, density[:-1])

    def test_band_variance(self):
        # white FM of 2 f0 sigma^2 is per-cycle jitter sigma, and 1/f FM of h is flicker weight sqrt(h)
        carrier, sigma, h = 5e9, 100e-15, 1e-12
        flat = numpy.full(self.frequency.size, 2 * carrier * sigma ** 2)
        self.assertAlmostEqual(noise.band_variance(self.frequency, flat, carrier) /
                               noise.integrated_jitter(sigma ** 2, 0.0, carrier) ** 2, 1.0, places=4)
        self.assertAlmostEqual(noise.band_variance(self.frequency, h / self.frequency, carrier) /
                               noise.integrated_jitter(0.0, math.sqrt(h), carrier) ** 2, 1.0, places=4)
        with self.assertRaises(BenchError):
            noise.band_variance(self.frequency[self.frequency > 1e5], flat[self.frequency > 1e5], carrier)
        with self.assertRaises(BenchError):
            noise.band_variance(self.frequency, -flat, carrier)


class Linearity(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertAlmostEqual(noise.worst_linearity([110.0, 80.0], [100.0, 100.0], 100.0), 0.8)
        self.assertAlmostEqual(noise.worst_linearity([80.0, 110.0], [100.0, 100.0], 100.0), 0.8)
        self.assertAlmostEqual(noise.worst_linearity([-130.0, 95.0], [-100.0, 100.0], 100.0), 1.3)

    def test_small_sensitivity_is_not_judged(self):
        self.assertAlmostEqual(noise.worst_linearity([50.0, 101.0], [10.0, 100.0], 100.0), 1.01)
        with self.assertRaises(BenchError):
            noise.worst_linearity([50.0], [10.0], 100.0)


class Spectra(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_white_and_flicker(self):
        frequency = numpy.logspace(3, 9, 7)
        white, flicker = noise.white_and_flicker(frequency, 2e-22 + 3e-16 / frequency, 1e9, 1e3)
        self.assertAlmostEqual(white / 2e-22, 1.0, places=9)
        self.assertAlmostEqual(flicker / 3e-16, 1.0, places=9)
        flat = noise.white_and_flicker(frequency, 1e-25 * (1 + 1e-6 * numpy.log10(frequency)), 1e9, 1e3)
        self.assertEqual(flat[1], 0.0)
        with self.assertRaises(BenchError):
            noise.white_and_flicker(frequency, 1e-22 * frequency, 1e9, 1e3)
        with self.assertRaises(BenchError):
            noise.spectrum_at(frequency, 2e-22 + 0 * frequency, 1e10)

    def test_read_spectrum(self):
        path = self.write(" frequency onoise_spectrum\n 1e3 2e-10\n 1e9 1e-11\n")
        frequency, psd = noise.read_spectrum(path)
        numpy.testing.assert_allclose(psd, [4e-20, 1e-22])
        for text in (" 1e3 2e-10\n 1e9 x\n", " 1e3 2e-10\n", " 1e9 2e-10\n 1e3 1e-11\n", ""):
            with self.assertRaises(BenchError):
                noise.read_spectrum(self.write(text))
        with self.assertRaises(BenchError):
            noise.read_spectrum("/nonexistent/spectrum.txt")

    def test_read_columns(self):
        columns = noise.read_columns(self.write(" time v(out)\n 0 0.1\n 1e-12 0.2\n"))
        numpy.testing.assert_allclose(columns["v(out)"], [0.1, 0.2])
        with self.assertRaises(BenchError):
            noise.read_columns(self.write(" time v(out)\n 0 0.1\n 1e-12\n"))
        with self.assertRaises(BenchError):
            noise.read_columns("/nonexistent/wave.txt")


class Netlist(unittest.TestCase):
    netlist = """.subckt dco vdd vss vbp
Nhead vr vbp vdd vdd pmos_lvt l=40n nfin=480 $ header
Crail vr vss {40p*cscale} $ rail
Nring1n n1 n3 vss vss nmos_lvt l=20n nfin=130
.ends dco
"""

    def test_sizes(self):
        self.assertEqual(noise.device_sizes(self.netlist, "Nhead"), ("40n", 480))
        self.assertEqual(noise.device_sizes(self.netlist, "Nring1n"), ("20n", 130))
        self.assertAlmostEqual(noise.rail_capacitance(self.netlist, 1.2), 48e-12)
        with self.assertRaises(BenchError):
            noise.device_sizes(self.netlist, "Nring1p")
        with self.assertRaises(BenchError):
            noise.rail_capacitance(self.netlist.replace("Crail", "Cother"), 1.0)

    def test_present_elements(self):
        present = noise.present_elements({"band4": 1, "band3": 0, "band2": 0, "band1": 1, "band0": 1,
                                          "fine9": 1, "fine3": 0, "fine0": 0, "dither": 0})
        self.assertEqual(present["n2"], ["band3", "band2"])
        self.assertEqual(present["n1"], ["band3", "band2", "fine9", "fine0", "fine0"])


class Schedule(unittest.TestCase):
    def test_phases_spread_and_doubles(self):
        kicks, params, stop = noise.kick_schedule(PERIOD, 1e-9)
        self.assertEqual(len(kicks), 3 * noise.KICKS_PER_NODE + noise.DOUBLE_KICKS)
        n1 = [time for time, node, charge in kicks if node == "n1" and abs(charge) == 1.0]
        for scale in (1.0, 1.0007, 0.9993):
            phases = numpy.sort(((numpy.array(n1) - 1e-9) / (PERIOD * scale)) % 1.0)
            self.assertLess(numpy.max(numpy.diff(numpy.concatenate([phases, [phases[0] + 1]]))), 0.1)
        self.assertEqual(sum(charge for _, _, charge in kicks), 0.0)
        doubles = [time for time, node, charge in kicks if abs(charge) == 2.0]
        numpy.testing.assert_allclose(numpy.diff(doubles) / PERIOD % 1.0, 0.25, atol=1e-9)
        with self.assertRaises(BenchError):
            noise.kick_schedule(PERIOD, 1e-9, kicks_per_node=15)
        self.assertGreater(stop, max(time for time, _, _ in kicks) + PERIOD)


if __name__ == "__main__":
    unittest.main()
