"""Flow bench: the logic through the kit's stock OpenROAD flow, timed at slow and fast (no corner)."""

import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from common import ROOT, fail, figure, note

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
RESULTS = Path("asap7") / "pll_top" / "base"
THREADS = int(os.environ.get("FLOW_THREADS", 4))
CORNERS = ("slow", "fast")

# the design's clocks, in the kit's time unit
PERIODS = {"ref_clk": 4000.0, "div4_clk": 387.2}
PERIOD_UNIT = "ps"
DIRECTIONS = (("ref_clk", "div4_clk"), ("div4_clk", "ref_clk"))
CHECK_WORK = ROOT / "build" / "flow_check"
CHECK_TCL = ROOT / "flow" / "constraint_check.tcl"

# the word crossing is timed at the lock rate, div4_clk at 1.75 GHz
LOCK_DIV4_PERIOD = 571.4
WORD_GROUPS = ("load", "bus", "fall")

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
UNITS = {"ps": 1e-3, "ns": 1.0}


def time_unit(text):
    """The time unit a report states, or None."""
    unit = re.search(r"(?m)^time unit (\S+)\s*$", text)
    return unit.group(1) if unit else None


def corner_slacks(text):
    """Worst setup (max) and hold (min) slack of each corner, in ns, from the flow's corner report."""
    unit = time_unit(text)
    if unit not in UNITS:
        fail("the corner report gives no time unit in ps or ns")
    scale = UNITS[unit]
    slacks = {"max": {}, "min": {}}
    for corner, check, value in re.findall(rf"(?m)^corner (\S+) worst slack (max|min) {NUMBER}\s*$", text):
        slacks[check][corner] = float(value) * scale
    for check, found in slacks.items():
        missing = [corner for corner in CORNERS if corner not in found]
        if missing:
            fail(f"no {check} slack for {', '.join(missing)} in the corner report")
    return slacks


def worst(slacks):
    return min(slacks[corner] for corner in CORNERS)


def route_violations(text):
    """Violations left after the last iteration of detailed routing, from its log."""
    if not re.search(r"(?m)^\[INFO DRT-0198\] Complete detail routing\.", text):
        fail("detailed routing did not complete")
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text)
    if not counts:
        fail("no violation count in the detailed routing log")
    return int(counts[-1])


def design_figures(metrics):
    """Cell count, cell area and utilisation after the final report, from its metrics."""
    keys = {"cells": "finish__design__instance__count__stdcell",
            "area_um2": "finish__design__instance__area__stdcell",
            "utilisation": "finish__design__instance__utilization"}
    missing = [key for key in keys.values() if key not in metrics]
    if missing:
        fail(f"no {', '.join(missing)} in the final metrics")
    return {name: float(metrics[key]) for name, key in keys.items()}


def clock_periods(text):
    """Clock periods from report_clock_properties, in the report's time unit."""
    table = re.search(r"(?ms)^Clock\s+Period\s+Waveform\s*\n-+\s*\n(.*?)(?:^\s*$|\Z)", text)
    if not table:
        fail("no clock table in the constraint report")
    periods = {}
    for line in table.group(1).splitlines():
        fields = line.split()
        try:
            periods[fields[0]] = float(fields[1])
            [float(field) for field in fields[2:]]
        except (IndexError, ValueError):
            fail(f"garbled clock line '{line.strip()}' in the constraint report")
    if not periods:
        fail("the clock table of the constraint report is empty")
    return periods


def crossings(text):
    """Path ends between the two clocks, as (check, from, to, kind, pin), with their stated counts checked."""
    found = re.findall(r"(?m)^crossing (max|min) (\S+) (\S+) (\S+) (\S+)\s*$", text)
    counts = re.findall(r"(?m)^crossings (max|min) (\S+) (\S+) (\d+)\s*$", text)
    expected = {(check, source, target) for check in ("max", "min") for source, target in DIRECTIONS}
    stated = {(check, source, target): int(count) for check, source, target, count in counts}
    if set(stated) != expected:
        fail("the constraint report does not count the crossings of both clocks in both directions")
    for key, count in stated.items():
        listed = sum(1 for entry in found if entry[:3] == key)
        if listed != count:
            fail(f"{count} {key[0]} crossings from {key[1]} to {key[2]} stated, {listed} listed")
    return found


