import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import run  # noqa: E402


class Runner(unittest.TestCase):
    def test_bench_options_pass_through(self):
        arguments, rest = run.parse(["loop", "--corner", "ss", "--n", "24", "--whole"])
        self.assertEqual((arguments.name, arguments.corner, arguments.nice), ("loop", "ss", 0))
        self.assertEqual(rest, ["--n", "24", "--whole"])

    def test_own_options_whole_only(self):
        arguments, rest = run.parse(["spine", "--nice", "10", "--workers", "3"])
        self.assertEqual((arguments.nice, arguments.workers, rest), (10, 3, []))

    def test_unknown_bench_fails(self):
        with self.assertRaises(SystemExit):
            run.parse(["nokit"])
