"""Settling run of the loop: the DCO, prescaler and counter behavioural and fitted at the bench's corner, the
detector on transistors, the logic co-simulated."""

import copy
import math
import re
import types

import fit
import loop
from common import ROOT, BenchError, fail, note

MODELS = {"dco", "bias", "prescaler", "counter", "div2"}
MODEL_FILES = [ROOT / "bench" / "models" / f"{name}_model.sp" for name in sorted(MODELS)]
FINE_CODES = range(fit.FINE_MAX + 1)

# Fixed delays and edges of the behavioural chain. XSPICE takes no delay or edge below 1 ps, so these are
# 1 ps and every fitted delay must be at least that.
BRIDGE_DELAY = 1e-12
SHORT_EDGE = 1e-12
COUNTER_DELAY = 1e-12
SHORTEST = 1e-12

# transistor divider run: reference cycles before the measured ones, and measured cycles
SETTLE_CYCLES = 1
MEASURED_CYCLES = 2
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8
# an edge of 20 to 80 % lasts 0.6 of the linear ramp that the bridges make
RAMP_SHARE = HIGH_LEVEL - LOW_LEVEL
DELAY_SPREAD_LIMIT = 0.5e-12
# div4's delay follows the counter's state, 0.75 ps from end to end at tt
PRESCALER_SPREAD_LIMIT = 1.5e-12

# The behavioural DCO has no integration error, so the behavioural runs keep one step at every corner.
MAXIMUM_STEP = 2e-12
RETRY_STEPS = (MAXIMUM_STEP, 1.9e-12, 1.5e-12)

# model check: periods of every fine code, dither low and high, after the held code over the run's length
CODE_WINDOW_PERIODS = 8
HELD_GUARD_PERIODS = 2
DCO_LIMIT_UNITS = 0.02
STEP_LIMIT = 0.02
# the bridges read an edge at the first time point past mid-rail, 0.1 ps late at a 2 ps step, 0.2 ps at 1 ps
DELAY_LIMIT = 0.3e-12
EDGE_LIMIT = 0.2e-12


# registers and deck

def deck_options(registers, divide, parameters, cosim=None):
    """The options and preset that make loop.deck_text write exactly the given registers, with the models."""
    codes = registers["ki_codes"]
    options = types.SimpleNamespace(
        models=set(MODELS), model_dco=dict(parameters), cosim=str(cosim or loop.COSIM),
        gear5_kp=registers["gear5_kp_select"], start_gear=registers["start_gear"],
        gear_cycles=registers["gear_min_cycles"],
        ki_codes={gear: codes >> 4 * (gear - 1) & 15 for gear in range(1, 6)})
    preset = (registers["preset_band"], registers["preset_fine"] / 1024, {}, None)
    written = loop.loop_registers(options, preset, divide)
    if written != registers:
        differing = sorted(key for key in set(written) | set(registers) if written.get(key) != registers.get(key))
        fail(f"the loop deck cannot carry registers {', '.join(differing)} as given")
    return options, preset


def without_subcircuits(netlist, names):
    """The netlist with the definitions of the named subcircuits taken out; fails unless each is there once
    and closed."""
    kept, removed, inside = [], [], None
    for line in netlist.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in names:
            if inside is not None:
                fail(f"subcircuit {words[1]} starts inside {inside}")
            inside = words[1].lower()
            removed.append(inside)
            continue
        if inside is not None:
            if keyword == ".ends":
                inside = None
            continue
        kept.append(line)
    if inside is not None:
        fail(f"subcircuit {inside} is not closed")
    if sorted(removed) != sorted(names):
        fail(f"the netlist defines {sorted(removed)}, not each of {sorted(names)} once")
    return "\n".join(kept) + "\n"


def model_bench(bench):
    """A view of the bench whose netlist lacks the cells that the models replace, because ngspice keeps the
    first definition of a subcircuit and ignores the model's."""
    view = copy.copy(bench)
    view.netlist = bench.dir / "settle_cells.spice"
    view.netlist.write_text(without_subcircuits(bench.netlist.read_text(), MODELS))
    return view


