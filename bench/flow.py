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
CORES = 2
CORNERS = ("slow", "fast")

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
UNITS = {"ps": 1e-3, "ns": 1.0}


def corner_slacks(text):
    """Worst setup (max) and hold (min) slack of each corner, in ns, from the flow's corner report."""
    unit = re.search(r"(?m)^time unit (\S+)\s*$", text)
    if not unit or unit.group(1) not in UNITS:
        fail("the corner report gives no time unit in ps or ns")
    scale = UNITS[unit.group(1)]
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


def run_flow(log):
    """The stock flow up to its final report; the layout's GDS is not written."""
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    target = WORK / "logs" / RESULTS / "6_report.log"
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={CORES}", str(target)]
    note(" ".join(command))
    with open(log, "w") as output:
        code = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if code != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-15:])
        fail(f"the flow stopped with exit code {code}; see {log}\n{tail}")


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text(errors="replace")


def main(corner=None, workers=None, argv=()):
    if argv:
        fail(f"the flow bench takes no options, got {' '.join(argv)}")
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

    for check in ("max", "min"):
        note(" ".join(f"{corner} {check} {slacks[check][corner]:+.4f} ns" for corner in CORNERS))
    figure("setup_slack_ns", worst(slacks["max"]))
    figure("hold_slack_ns", worst(slacks["min"]))
    figure("violations", violations)
    figure("cells", design["cells"])
    figure("area_um2", design["area_um2"])
    figure("utilisation_pct", 100 * design["utilisation"])
    figure("wall_minutes", minutes, digits=3)
