"""Model bench: the blocks fitted at the corner on transistors, then the event-driven loop model."""

import math
import os
import subprocess
import types
from pathlib import Path

import dco
import fit
import spine_path
from common import ROOT, Bench, BenchError, fail, figure, note, parse_figures

CELLS = ["dco", "bias", "counter", "bbpd"]
MODEL = Path(os.environ.get("DART_MODEL", ROOT / "build" / "bin" / "dart_model"))
SAMPLES_N = 20

RUNS = {
    "cold": (["cold"], ("lock_us", "unlocked", "starts", "word_change_max_ghz")),
    "jitter": (["jitter", "--n", str(SAMPLES_N)],
               ("jitter_ps", "jitter_dco_white_ps", "jitter_dco_flicker_ps", "jitter_detector_ps",
                "jitter_sigma_delta_ps", "jitter_bang_bang_ps", "bandwidth_mhz")),
    "supply_step": (["supply-step", "--n", str(SAMPLES_N)], ("step_excursion_ps", "step_lock_held")),
    "ripple": (["ripple", "--n", str(SAMPLES_N)],
               ("ripple_jitter_ps", "ripple_dco_ps", "ripple_spine_ps", "ripple_loop_ps", "ripple_total_ps",
                "ripple_total_dco_ps", "ripple_total_spine_ps", "ripple_total_loop_ps", "ripple_end")),
}

# div4_clk rate at which the SDC times the word crossing's load and word paths
WORD_CHANGE_LIMIT_GHZ = 1.75

# supply step of the spine's delay against vdd, and the trunk ends in the spine deck's answer
SPINE_STEP = 0.01
SPINE_ENDS = ("delay_a", "delay_b")


