import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import report_jitter  # noqa: E402
import report_ripple  # noqa: E402
import report_sweep  # noqa: E402
import reports  # noqa: E402
from common import BenchError  # noqa: E402

RIPPLE_LOG = """ripple_jitter_ps = 6.35831328
ripple: 7.000000 mV peak at 100.000000 MHz from lock, noise sources off; DCO response 0.046825 in phase with the supply
end 0: 311.149127 ps at -1.008220 %/%, 9.517309 ps pp, 6.358313 ps pp coherent
end 1: 280.917957 ps at -1.040231 %/%, 9.133182 ps pp, 5.952228 ps pp coherent
"""

NOISE_LOG = """dco noise at tt, band 19 fine 27, 5.0012 GHz (estimate from the schematic's transistors, 4.2 CPU-minutes)
white_jitter_ps = 0.0624
flicker_l1mhz_dbc = -101.9
white_l1mhz_dbc = -93.1
header_l1mhz_dbc = -91.8
phase_noise_l1mhz_dbc = -89.2
free_running_jitter_ps = 3.1
band_share_ring_nmos = 0.2
band_share_ring_pmos = 0.3
band_share_bank = 0.05
band_share_header = 0.3
band_share_bias = 0.15
"""


def parameter_text(skip=None, extra=""):
    lines = ["corner = tt"]
    for band in range(32):
        for fine in range(64):
            if (band, fine) != skip:
                lines.append(f"period {band} {fine} {1e-9 / (2 + band * 0.25 + fine * 0.005):.9e}")
    return "\n".join(lines) + "\n" + extra


class SpineEnds(unittest.TestCase):
    def test_known_delays(self):
        # 311.149 ps at -1.00822 %/% is 314.286 ps at 0.99 vdd, as the spine deck gave
        ends = reports.spine_ends(RIPPLE_LOG, 0.01)
        self.assertEqual(len(ends), 2)
        low, high = ends[0]
        self.assertAlmostEqual(low, 314.286, places=2)
        self.assertAlmostEqual(high, 308.012, places=2)
        self.assertLess(ends[1][0], ends[0][0])
        self.assertGreater(ends[1][0], ends[1][1])

    def test_garbled_or_missing_ends_fail(self):
        with self.assertRaises(BenchError):
            reports.spine_ends("ripple_jitter_ps = 6.3\n")
        with self.assertRaises(BenchError):
            reports.spine_ends(RIPPLE_LOG.replace("311.149127", "abc"))
        with self.assertRaises(BenchError):
            reports.spine_ends(RIPPLE_LOG.replace("end 0:", "end 2:"))
        with self.assertRaises(BenchError):
            reports.spine_ends(RIPPLE_LOG + "end 1: 280.9 ps at -1.04 %/%\n")
        with self.assertRaises(BenchError):
            reports.spine_ends(RIPPLE_LOG.replace("311.149127", "-311.149127"))


class PeriodTable(unittest.TestCase):
    def test_every_code(self):
        table = reports.period_table(parameter_text())
        self.assertEqual(len(table), 2048)
        self.assertAlmostEqual(table[(4, 0)] / (1e-9 / 3), 1, places=8)

    def test_missing_twice_or_garbled_codes_fail(self):
        with self.assertRaises(BenchError):
            reports.period_table(parameter_text(skip=(5, 5)))
        with self.assertRaises(BenchError):
            reports.period_table(parameter_text(extra="period 5 5 1e-10\n"))
        with self.assertRaises(BenchError):
            reports.period_table(parameter_text(skip=(5, 5), extra="period 5 5 abc\n"))
        with self.assertRaises(BenchError):
            reports.period_table(parameter_text(skip=(5, 5), extra="period 5 5 -1e-10\n"))
        with self.assertRaises(BenchError):
            reports.period_table(parameter_text(skip=(5, 5), extra="period 5 64 1e-10\n"))


class Worst(unittest.TestCase):
    def test_unequal_values_in_both_orders(self):
        self.assertEqual(reports.worst({"tt": 1.4, "ss": 2.2}), ("ss", 2.2))
        self.assertEqual(reports.worst({"ss": 2.2, "tt": 1.4}), ("ss", 2.2))
        self.assertEqual(reports.worst({"a": -3.0, "b": 2.0}), ("a", -3.0))
        self.assertEqual(reports.worst({"b": 2.0, "a": -3.0}), ("a", -3.0))

    def test_empty_or_garbled_sets_fail(self):
        with self.assertRaises(BenchError):
            reports.worst({})
        with self.assertRaises(BenchError):
            reports.worst({"tt": float("nan")})
        with self.assertRaises(BenchError):
            reports.worst({"tt": "1.4"})


