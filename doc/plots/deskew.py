#!/usr/bin/env python3
"""Residual trunk skew against deskew window for the nominal comparator and each mismatch seed.

usage: python3 doc/plots/deskew.py BENCH_FOLDER --run TEXT [--output doc/deskew.png]

BENCH_FOLDER is a spine bench's folder at one corner, with the deskew series deskew_nominal.csv and
deskew_seedNN.csv that the bench writes.
"""

import argparse
import sys
from pathlib import Path

from columns import columns

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
LIMIT_PS = 6.0


def series(path):
    table = columns(path, ["window", "skew_ps"])
    if not all(window.is_integer() for window in table["window"]):
        sys.exit(f"{path}: a window is not a whole number")
    return [(int(window), skew) for window, skew in zip(table["window"], table["skew_ps"])]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="the spine bench's folder at one corner")
    parser.add_argument("--run", required=True, help="the run, as the caption names it")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "deskew.png")
    arguments = parser.parse_args()

    nominal = arguments.folder / "deskew_nominal.csv"
    seeds = sorted(arguments.folder.glob("deskew_seed*.csv"))
    if not nominal.is_file() or not seeds:
        sys.exit(f"{arguments.folder}: no deskew_nominal.csv or no deskew_seedNN.csv")

    figure, axes = pyplot.subplots(figsize=(6.4, 3.2), dpi=100)
    for path in seeds:
        pairs = series(path)
        axes.plot([window for window, _ in pairs], [skew for _, skew in pairs], linewidth=0.6, color="tab:blue",
                  alpha=0.45)
    pairs = series(nominal)
    axes.plot([window for window, _ in pairs], [skew for _, skew in pairs], linewidth=1.2, color="black",
              label="no mismatch")
    axes.plot([], [], linewidth=0.6, color="tab:blue", label=f"{len(seeds)} mismatch seeds")
    for limit in (-LIMIT_PS, LIMIT_PS):
        axes.axhline(limit, color="tab:red", linewidth=0.6, linestyle="--")
    axes.set_xlabel("deskew window (16 comparator decisions)")
    axes.set_ylabel("skew A - B (ps)")
    axes.set_title(f"deskew from the default codes, {arguments.run}", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, "made by doc/plots/deskew.py; deskew RTL in the model on transistor delay tables and "
                            "comparator offsets; dashed: the specification's limit", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
