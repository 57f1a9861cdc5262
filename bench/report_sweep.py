#!/usr/bin/env python3
"""The longer recorded runs: seeded cold starts and temperature ramps in the model, the whole transistor loop at
every corner and N, and each block's shortest bench at the crossings.

usage: python3 bench/report_sweep.py --run-name TEXT [--run RUN] [--parts cold,ramps,loop,crossings] [--starts 1000]
"""

import argparse
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import reports  # noqa: E402
from common import ROOT, BenchError, fail, note, parse_figures  # noqa: E402

FOLDER = reports.WORK / "sweep"
PAGE = ROOT / "doc" / "sweep.rst"
PARTS = ("cold", "ramps", "loop", "crossings")
CROSSING_BENCHES = ("bias", "dco", "prescaler", "counter", "bbpd")

# the logic bench's ramps: the drift bench's change of the DCO at fixed codes from 25 C, at tt on transistors
# (5 GHz code), over 10000 reference cycles
RAMPS = {"to 125 °C": -0.156, "to -40 °C": 0.054}
RAMP_CYCLES = 10000
RAMP_SEEDS = range(1, 6)
PHASE_LIMIT_PS = 20.0
LOCK_LIMIT_US = 4.0


def parts_of(text):
    parts = [part for part in text.split(",") if part]
    unknown = [part for part in parts if part not in PARTS]
    if unknown or not parts:
        fail(f"unknown parts {', '.join(unknown) or '(none)'}; choose from {', '.join(PARTS)}")
    return parts


def crossings():
    table = tomllib.loads((ROOT / "bench" / "crossings.toml").read_text()).get("corner", [])
    names = [entry.get("name") for entry in table]
    if not names or not all(names):
        fail("bench/crossings.toml names no crossings")
    return names


def cold(run, corners, starts):
    results = {}
    for corner in corners:
        results[corner] = reports.model(
            ["cold", "--params", reports.parameter_file(run, corner), "--starts", starts, "--seed", 1],
            ["lock_us", "unlocked", "starts", "false_locks", "cal_fail", "lock_us_n16", "lock_us_n20", "lock_us_n24"],
            FOLDER / f"model_cold_{corner}.log")
        print(f"{corner}: lock_us = {results[corner]['lock_us']:.3f} over {results[corner]['starts']:g} starts, "
              f"unlocked {results[corner]['unlocked']:g}")
    return results


def ramp_summary(runs):
    """Over the seeds of one ramp: the worst |phase error| while locked, the seeds where lock fell, the smallest
    drift at which it fell, and the seeds locked again at the end."""
    seed, worst = reports.worst({seed: figures["ramp_phase_max_ps"] for seed, figures in runs.items()})
    dropped = {seed: figures["ramp_drop_drift_pct"] for seed, figures in runs.items() if figures["ramp_lock_held"] != 1}
    drop_pct = None
    if dropped:
        drop_pct = dropped[min(dropped, key=lambda item: abs(dropped[item]))]
    return {"worst_ps": worst, "seed": seed, "dropped": len(dropped), "drop_pct": drop_pct,
            "relocked": sum(1 for item in dropped if runs[item]["ramp_lock_at_end"] == 1)}


def ramps(run, corners):
    """The worst phase error of every ramp over the seeds, and whether lock held in every run."""
    results = {}
    for corner in corners:
        for divide in reports.DIVIDES:
            for name, drift in RAMPS.items():
                runs = {}
                for seed in RAMP_SEEDS:
                    runs[seed] = reports.model(
                        ["ramp", "--params", reports.parameter_file(run, corner), "--n", divide, "--drift", drift,
                         "--ramp-cycles", RAMP_CYCLES, "--seed", seed],
                        ["ramp_lock_held", "ramp_phase_max_ps", "ramp_phase_before_max_ps", "ramp_drop_drift_pct",
                         "ramp_lock_at_end"],
                        FOLDER / f"model_ramp_{corner}_n{divide}_{'hot' if drift < 0 else 'cold'}_{seed}.log")
                results[(corner, divide, name)] = ramp_summary(runs)
                entry = results[(corner, divide, name)]
                print(f"{corner} N = {divide} ramp {name}: worst {entry['worst_ps']:.2f} ps (seed {entry['seed']}), "
                      f"lock dropped in {entry['dropped']} of {len(runs)} seeds"
                      + (f", first at {entry['drop_pct']:+.2f} %" if entry["dropped"] else ""))
    return results


