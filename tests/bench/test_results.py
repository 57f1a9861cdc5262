import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import results  # noqa: E402
from common import BenchError  # noqa: E402

LIMITS = {
    "spec": [
        {"name": "trunk_skew", "figure": "spine.skew_ps", "max": 6, "unit": "ps"},
        {"name": "spine_duty_low", "figure": "spine.duty_pct", "min": 48, "unit": "%", "stretch": True},
        {"name": "static_phase_error", "figure": "loop.phase_error_ps", "min": -8, "max": 8, "unit": "ps"},
        {"name": "power", "figure": "loop.power_mw", "max": 20, "unit": "mW", "corners": ["tt"]},
        {"name": "cold_start_lock", "figure": "model.lock_us", "max": 4, "unit": "us"},
    ]
}
CONFIG = {"bench": [{"name": "spine"}, {"name": "loop"}, {"name": "model"}]}

# skew: worst at ss; phase error: the far side of the two-sided limit is worst at ff; lock: worst at tt
LOGS = {
    ("spine", "tt"): "skew_ps = 1.5\nduty_pct = 47.0\n",
    ("spine", "ss"): "skew_ps = 4.5\nduty_pct = 49.0\n",
    ("spine", "ff"): "skew_ps = 0.5\nduty_pct = 45.5\n",
    ("loop", "tt"): "phase_error_ps = 2.0\npower_mw = 1.65\n",
    ("loop", "ss"): "phase_error_ps = 0.5\n",
    ("loop", "ff"): "phase_error_ps = -7.0\n",
    ("model", "tt"): "lock_us = 3.5\n",
    ("model", "ss"): "lock_us = 2.0\n",
    ("model", "ff"): "lock_us = 2.5\n",
}


def write(folder, logs):
    for (bench, corner), text in logs.items():
        path = Path(folder) / bench / corner / "command.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("python3 bench/run.py\n" + text)


def cells(lines, name):
    row = next(line for line in lines if line.startswith(f"| {name}"))
    return [cell.strip() for cell in row.strip("|").split("|")]


class Table(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def table(self, logs=LOGS, limits=LIMITS):
        write(self.folder.name, logs)
        return results.table(limits, CONFIG, self.folder.name, "clean-clone CI run of abc1234")

    def test_known_figures_and_worst_margins(self):
        lines = self.table()
        self.assertEqual(len(lines), 2 + len(LIMITS["spec"]))
        self.assertEqual(cells(lines, "trunk_skew"),
                         ["trunk_skew", "≤ 6 ps", "1.5", "4.5", "0.5", "+1.5 (ss)", results.SOURCES["spine"],
                          "clean-clone CI run of abc1234"])
        self.assertEqual(cells(lines, "spine_duty_low")[0], "spine_duty_low (stretch)")
        self.assertEqual(cells(lines, "spine_duty_low")[5], "-2.5 (ff)")
        self.assertEqual(cells(lines, "static_phase_error")[1:6], ["-8 to 8 ps", "2", "0.5", "-7", "+1 (ff)"])
        self.assertEqual(cells(lines, "cold_start_lock")[1], "≤ 4 µs")
        self.assertEqual(cells(lines, "cold_start_lock")[5], "+0.5 (tt)")

    def test_worst_margin_in_the_other_order(self):
        logs = dict(LOGS)
        logs[("spine", "tt")], logs[("spine", "ss")] = LOGS[("spine", "ss")], LOGS[("spine", "tt")]
        logs[("loop", "tt")] = "phase_error_ps = 7.5\npower_mw = 1.65\n"
        lines = self.table(logs)
        self.assertEqual(cells(lines, "trunk_skew")[2:6], ["4.5", "1.5", "0.5", "+1.5 (tt)"])
        self.assertEqual(cells(lines, "spine_duty_low")[5], "-2.5 (ff)")
        self.assertEqual(cells(lines, "static_phase_error")[5], "+0.5 (tt)")

    def test_row_at_tt_alone(self):
        self.assertEqual(cells(self.table(), "power")[1:6], ["≤ 20 mW", "1.65", "", "", "+18.35"])

    def test_missing_log_fails(self):
        logs = {key: text for key, text in LOGS.items() if key != ("model", "ss")}
        with self.assertRaises(BenchError):
            self.table(logs)

    def test_missing_figure_fails(self):
        logs = {**LOGS, ("loop", "tt"): "phase_error_ps = 2.0\n"}
        with self.assertRaises(BenchError):
            self.table(logs)

    def test_garbled_figures_fail(self):
        for text in ("skew_ps = 1.5.2\nduty_pct = 47.0\n", "skew_ps = 1.5 ps\nduty_pct = 47.0\n",
                     "skew_ps = nan\nduty_pct = 47.0\n"):
            with self.subTest(text=text):
                with self.assertRaises(BenchError):
                    self.table({**LOGS, ("spine", "ss"): text})

    def test_bench_not_configured_fails(self):
        limits = {"spec": LIMITS["spec"] + [{"name": "x", "figure": "dco.fmin_ghz", "max": 3.88}]}
        with self.assertRaises(BenchError):
            self.table(limits=limits)


class Command(unittest.TestCase):
    def test_prints_the_table_and_fails_without_a_run_name(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, LOGS)
            limits, config = Path(folder) / "limits.toml", Path(folder) / "config.toml"
            limits.write_text('[[spec]]\nname = "trunk_skew"\nfigure = "spine.skew_ps"\nmax = 6\nunit = "ps"\n')
            config.write_text('[[bench]]\nname = "spine"\ncommand = "true"\n')
            arguments = ["--folder", folder, "--limits", str(limits), "--config", str(config)]
            output = io.StringIO()
            with redirect_stdout(output):
                self.assertEqual(results.main([*arguments, "--run", "CI run of abc1234"]), 0)
            self.assertIn("| trunk_skew | ≤ 6 ps | 1.5 | 4.5 | 0.5 | +1.5 (ss) |", output.getvalue())
            with redirect_stderr(io.StringIO()):
                self.assertEqual(results.main([*arguments, "--run", " "]), 1)
                self.assertEqual(results.main([*arguments, "--run", "x", "--folder", str(Path(folder) / "none")]), 1)


if __name__ == "__main__":
    unittest.main()
