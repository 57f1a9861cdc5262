#!/usr/bin/env python3
"""Ripple jitter at the spine ends against the ripple frequency, and the 7 mV supply step, at every corner.

usage: python3 bench/report_ripple.py --run-name TEXT [--run RUN] [--corners tt,ss,ff] [--reuse-responses]
"""

import argparse
import csv
import math
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dco  # noqa: E402
import fit  # noqa: E402
import reports  # noqa: E402
from common import ROOT, Bench, BenchError, fail, note  # noqa: E402

NAMED_HZ = (1e6, 3e6, 10e6, 30e6, 100e6, 300e6, 500e6)
DIVIDE = 20
SPINE_STEP = 0.01
RIPPLE_PEAK = fit.RIPPLE_PEAK
# below this the tone run would need a microsecond or more of transistor time
TONE_LOWEST_HZ = 5e6
TONE_SHORTEST = 20e-9
TONE_MARGIN = 1e-9
HELD_STEP = 0.01
FOLDER = reports.WORK / "ripple"
PAGE = ROOT / "doc" / "ripple.rst"


def usable_frequencies(named, divide=DIVIDE, reference=reports.REFERENCE_HZ):
    """Frequencies near the named ones that put a whole number of spine edges in a ripple period and share a
    period with the reference within 100 ripple periods, as the model's ripple mode needs."""
    spine = divide * reference / 2
    chosen = []
    for target in named:
        if not (math.isfinite(target) and 0 < target <= spine):
            fail(f"ripple frequency {target!r} is not between 0 and the spine clock")
        best = None
        middle = max(1, round(spine / target))
        for edges in range(max(1, middle - 3), middle + 4):
            frequency = spine / edges
            turns = next((count for count in range(1, 101)
                          if abs(math.remainder(count * reference / frequency, 1.0)) < 1e-9), None)
            if turns is None:
                continue
            if best is None or abs(frequency - target) < abs(best - target):
                best = frequency
        if best is None:
            fail(f"no usable ripple frequency near {target / 1e6:g} MHz")
        chosen.append(best)
    return chosen


def tone_periods(frequency, shortest=TONE_SHORTEST):
    """Whole ripple periods of a tone run: at least one, and at least the shortest run."""
    if not (math.isfinite(frequency) and frequency > 0):
        fail(f"ripple frequency {frequency!r} is not positive")
    return max(1, math.ceil(shortest * frequency - 1e-9))


def supply_response(frequency_ratio, supply_step):
    """Relative frequency change over relative supply change."""
    if not (math.isfinite(frequency_ratio) and frequency_ratio > 0 and supply_step != 0):
        fail("the supply response needs a positive frequency ratio and a supply step")
    return (frequency_ratio - 1) / supply_step


class TonedSweep(fit.FitSweep):
    """The fit's DCO deck with its supply tone at any frequency."""

    def toned_deck(self, band, fine, rail, stop, frequency):
        deck = self.deck(band, fine, "nominal", rail, 1 / fit.TARGET_HZ, stop, ripple=True)
        line = f".param ripple_hz={fit.RIPPLE_HZ:g}"
        if deck.count(line + "\n") != 1:
            fail("the fit's DCO deck does not set ripple_hz in one line")
        return deck.replace(line + "\n", f".param ripple_hz={frequency:.12g}\n")