def bench_run(name, corner, extra, log):
    command = [sys.executable, str(ROOT / "bench" / "run.py"), name, "--corner", corner, *extra]
    started = time.time()
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=ROOT)
    Path(log).write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    figures = parse_figures(result.stdout)
    return {"status": result.returncode, "figures": figures, "minutes": (time.time() - started) / 60,
            "command": " ".join(["python3", "bench/run.py", name, "--corner", corner, *extra])}


def loop(corners):
    results = {}
    for corner in corners:
        for divide in reports.DIVIDES:
            results[(corner, divide)] = bench_run("loop", corner, ["--n", str(divide), "--whole"],
                                                  FOLDER / f"loop_{corner}_n{divide}.log")
            outcome = results[(corner, divide)]
            print(f"loop {corner} N = {divide}: exit {outcome['status']}, "
                  + ", ".join(f"{key} = {value:g}" for key, value in outcome["figures"].items()))
    return results


def crossing_runs():
    results = {}
    for corner in crossings():
        for name in CROSSING_BENCHES:
            results[(name, corner)] = bench_run(name, corner, [], FOLDER / f"crossing_{name}_{corner}.log")
            outcome = results[(name, corner)]
            print(f"{name} at {corner}: exit {outcome['status']}, "
                  + ", ".join(f"{key} = {value:g}" for key, value in outcome["figures"].items()))
    return results


def page(run_name, command, corners, parts, starts, results):
    blocks = [
        "These runs are too long for CI and are recorded here, failures too: cold starts and temperature "
        "ramps in the model at every corner, the whole transistor loop at every corner and N, and each block's "
        "shortest bench at the crossings of the specification's ranges.",
        reports.origin(run_name, command, "sweep"),
        reports.heading("Cold starts", "-"),
    ]
    if "cold" in parts:
        blocks.append(
            f"Each corner runs {starts} seeded cold starts at each of N = 16, 20 and 24 (model with the fitted "
            "noise estimate), with a random reference phase, prescaler and counter state, noise and flop values. "
            "Lock time is counted from the release of reset to the lock flag, and a start that has not locked "
            f"by 20 µs counts as unlocked. The specification's limit is {LOCK_LIMIT_US:g} µs at every corner.")
        blocks.append(reports.table(
            ["corner", "starts", "worst (µs)", "mean (µs)", "worst, N = 16", "worst, N = 20", "worst, N = 24",
             "unlocked", "false locks",
             "cal_fail"],
            [[corner, f"{figures['starts']:g}", f"{figures['lock_us']:.3f}", f"{figures['lock_us_mean']:.3f}",
              f"{figures['lock_us_n16']:.3f}", f"{figures['lock_us_n20']:.3f}", f"{figures['lock_us_n24']:.3f}",
              f"{figures['unlocked']:g}", f"{figures['false_locks']:g}", f"{figures['cal_fail']:g}"]
             for corner, figures in results["cold"].items()]))
        name, value = reports.worst({corner: figures["lock_us"] for corner, figures in results["cold"].items()})
        blocks.append(f"The worst lock time is {value:.3f} µs at {name}.")
    else:
        blocks.append("Not run by this command.")

    blocks.append(reports.heading("Temperature ramps", "-"))
    if "ramps" in parts:
        blocks.append(
            "The logic bench's two ramps run on each corner's fitted table at every N: the DCO's frequency at fixed "
            "codes moves by the drift measured at tt from 25 °C to 125 °C (-15.6 %) or to -40 °C (+5.4 %) over "
            f"{RAMP_CYCLES} reference cycles (40 µs), then holds for 1000 cycles. The drift was measured at tt "
            f"alone and is used at every corner. Each run starts cold with its own seed "
            f"({RAMP_SEEDS.start} to {RAMP_SEEDS.stop - 1}) and carries the fitted noise estimate (model). "
            f"A cell gives the worst absolute phase error while lock held, against the loop bench's {PHASE_LIMIT_PS:g} ps, "
            "the seeds in which lock fell, and the smallest frequency change at which it fell. TRACK keeps its "
            "band, so lock falls when the fine code reaches an end of the band and the loss monitor sends the "
            "logic back to SEARCH.")
        rows = []
        for corner in corners:
            for divide in reports.DIVIDES:
                cells = [corner, divide]
                for name in RAMPS:
                    entry = results["ramps"][(corner, divide, name)]
                    text = f"{entry['worst_ps']:.2f}"
                    if entry["dropped"]:
                        text += (f", fell in {entry['dropped']} at {entry['drop_pct']:+.2f} %, "
                                 f"relocked in {entry['relocked']}")
                    cells.append(text)
                rows.append(cells)
        blocks.append(reports.table(["corner", "N", *[f"ramp {name}: ps, lock" for name in RAMPS]], rows))
        over = {f"{corner} at N = {divide}, ramp {name}": entry["worst_ps"]
                for (corner, divide, name), entry in results["ramps"].items()}
        name, value = reports.worst(over)
        misses = [key for key, entry in over.items() if entry > PHASE_LIMIT_PS]
        dropped = [key for key, entry in zip(over, results["ramps"].values()) if entry["dropped"]]
        blocks.append(f"The largest phase error while locked is {value:.2f} ps ({name}). "
                      + (f"{len(misses)} of {len(over)} cells exceed {PHASE_LIMIT_PS:g} ps. " if misses
                         else f"No cell exceeds {PHASE_LIMIT_PS:g} ps while locked. ")
                      + (f"Lock fell in {len(dropped)} of {len(over)} cells." if dropped
                         else "Lock held in every run."))
    else:
        blocks.append("Not run by this command.")

    blocks.append(reports.heading("Whole transistor loop", "-"))
    if "loop" in parts:
        rows = []
        for (corner, divide), outcome in results["loop"].items():
            figures = outcome["figures"]
            rows.append([corner, divide, outcome["status"], f"{figures.get('locked', float('nan')):g}",
                         reports.number(figures.get("phase_error_ps"), 2), f"{outcome['minutes']:.1f}"])
        blocks.append("Every block on transistors with the logic co-simulated, from ``python3 bench/run.py loop "
                      "--corner C --n N --whole``.")
        blocks.append(reports.table(["corner", "N", "exit", "locked", "phase error (ps)", "minutes"], rows))
    else:
        blocks.append("The whole transistor loop was not run by this command. Its last results are in the "
                      "datasheet's section on the whole transistor loop, from runs by hand of "
                      "``python3 bench/run.py loop --corner C --n N --whole``.")

    blocks.append(reports.heading("Crossings", "-"))
    if "crossings" in parts:
        rows = []
        for (name, corner), outcome in results["crossings"].items():
            figures = ", ".join(f"{key} = {value:.4g}" for key, value in outcome["figures"].items())
            rows.append([name, corner, outcome["status"], figures or "none"])
        blocks.append(reports.table(["bench", "crossing", "exit", "figures"], rows))
    else:
        blocks.append("The crossings were not run by this command. Their last results are in the datasheet's "
                      "crossings table, from each block's shortest bench run once by hand at every crossing of "
                      "``bench/crossings.toml``.")
    reports.write_page(PAGE, "Long runs", blocks)