def model_parameter_names():
    """Every .param name that the behavioural models read."""
    names = set()
    for path in MODEL_FILES:
        names.update(re.findall(r"\{([a-z_]\w*)\}", path.read_text()))
    return names - {"vdd", "rscale", "cscale", "wscale", "divide"}


# dco

def checked_band(table, band):
    """Periods of the band at every fine code; fails unless each is positive and falls with the code."""
    periods = []
    for fine in FINE_CODES:
        period = table.get((band, fine))
        if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
            fail(f"dco table: no positive period at band {band}, fine {fine}")
        if periods and period >= periods[-1]:
            fail(f"dco table: the period does not fall from fine {fine - 1} to {fine} in band {band}")
        periods.append(float(period))
    return periods


def dco_parameters(table, band, dither_unit):
    """.param values of the behavioural DCO: the band's frequency at every fine code and the dither unit."""
    periods = checked_band(table, band)
    if not (math.isfinite(dither_unit) and 0 < dither_unit < fit.FINE_MAX):
        fail(f"dco table: dither unit {dither_unit!r} must be a positive number of fine units")
    values = {f"dco_frequency{fine}": 1 / period for fine, period in enumerate(periods)}
    values["dco_dither_unit"] = dither_unit
    return values


def table_period(periods, fine, dither, dither_unit):
    """The fit's period at a fine code with the dither bit; the dither at fine 63 takes the step below."""
    if fine not in FINE_CODES or dither not in (0, 1):
        fail(f"no code fine {fine!r}, dither {dither!r}")
    base = min(fine, fit.FINE_MAX - 1)
    return periods[fine] - dither * dither_unit * (periods[base] - periods[base + 1])


def window_periods(edges, windows):
    """Mean period of the rising edges inside each (start, end) window; fails on fewer than three edges."""
    for value in edges:
        if not math.isfinite(value):
            fail("window periods: an edge time is not a number")
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        fail("window periods: edge times do not increase")
    periods = []
    for start, end in windows:
        inside = [time for time in edges if start <= time <= end]
        if len(inside) < 3:
            fail(f"window periods: {len(inside)} edges from {start * 1e9:.4f} to {end * 1e9:.4f} ns")
        periods.append((inside[-1] - inside[0]) / (len(inside) - 1))
    return periods


def code_errors(measured, periods, dither_unit):
    """Worst error of the model's period against the fit over every code and dither, in fine units of its code,
    with that code; measured maps (fine, dither) to a period."""
    worst = None
    for (fine, dither), period in sorted(measured.items()):
        base = min(fine, fit.FINE_MAX - 1)
        unit = periods[base] - periods[base + 1]
        error = (period - table_period(periods, fine, dither, dither_unit)) / unit
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, fine, dither)
    if worst is None:
        fail("dco check: no periods")
    return worst


def held_error(held, periods, fine, dither_unit):
    """Worst error of the held code's periods against the fit, in fine units of that code."""
    if not held:
        fail("dco check: no periods of the held code")
    base = min(fine, fit.FINE_MAX - 1)
    expected = table_period(periods, fine, 0, dither_unit)
    return max(((period - expected) / (periods[base] - periods[base + 1]) for period in held), key=abs)


def step_errors(measured, periods):
    """Worst relative error of the model's period change for one fine code up, against the fit's, with its
    code; measured maps fine codes (dither low) to periods."""
    worst = None
    for fine in FINE_CODES[:-1]:
        if fine not in measured or fine + 1 not in measured:
            fail(f"dco check: no period at fine {fine} or {fine + 1}")
        step = measured[fine] - measured[fine + 1]
        error = step / (periods[fine] - periods[fine + 1]) - 1
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, fine)
    return worst


# dividers

def trigger_delays(triggers, targets, period):
    """Delay of every target edge from the latest trigger edge before it; fails unless each is shorter than
    period, the trigger's own period."""
    for value in (*triggers, *targets, period):
        if not math.isfinite(value):
            fail("trigger delays: an edge time is not a number")
    if not targets:
        fail("trigger delays: no target edges")
    delays = []
    for target in targets:
        before = [time for time in triggers if time < target]
        if not before:
            fail(f"trigger delays: no trigger before {target * 1e9:.4f} ns")
        delay = target - before[-1]
        if delay >= period:
            fail(f"trigger delays: {delay * 1e12:.2f} ps from the last trigger, over its period")
        delays.append(delay)
    return delays