def word_paths(text):
    """Path ends into the fine and fraction registers, as (group, kind, time, pin), with their stated counts
    checked; time is the exception's delay of a path_delay end and the edges' gap of a clock check."""
    found = []
    for group, kind, value, pin in re.findall(r"(?m)^word_path (\S+) (\S+) (\S+) (\S+)\s*$", text):
        if group not in WORD_GROUPS:
            fail(f"unknown group {group} on the word path to {pin}")
        try:
            found.append((group, kind, float(value), pin))
        except ValueError:
            fail(f"garbled time '{value}' on the word path to {pin}")
    counts = dict(re.findall(r"(?m)^word_paths (\S+) (\d+)\s*$", text))
    if sorted(counts) != sorted(WORD_GROUPS):
        fail("the constraint report does not count the load, bus and falling-edge paths into the fine registers")
    for group in WORD_GROUPS:
        listed = sum(1 for entry in found if entry[0] == group)
        if listed != int(counts[group]):
            fail(f"{counts[group]} {group} paths into the fine registers stated, {listed} listed")
    return found


def word_faults(found):
    """Word crossing paths that are missing or not held to half a lock-rate period."""
    half = LOCK_DIV4_PERIOD / 2
    faults = [f"no {group} path into the fine registers found" for group in ("load", "bus")
              if not any(entry[0] == group for entry in found)]
    for group, kind, time, pin in found:
        if kind != "path_delay":
            faults.append(f"{group} path to {pin} is timed by its clock edges ({time:g} {PERIOD_UNIT}), "
                          f"not at the lock rate")
        elif abs(time - half) > 0.01:
            faults.append(f"{group} path to {pin} has a max delay of {time:g} {PERIOD_UNIT}, "
                          f"not half the lock-rate period ({half:g} {PERIOD_UNIT})")
    return faults


def setup_problems(text):
    """Lines of check_setup, which must be empty."""
    block = re.search(r"(?ms)^check_setup begin\s*\n(.*?)^check_setup end\s*$", text)
    if not block:
        fail("no check_setup section in the constraint report")
    return [line.strip() for line in block.group(1).splitlines() if line.strip()]


def constraint_faults(text, periods=None, found=None, word=None):
    """Mismatches between the constraint report and the design's clocks and crossing exceptions; the report's
    clock periods, crossings and word paths are read from it unless given."""
    unit = time_unit(text)
    if not unit:
        fail("the constraint report gives no time unit")
    faults = []
    if unit != PERIOD_UNIT:
        faults.append(f"time unit {unit}, the kit's is {PERIOD_UNIT}")
    periods = clock_periods(text) if periods is None else periods
    for name, period in PERIODS.items():
        if name not in periods:
            faults.append(f"clock {name} is not defined")
        elif abs(periods[name] - period) > 0.01:
            faults.append(f"clock period mismatch on {name} ({periods[name]:g} {unit} "
                          f"against {period:g} {PERIOD_UNIT})")
    for name in sorted(set(periods) - set(PERIODS)):
        faults.append(f"clock {name} is not one of the design's")

    found = crossings(text) if found is None else found
    for source, target in DIRECTIONS:
        if not any(entry[:3] == ("max", source, target) for entry in found):
            faults.append(f"no crossing from {source} to {target} found")
    for check, source, target, kind, pin in found:
        if check == "max" and kind != "path_delay":
            faults.append(f"crossing from {source} to {target} at {pin} has no max delay")
        if check == "min":
            faults.append(f"crossing from {source} to {target} at {pin} has a hold check")
    faults += word_faults(word_paths(text) if word is None else word)
    faults += [f"check_setup: {line}" for line in setup_problems(text)]
    return faults


def flow_variable(name):
    command = ["make", "-s", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={CHECK_WORK}",
               f"print-{name}"]
    output = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL).stdout
    value = re.search(rf"(?m)^{name}: (.*)$", output)
    if not value or not value.group(1).split():
        fail(f"the flow gives no {name}")
    return value.group(1).split()


