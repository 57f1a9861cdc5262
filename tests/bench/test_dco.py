import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import dco  # noqa: E402
from common import BenchError  # noqa: E402


class Curve(unittest.TestCase):
    def test_quadratic_through_three_bands(self):
        values = {band: 0.46 + 1e-4 * band - 3e-6 * band ** 2 for band in (0, 16, 31)}
        for band in (8, 23, 30):
            self.assertAlmostEqual(dco.curve(values, band), 0.46 + 1e-4 * band - 3e-6 * band ** 2, places=12)

    def test_nearest_third_band_is_taken(self):
        # a kink beyond the far side must not reach a point between the near pair
        values = {0: 0.0, 8: 8.0, 16: 16.0, 31: 100.0}
        self.assertAlmostEqual(dco.curve(values, 4), 4.0, places=12)
        values = {0: 100.0, 15: 15.0, 23: 23.0, 31: 31.0}
        self.assertAlmostEqual(dco.curve(values, 27), 27.0, places=12)

    def test_linear_with_two_bands(self):
        self.assertAlmostEqual(dco.curve({0: 1.0, 16: 3.0}, 4), 1.5, places=12)
        self.assertAlmostEqual(dco.curve({0: 3.0, 16: 1.0}, 4), 2.5, places=12)

    def test_outside_the_settled_bands_fails(self):
        with self.assertRaises(BenchError):
            dco.curve({4: 1.0, 16: 2.0}, 2)
        with self.assertRaises(BenchError):
            dco.curve({4: 1.0, 16: 2.0}, 16)


class SettledRail(unittest.TestCase):
    def test_rail_moves_against_the_drift(self):
        sweep = type("Sweep", (), {"slope": -0.125})()
        self.assertAlmostEqual(dco.settled_rail(sweep, {"preset": 0.464, "drift": 8e-6}), 0.464064, places=12)
        self.assertAlmostEqual(dco.settled_rail(sweep, {"preset": 0.464, "drift": -8e-6}), 0.463936, places=12)