def dco_responses(run, corner, frequencies, workers=1):
    """The DCO's supply response at the 5 GHz code of the run's table, on transistors at the corner."""
    table = reports.period_table(reports.parameter_file(run, corner).read_text())
    band, fine = fit.nearest_code(table, fit.TARGET_HZ)
    bench = Bench("ripple_response", ["dco", "bias"], corner=corner, workers=workers)
    fit.share_workers(bench)
    start = fit.children_cpu()
    sweep = TonedSweep(bench, prefix="ripple_")
    sweep.bias_point(["nominal"], startup=True)
    guess = fit.rail_finder(sweep)
    nominal = sweep.run({"nominal": (band, fine, "nominal", guess, 1 / fit.TARGET_HZ)})["nominal"]
    rail = dco.settled_rail(sweep, nominal)
    note(f"ripple response at {corner}: band {band}, fine {fine}, {nominal['freq'] / 1e9:.4f} GHz, rail {rail:.5f} V")

    # The header gate hangs on a 1 kHz low-pass whose capacitor goes to vdd, so between that corner and the
    # rail's own the gate follows the supply. The offset run presets the gate moved with the supply and every
    # other bias net at its nominal state, where a tone run would take microseconds.
    sweep.bias["high"] = dict(sweep.bias["nominal"])
    sweep.bias["high"]["vbp"] += bench.vdd * fit.CONDITIONS["high"]
    held = sweep.run({"held": (band, fine, "high", rail, 1 / nominal["freq"])})["held"]
    held_response = supply_response(held["freq"] / nominal["freq"], fit.CONDITIONS["high"])
    note(f"held gate, +{100 * fit.CONDITIONS['high']:g} % supply: response {held_response:.4f}")

    rows = []
    for frequency in frequencies:
        if frequency < TONE_LOWEST_HZ:
            rows.append({"ripple_hz": frequency, "response": held_response, "method": "held gate"})
            continue
        # the tone fit spans rise to rise, so the run goes on a little past the last whole period
        periods = tone_periods(frequency)
        stop = dco.KICK_SETTLE + periods / frequency + TONE_MARGIN
        deck = sweep.toned_deck(band, fine, rail, stop, frequency)
        folder = bench.run_points([(f"ripple_{frequency / 1e6:.4f}mhz", deck, ["wave.txt"])])[0]
        tone = bench.measure("tone", folder / "wave.txt", "--signal", "v(out)", "--level", bench.vdd / 2,
                             "--tone-hz", frequency, "--from", dco.KICK_SETTLE)
        response = tone["fm_rel_amp"] / (RIPPLE_PEAK / bench.vdd)
        note(f"{frequency / 1e6:.4f} MHz, {periods} periods: response {response:.4f}")
        rows.append({"ripple_hz": frequency, "response": response,
                     "method": f"tone, {periods} period{'s' if periods > 1 else ''}"})
    cpu = (fit.children_cpu() - start) / 60
    note(f"ripple response at {corner}: {cpu:.1f} CPU-minutes")
    return {"band": band, "fine": fine, "freq": nominal["freq"], "rows": rows, "cpu_minutes": cpu,
            "held": held_response}


def write_responses(path, corner, result):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "band", "fine", "ripple_hz", "response", "method", "cpu_minutes"])
        for row in result["rows"]:
            writer.writerow([corner, result["band"], result["fine"], f"{row['ripple_hz']:.12g}",
                             f"{row['response']:.6g}", row["method"], f"{result['cpu_minutes']:.2f}"])


def read_responses(path, frequencies):
    """A response file written by an earlier run, which must hold every frequency."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path} is missing: run the report without --reuse-responses first")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    found = {}
    try:
        for row in rows:
            found[float(row["ripple_hz"])] = (float(row["response"]), row["method"])
        band, fine, cpu = int(rows[0]["band"]), int(rows[0]["fine"]), float(rows[0]["cpu_minutes"])
    except (KeyError, ValueError, TypeError, IndexError):
        fail(f"{path}: cannot read the responses")
    result_rows = []
    for frequency in frequencies:
        match = [key for key in found if abs(key / frequency - 1) < 1e-9]
        if len(match) != 1 or not (math.isfinite(found[match[0]][0]) and found[match[0]][0] >= 0):
            fail(f"{path}: no response at {frequency / 1e6:.4f} MHz")
        response, method = found[match[0]]
        result_rows.append({"ripple_hz": frequency, "response": response, "method": method})
    return {"band": band, "fine": fine, "rows": result_rows, "cpu_minutes": cpu}


def model_ripple(run, corner, frequency, response, ends):
    """The model's ripple figures, or None when the loop lost lock under the ripple."""
    given = ",".join(f"{delay:.6f}" for pair in ends for delay in pair)
    log = FOLDER / f"model_ripple_{corner}_{frequency / 1e6:.4f}mhz.log"
    try:
        return reports.model(["ripple", "--params", reports.parameter_file(run, corner), "--n", DIVIDE,
                              "--spine-ps", given, "--supply-step", SPINE_STEP, "--ripple-hz", f"{frequency:.12g}",
                              "--dco-response", f"{response:.6g}"],
                             ["ripple_jitter_ps", "ripple_dco_ps", "ripple_spine_ps", "ripple_total_ps"], log)
    except BenchError as error:
        if "lock dropped" not in str(error):
            raise
        note(f"{corner} at {frequency / 1e6:.4f} MHz: {str(error).splitlines()[-1]}")
        return None