def ramp_times(starts, ends, limit):
    """Time from every start crossing to the next end crossing (20 to 80 % rising, 80 to 20 % falling); fails
    when an end is missing or further than limit."""
    for value in (*starts, *ends, limit):
        if not math.isfinite(value):
            fail("ramp times: a crossing time is not a number")
    if not starts:
        fail("ramp times: no edges")
    times = []
    for start in starts:
        after = [time for time in ends if time > start]
        if not after or after[0] - start > limit:
            fail(f"ramp times: no end crossing within {limit * 1e12:.1f} ps of {start * 1e9:.4f} ns")
        times.append(after[0] - start)
    return times


def high_cycles(rises, falls, clock_period):
    """Clock periods from each rise to the next fall, which must lie within a quarter period of one whole number;
    a last rise with no fall after it is left out."""
    pairs = [(rise, min(time for time in falls if time > rise)) for rise in rises if any(time > rise for time in falls)]
    if not pairs:
        fail("high cycles: no rise followed by a fall")
    counts = set()
    for rise, fall in pairs:
        cycles = (fall - rise) / clock_period
        if not math.isfinite(cycles) or abs(cycles - round(cycles)) > 0.25 or round(cycles) < 1:
            fail(f"high cycles: {cycles:.2f} clock periods high")
        counts.add(round(cycles))
    if len(counts) != 1:
        fail(f"high cycles: the high time changes between {sorted(counts)} periods")
    return counts.pop()


def mean_of(values, name, limit):
    if max(values) - min(values) > limit:
        fail(f"{name}: spread of {(max(values) - min(values)) * 1e12:.2f} ps between cycles")
    return sum(values) / len(values)


def divider_timing(bench, wave, clock_period, start, stop):
    """Delays from the DCO's rising edge to div4, and to div and div_b through the div4 edge that clocked them,
    less the mean delay to div4, edges of div and div_b (20 to 80 %) and the counter's high time in div4
    periods, from the wave between start and stop."""

    def crossings(signal, edge, fraction=0.5):
        arguments = [wave, "--signal", signal, "--level", fraction * bench.vdd, "--edge", edge, "--from", start,
                     "--to", stop]
        count = int(bench.measure("count", *arguments)["count"])
        if not count:
            return []
        found = bench.measure("edges", *arguments)
        return [found[f"edge_{index}"] for index in range(count)]

    # targets before the first trigger in the window have their trigger outside it
    clock = crossings("v(dco_out)", "rise")
    if not clock:
        fail(f"{wave}: no DCO edge")
    div4 = {edge: [time for time in crossings("v(div4)", edge) if time > clock[0]] for edge in ("rise", "fall")}
    if not div4["rise"]:
        fail(f"{wave}: no div4 edge")
    timing = {f"prescaler_{edge}": mean_of(trigger_delays(clock, div4[edge], clock_period), f"div4 {edge}",
                                           PRESCALER_SPREAD_LIMIT) for edge in ("rise", "fall")}
    divided = 4 * clock_period
    for signal in ("div", "div_b"):
        for edge in ("rise", "fall"):
            name = f"{signal}_{edge}"
            targets = [time for time in crossings(f"v({signal})", edge) if time > div4["rise"][0]]
            counted = trigger_delays(div4["rise"], targets, divided)
            clocked = [target - delay for target, delay in zip(targets, counted)]
            totals = [first + second for first, second in zip(counted, trigger_delays(clock, clocked, clock_period))]
            timing[name] = mean_of(totals, name, DELAY_SPREAD_LIMIT) - timing["prescaler_rise"]
            low = crossings(f"v({signal})", edge, LOW_LEVEL)
            high = crossings(f"v({signal})", edge, HIGH_LEVEL)
            starts, ends = (low, high) if edge == "rise" else (high, low)
            timing[f"{name}_time"] = sum(ramp_times(starts, ends, clock_period)) / len(starts)
    timing["high_cycles"] = high_cycles(crossings("v(div)", "rise"), crossings("v(div)", "fall"), divided)
    return timing