class Filled(unittest.TestCase):
    def deck(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "point.sp"
        path.write_text(text)
        return path

    def test_lines_go_below_the_title(self):
        path = self.deck("point deck\nv1 a 0 {level}\n.tran 1p {stop}\n.end\n")
        text = dco.filled(path, ["header.spice"], {"level": 0.7, "stop": 2.5e-9}, [".ic v(a)=0"])
        self.assertEqual(text.splitlines()[:4], ["point deck", ".include header.spice",
                                                 ".param level=0.7 stop=2.5e-09", ".ic v(a)=0"])
        self.assertTrue(text.endswith("v1 a 0 {level}\n.tran 1p {stop}\n.end\n"))

    def test_bad_deck_or_unused_parameter_fails(self):
        for text, params in (("* no title\nv1 a 0 1\n.end\n", {}),
                             ("point deck\nv1 a 0 {level}\n", {"level": 1.0}),
                             ("point deck\nv1 a 0 {level}\n.end\n", {"levels": 1.0})):
            with self.subTest(text=text), self.assertRaises(BenchError):
                dco.filled(self.deck(text), [], params)
        with self.assertRaises(BenchError):
            dco.filled(Path(tempfile.gettempdir()) / "nowhere" / "point.sp", [], {})

    def test_committed_decks_take_the_bench_parameters(self):
        params = {"stop": 1.0, "step": 1.0, "ripple_peak": 0.0, "ripple_hz": 1.0}
        params.update({f"level_{pin}": 0 for pin in dco.code_levels(0, 0)})
        self.assertIn(".param stop=1", dco.filled(dco.POINT_DECK, [], params))
        self.assertIn("vbp_final", dco.filled(dco.BIAS_DECK, []))

    def test_bias_deck_reads_every_bias_net(self):
        netlist = (Path(__file__).resolve().parents[2] / "spice" / "bias.sp").read_text()
        template = dco.BIAS_DECK.read_text()
        for net in dco.local_nets(netlist, "bias"):
            self.assertIn(f"meas tran {net}_final find v(xbias.{net})", template)
        for net in dco.BYPASS_OPEN:
            self.assertIn(net, dco.local_nets(netlist, "bias"))


class BypassOpen(unittest.TestCase):
    settled = {"xbias.ed": 0.62, "xbias.ed1": 0.0, "xbias.ed2": 0.7, "xbias.byp": 0.0, "xbias.bypb": 0.7,
               "xbias.help": 0.0, "xbias.helpb": 0.7, "xbias.vg1": 0.0, "xbias.vg2": 0.7}

    def test_settled_timing_passes(self):
        dco.bypass_open(dict(self.settled, vbp=0.355), 0.7, "test")

    def test_bypass_still_closed_fails(self):
        for net, value in (("xbias.byp", 0.7), ("xbias.bypb", 0.0), ("xbias.help", 0.36), ("xbias.ed", 0.34),
                           ("xbias.vg2", 0.2)):
            with self.subTest(net=net), self.assertRaises(BenchError):
                dco.bypass_open(dict(self.settled, **{net: value}), 0.7, "test")

    def test_missing_or_garbled_fails(self):
        for values in ({key: value for key, value in self.settled.items() if key != "xbias.help"},
                       dict(self.settled, **{"xbias.byp": math.nan}), {}):
            with self.subTest(values=values), self.assertRaises(BenchError):
                dco.bypass_open(values, 0.7, "test")


class FinderSlope(unittest.TestCase):
    def test_known_slope(self):
        # ff finder: preset 0.497187 V, settled 0.46372 V, first window drift -6.66 mV
        self.assertAlmostEqual(dco.finder_slope(0.497187, 0.46372, -6.66e-3), -0.19900, places=4)
        self.assertAlmostEqual(dco.finder_slope(0.43, 0.46, 3e-3), -0.1, places=12)

    def test_rail_moving_away_or_too_near_is_not_taken(self):
        self.assertIsNone(dco.finder_slope(0.497, 0.464, 6.6e-3))
        self.assertIsNone(dco.finder_slope(0.4645, 0.464, -1e-4))
        self.assertIsNone(dco.finder_slope(0.497, 0.464, -30e-3))

    def test_garbled_fails(self):
        for values in ((math.nan, 0.464, -6e-3), (0.497, math.inf, -6e-3), (0.497, 0.464, math.nan)):
            with self.subTest(values=values), self.assertRaises(BenchError):
                dco.finder_slope(*values)


class BandPushing(unittest.TestCase):
    def test_known_pushing_in_both_orders(self):
        self.assertAlmostEqual(dco.band_pushing(4.99e9, 5.01e9), 0.2, places=12)
        self.assertAlmostEqual(dco.band_pushing(5.01e9, 4.99e9), 0.2, places=12)
        self.assertAlmostEqual(dco.band_pushing(5.0e9, 5.0018e9), 0.017997, places=6)

    def test_garbled_fails(self):
        for values in ((0.0, 5e9), (5e9, math.nan), (-5e9, 5e9)):
            with self.subTest(values=values), self.assertRaises(BenchError):
                dco.band_pushing(*values)


def starved_ring(band, fine):
    """Period of a ring whose load falls with both codes, the fine step growing towards the top band."""
    return 1e-12 * (100 + 6 * (dco.BANDS - 1 - band) + (0.5 + 0.01 * band) * (dco.FINE_MAX - fine)
                    + 0.002 * (dco.FINE_MAX - fine) ** 2)


class CentreCandidates(unittest.TestCase):
    def periods(self, mids=dco.ANCHORS):
        periods = {(band, fine): starved_ring(band, fine) for band in range(dco.BANDS) for fine in (0, dco.FINE_MAX)}
        periods.update({(band, dco.FINE_MID): starved_ring(band, dco.FINE_MID) for band in mids})
        return periods

    def test_nearest_bands_found(self):
        middle = {band: 1 / starved_ring(band, dco.FINE_MID) for band in range(dco.BANDS)}
        nearest = sorted(middle, key=lambda band: abs(middle[band] - 5e9))[:2]
        self.assertEqual(sorted(dco.centre_candidates(self.periods())), sorted(nearest))
        self.assertEqual(dco.centre_candidates(self.periods(), target=6.5e9, count=1),
                         [min(middle, key=lambda band: abs(middle[band] - 6.5e9))])

    def test_mid_position_between_the_ends(self):
        position = dco.mid_positions(self.periods())[16]
        expected = ((starved_ring(16, 0) - starved_ring(16, dco.FINE_MID))
                    / (starved_ring(16, 0) - starved_ring(16, dco.FINE_MAX)))
        self.assertAlmostEqual(position, expected, places=12)
        self.assertTrue(0.5 < position < 0.7)

    def test_swapped_fine_or_missing_end_fails(self):
        periods = self.periods()
        periods[(16, 0)], periods[(16, dco.FINE_MAX)] = periods[(16, dco.FINE_MAX)], periods[(16, 0)]
        with self.assertRaises(BenchError):
            dco.centre_candidates(periods)
        periods = self.periods()
        del periods[(7, 0)]
        with self.assertRaises(BenchError):
            dco.centre_candidates(periods)
        with self.assertRaises(BenchError):
            dco.centre_candidates(self.periods(mids=(16,)))


class TableSweepPresets(unittest.TestCase):
    """A stand-in sweep whose rails settle on a bent curve with a fixed offset for each series."""

    offsets = {(0, "nominal"): -3e-4, (dco.FINE_MAX, "nominal"): 4e-4, (dco.FINE_MID, "low"): -1e-5,
               (dco.FINE_MID, "high"): 2e-5, (dco.FINE_MID, "nominal"): 0.0}

    class Sweep:
        slope = -0.2

        def __init__(self, rail):
            self.rail, self.presets = rail, {}

        def run(self, requests, **options):
            results = {}
            for key, (band, fine, supply, preset, period) in requests.items():
                self.presets.setdefault(key, preset)
                results[key] = {"preset": self.rail(band, fine, supply), "drift": 0.0, "freq": 1 / period, "runs": 1}
            return results

    def rail(self, band, fine, supply):
        return 0.46 + 2e-3 * math.sin(band / 4) + self.offsets[(fine, supply)]

    def test_series_take_the_lead_miss(self):
        sweep = self.Sweep(self.rail)
        finder = dco.rail_finder
        dco.rail_finder = lambda sweep, slope=False: 0.46
        try:
            results = dco.table_sweep(sweep)
        finally:
            dco.rail_finder = finder
        self.assertEqual(len(results), dco.BANDS * len(dco.TABLE_SERIES) + len(dco.ANCHORS))
        lead_misses = []
        for (band, fine, supply), preset in sweep.presets.items():
            if band in dco.ANCHORS:
                continue
            miss = preset - self.rail(band, fine, supply)
            if (fine, supply) == dco.TABLE_SERIES[0]:
                lead_misses.append(abs(miss))
            else:
                self.assertAlmostEqual(miss, 0.0, places=12, msg=f"band {band}, fine {fine}, {supply}")
        self.assertGreater(max(lead_misses), 1e-5)


if __name__ == "__main__":
    unittest.main()