class RippleFrequencies(unittest.TestCase):
    def test_nearest_usable(self):
        chosen = report_ripple.usable_frequencies(report_ripple.NAMED_HZ)
        expected = [1e6, 2.5e9 / 833, 10e6, 2.5e9 / 83, 100e6, 312.5e6, 500e6]
        for got, wanted in zip(chosen, expected):
            self.assertAlmostEqual(got / wanted, 1, places=12)
        spine = 20 * 250e6 / 2
        for frequency in chosen:
            self.assertAlmostEqual(spine / frequency, round(spine / frequency), places=6)

    def test_other_ratio(self):
        # a 3.0 GHz spine at N = 24 holds 30 MHz exactly
        self.assertAlmostEqual(report_ripple.usable_frequencies([30e6], divide=24)[0], 30e6, places=3)

    def test_bad_frequencies_fail(self):
        for bad in (0, -1e6, float("nan"), 5e9):
            with self.assertRaises(BenchError):
                report_ripple.usable_frequencies([bad])

    def test_tone_periods(self):
        self.assertEqual(report_ripple.tone_periods(100e6), 2)
        self.assertEqual(report_ripple.tone_periods(10e6), 1)
        self.assertEqual(report_ripple.tone_periods(500e6), 10)
        self.assertEqual(report_ripple.tone_periods(312.5e6), 7)
        with self.assertRaises(BenchError):
            report_ripple.tone_periods(0)

    def test_supply_response(self):
        # 0.05 % more frequency for 1 % more supply
        self.assertAlmostEqual(report_ripple.supply_response(1.0005, 0.01), 0.05)
        self.assertAlmostEqual(report_ripple.supply_response(0.9995, 0.01), -0.05)
        with self.assertRaises(BenchError):
            report_ripple.supply_response(float("nan"), 0.01)
        with self.assertRaises(BenchError):
            report_ripple.supply_response(1.0005, 0)


class Responses(unittest.TestCase):
    def test_round_trip_and_missing_frequency(self):
        frequencies = [1e6, 100e6]
        result = {"band": 19, "fine": 27, "cpu_minutes": 3.5,
                  "rows": [{"ripple_hz": 1e6, "response": 0.031, "method": "held gate"},
                           {"ripple_hz": 100e6, "response": 0.047, "method": "tone, 2 periods"}]}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "responses.csv"
            report_ripple.write_responses(path, "tt", result)
            read = report_ripple.read_responses(path, frequencies)
            self.assertEqual([row["response"] for row in read["rows"]], [0.031, 0.047])
            with self.assertRaises(BenchError):
                report_ripple.read_responses(path, [1e6, 300e6])
            path.write_text(path.read_text().replace("0.047", "x"))
            with self.assertRaises(BenchError):
                report_ripple.read_responses(path, frequencies)
            with self.assertRaises(BenchError):
                report_ripple.read_responses(Path(folder) / "none.csv", frequencies)


class NoiseLog(unittest.TestCase):
    def test_figures_and_code(self):
        figures = report_jitter.noise_figures(NOISE_LOG, "log")
        self.assertAlmostEqual(figures["white_l1mhz_dbc"], -93.1)
        self.assertAlmostEqual(figures["cpu_minutes"], 4.2)
        self.assertEqual(figures["code"], "band 19, fine 27, 5.001 GHz")
        self.assertIsNone(figures["command"])
        typed = report_jitter.noise_figures("command: python3 bench/run.py noise --corner tt\n" + NOISE_LOG, "log")
        self.assertEqual(typed["command"], "python3 bench/run.py noise --corner tt")
        timed = report_jitter.noise_figures('\tCommand being timed: "python3 bench/run.py noise --corner ss"\n'
                                            + NOISE_LOG, "log")
        self.assertEqual(timed["command"], "python3 bench/run.py noise --corner ss")

    def test_missing_figure_or_code_fails(self):
        with self.assertRaises(BenchError):
            report_jitter.noise_figures(NOISE_LOG.replace("band_share_bias = 0.15\n", ""), "log")
        with self.assertRaises(BenchError):
            report_jitter.noise_figures(NOISE_LOG.replace("dco noise at tt, band 19", "dco noise"), "log")