def main():
    parser = argparse.ArgumentParser(prog="report_sweep")
    parser.add_argument("--run", help="run folder with model/CORNER/model_parameters.txt (default: last make signoff)")
    parser.add_argument("--run-name", help="the run as the page names it, for example \"clean-clone CI run of abc1234\"")
    parser.add_argument("--corners", default=",".join(reports.CORNERS))
    parser.add_argument("--parts", default=",".join(PARTS))
    parser.add_argument("--starts", type=int, default=1000, help="cold starts at each N and corner")
    options = parser.parse_args()
    command = reports.command_line()
    FOLDER.mkdir(parents=True, exist_ok=True)
    try:
        parts = parts_of(options.parts)
        if options.starts < 334:
            fail("at least 1000 cold starts a corner are needed, so --starts must be 334 or more")
        run_name = reports.run_name(options.run_name)
        run = reports.run_folder(options.run)
        corners = [corner for corner in options.corners.split(",") if corner]
        for corner in corners:
            reports.parameter_file(run, corner)
        results = {}
        if "cold" in parts:
            results["cold"] = cold(run, corners, options.starts)
        if "ramps" in parts:
            results["ramps"] = ramps(run, corners)
        if "loop" in parts:
            results["loop"] = loop(corners)
        if "crossings" in parts:
            results["crossings"] = crossing_runs()
        page(run_name, command, corners, parts, options.starts, results)
        failed = [key for part in ("loop", "crossings") for key, outcome in results.get(part, {}).items()
                  if outcome["status"] != 0]
        if failed:
            note(f"benches that failed: {failed}; their logs are in {FOLDER}")
            return 1
    except BenchError as error:
        print(f"report_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