def run_model(bench, name, parameters, extra=()):
    arguments, expected = RUNS[name]
    if not MODEL.is_file():
        fail(f"{MODEL} is missing: build the model first")
    command = [str(MODEL), arguments[0], "--params", str(parameters), *arguments[1:], *map(str, extra)]
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (bench.dir / f"model_{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 and name != "cold" and "did not lock" in result.stderr:
        # a loop that never locks is a result of the fitted noise, not a failed run: the run's rows get
        # no figure and fail
        note(f"model {name}: {result.stderr.strip().splitlines()[-1]}")
        return {f"{name}_locked": 0}
    if result.returncode != 0:
        fail(f"{' '.join(command)}: exit code {result.returncode}: {result.stderr.strip()[-400:]}")
    figures = parse_figures(result.stdout)
    figures[f"{name}_locked"] = 1
    missing = [key for key in expected if key not in figures]
    if missing:
        fail(f"model {name} printed no {', '.join(missing)}; see {bench.dir / f'model_{name}.log'}")
    return figures


def spine_delays(bench):
    """Insertion delay of each spine end at vdd (1 - SPINE_STEP) and (1 + SPINE_STEP), as {end: (low, high)};
    the high point is the nominal one mirrored."""
    # Both supplies side by side on the bench's workers. The spine deck stopped on a time step too small at
    # 1.01 vdd at ff, so the nominal point is run and the delay, close to linear over 1 %, is mirrored
    # about it for the high point.
    scales = (1 - SPINE_STEP, 1.0)
    calls = {scale: fit.ThreadResult(spine_path.insertion_delay, bench, scale) for scale in scales}
    answers = {}
    for scale, call in calls.items():
        answer = call.result()
        for end in SPINE_ENDS:
            delay = answer.get(end) if isinstance(answer, dict) else None
            if not isinstance(delay, float) or not math.isfinite(delay) or delay <= 0:
                fail(f"spine_path.insertion_delay at {scale:g} vdd gave {delay!r} for {end}")
        answers[scale] = answer
    return {end: (answers[scales[0]][end], 2 * answers[scales[1]][end] - answers[scales[0]][end])
            for end in SPINE_ENDS}


def noise_estimate(bench, band, fine, bias, rail=None):
    """White period jitter and flicker phase noise of the DCO at the code, or None without the noise bench.

    The noise bench builds its own sweep, whose bias would start from the unpowered state again. Its
    sweep gets the fit's held bias instead, so that only the start-up fit depends on the start-up device.
    rail, the fit's settled rail at the code, centres the estimate's rail runs.
    """
    try:
        import noise
    except ImportError:
        return None

    class HeldSweep(dco.Sweep):
        def bias_point(self, names):
            self.bias.update({name: dict(bias) for name in names})

    module = noise.dco
    noise.dco = types.SimpleNamespace(**{**vars(dco), "Sweep": HeldSweep})
    try:
        return noise.dco_noise(bench, band, fine, rail_guess=rail)
    finally:
        noise.dco = module


def main(corner=None, workers=None, argv=()):
    cells = CELLS + [cell for cell in spine_path.CELLS if cell not in CELLS]
    bench = Bench("model", cells, corner=corner, workers=workers)
    fit.share_workers(bench)
    start = fit.children_cpu()
    note(f"model at {bench.corner}: {bench.vdd:g} V, {bench.temp:g} C, {bench.workers} workers")

    dco_fit = fit.DcoFit(bench)
    settle = dco_fit.start()
    held = dco_fit.sweep.bias["nominal"]["vbp"]
    figure("bias_started", 0 if settle is None else 1)

    # The model's DCO never runs without a started bias, so no model run could lock. The fits only feed the
    # model, so they are skipped, and the cold start rows get no figure.
    if settle is None:
        note(f"bias from the unpowered state: vbp {dco_fit.vbp_final:.4f} V at the end of the run, did not start, "
             f"so the fits and the model runs were not made")
        note(f"model bench at {bench.corner}: {(fit.children_cpu() - start) / 60:.1f} CPU-minutes in all")
        return
    figure("bias_settle_ns", settle * 1e9)
    note(f"bias from the unpowered state: vbp {dco_fit.vbp_final:.4f} V, settled {settle * 1e9:.1f} ns "
         f"after enable; {held:.4f} V held from the preset ({1e3 * (held - dco_fit.vbp_final):+.2f} mV)")

    detector = fit.ThreadResult(fit.DetectorFit(bench).run)
    dco_fit.run()
    band, fine = dco_fit.code
    try:
        # The fit has settled the same code and circuit, so the estimate's rail runs start there and one
        # pair brackets the rail, where a start 40 mV below vb took two pairs (ff).
        rail = dco.settled_rail(dco_fit.sweep, dco_fit.results[(band, fine, "nominal")])
        noise = noise_estimate(bench, band, fine, dco_fit.sweep.bias["nominal"], rail)
    except BenchError as error:
        # The estimate refuses a poor fit of the kick response or of the header and bias spectrum. The model
        # then has no noise to run with, and its rows get no figure. Any other failure fails the bench.
        if "large against the kick steps" not in str(error) and "the processes fit" not in str(error):
            raise
        note(f"dco noise estimate refused: {error}")
        noise = None
    detector = detector.result()
    fitted = fit.children_cpu() - start
    if noise is not None:
        note(f"dco noise estimate: {noise['white_jitter_s'] * 1e15:.1f} fs white period jitter of the ring and "
             f"bank, {noise['flicker_l1mhz_dbc']:.1f} dBc/Hz ring flicker and {noise['header_l1mhz_dbc']:.1f} dBc/Hz "
             f"header and bias at 1 MHz (process fit {100 * noise['header_fit_error']:+.1f} % at worst), "
             f"{noise['cpu_s'] / 60:.1f} CPU-minutes counted while other runs shared the bench")

    error, error_band, error_fine = dco_fit.error
    left_out = dco_fit.error_left_out
    note(f"dco fit: {len(dco_fit.points())} nominal points, worst error {error:+.4f} % at band {error_band}, "
         f"fine {error_fine}; {left_out[0]:+.4f} % at band {left_out[1]}, fine {left_out[2]} when left out")
    note(f"dco fit: code for {fit.TARGET_HZ / 1e9:g} GHz is band {band}, fine {fine}")
    note(f"dco fit: fine unit {100 * dco_fit.fine_unit:.4f} %, dither unit {dco_fit.dither_unit:.3f} u, "
         f"pushing {dco_fit.pushing_dc:.4f} static and {dco_fit.ripple:.4f} at 100 MHz")
    note(f"detector: balance at div - ref = {detector.offset * 1e12:+.3f} ps, overlap {detector.window * 1e12:.3f} ps, "
         f"bracket {detector.bracket * 1e12:.3f} ps, resolve {detector.resolve_time * 1e12:.2f} ps "
         f"within {detector.resolve_distance * 1e12:.3f} ps of the balance")

    values = {
        "corner": bench.corner, "vdd_v": bench.vdd, "temperature_c": bench.temp,
        "bias_settle_s": settle,
        "detector_offset_s": detector.offset, "detector_window_s": detector.window,
        "dco_dither_unit": dco_fit.dither_unit, "dco_pushing_dc": dco_fit.pushing_dc,
        "dco_pushing_100mhz": dco_fit.ripple, "dco_fit_error_pct": abs(error),
    }
    comments = [f"model parameters at {bench.corner}, fitted from transistor runs of the schematic"]
    if noise is None:
        # the model refuses these words, so the bench fails without the noise estimate
        values.update({"dco_white_jitter_s": "missing", "dco_flicker_l1mhz_dbc": "missing"})
        comments.append("no noise estimate: the noise bench is not present")
    else:
        values.update({"dco_white_jitter_s": noise["white_jitter_s"],
                       "dco_flicker_l1mhz_dbc": noise["flicker_l1mhz_dbc"]})
        comments.append(f"noise keys are estimates from .noise and the impulse sensitivity at band {band}, "
                        f"fine {noise['fine']}")
    # The header and bias processes are an optional key of the model, so they are not among the fit's keys.
    # The model runs them with its flicker processes, so jitter_dco_flicker_ps holds them as well.
    text = fit.parameter_text(values, dco_fit.table, comments)
    if noise is not None:
        text += "dco_header_fm_variances = " + ",".join(f"{value:.6g}" for value in noise["header_fm_variances"]) + "\n"
    parameters = bench.dir / "model_parameters.txt"
    parameters.write_text(text)
    note(f"parameters in {parameters}")

    figure("dco_fit_error_pct", abs(error))
    figure("dco_fit_left_out_pct", abs(left_out[0]))
    figure("pushing_pct", dco_fit.pushing_dc)
    figure("pushing_ac_pct", dco_fit.ripple)
    figure("dither_unit", dco_fit.dither_unit)
    figure("detector_offset_ps", detector.offset * 1e12)
    figure("detector_window_ps", detector.window * 1e12)
    figure("detector_resolve_ps", detector.resolve_time * 1e12)
    figure("noise_estimated", 0 if noise is None else 1)
    if noise is None:
        note("no DCO noise estimate, so the model was not run and its rows get no figure")
        note(f"model bench at {bench.corner}: {(fit.children_cpu() - start) / 60:.1f} CPU-minutes in all")
        return

    # The ripple run needs the spine's delay against vdd from the spine deck at this corner. When the spine
    # runs fail, the ripple rows get no figure and the other rows stand.
    delays = None
    spine_start = fit.children_cpu()
    try:
        delays = spine_delays(bench)
    except BenchError as error:
        note(f"ripple: {error}; the ripple rows get no figure")
    else:
        for end, (low, high) in delays.items():
            note(f"spine end {end}: insertion delay {low * 1e12:.3f} ps at {1 - SPINE_STEP:g} vdd and "
                 f"{(low + high) / 2 * 1e12:.3f} ps at vdd")
        note(f"spine insertion delays: {(fit.children_cpu() - spine_start) / 60:.1f} CPU-minutes")

    figures = {}
    for name in [name for name in RUNS if name != "ripple"]:
        figures.update(run_model(bench, name, parameters))
    if delays is not None:
        given = ",".join(f"{delay * 1e12:.6f}" for pair in delays.values() for delay in pair)
        ripple_start = fit.children_cpu()
        figures.update(run_model(bench, "ripple", parameters, ["--spine-ps", given, "--supply-step", SPINE_STEP]))
        if figures["ripple_locked"]:
            note(f"ripple: worst at {SPINE_ENDS[int(figures['ripple_end'])]}, DCO response taken in phase "
                 f"with the supply, noise sources off; {(fit.children_cpu() - ripple_start) / 60:.2f} "
                 f"CPU-minutes of the model")
    note(f"cold starts: {figures['starts']:g}, unlocked {figures['unlocked']:g}")
    for name in ("lock_us", "unlocked", "word_change_max_ghz", "jitter_ps", "jitter_dco_white_ps",
                 "jitter_dco_flicker_ps", "jitter_detector_ps", "jitter_sigma_delta_ps", "jitter_bang_bang_ps",
                 "bandwidth_mhz",
                 "step_excursion_ps", "step_lock_held", "jitter_locked", "supply_step_locked",
                 "ripple_jitter_ps", "ripple_dco_ps", "ripple_spine_ps", "ripple_loop_ps", "ripple_total_ps",
                 "ripple_total_dco_ps", "ripple_total_spine_ps", "ripple_total_loop_ps"):
        if name in figures:
            figure(name, figures[name])
    note(f"model bench at {bench.corner}: {fitted / 60:.1f} CPU-minutes of fits, "
         f"{(fit.children_cpu() - start) / 60:.1f} in all")

    # The crossing's exception holds only while every word change is loaded at or below the lock rate, so a
    # faster one fails the bench.
    if figures["word_change_max_ghz"] > WORD_CHANGE_LIMIT_GHZ:
        fail(f"a word change was loaded at {figures['word_change_max_ghz']:.3f} GHz of div4_clk in the cold starts, "
             f"above the {WORD_CHANGE_LIMIT_GHZ} GHz at which the SDC times the word crossing")