def cell(figures):
    if figures is None:
        return "lock lost"
    return (f"{figures['ripple_jitter_ps']:.2f} / {figures['ripple_dco_ps']:.2f} / "
            f"{figures['ripple_spine_ps']:.2f}")


def page(run_name, command, corners, frequencies, responses, ripple, steps, ends, reused):
    blocks = [
        "The supply ripple reaches the spine ends in two ways. The DCO's frequency follows the supply and the "
        "loop corrects only what lies inside its bandwidth, and the spine's insertion delay moves with the "
        "supply on every edge. The model adds both to the loop's own edges with noise sources off and keeps "
        "what repeats with the ripple. The ripple is 7 mV peak on the 0.7 V supply at N = 20, so the spine "
        "runs at 2.5 GHz.",
        reports.origin(run_name, command, "ripple"),
        reports.heading("Frequencies", "-"),
        "The model needs a whole number of spine edges in each ripple period and a period common to the ripple "
        "and the reference, so each named frequency is replaced by the nearest one that has both: "
        + ", ".join(f"{frequency / 1e6:.4f} MHz" for frequency in frequencies) + ".",
        reports.heading("DCO supply response", "-"),
        "The DCO's relative frequency change per relative supply change was simulated on transistors at the "
        "code nearest 5.0 GHz in each corner's table, with the bias connected. From 10 MHz up it is the "
        "frequency modulation of one run of the fit's deck with the tone on the supply, over at least 20 ns of "
        "whole ripple periods and 1 ns more. Below that a tone run would take a microsecond or "
        "more of transistor time, so the response there comes from one run at 1 % above the nominal supply with "
        "the header gate preset 1 % of vdd higher, as its filter capacitor to vdd holds it, and every other bias "
        "net at its nominal state. That holds while the ripple is slow against the rail's own corner and fast "
        "against the 1 kHz low-pass of the header gate. The model takes every response in phase with the "
        "supply."
        + (" The responses were read from the file that the last run of this script without --reuse-responses "
           "wrote, and were not simulated again by this command." if reused else ""),
        reports.table(["frequency (MHz)"] + [f"{corner} response" for corner in corners],
                      [[f"{frequency / 1e6:.4f}"] + [f"{responses[corner]['rows'][index]['response']:.4f} "
                                                     f"({responses[corner]['rows'][index]['method']})"
                                                     for corner in corners]
                       for index, frequency in enumerate(frequencies)]),
        "Codes and CPU time of the transistor runs: " + "; ".join(
            f"{corner} band {responses[corner]['band']}, fine {responses[corner]['fine']}, "
            f"{responses[corner]['cpu_minutes']:.1f} CPU-minutes" for corner in corners) + ".",
        reports.heading("Ripple jitter at the spine ends", "-"),
        "Each figure is the peak-to-peak time interval error at the worse spine end that repeats with the "
        "ripple (model fed by transistor runs, noise sources off). The spine's delay sensitivity is the static "
        "one from the spine deck at 0.99 vdd and vdd. That holds while the ripple period is long against the "
        "spine's insertion delay (about 0.3 to 0.5 ns), so the figures above 300 MHz are the least sure. The "
        "specification's limit is 12 ps peak to peak at 100 MHz.",
        "Below the rail's corner the DCO swings by 0.13 to 0.25 % of its frequency, and gear 5 follows that "
        "swing almost only through its integral step of 1/128 u a reference cycle (about 0.3 % a microsecond "
        "at tt), because its proportional step of 1/32 u moves the frequency by 0.005 %. A 0.2 % swing at "
        "1 MHz needs about 1.3 % a microsecond, so the loop falls behind and the figures grow as the ripple "
        "frequency falls.",
        reports.table(["frequency (MHz)"] + [f"{corner} total / DCO / spine (ps)" for corner in corners],
                      [[f"{frequency / 1e6:.4f}"] + [cell(ripple[corner][index]) for corner in corners]
                       for index, frequency in enumerate(frequencies)]),
    ]
    worst = {}
    for corner in corners:
        held = {f"{frequency / 1e6:.4f} MHz": ripple[corner][index]["ripple_jitter_ps"]
                for index, frequency in enumerate(frequencies) if ripple[corner][index] is not None}
        if held:
            worst[corner] = reports.worst(held)
    if worst:
        blocks.append("The largest figure with lock held is " + "; ".join(
            f"{value:.2f} ps at {name} at {corner}" for corner, (name, value) in worst.items()) + ".")
    lost = [f"{corner} at {frequency / 1e6:.4f} MHz" for corner in corners
            for index, frequency in enumerate(frequencies) if ripple[corner][index] is None]
    if lost:
        blocks.append("The loop lost lock under the ripple at " + ", ".join(lost) + " (model).")
    blocks.append("Spine ends (insertion delay at 0.99 vdd and 1.01 vdd, in ps, end 0 on trunk A): " + "; ".join(
        f"{corner} " + ", ".join(f"{low:.2f} and {high:.2f}" for low, high in ends[corner]) for corner in corners)
        + ".")
    blocks += [
        reports.heading("Supply step", "-"),
        "A 7 mV step with a 100 ns edge is applied in lock, in both directions, and the largest excursion of the "
        "phase error from its mean before the step is given (model, noise on with the fitted estimates, N = 20).",
        reports.table(["corner", "excursion (ps)", "lock held"],
                      [[corner, f"{steps[corner]['step_excursion_ps']:.2f}",
                        "yes" if steps[corner]["step_lock_held"] == 1 else "no"] for corner in corners]),
    ]
    reports.write_page(PAGE, "Supply ripple and supply step", blocks)


