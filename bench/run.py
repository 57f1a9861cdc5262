#!/usr/bin/env python3
"""Run one bench: python3 bench/run.py NAME [--corner CORNER]."""

import argparse
import importlib
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import BenchError  # noqa: E402

BENCHES = ("dco", "bias", "prescaler", "counter", "bbpd", "loop", "model", "logic", "flow", "noise", "drift", "spine",
           "spine_path", "delay_line", "skew_cmp")


def parse(argv):
    """The runner's own options and the rest, which go to the bench.

    Abbreviations are refused, because the bench's own options would otherwise be taken as the runner's
    (--n as --nice).
    """
    parser = argparse.ArgumentParser(allow_abbrev=False)
    parser.add_argument("name", choices=BENCHES)
    parser.add_argument("--corner", help="run by hand at this corner (default: signoff's, else tt)")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default 2)")
    parser.add_argument("--nice", type=int, default=0, help="lower priority, for benches off CI's critical path")
    return parser.parse_known_args(argv)


def main():
    arguments, rest = parse(sys.argv[1:])
    if arguments.nice:
        os.nice(arguments.nice)
    module = importlib.import_module(arguments.name)
    try:
        module.main(corner=arguments.corner, workers=arguments.workers, argv=rest)
    except BenchError as error:
        print(f"{arguments.name}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
