#!/usr/bin/env python3
"""Phase error of the model and the transistor loop from one loop bench run.

usage: python3 doc/plots/agreement.py BENCH_FOLDER --run TEXT [--output doc/loop_agreement.png]
"""

import argparse
import re
import sys
from pathlib import Path

from columns import columns

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]


def column(path, name):
    return columns(path, [name])[name]


def keys(path, pattern):
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(pattern, line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="the loop bench's folder")
    parser.add_argument("--run", required=True, help="the run, as the title names it")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "loop_agreement.png")
    arguments = parser.parse_args()
    folder = arguments.folder

    # a whole-loop run's point (its retry first, when the run stopped on its time step), else the step run's
    names = ("loop_retry", "loop", "step")
    found = [name for name in names if (folder / "points" / name / "phase.csv").is_file()]
    if not found:
        sys.exit(f"{folder}: none of the points {', '.join(names)} holds a phase.csv")
    whole = found[0] != "step"
    transistor = column(folder / "points" / found[0] / "phase.csv", "error_s")
    model = column(folder / "model_series.csv", "phase_error_s")[:len(transistor)]
    if len(model) < len(transistor):
        sys.exit(f"the model series holds {len(model)} cycles, the transistor series {len(transistor)}")

    parameters = keys(folder / "model_parameters.txt", r"(\w+)\s*=\s*(\S+)")
    figures = keys(folder / "model_compare.log", r"(model_error\w*)\s*=\s*(\S+)")
    step = (folder / "model_step.log").read_text().split()
    divide = step[step.index("--n") + 1] if "--n" in step else "?"
    if "corner" not in parameters or "model_error_pct" not in figures:
        sys.exit(f"{folder}: no corner in the parameter file or no model_error_pct in the compare log")

    figure, axes = pyplot.subplots(figsize=(6.4, 3.4), dpi=100)
    cycles = range(len(transistor))
    axes.plot(cycles, [value * 1e12 for value in transistor], "o-", markersize=3, label="transistors")
    axes.plot(cycles, [value * 1e12 for value in model], "s--", markersize=3, label="model")
    axes.axhline(0, color="grey", linewidth=0.5)
    if whole:
        axes.axvspan(len(transistor) - 20 - 0.5, len(transistor) - 0.5, color="grey", alpha=0.12, linewidth=0)
    axes.set_xlabel("reference cycle from the first decision")
    axes.set_ylabel("div - ref (ps)")
    axes.set_title(f"{'whole loop' if whole else 'step run'} at {parameters['corner']}, N = {divide}, {arguments.run}: "
                   f"model_error_pct {float(figures['model_error_pct']):.1f}", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, "made by doc/plots/agreement.py" + ("; last 20 cycles shaded" if whole else ""),
                fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
