#!/usr/bin/env python3
"""DCO frequency against band at fine 0, 31 and 63, as the DCO bench measured them at each corner.

usage: python3 doc/plots/tuning.py RUN_FOLDER --run TEXT [--output doc/dco_tuning.png]

RUN_FOLDER holds the DCO bench's corner folders (tt, ss, ff), each with its dco_table.csv, as a signoff run
leaves them in build/signoff/dart_spine/spec/dco.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss", "ff")
FINES = (0, 31, 63)
TARGETS_GHZ = (4.0, 5.0, 6.0)


def table(path):
    """{fine: {band: frequency in Hz}} at the corner's own supply, the middle one of the table's three."""
    if not path.is_file():
        sys.exit(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or not {"band", "fine", "supply", "freq_hz"} <= set(rows[0]):
        sys.exit(f"{path}: not a DCO table (band, fine, supply, freq_hz)")
    try:
        supplies = sorted({float(row["supply"]) for row in rows})
        nominal = supplies[len(supplies) // 2]
        curves = {}
        for row in rows:
            if float(row["supply"]) != nominal:
                continue
            frequency = float(row["freq_hz"])
            if not math.isfinite(frequency) or frequency <= 0:
                sys.exit(f"{path}: frequency '{row['freq_hz']}' is not a positive number")
            curves.setdefault(int(row["fine"]), {})[int(row["band"])] = frequency
    except ValueError as error:
        sys.exit(f"{path}: {error}")
    missing = [fine for fine in FINES if fine not in curves]
    if missing:
        sys.exit(f"{path}: no rows at fine {missing}")
    return curves


def neighbours(bands):
    """Runs of two or more adjacent bands, the only points joined by a line. Fine 31 is measured at a few
    bands only, and a line between distant bands would cross the measured fine 0 and 63 curves."""
    runs, current = [], []
    for band in sorted(bands):
        if current and band != current[-1] + 1:
            runs.append(current)
            current = []
        current.append(band)
    runs.append(current)
    return [run for run in runs if len(run) > 1]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="the DCO bench's folder with one folder a corner")
    parser.add_argument("--run", required=True, help="the run, as the caption names it")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "dco_tuning.png")
    arguments = parser.parse_args()

    figure, axes = pyplot.subplots(1, len(CORNERS), figsize=(7.2, 2.8), dpi=100, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        curves = table(arguments.folder / corner / "dco_table.csv")
        for index, fine in enumerate(FINES):
            color = f"C{index}"
            bands = sorted(curves[fine])
            axis.plot(bands, [curves[fine][band] / 1e9 for band in bands], "o", markersize=2.5, color=color,
                      label=f"fine {fine}")
            for run in neighbours(bands):
                axis.plot(run, [curves[fine][band] / 1e9 for band in run], "-", linewidth=0.8, color=color)
        for target in TARGETS_GHZ:
            axis.axhline(target, color="grey", linewidth=0.5, linestyle=":")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("band")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    axes[0].legend(fontsize=7)
    figure.text(0.01, 0.01, f"made by doc/plots/tuning.py from the DCO bench of the {arguments.run}; transistors, "
                            "measured points,\nlines only between adjacent bands, at each corner's supply "
                            "(0.7, 0.665, 0.735 V)", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
