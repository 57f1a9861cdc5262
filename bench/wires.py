#!/usr/bin/env python3
"""Every bench of a specification row rerun at every corner with wire loads doubled, beside the last signoff run."""

import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, BenchError, fail, parse_figures  # noqa: E402

LIMITS = ROOT / "signoff" / "dart_spine.limits.toml"
CONFIG = ROOT / "signoff" / "dart_spine.toml"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "dart_spine" / "spec"
WSCALE = 2.0
# With doubled wires the loop bench's step run at ff started 68 ps out instead of 46 ps and had not
# reversed after its 13 cycles, so the model comparison had no reversal to stop at; 18 cycles reach it.
EXTRA = {"loop": ("--cycles", "18")}


def rows(limits):
    """(row name, bench, figure, min, max, corners or None, stretch) of every specification row."""
    result = []
    for row in limits.get("spec", []):
        bench, _, name = row["figure"].partition(".")
        if not name:
            fail(f"row {row['name']}: figure '{row['figure']}' is not bench.figure")
        result.append((row["name"], bench, name, row.get("min"), row.get("max"), row.get("corners"),
                       bool(row.get("stretch"))))
    return result


def margin(value, low, high):
    """Distance from the value to the nearer limit, negative when the value is outside."""
    if low is None and high is None:
        fail("a row with neither min nor max")
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    return min(margins)


def read_figures(path):
    if not path.is_file():
        fail(f"{path} is missing: run 'make signoff' first, whose figures the doubled run is set beside")
    return parse_figures(path.read_text(errors="replace"))


def run_doubled(bench, corner, folder, workers):
    """One bench at one corner with every wire load doubled; its figures, or None when it failed."""
    environment = dict(os.environ, BENCH_WSCALE=f"{WSCALE:g}", BENCH_FOLDER=str(folder))
    environment.pop("SIGNOFF_HEADER", None)
    log = folder.parent / f"{folder.name}.log"
    folder.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as output:
        code = subprocess.run([sys.executable, str(ROOT / "bench" / "run.py"), bench, "--corner", corner,
                               "--workers", str(workers), *EXTRA.get(bench, ())], stdout=output, stderr=subprocess.STDOUT,
                              env=environment, stdin=subprocess.DEVNULL).returncode
    figures = parse_figures(log.read_text(errors="replace"))
    return figures if code == 0 else {**figures, "failed": 1}


def cell(value, low, high):
    if value is None:
        return "no value", ""
    return f"{value:.4g}", f"{margin(value, low, high):+.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4, help="benches run side by side")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs of each bench")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    options = parser.parse_args(argv)

    limits = tomllib.loads(LIMITS.read_text())
    config = tomllib.loads(CONFIG.read_text())
    cornerless = {entry["name"] for entry in config.get("bench", []) if entry.get("no_corners")}
    corners = [entry["name"] for entry in limits["corner"]]
    table = [row for row in rows(limits) if row[1] not in cornerless]
    benches = sorted({row[1] for row in table} & {entry["name"] for entry in config.get("bench", [])})
    if options.bench:
        benches = [bench for bench in benches if bench in options.bench]

    normal = {(bench, corner): read_figures(SIGNOFF_RUN / bench / corner / "command.log")
              for bench in benches for corner in corners}
    folder = ROOT / "build" / "wires"
    with ThreadPoolExecutor(options.jobs) as pool:
        futures = {(bench, corner): pool.submit(run_doubled, bench, corner, folder / bench / corner,
                                                options.workers)
                   for bench in benches for corner in corners}
    doubled = {key: future.result() for key, future in futures.items()}

    lines = [f"wire loads doubled (wscale = {WSCALE:g}) beside the last signoff run",
             f"{'row':26} {'corner':6} {'figure':>10} {'margin':>10} {'doubled':>10} {'margin':>10}"]
    missing = 0
    for name, bench, figure, low, high, only, stretch in table:
        if bench not in benches:
            continue
        for corner in only or corners:
            before = normal[(bench, corner)].get(figure)
            after = doubled[(bench, corner)].get(figure)
            missing += after is None
            lines.append(f"{name + (' (stretch)' if stretch else ''):26} {corner:6} "
                         + " ".join(f"{text:>10}" for text in (*cell(before, low, high), *cell(after, low, high))))
    failed = [f"{bench} at {corner}" for (bench, corner), figures in doubled.items() if figures.get("failed")]
    if failed:
        lines.append("benches that failed with doubled wires: " + ", ".join(failed))
    report = "\n".join(lines) + "\n"
    (folder / "report.txt").write_text(report)
    print(report, end="")
    return 1 if missing or failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"wires: {error}", file=sys.stderr)
        sys.exit(1)
