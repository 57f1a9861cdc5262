"""Spine bench: delay line steps, comparator offsets with mismatch, and the deskew controller run on both."""

import os
import re
from pathlib import Path

import delay_line
import skew_cmp
import spine_path
from common import ROOT, Bench, fail, figure, note, run_figures
from fit import ThreadResult, children_cpu, share_workers

MODEL = Path(os.environ.get("DART_MODEL", ROOT / "build" / "bin" / "dart_model"))
WINDOWS = 300
PARTS = (("comparator", re.compile(r"(nominal|seed\d+)_swap[01]_\w+")), ("delay table", re.compile(r"codes\d+")),
         ("carry run", re.compile(r"carry")), ("spine path", re.compile(r"default_[\d.]+")),
         ("start run", re.compile(r"start")))
# a full swing spans at least this share of the supply, in %
FULL_SWING = 98.0


def b_path(steps, delay_b, code_b=spine_path.DEFAULT_A):
    """B's path delay at every coarse and fine code, in seconds.

    The line's own steps are added to the path delay measured at B's code in the spine. The fine steps were
    measured at two coarse codes and are interpolated linearly in the coarse code between them.
    """
    line = steps["delays"]
    low, high = delay_line.MIDDLE_COARSE
    fines = range(delay_line.FINE_STEPS + 1)
    needed = [(coarse, 0) for coarse in range(16)] + [(coarse, fine) for coarse in (low, high) for fine in fines]
    missing = [code for code in needed if code not in line]
    if missing:
        fail(f"the line's steps lack codes {missing}")
    own = {}
    for coarse in range(16):
        weight = (coarse - low) / (high - low)
        for fine in fines:
            added = ((1 - weight) * (line[(low, fine)] - line[(low, 0)])
                     + weight * (line[(high, fine)] - line[(high, 0)]))
            own[(coarse, fine)] = line[(coarse, 0)] + added
    return {code: delay_b + delay - own[tuple(code_b)] for code, delay in own.items()}


def table_text(table, code_a, delay_a):
    """The deskew harness's table: B's path delay at every code and A's at its code, in ps."""
    lines = ["kind,coarse,fine,delay_ps"]
    lines += [f"b,{coarse},{fine},{table[(coarse, fine)] * 1e12:.4f}" for coarse, fine in sorted(table)]
    lines.append(f"a,{code_a[0]},{code_a[1]},{delay_a * 1e12:.4f}")
    return "\n".join(lines) + "\n"


def farthest_from_half(duties):
    """The duty cycle farthest from 50 %."""
    if not duties:
        fail("no duty cycle")
    return max(duties, key=lambda duty: abs(duty - 50))


def deskew(bench, table_file, label, offset0, offset1):
    """The controller's RTL in the model on the table with one comparator's offsets; figures of dart_model."""
    if not MODEL.is_file():
        fail(f"{MODEL} is missing: build the model first")
    return run_figures([MODEL, "deskew", "--table", table_file, "--offsets", f"{offset0 * 1e12:.4f},{offset1 * 1e12:.4f}",
                        "--windows", WINDOWS, "--series", bench.dir / f"deskew_{label}.csv"],
                       ("skew_ps", "skew_signed_ps", "converged_window"), log=bench.dir / f"deskew_{label}.log")


def analysis_seconds(log):
    """ngspice's own analysis time of one run, from the rusage line of its log."""
    text = Path(log).read_text(errors="replace")
    found = re.findall(r"(?m)^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$", text)
    if len(found) != 1:
        fail(f"{log}: {len(found)} analysis times")
    return float(found[0])


def cpu_by_part(names_seconds):
    """Seconds summed by bench part from (run name, seconds); a run of no known part fails."""
    totals = {part: 0.0 for part, _ in PARTS}
    for name, seconds in names_seconds:
        parts = [part for part, pattern in PARTS if pattern.fullmatch(name)]
        if len(parts) != 1:
            fail(f"run {name} belongs to no part of the spine bench")
        totals[parts[0]] += seconds
    return totals