def divider_parameters(timing):
    """.param values of the prescaler and counter models that reproduce the measured mid-rail delays and edges."""
    values = {}
    for edge in ("rise", "fall"):
        delay = timing[f"prescaler_{edge}"] - BRIDGE_DELAY - SHORT_EDGE / 2
        values[f"prescaler_{edge}_delay"] = delay
    for signal in ("div", "div_b"):
        for edge in ("rise", "fall"):
            ramp = timing[f"{signal}_{edge}_time"] / RAMP_SHARE
            values[f"counter_{signal}_{edge}"] = ramp
            values[f"counter_{signal}_{edge}_delay"] = (timing[f"{signal}_{edge}"] - BRIDGE_DELAY - COUNTER_DELAY
                                                       - ramp / 2)
    for name, value in values.items():
        if not (math.isfinite(value) and value >= SHORTEST):
            fail(f"divider model: {name} = {value!r} s, below the {SHORTEST * 1e12:g} ps that XSPICE takes")
    values["counter_high_cycles"] = timing["high_cycles"]
    return values


def compare_timing(model, transistors):
    """Worst delay error and worst edge error (s) of the model chain against the transistor fit, each with its
    name; fails when the counter's high time differs."""
    if model["high_cycles"] != transistors["high_cycles"]:
        fail(f"divider model: high for {model['high_cycles']} div4 periods against {transistors['high_cycles']}")
    delays = [name for name in transistors if name != "high_cycles" and not name.endswith("_time")]
    edges = [name for name in transistors if name.endswith("_time")]
    delay = max(((model[name] - transistors[name], name) for name in delays), key=lambda item: abs(item[0]))
    edge = max(((model[name] - transistors[name], name) for name in edges), key=lambda item: abs(item[0]))
    return delay, edge


# runs

def divider_fit(bench, divide, step=None):
    """Divider timing on transistors at the bench's corner, with the detector idle as the load, by default at the
    loop deck's step."""
    started = fit.children_cpu()
    clock_period = 1 / (divide * loop.REFERENCE_HZ)
    if step is None:
        step = loop.STEP_SCALE * fit.dco_step(clock_period)
    start = SETTLE_CYCLES * loop.REFERENCE_PERIOD
    stop = (SETTLE_CYCLES + MEASURED_CYCLES) * loop.REFERENCE_PERIOD
    params = {"clock_delay": "20p", "clock_period": f"{clock_period:.9e}", "n_sel": loop.N_SELECT[divide],
              "reference_on": 0, "reference_delay": f"{stop + loop.REFERENCE_PERIOD:.6e}",
              "reference_period": f"{loop.REFERENCE_PERIOD:.9e}", "stop": f"{stop + 0.1e-9:.6e}"}
    held, _ = loop.divider_state(bench.vdd, {"prescaler", "counter", "div2"})
    _, guessed = loop.divider_state(bench.vdd, {"bbpd"})
    presets = [".ic " + " ".join(f"v({node})={level:.6g}" for node, level in held.items()),
               ".nodeset " + " ".join(f"v({node})={level:.6g}" for node, level in guessed.items())]
    deck = fit.bench_deck(bench, "settle_divider", dict(params, maximum_step=f"{step:.4e}"), presets)
    folder = bench.run_points([("settle_divider", deck, ["wave.txt"])])[0]
    timing = divider_timing(bench, folder / "wave.txt", clock_period, start, stop)
    note(f"dividers at {bench.corner}, N = {divide}: DCO to div4 {timing['prescaler_rise'] * 1e12:.2f} / "
         f"{timing['prescaler_fall'] * 1e12:.2f} ps (rise / fall), div4 to div {timing['div_rise'] * 1e12:.2f} / "
         f"{timing['div_fall'] * 1e12:.2f} ps, to div_b {timing['div_b_rise'] * 1e12:.2f} / "
         f"{timing['div_b_fall'] * 1e12:.2f} ps; 20-80 % edges div {timing['div_rise_time'] * 1e12:.2f} / "
         f"{timing['div_fall_time'] * 1e12:.2f} ps, div_b {timing['div_b_rise_time'] * 1e12:.2f} / "
         f"{timing['div_b_fall_time'] * 1e12:.2f} ps; high for {timing['high_cycles']} div4 periods; "
         f"{(fit.children_cpu() - started) / 60:.2f} CPU-minutes")
    return timing