def main():
    parser = argparse.ArgumentParser(prog="report_ripple")
    parser.add_argument("--run", help="run folder with model/CORNER/model_parameters.txt (default: last make signoff)")
    parser.add_argument("--run-name", help="the run as the page names it, for example \"clean-clone CI run of abc1234\"")
    parser.add_argument("--corners", default=",".join(reports.CORNERS))
    parser.add_argument("--reuse-responses", action="store_true",
                        help="read the DCO responses that the last run of this script wrote")
    options = parser.parse_args()
    command = reports.command_line()
    corners = [corner for corner in options.corners.split(",") if corner]
    FOLDER.mkdir(parents=True, exist_ok=True)
    try:
        run_name = reports.run_name(options.run_name)
        run = reports.run_folder(options.run)
        frequencies = usable_frequencies(NAMED_HZ)
        note("ripple frequencies: " + ", ".join(f"{frequency / 1e6:.4f} MHz" for frequency in frequencies))
        ends, responses, ripple, steps = {}, {}, {}, {}
        for corner in corners:
            reports.parameter_file(run, corner)
            log = run / "model" / corner / "model_ripple.log"
            if not log.is_file():
                fail(f"{log} is missing: the run gave no spine delays at {corner}")
            ends[corner] = reports.spine_ends(log.read_text(), SPINE_STEP)
        for corner in corners:
            path = FOLDER / f"dco_response_{corner}.csv"
            if options.reuse_responses:
                responses[corner] = read_responses(path, frequencies)
            else:
                started = time.time()
                responses[corner] = dco_responses(run, corner, frequencies)
                write_responses(path, corner, responses[corner])
                note(f"{corner}: transistor runs took {(time.time() - started) / 60:.1f} minutes")
        for corner in corners:
            ripple[corner] = [model_ripple(run, corner, row["ripple_hz"], row["response"], ends[corner])
                              for row in responses[corner]["rows"]]
            steps[corner] = reports.model(["supply-step", "--params", reports.parameter_file(run, corner),
                                           "--n", DIVIDE], ["step_excursion_ps", "step_lock_held"],
                                          FOLDER / f"model_supply_step_{corner}.log")
            for index, frequency in enumerate(frequencies):
                print(f"{corner} {frequency / 1e6:.4f} MHz: ripple_jitter_ps / dco / spine = "
                      f"{cell(ripple[corner][index])}")
            print(f"{corner}: step_excursion_ps = {steps[corner]['step_excursion_ps']:.3f}, "
                  f"lock held {steps[corner]['step_lock_held']:g}")
        page(run_name, command, corners, frequencies, responses, ripple, steps, ends, options.reuse_responses)
    except BenchError as error:
        print(f"report_ripple: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