def main(corner=None, workers=None, argv=()):
    bench = Bench("spine", spine_path.CELLS, corner=corner, workers=workers)
    share_workers(bench)
    note(f"spine at {bench.corner}: {bench.vdd:g} V, {bench.temp:g} C, wscale {bench.params.get('wscale', 1):g}")

    comparator = ThreadResult(skew_cmp.offsets, bench)
    steps = ThreadResult(delay_line.steps, bench)
    carry = ThreadResult(delay_line.carry_run, bench)
    start = ThreadResult(bench.run_points, [delay_line.start_point(bench)])
    folder = spine_path.default_run(bench)
    delay_a, delay_b = spine_path.path_delay_pair(bench, folder)
    duties = spine_path.duty(bench, folder=folder)
    levels = spine_path.swings(bench, folder=folder)
    insertion = spine_path.insertion_delay(bench, 1.0, folder=folder)
    steps, carry, comparator = steps.result(), carry.result(), comparator.result()
    started = delay_line.start_read(bench, start.result()[0] / "wave.txt", steps["delays"])
    note(f"paths at the default codes: a {delay_a * 1e12:.2f} ps, b {delay_b * 1e12:.2f} ps, trunks' own skew "
         f"{(delay_a - delay_b) * 1e12:+.2f} ps")

    # a part that fails is reported after every figure is printed, and then fails the bench
    problems = []
    bad = sum(carry[signal]["bad"] for signal in ("out", "end"))
    if bad:
        problems.append(f"{bad} runts or short periods in the run through coarse carries")
    if not started["ok"]:
        problems.append("the line started from the unpowered state gave no steady clock or missed its first load")
    for name, (low, high) in levels.items():
        note(f"swing at {name}: {low:.1f} to {high:.1f} % of the supply")
    line_swing, line_worst = spine_path.narrowest_swing({name: levels[name] for name in ("line_a", "line_b")})
    end_swing, end_worst = spine_path.narrowest_swing({name: levels[name] for name in ("clk_a", "clk_b")})
    if min(line_swing, end_swing) < FULL_SWING:
        worst = line_worst if line_swing < end_swing else end_worst
        problems.append(f"{worst} swings over {min(line_swing, end_swing):.1f} % of the supply, short of {FULL_SWING:g} %")

    table = b_path(steps, delay_b)
    table_file = bench.dir / "deskew_table.csv"
    table_file.write_text(table_text(table, spine_path.DEFAULT_A, delay_a))
    low, high = table[(0, 0)], table[(15, delay_line.FINE_STEPS)]
    if not low < delay_a < high:
        problems.append(f"A's path ({delay_a * 1e12:.2f} ps) lies outside B's range ({low * 1e12:.2f} to "
                        f"{high * 1e12:.2f} ps)")

    residuals = {}
    states = comparator["states"]
    for label in comparator["residual"]:
        offset0, offset1 = states[(label, 0)]["offset"], states[(label, 1)]["offset"]
        found = deskew(bench, table_file, label, offset0, offset1)
        residuals[label] = found["skew_ps"]
        note(f"{label:8s} offsets {offset0 * 1e12:+6.2f} / {offset1 * 1e12:+6.2f} ps: converged in window "
             f"{found['converged_window']:g}, skew {found['skew_signed_ps']:+.2f} ps, worst {found['skew_ps']:.2f} ps")

    figure("skew_ps", max(residuals.values()))
    figure("skew_nominal_ps", residuals["nominal"])
    figure("fine_step_ps", steps["fine_step"] * 1e12)
    figure("fine_step_min_ps", steps["fine_step_min"] * 1e12)
    figure("coarse_step_min_ps", steps["coarse_step_min"] * 1e12)
    figure("coarse_step_max_ps", steps["coarse_step_max"] * 1e12)
    figure("fine_range_ratio", steps["fine_range_ratio"])
    figure("deskew_range_ps", (high - low) * 1e12)
    figure("trunks_skew_ps", (delay_a - delay_b) * 1e12)
    figure("offset0_ps", states[("nominal", 0)]["offset"] * 1e12)
    figure("offset1_ps", states[("nominal", 1)]["offset"] * 1e12)
    figure("residual_worst_ps", max(abs(value) for value in comparator["residual"].values()) * 1e12)
    figure("duty_a_pct", duties["duty_a_pct"])
    figure("duty_b_pct", duties["duty_b_pct"])
    figure("duty_pct", farthest_from_half([duties["duty_a_pct"], duties["duty_b_pct"]]))
    figure("carry_period_min_ps", min(carry[signal]["period_min"] for signal in ("out", "end")) * 1e12)
    figure("carry_pulse_min_ps", min(min(carry[signal]["high_min"], carry[signal]["low_min"])
                                     for signal in ("out", "end")) * 1e12)
    figure("carry_bad_pulses", bad)
    figure("startup_ok", started["ok"])
    figure("startup_first_clock_ns", started["first_clock"] * 1e9)
    figure("startup_load_change_ps", started["change"] * 1e12)
    figure("insertion_a_ps", insertion["delay_a"] * 1e12)
    figure("insertion_b_ps", insertion["delay_b"] * 1e12)
    figure("swing_line_pct", line_swing)
    figure("swing_end_pct", end_swing)
    logs = sorted((bench.dir / "points").glob("*/run.log"))
    parts = cpu_by_part((log.parent.name, analysis_seconds(log)) for log in logs)
    note(f"spine bench at {bench.corner}: {children_cpu() / 60:.1f} CPU-minutes in {len(logs)} runs, of which "
         "ngspice analysis " + ", ".join(f"{part} {seconds / 60:.1f}" for part, seconds in parts.items()))
    if problems:
        fail("; ".join(problems) + f"; see {bench.dir}")
