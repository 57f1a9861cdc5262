#!/usr/bin/env python3
"""Lock transient of the whole transistor loop: phase error each cycle, tuning word, gear and lock.

usage: python3 doc/plots/lock.py BENCH_FOLDER --run TEXT [--output doc/lock_transient.png]

BENCH_FOLDER is a loop bench's folder from a whole-loop run (make loop), whose point loop holds phase.csv
and wave.txt.
"""

import argparse
import sys
from pathlib import Path

from columns import columns

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SIGNALS = ("v(lock)", "v(fine_units)", "v(gear)")
# every n-th sample of the waveform is enough for codes that change once a reference cycle
THIN = 50


def phase_errors(path):
    table = columns(path, ["time_s", "error_s"])
    return list(zip(table["time_s"], table["error_s"]))


def waveform(path):
    """{signal: (times, values)} of the lock, tuning word and gear columns of an ngspice wrdata file."""
    if not path.is_file():
        sys.exit(f"{path} is missing")
    with open(path) as stream:
        header = stream.readline().split()
        if "time" not in header or not set(SIGNALS) <= set(header):
            sys.exit(f"{path}: the header lacks one of time, {', '.join(SIGNALS)}")
        columns = {name: header.index(name) for name in ("time", *SIGNALS)}
        series = {name: ([], []) for name in SIGNALS}
        for number, line in enumerate(stream):
            if number % THIN:
                continue
            fields = line.split()
            try:
                time = float(fields[columns["time"]])
                for name in SIGNALS:
                    series[name][0].append(time)
                    series[name][1].append(float(fields[columns[name]]))
            except (IndexError, ValueError):
                sys.exit(f"{path}: line {number + 2} is not a row of numbers")
    if len(series[SIGNALS[0]][0]) < 10:
        sys.exit(f"{path}: too few samples")
    return series


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="the loop bench's folder of a whole-loop run")
    parser.add_argument("--run", required=True, help="the run, as the caption names it")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "lock_transient.png")
    arguments = parser.parse_args()
    point = arguments.folder / "points" / "loop"

    errors = phase_errors(point / "phase.csv")
    series = waveform(point / "wave.txt")
    vdd = max(series["v(lock)"][1])

    figure, axes = pyplot.subplots(3, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    axes[0].plot([time * 1e9 for time, _ in errors], [error * 1e12 for _, error in errors], "o-", markersize=2.5,
                 linewidth=0.8)
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].set_ylabel("div - ref (ps)")
    times, words = series["v(fine_units)"]
    # the code nets start at 0 V before the logic drives them
    kept = [(time, word) for time, word in zip(times, words) if time > 2e-9]
    axes[1].plot([time * 1e9 for time, _ in kept], [word for _, word in kept], linewidth=0.6)
    axes[1].set_ylabel("DCO fine code (u)")
    times, gears = series["v(gear)"]
    axes[2].step([time * 1e9 for time in times], gears, where="post", linewidth=0.8, label="gear")
    times, locks = series["v(lock)"]
    if vdd > 0:
        axes[2].step([time * 1e9 for time in times], [5.5 * value / vdd for value in locks], where="post",
                     linewidth=0.8, label="lock")
    axes[2].set_ylabel("gear")
    axes[2].set_xlabel("time (ns)")
    axes[2].legend(fontsize=7, loc="lower right")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title(f"whole transistor loop, {arguments.run}", fontsize=9)
    figure.text(0.01, 0.01, "made by doc/plots/lock.py; transistors with the logic co-simulated; lock drawn at "
                            "5.5 when high", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