def check_constraints():
    """The flow's own synthesis, then OpenSTA on its netlist with the flow's Liberty and SDC."""
    CHECK_WORK.mkdir(parents=True, exist_ok=True)
    netlist = CHECK_WORK / "results" / RESULTS / "1_2_yosys.v"
    log = CHECK_WORK / "synth.log"
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={CHECK_WORK}", str(netlist)]
    note(" ".join(command))
    with open(log, "w") as output:
        code = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if code != 0 or not netlist.is_file():
        fail(f"the flow's synthesis stopped with exit code {code}; see {log}")

    environment = dict(os.environ, LIB_FILES=" ".join(flow_variable("LIB_FILES")), NETLIST=str(netlist),
                       SDC_FILE=str(ROOT / "flow" / "pll_top.sdc"), DESIGN_NAME="pll_top")
    result = subprocess.run(["sta", "-no_splash", "-exit", str(CHECK_TCL)], capture_output=True, text=True,
                            env=environment, stdin=subprocess.DEVNULL)
    report = CHECK_WORK / "constraints.rpt"
    report.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"OpenSTA stopped with exit code {result.returncode}; see {report}")
    text = result.stdout

    unit = time_unit(text) or "?"
    periods = clock_periods(text)
    for name, period in periods.items():
        note(f"clock {name} period {period:g} {unit}")
    found = crossings(text)
    for check in ("max", "min"):
        for source, target in DIRECTIONS:
            listed = [entry for entry in found if entry[:3] == (check, source, target)]
            kinds = sorted({entry[3] for entry in listed})
            note(f"{check} crossings from {source} to {target}: {len(listed)} ({', '.join(kinds) or 'none'})")
    word = word_paths(text)
    for group in WORD_GROUPS:
        listed = [entry for entry in word if entry[0] == group]
        times = ", ".join(f"{kind} {time:g}" for kind, time in sorted({entry[1:3] for entry in listed}))
        note(f"{group} paths into the fine registers: {len(listed)} ({times or 'none'} {unit})")
    faults = constraint_faults(text, periods, found, word)
    for line in faults:
        print(line, flush=True)
    if faults:
        fail(f"{len(faults)} constraint faults, the first {faults[0]}; see {report}")
    note("constraints match the design's clocks and crossings")


def run_flow(log):
    """The stock flow up to its final report; the layout's GDS is not written."""
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    target = WORK / "logs" / RESULTS / "6_report.log"
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={THREADS}", str(target)]
    note(" ".join(command))
    with open(log, "w") as output:
        code = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if code != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-15:])
        fail(f"the flow stopped with exit code {code}; see {log}\n{tail}")


def step_seconds(text, name="a step"):
    """Wall time of one flow step, from the single elapsed line that the flow writes into its log."""
    lines = re.findall(r"(?m)^Elapsed time: (.*)$", text)
    if len(lines) != 1:
        fail(f"{len(lines)} elapsed lines in the log of {name}, one expected")
    parts = re.fullmatch(r"(?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. .*", lines[0])
    if not parts:
        fail(f"garbled elapsed line '{lines[0]}'")
    hours, minutes, seconds = parts.groups()
    return 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)


def step_times(folder):
    """Wall time of each flow step in seconds, by log name, in the flow's order."""
    logs = sorted(Path(folder).glob("*.log"))
    if not logs:
        fail(f"no step logs in {folder}")
    return {path.stem: step_seconds(read(path), path.stem) for path in logs}


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text(errors="replace")


def main(corner=None, workers=None, argv=()):
    if list(argv) == ["--constraints"]:
        check_constraints()
        return
    if argv:
        fail(f"the flow bench takes only --constraints, got {' '.join(argv)}")
    if corner is not None:
        note(f"the flow bench times its own slow and fast corners; {corner} is ignored")
    if not FLOW_HOME.is_dir():
        fail(f"no flow at {FLOW_HOME}")

    start = time.monotonic()
    log = WORK / "flow.log"
    run_flow(log)
    minutes = (time.monotonic() - start) / 60

    slacks = corner_slacks(read(WORK / "reports" / RESULTS / "6_corner_slack.rpt"))
    violations = route_violations(read(WORK / "logs" / RESULTS / "5_2_route.log"))
    design = design_figures(json.loads(read(WORK / "logs" / RESULTS / "6_report.json")))
    steps = step_times(WORK / "logs" / RESULTS)

    for name, seconds in steps.items():
        note(f"step {name} {seconds:.0f} s")
    note(f"steps {sum(steps.values()) / 60:.2f} min in all")

    for check in ("max", "min"):
        note(" ".join(f"{corner} {check} {slacks[check][corner]:+.4f} ns" for corner in CORNERS))
    figure("setup_slack_ns", worst(slacks["max"]))
    figure("hold_slack_ns", worst(slacks["min"]))
    figure("violations", violations)
    figure("cells", design["cells"])
    figure("area_um2", design["area_um2"])
    figure("utilisation_pct", 100 * design["utilisation"])
    figure("wall_minutes", minutes, digits=3)
