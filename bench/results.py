#!/usr/bin/env python3
"""The README's results table in Markdown, from the figures that a signoff run printed."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wires  # noqa: E402
from common import BenchError, fail  # noqa: E402

CORNERS = ("tt", "ss", "ff")
SOURCES = {
    "dco": "transistors",
    "spine": "transistors, deskew in the model",
    "model": "model fed by transistor runs",
    "loop": "transistors, fitted DCO in the settling run",
    "logic": "logic simulation",
    "flow": "routed layout, OpenSTA",
}
UNITS = {"us": "µs"}


def limit_text(low, high, unit):
    suffix = f" {UNITS.get(unit, unit)}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{suffix}"
    if low is not None:
        return f"≥ {low:g}{suffix}"
    if high is not None:
        return f"≤ {high:g}{suffix}"
    fail("a row with neither min nor max")


def figures(folder, bench, corner):
    path = Path(folder) / bench / corner / "command.log"
    if not path.is_file():
        fail(f"{path} is missing")

    try:
        return wires.read_figures(path)
    except BenchError as error:
        fail(f"{path}: {error}")


def table(limits, config, folder, run):
    """The Markdown lines of the results table, one a specification row."""
    benches = {entry["name"] for entry in config.get("bench", [])}
    units = {row["name"]: row.get("unit") for row in limits.get("spec", [])}
    logs = {}
    lines = ["| row | limit | tt | ss | ff | worst margin | source | run |",
             "|---|---|---|---|---|---|---|---|"]
    missing = []
    for name, bench, figure, low, high, only, stretch in wires.rows(limits):
        if bench not in benches:
            fail(f"row {name}: no bench '{bench}' in the configuration")
        if bench not in SOURCES:
            fail(f"row {name}: no source text for bench '{bench}'")
        corners = only or CORNERS
        values = {}
        for corner in corners:
            if (bench, corner) not in logs:
                logs[(bench, corner)] = figures(folder, bench, corner)
            value = logs[(bench, corner)].get(figure)
            if value is None:
                missing.append(f"{name} at {corner}")
            elif not math.isfinite(value):
                fail(f"row {name} at {corner}: {bench}.{figure} = {value}")
            else:
                values[corner] = value
        if len(values) < len(corners):
            continue

        margins = {corner: wires.margin(value, low, high) for corner, value in values.items()}
        nearest = min(margins, key=margins.get)
        worst = f"{margins[nearest]:+.4g}" + (f" ({nearest})" if len(corners) > 1 else "")
        cells = [name + (" (stretch)" if stretch else ""), limit_text(low, high, units[name]),
                 *[f"{values[corner]:.4g}" if corner in values else "" for corner in CORNERS],
                 worst, SOURCES[bench], run]
        lines.append("| " + " | ".join(cells) + " |")
    if missing:
        fail("no figure for " + ", ".join(missing))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="results")
    parser.add_argument("--run", required=True, help="the run as the table names it, for example "
                                                     "\"clean-clone CI run of abc1234\"")
    parser.add_argument("--folder", type=Path, default=wires.SIGNOFF_RUN,
                        help="the run's spec folder, with BENCH/CORNER/command.log")
    parser.add_argument("--limits", type=Path, default=wires.LIMITS)
    parser.add_argument("--config", type=Path, default=wires.CONFIG)
    options = parser.parse_args(argv)
    try:
        if not options.run.strip():
            fail("--run names no run")
        for path in (options.limits, options.config):
            if not path.is_file():
                fail(f"{path} is missing")
        limits = tomllib.loads(options.limits.read_text())
        config = tomllib.loads(options.config.read_text())
        lines = table(limits, config, options.folder, options.run.strip())
    except (BenchError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
