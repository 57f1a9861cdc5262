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


if __name__ == "__main__":
    unittest.main()