def run_stepped(bench, name, deck_for_step):
    """One run of a deck with the transistor detector, repeated at the next shorter step after a time step too
    small.

    The settling run stopped on a time step too small at ff (40.16 ns at 2 ps, 144 ns before early carried its
    load) as the detector resolved, with the cause not found. Here only the detector is on transistors, and the
    behavioural DCO and dividers place their edges by events whatever the step, so a shorter step leaves the
    loop's timing as it was. Any other failure, or a stop at every step, fails.
    """
    for index, step in enumerate(RETRY_STEPS):
        point = name if index == 0 else f"{name}_{index}"
        try:
            return bench.run_points([(point, deck_for_step(step), ["wave.txt"])])[0]
        except BenchError as error:
            log = bench.dir / "points" / point / "run.log"
            stopped = log.is_file() and "timestep too small" in log.read_text(errors="replace").lower()
            if not stopped or index == len(RETRY_STEPS) - 1:
                raise
            note(f"{point}: {error}; repeated at a {RETRY_STEPS[index + 1] * 1e12:.3g} ps maximum step")


def model_check(bench, parameters, periods, dither_unit, held_fine, divide, cycles, step):
    """The behavioural DCO and dividers alone: the held code over the run's length, then every fine code with
    dither low and high. Returns the measured periods, the held code's periods a reference cycle each and the
    divider timing over the held code."""
    window = CODE_WINDOW_PERIODS * periods[0]
    hold = cycles * loop.REFERENCE_PERIOD
    codes = [(fine, dither) for dither in (0, 1) for fine in FINE_CODES]
    params = {"hold": f"{hold:.9e}", "window": f"{window:.9e}", "held_fine": held_fine, "held_dither": 0,
              "stop": f"{hold + len(codes) * window:.9e}", "maximum_step": f"{step:.4e}"}
    # the fitted values follow the model files, whose own defaults they replace
    values = [f".param {name}={value:.12g}" for name, value in dict(parameters, divide=divide).items()]
    deck = fit.fill("settle_models", params, values, includes=(bench.header, *MODEL_FILES))
    return bench.run_points([("settle_models", deck, ["wave.txt"])])[0] / "wave.txt", hold, window, codes


def model_results(bench, wave, hold, window, codes, clock_period):
    """Periods of every code window, the held code's periods a reference cycle each, and the divider timing
    over the held code's last two reference cycles."""
    edges = bench.edge_times(wave, "v(dco_out)")
    guard = HELD_GUARD_PERIODS * window / CODE_WINDOW_PERIODS
    windows = [(hold + index * window + guard, hold + (index + 1) * window) for index in range(len(codes))]
    swept = dict(zip(codes, window_periods(edges, windows)))
    cycles = round(hold / loop.REFERENCE_PERIOD)
    held = window_periods(edges, [(index * loop.REFERENCE_PERIOD + guard, (index + 1) * loop.REFERENCE_PERIOD)
                                  for index in range(cycles)])
    timing = divider_timing(bench, wave, clock_period, hold - 2 * loop.REFERENCE_PERIOD, hold)
    return swept, held, timing


def locked_from(slips, rises_before, falls_after, worst):
    """The settling run's lock rule: no slip, lock risen before the last cycles and never fallen in them, and
    the phase error inside the limit over them."""
    for value in (slips, rises_before, falls_after, worst):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            fail(f"lock rule: {value!r} is not a count or a magnitude")
    return slips == 0 and rises_before >= 1 and falls_after == 0 and worst < loop.LOCK_ERROR_LIMIT