class Folders(unittest.TestCase):
    def test_missing_run_or_parameters_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                reports.run_folder(Path(folder) / "nokit")
            with self.assertRaises(BenchError):
                reports.parameter_file(folder, "tt")
            path = Path(folder) / "model" / "tt"
            path.mkdir(parents=True)
            (path / "model_parameters.txt").write_text("corner = tt\n")
            self.assertEqual(reports.parameter_file(folder, "tt"), path / "model_parameters.txt")

    def test_parts(self):
        self.assertEqual(report_sweep.parts_of("cold,ramps"), ["cold", "ramps"])
        with self.assertRaises(BenchError):
            report_sweep.parts_of("cold,nokit")
        with self.assertRaises(BenchError):
            report_sweep.parts_of("")


class RunName(unittest.TestCase):
    def test_command_without_the_run_folder_or_name(self):
        argv = ["bench/report_sweep.py", "--run", "/work/runs/ci/spec", "--parts", "cold,ramps",
                "--run-name", "clean-clone CI run of b3fce04"]
        self.assertEqual(reports.command_line(argv), "python3 bench/report_sweep.py --parts cold,ramps")
        argv = ["bench/report_ripple.py", "--run-name=CI run of b3fce04", "--run=/work/runs/ci/spec",
                "--reuse-responses"]
        self.assertEqual(reports.command_line(argv), "python3 bench/report_ripple.py --reuse-responses")

    def test_page_names_the_run_and_its_script(self):
        text = reports.origin("clean-clone CI run of b3fce04", "python3 bench/report_jitter.py", "jitter")
        self.assertIn("generated by its script, ``python3 bench/report_jitter.py`` (``make jitter``)", text)
        self.assertIn("of the clean-clone CI run of b3fce04.", text)

    def test_missing_run_name_fails(self):
        self.assertEqual(reports.run_name(" CI run of b3fce04 "), "CI run of b3fce04")
        for text in (None, "", "  "):
            with self.assertRaises(BenchError):
                reports.run_name(text)


class RampSummary(unittest.TestCase):
    def test_worst_and_first_drop_in_both_orders(self):
        held = {"ramp_lock_held": 1, "ramp_phase_max_ps": 12.0, "ramp_drop_drift_pct": 5.4, "ramp_lock_at_end": 1}
        early = {"ramp_lock_held": 0, "ramp_phase_max_ps": 9.0, "ramp_drop_drift_pct": 3.1, "ramp_lock_at_end": 1}
        late = {"ramp_lock_held": 0, "ramp_phase_max_ps": 15.0, "ramp_drop_drift_pct": 4.2, "ramp_lock_at_end": 0}
        for runs in ({1: held, 2: early, 3: late}, {3: late, 2: early, 1: held}):
            summary = report_sweep.ramp_summary(runs)
            self.assertEqual((summary["seed"], summary["worst_ps"]), (3, 15.0))
            self.assertEqual(summary["dropped"], 2)
            self.assertEqual(summary["drop_pct"], 3.1)
            self.assertEqual(summary["relocked"], 1)
        negative = dict(early, ramp_drop_drift_pct=-2.0)
        self.assertEqual(report_sweep.ramp_summary({1: negative, 2: dict(late, ramp_drop_drift_pct=-9.0)})["drop_pct"],
                         -2.0)
        self.assertIsNone(report_sweep.ramp_summary({1: held})["drop_pct"])

    def test_garbled_run_fails(self):
        with self.assertRaises(BenchError):
            report_sweep.ramp_summary({1: {"ramp_lock_held": 1, "ramp_phase_max_ps": float("nan")}})
        with self.assertRaises(BenchError):
            report_sweep.ramp_summary({})


class Table(unittest.TestCase):
    def test_columns_line_up(self):
        text = reports.table(["corner", "jitter"], [["tt", "1.41"], ["ss", "2.22"]])
        lines = text.splitlines()
        self.assertEqual(lines[0], "======  ======")
        self.assertEqual(lines[3], "tt      1.41")
        with self.assertRaises(BenchError):
            reports.table(["corner", "jitter"], [["tt"]])


if __name__ == "__main__":
    unittest.main()
