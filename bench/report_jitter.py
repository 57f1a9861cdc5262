#!/usr/bin/env python3
"""DCO phase noise by source and the loop's integrated jitter at every corner and N.

usage: python3 bench/report_jitter.py --run-name TEXT [--run RUN] [--corners tt,ss,ff] [--noise-logs DIR]
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import reports  # noqa: E402
from common import ROOT, BenchError, fail, note, parse_figures  # noqa: E402

FOLDER = reports.WORK / "jitter"
PAGE = ROOT / "doc" / "jitter.rst"
PLOT = ROOT / "doc" / "phase_noise.png"
PLOT_SCRIPT = ROOT / "doc" / "plots" / "phase_noise.py"
PLOT_CORNER, PLOT_DIVIDE = "tt", 20

NOISE_FIGURES = ("white_jitter_ps", "flicker_l1mhz_dbc", "white_l1mhz_dbc", "header_l1mhz_dbc",
                 "phase_noise_l1mhz_dbc", "free_running_jitter_ps")
GROUPS = ("ring_nmos", "ring_pmos", "bank", "header", "bias")
JITTER_FIGURES = ("jitter_ps", "jitter_dco_white_ps", "jitter_dco_flicker_ps", "jitter_detector_ps",
                  "jitter_sigma_delta_ps", "jitter_bang_bang_ps", "phase_noise_1mhz_dbc", "transfer_peak_db",
                  "bandwidth_mhz")


def noise_figures(text, origin):
    """Figures of a noise bench log, every one that the page uses among them, and its CPU-minutes."""
    figures = parse_figures(text)
    wanted = list(NOISE_FIGURES) + [f"band_share_{group}" for group in GROUPS]
    missing = [name for name in wanted if name not in figures]
    if missing:
        fail(f"{origin}: the noise bench printed no {', '.join(missing)}")
    match = re.search(r"\(estimate from the schematic's transistors, ([0-9.]+) CPU-minutes\)", text)
    figures["cpu_minutes"] = float(match.group(1)) if match else None
    command = re.search(r'Command being timed: "([^"]+)"|^command: (.+)$', text, re.MULTILINE)
    figures["command"] = (command.group(1) or command.group(2)).strip() if command else None
    code = re.search(r"dco noise at \S+, band (\d+) fine (\d+), ([0-9.]+) GHz", text)
    if not code:
        fail(f"{origin}: the noise bench named no code")
    figures["code"] = f"band {code.group(1)}, fine {code.group(2)}, {float(code.group(3)):.3f} GHz"
    return figures


def noise(corner, logs):
    """The noise bench at a corner, run here or read from a log that it printed."""
    if logs:
        path = Path(logs) / f"noise_{corner}.log"
        if not path.is_file():
            fail(f"{path} is missing")
        figures = noise_figures(path.read_text(), path)
        made = f"``{figures['command']}``" if figures["command"] else "the noise bench"
        return figures, f"{made}, read from its log ({path.name}) and not run by this command"
    path = FOLDER / f"noise_{corner}.log"
    command = [sys.executable, str(ROOT / "bench" / "run.py"), "noise", "--corner", corner, "--workers", "1"]
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=ROOT)
    typed = f"python3 bench/run.py noise --corner {corner} --workers 1"
    path.write_text(f"command: {typed}\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{' '.join(command)}: exit code {result.returncode}; see {path}")
    return noise_figures(path.read_text(), path), f"``{typed}``, run by this command"


def decibels(figures, name):
    value = figures.get(name)
    return "" if value is None else f"{value:.1f}"


def page(run_name, command, corners, noises, jitters, plotted):
    carriers = {16: "4.0", 20: "5.0", 24: "6.0"}
    blocks = [
        "The loop's random jitter comes from the DCO's own devices, its header and bias, the detector's "
        "metastability, the bang-bang limit cycle and the sigma-delta's dither. ngspice has no periodic noise "
        "analysis and its devices are silent in transient, so every figure on this page is an estimate. The DCO "
        "noise comes from .noise at the cycle's bias points weighted by the impulse sensitivity function, and "
        "the model applies it as seeded period jitter and frequency noise around an ideal reference.",
        reports.origin(run_name, command, "jitter"),
        reports.heading("DCO phase noise by source", "-"),
        "The noise bench's estimate at the code for 5.0 GHz, free-running, in dBc/Hz at 1 MHz offset, with "
        "each group's share of the free-running jitter variance from 10 kHz to 125 MHz. The ring's devices "
        "have white and 1/f parts. The bank's elements have white noise only, and the header and bias act "
        "through the rail as shaped frequency noise, given as their total at 1 MHz. The model runs from "
        "the parameter files' own noise keys, which the model bench fitted in that run.",
    ]
    rows = []
    for corner in corners:
        figures, _ = noises[corner]
        for group in GROUPS:
            if group in ("header", "bias"):
                white, flicker = decibels(figures, f"{group}_total_l1mhz_dbc"), ""
            else:
                white = decibels(figures, f"{group}_white_l1mhz_dbc")
                flicker = decibels(figures, f"{group}_flicker_l1mhz_dbc")
            rows.append([corner, group.replace("_", " "), white, flicker,
                         f"{100 * figures[f'band_share_{group}']:.1f}"])
    blocks.append(reports.table(["corner", "group", "white or total", "1/f", "share (%)"], rows))
    blocks.append(reports.table(
        ["corner", "code", "white (ring and bank)", "ring 1/f", "header and bias", "total",
         "period jitter (fs)", "free-running jitter (ps)"],
        [[corner, noises[corner][0]["code"], decibels(noises[corner][0], "white_l1mhz_dbc"),
          decibels(noises[corner][0], "flicker_l1mhz_dbc"), decibels(noises[corner][0], "header_l1mhz_dbc"),
          decibels(noises[corner][0], "phase_noise_l1mhz_dbc"), f"{noises[corner][0]['white_jitter_ps'] * 1e3:.1f}",
          f"{noises[corner][0]['free_running_jitter_ps']:.2f}"] for corner in corners]))
    blocks.append("The free-running jitter over the band is almost all the bias's, near 10 kHz, where the loop "
                  "removes it, so it says little about the closed loop.")
    blocks.append("Noise bench runs: " + "; ".join(
        f"{corner} {noises[corner][1]}"
        + (f" ({noises[corner][0]['cpu_minutes']:.1f} CPU-minutes)" if noises[corner][0]["cpu_minutes"] else "")
        for corner in corners) + ".")

    blocks += [
        reports.heading("Integrated jitter", "-"),
        "Each row is one run of the model's jitter mode at the product registers (gear 5 at 1/32 u, Ki 1/128 u), "
        "integrated over 10 kHz to 125 MHz of the div4_clk phase. The shares come from runs with each source "
        "alone, less the noiseless run. The noiseless run's jitter is the bang-bang limit cycle with the "
        "sigma-delta's pattern, which the model splits by the dither's own phase high-passed at the loop "
        "bandwidth. The bandwidth and the jitter-transfer peak come from a small sinusoidal modulation of the "
        "reference. The DCO noise keys hold at the 5.0 GHz code, so the rows at N = 16 and 24 (4.0 and 6.0 GHz) "
        "use the same DCO noise. The specification's limit is 4.5 ps rms at 5.0 GHz (3.5 ps stretch).",
    ]
    rows = []
    for corner in corners:
        for divide in reports.DIVIDES:
            figures = jitters[(corner, divide)]
            rows.append([corner, divide, carriers[divide], f"{figures['jitter_ps']:.2f}",
                         f"{figures['jitter_dco_white_ps']:.2f}", f"{figures['jitter_dco_flicker_ps']:.2f}",
                         f"{figures['jitter_detector_ps']:.2f}", f"{figures['jitter_bang_bang_ps']:.2f}",
                         f"{figures['jitter_sigma_delta_ps']:.2f}", f"{figures['bandwidth_mhz']:.1f}",
                         f"{figures['transfer_peak_db']:.1f}"])
    blocks.append(reports.table(
        ["corner", "N", "GHz", "jitter estimate (ps rms)", "DCO white", "DCO 1/f, header, bias", "detector", "bang-bang",
         "sigma-delta", "bandwidth (MHz)", "peak (dB)"], rows))
    at_five = {corner: jitters[(corner, 20)]["jitter_ps"] for corner in corners}
    name, value = reports.worst(at_five)
    highest, top = reports.worst({f"{corner} at N = {divide}": figures["jitter_ps"]
                                  for (corner, divide), figures in jitters.items()})
    blocks.append(f"The worst corner at 5.0 GHz is {name} with {value:.2f} ps rms (estimate), and the highest "
                  f"of every row is {top:.2f} ps rms at {highest}.")
    if plotted:
        blocks += [
            reports.heading("Closed-loop phase noise", "-"),
            f"The closed-loop phase noise of div4_clk referred to the {carriers[PLOT_DIVIDE]} GHz carrier at "
            f"{PLOT_CORNER}, N = {PLOT_DIVIDE}, with every source and with each source alone (model, estimate). "
            "Each source's own curve also holds the loop's noiseless pattern, which is drawn apart.",
            f".. image:: {PLOT.name}\n   :width: 90%",
        ]
    reports.write_page(PAGE, "Random jitter", blocks)


def main():
    parser = argparse.ArgumentParser(prog="report_jitter")
    parser.add_argument("--run", help="run folder with model/CORNER/model_parameters.txt (default: last make signoff)")
    parser.add_argument("--run-name", help="the run as the page names it, for example \"clean-clone CI run of abc1234\"")
    parser.add_argument("--corners", default=",".join(reports.CORNERS))
    parser.add_argument("--noise-logs", help="folder with noise_CORNER.log printed by the noise bench, "
                                             "instead of running it")
    options = parser.parse_args()
    command = reports.command_line()
    corners = [corner for corner in options.corners.split(",") if corner]
    FOLDER.mkdir(parents=True, exist_ok=True)
    try:
        run_name = reports.run_name(options.run_name)
        run = reports.run_folder(options.run)
        for corner in corners:
            reports.parameter_file(run, corner)
        noises = {corner: noise(corner, options.noise_logs) for corner in corners}
        jitters = {}
        for corner in corners:
            for divide in reports.DIVIDES:
                curve = FOLDER / f"spectrum_{corner}_n{divide}.csv"
                jitters[(corner, divide)] = reports.model(
                    ["jitter", "--params", reports.parameter_file(run, corner), "--n", divide, "--spectrum", curve],
                    JITTER_FIGURES, FOLDER / f"model_jitter_{corner}_n{divide}.log")
                figures = jitters[(corner, divide)]
                print(f"{corner} N = {divide}: jitter_ps = {figures['jitter_ps']:.3f}, "
                      f"bandwidth_mhz = {figures['bandwidth_mhz']:.2f}, "
                      f"transfer_peak_db = {figures['transfer_peak_db']:.2f}")
        plotted = False
        if PLOT_CORNER in corners:
            curve = FOLDER / f"spectrum_{PLOT_CORNER}_n{PLOT_DIVIDE}.csv"
            result = subprocess.run([sys.executable, str(PLOT_SCRIPT), str(curve), "--run", run_name,
                                     "--corner", PLOT_CORNER, "--n", str(PLOT_DIVIDE), "--output", str(PLOT)],
                                    capture_output=True, text=True, stdin=subprocess.DEVNULL)
            if result.returncode != 0:
                fail(f"{PLOT_SCRIPT} failed: {result.stderr.strip()[-400:]}")
            plotted = True
        page(run_name, command, corners, noises, jitters, plotted)
    except BenchError as error:
        print(f"report_jitter: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