def lock_figures(bench, folder, first_decision, cycles):
    """Phase error, slips and lock over the last cycles of a loop run, measured as the transistor loop does."""
    wave = folder / "wave.txt"
    level = bench.vdd / 2
    window_start = first_decision + (cycles - loop.LAST) * loop.REFERENCE_PERIOD - loop.REFERENCE_PERIOD / 2
    phase = bench.measure("phase", wave, "--ref", "v(ref)", "--div", "v(div)", "--level", level,
                          "--from", first_decision - loop.REFERENCE_PERIOD / 4, "--last", loop.LAST,
                          "--series", folder / "phase.csv")
    falls = bench.measure("count", wave, "--signal", "v(lock)", "--level", level, "--edge", "fall",
                          "--from", window_start)["count"]
    rises = bench.measure("count", wave, "--signal", "v(lock)", "--level", level, "--edge", "rise",
                          "--to", window_start)["count"]
    lock_rises = bench.edge_times(wave, "v(lock)")
    lock_cycle = (lock_rises[0] - first_decision) / loop.REFERENCE_PERIOD if lock_rises else None
    return {"locked": int(locked_from(phase["slips"], rises, falls, phase["phase_error_max_abs_s"])),
            "phase_error_s": phase["phase_error_s"], "phase_error_max_abs_s": phase["phase_error_max_abs_s"],
            "slips": phase["slips"], "lock_cycle": lock_cycle, "first_error_s": phase["first_error_s"]}


def probe_codes(bench, wave, start):
    """Fine code that the held logic drives in a probe, which must be whole, and the share of time that the
    dither bit is high, which the sigma-delta keeps running."""
    means = []
    for signal, scale in (("v(fine_units)", 1), ("v(dither)", bench.vdd)):
        means.append(bench.measure("average", wave, "--signal", signal, "--clock", "v(div4)",
                                   "--level", bench.vdd / 2, "--from", start)["mean"] / scale)
    fine, dither = means
    if not (math.isfinite(fine) and abs(fine - round(fine)) <= 0.01 and round(fine) in FINE_CODES):
        fail(f"{wave}: v(fine_units) averages {fine:.3f}, not a held code")
    if not (math.isfinite(dither) and -0.01 <= dither <= 1.01):
        fail(f"{wave}: v(dither) averages {dither:.3f} of the supply")
    return round(fine), min(max(dither, 0.0), 1.0)


def dithered_period(periods, fine, share, dither_unit):
    """Mean period of the fit at a fine code with the dither bit high for the given share of the time."""
    if not 0 <= share <= 1:
        fail(f"dither share {share!r} is not between 0 and 1")
    low = table_period(periods, fine, 0, dither_unit)
    high = table_period(periods, fine, 1, dither_unit)
    return 1 / ((1 - share) / low + share / high)


def settling_run(bench, registers, divide, dco_fit, phase_error, cycles=60, timing=None):
    """The loop deck with the DCO, prescaler and counter behavioural and fitted at the bench's corner, started
    from the registers with the given phase error; returns lock, phase error and CPU. timing is the divider fit's
    when the caller has run it.

    cpu_minutes counts every child process that ended during the call, so it includes any other point that the
    caller runs alongside.
    """
    started = fit.children_cpu()
    if divide not in loop.N_SELECT:
        fail(f"N = {divide} is not a ratio of the counter (16, 20 or 24)")
    if cycles <= loop.LAST:
        fail(f"the settling run needs more than {loop.LAST} cycles")
    if not (math.isfinite(phase_error) and abs(phase_error) < loop.REFERENCE_PERIOD / 4):
        fail(f"phase error {phase_error!r} s is not a start within a quarter reference period")
    fit.share_workers(bench)
    target = divide * loop.REFERENCE_HZ
    clock_period = 1 / target
    band = registers["preset_band"]
    periods = checked_band(dco_fit.table, band)
    parameters = dco_parameters(dco_fit.table, band, dco_fit.dither_unit)

    # dividers on transistors at the corner, at the loop deck's step
    if timing is None:
        timing = divider_fit(bench, divide)
    parameters.update(divider_parameters(timing))

    options, preset = deck_options(registers, divide, parameters)
    missing = model_parameter_names() - set(parameters)
    if missing:
        fail(f"no value for model parameters {', '.join(sorted(missing))}")

    # the models alone beside the probe, which has no reference edge after the start pulse
    held_fine = min(int(preset[1]), fit.FINE_MAX)
    check = fit.ThreadResult(model_check, bench, parameters, periods, dco_fit.dither_unit, held_fine, divide,
                             cycles, MAXIMUM_STEP)
    probe_stop = loop.RELEASE + loop.DECISION_EDGE * loop.REFERENCE_PERIOD + 1e-9
    cells = model_bench(bench)
    probe_folder = run_stepped(bench, "settle_probe",
                               lambda step: loop.deck_text(cells, options, preset, divide, None, probe_stop, step))
    probe = probe_folder / "wave.txt"

    swept, held, model_timing = model_results(bench, *check.result(), clock_period)
    error, error_fine, error_dither = code_errors(swept, periods, dco_fit.dither_unit)
    step_error, step_fine = step_errors({fine: swept[(fine, 0)] for fine in FINE_CODES}, periods)
    held_worst = held_error(held, periods, held_fine, dco_fit.dither_unit)
    (delay_error, delay_name), (edge_error, edge_name) = compare_timing(model_timing, timing)
    note(f"behavioural DCO against the fit, band {band}: worst {error:+.2e} fine units at fine {error_fine}, "
         f"dither {error_dither}; one-code step worst {100 * step_error:+.3f} % at fine {step_fine}; held fine "
         f"{held_fine} over {cycles} reference cycles worst {held_worst:+.2e} units")
    note(f"behavioural dividers against the transistors: worst delay {delay_error * 1e12:+.3f} ps ({delay_name}), "
         f"worst edge {edge_error * 1e12:+.3f} ps ({edge_name})")
    if max(abs(error), abs(held_worst)) > DCO_LIMIT_UNITS or abs(step_error) > STEP_LIMIT:
        fail("the behavioural DCO does not hold the fitted periods")
    if abs(delay_error) > DELAY_LIMIT or abs(edge_error) > EDGE_LIMIT:
        fail("the behavioural dividers do not hold the fitted timing")

    # the probe's DCO against the table at the codes the logic holds
    running = bench.measure("freq", probe, "--signal", "v(div4)", "--level", bench.vdd / 2,
                            "--from", loop.RELEASE + 1e-9)
    frequency = 4 * running["freq_hz"]
    fine, share = probe_codes(bench, probe, loop.RELEASE + 1e-9)
    base = min(fine, fit.FINE_MAX - 1)
    probe_error = ((1 / frequency - dithered_period(periods, fine, share, dco_fit.dither_unit))
                   / (periods[base] - periods[base + 1]))
    if abs(probe_error) > DCO_LIMIT_UNITS:
        fail(f"the probe's DCO is {probe_error:+.3f} fine units from the table at fine {fine}, dither share "
             f"{share:.3f}")
    edges = bench.measure("edges", probe, "--signal", "v(div)", "--level", bench.vdd / 2, "--edge", "rise",
                          "--from", loop.RELEASE + (loop.DECISION_EDGE - 1) * loop.REFERENCE_PERIOD + 0.3e-9)

    # the divider edge moves with the preset's frequency, in proportion to its time from the start
    first_decision = edges["edge_0"] * frequency / target - phase_error
    stop = first_decision + cycles * loop.REFERENCE_PERIOD + 0.5e-9
    probed = fit.children_cpu()
    note(f"settling probe: DCO at {frequency / 1e9:.5f} GHz with fine {fine}, dither high {100 * share:.1f} % "
         f"({probe_error:+.2e} units from the table); first decision {first_decision * 1e9:.4f} ns; "
         f"{(probed - started) / 60:.2f} CPU-minutes so far")

    folder = run_stepped(bench, "settle_loop",
                         lambda step: loop.deck_text(cells, options, preset, divide, first_decision, stop, step))
    result = lock_figures(bench, folder, first_decision, cycles)
    result["cpu_minutes"] = (fit.children_cpu() - started) / 60
    lock = "never" if result["lock_cycle"] is None else f"at cycle {result['lock_cycle']:.1f}"
    note(f"settling run: locked {result['locked']}, phase error {result['phase_error_s'] * 1e12:+.3f} ps, worst "
         f"{result['phase_error_max_abs_s'] * 1e12:.3f} ps, slips {result['slips']:g}, lock rises {lock}, first "
         f"error {result['first_error_s'] * 1e12:+.2f} ps; loop run "
         f"{(fit.children_cpu() - probed) / 60:.2f}, in all {result['cpu_minutes']:.2f} CPU-minutes")
    return result
