from common import Bench, fail, figure, note
from fit import children_cpu, fill


STEP_PERIOD = 0.4e-9
STEP_CYCLES = 5
FIRST_STEP = 0.2e-9
LOAD_AFTER = 0.1e-9
# A toggle reaches out two to three and a quarter cycles later, so a code is read from
# SETTLE_AFTER past its pin change until NEXT_AFTER past the next one.
SETTLE_AFTER = 1.6e-9
NEXT_AFTER = 0.8e-9
TAIL = 0.5e-9
# 3 ps moved delays by 1 ps and steps by 3 % against 1 ps at tt; 1.5 ps is the compromise with CPU time
MAX_STEP = 1.5e-12
SETTLED_SPREAD = 0.2e-12
MIDDLE_COARSE = (4, 12)
SWEEPS = {"coarse": 16, "fine4": 9, "fine12": 9}

CARRY_PERIOD = 1 / 3e9
# a step that is not a whole number of periods moves the load toggle against the clock from one step to the next
CARRY_STEP = 5.3 * CARRY_PERIOD
CARRY_FIRST = 0.2e-9
CARRY_SETTLE_AFTER = 1.5e-9
CARRY_NEXT_AFTER = 0.7e-9
# the deskew controller's own moves at its reset carry fine count of 3: one position at a time, a carry up
# from 7/8 to 8/3 and a carry down from 8/0 to 7/5 (coarse/fine)
CARRY_CODES = ((7, 7), (7, 8), (8, 3), (8, 2), (8, 1), (8, 0), (7, 5), (7, 6), (7, 7), (7, 8))
RUNT_FRACTION = 0.4
REPEAT_SPREAD = 0.5e-12


# decks

def latch_presets(coarse, fine, vdd):
    """Code latches holding a code at t = 0; the selects are active high and the decoded lines active low."""
    levels = {}
    for tap in range(16):
        levels[f"xline.held{tap}"] = 0 if tap == coarse else vdd
        levels[f"xline.select{tap}"] = vdd if tap == coarse else 0
    for bit in range(8):
        levels[f"xline.fine_on{bit}"] = vdd if bit < fine else 0
        levels[f"xline.fine_off{bit}"] = 0 if bit < fine else vdd
    return [".ic " + " ".join(f"v({node})={level:g}" for node, level in levels.items())]


def held(pin, level, stop):
    return {f"{pin}_from": level, f"{pin}_to": level, f"{pin}_delay": stop, f"{pin}_width": stop,
            f"{pin}_period": 2 * stop}


def steps_params(sweep, stop):
    """.param values of the step deck: 'coarse' counts 0 to 15 at fine 0, 'fine4' and 'fine12' count fine
    0 to 8 at that coarse code. Step j starts at FIRST_STEP + j * step and its load toggle follows
    LOAD_AFTER later."""
    step = STEP_CYCLES * STEP_PERIOD
    params = {"period": STEP_PERIOD, "step_time": step, "load_delay": FIRST_STEP + LOAD_AFTER,
              "stop": stop, "max_step": MAX_STEP}
    if sweep == "coarse":
        for bit in range(4):
            span = 2 ** bit * step
            params.update({f"coarse{bit}_from": 0, f"coarse{bit}_to": 1, f"coarse{bit}_delay": FIRST_STEP + span,
                           f"coarse{bit}_width": span - 15e-12, f"coarse{bit}_period": 2 * span})
        for bit in range(8):
            params.update(held(f"fine{bit}", 0, stop))
        return params
    coarse = int(sweep.removeprefix("fine"))
    for bit in range(4):
        params.update(held(f"coarse{bit}", coarse >> bit & 1, stop))
    for bit in range(8):
        params.update({f"fine{bit}_from": 0, f"fine{bit}_to": 1, f"fine{bit}_delay": FIRST_STEP + (bit + 1) * step,
                       f"fine{bit}_width": (8 - bit) * step - 15e-12, f"fine{bit}_period": 9 * step})
    return params


# measurements

def pair_delays(root_rises, out_rises, period):
    """(out rise, delay) for every out rise, each against the last root rise before it. A delay must be
    shorter than a period, so that the pairing is unique."""
    if len(root_rises) < 2 or len(out_rises) < 1:
        fail("too few edges to pair")
    pairs = []
    cursor = 0
    for out in out_rises:
        while cursor + 1 < len(root_rises) and root_rises[cursor + 1] < out:
            cursor += 1
        root = root_rises[cursor]
        if root >= out:
            continue
        delay = out - root
        if delay >= period:
            fail(f"out rise at {out * 1e9:.4f} ns is {delay * 1e12:.1f} ps after the last root rise")
        pairs.append((out, delay))
    if not pairs:
        fail("no out rise follows a root rise")
    return pairs


def settled_delay(pairs, start, stop, spread=SETTLED_SPREAD):
    """The mean delay of the last two out rises in [start, stop), which must agree within spread."""
    inside = [delay for time, delay in pairs if start <= time < stop]
    if len(inside) < 2:
        fail(f"{len(inside)} out rises between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    last, previous = inside[-1], inside[-2]
    if abs(last - previous) > spread:
        fail(f"delay not settled before {stop * 1e9:.3f} ns: {previous * 1e12:.3f} then {last * 1e12:.3f} ps")
    return (last + previous) / 2


def pulse_figures(rises, falls, period, fine_step, marks):
    """Periods and pulse widths of a clock whose delay moves at each code change.

    marks: (time, delay) of settled points in time order; the periods between two marks may differ from
    the nominal period by the settled delay change between them. A period counts as bad when it is short
    or long by more than one fine step beyond that change, a high or low time when it is below
    RUNT_FRACTION of the nominal half period.
    """
    if len(rises) < 3 or len(falls) < 2:
        fail("too few edges for pulse widths")
    if len(marks) < 2:
        fail("too few settled points")
    if sorted(rises) != list(rises) or sorted(falls) != list(falls):
        fail("edges out of order")
    edges = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    for (_, first), (_, second) in zip(edges, edges[1:]):
        if first == second:
            fail("two rises or two falls in a row")
    highs = [time - previous for (previous, level), (time, _) in zip(edges, edges[1:]) if level == 1]
    lows = [time - previous for (previous, level), (time, _) in zip(edges, edges[1:]) if level == 0]
    minimum = RUNT_FRACTION * period / 2
    bad = sum(width < minimum for width in highs + lows)

    periods = list(zip(rises, rises[1:]))
    for (start, before), (stop, after) in zip(marks, marks[1:]):
        change = after - before
        for first, second in periods:
            if start <= first and second <= stop:
                length = second - first
                if length < period + min(0.0, change) - fine_step or length > period + max(0.0, change) + fine_step:
                    bad += 1
    lengths = [second - first for first, second in periods]
    return {"period_min": min(lengths), "period_max": max(lengths), "high_min": min(highs),
            "low_min": min(lows), "bad": bad}


# runs

def steps_points(bench):
    """The three transients of steps(), as (name, deck, outputs) for Bench.run_points."""
    step = STEP_CYCLES * STEP_PERIOD
    points = []
    for sweep, count in SWEEPS.items():
        stop = FIRST_STEP + count * step + TAIL
        coarse = 0 if sweep == "coarse" else int(sweep.removeprefix("fine"))
        deck = fill("delay_line", steps_params(sweep, stop), latch_presets(coarse, 0, bench.vdd),
                    (bench.header, bench.netlist))
        points.append((sweep, deck, ["wave.txt"]))
    return points


def steps(bench):
    """Delay from root to out of every coarse code at fine 0 and of every fine code at coarse 4 and 12.

    Three transients step the code once per STEP_CYCLES periods at 2.5 GHz with the load toggle, so
    every code after the first is applied through the line's own handshake. The delay of a code is the
    mean root-to-out time of the last two rising edges before the next code can arrive, which must agree
    within SETTLED_SPREAD.
    """
    started = children_cpu()
    points = steps_points(bench)
    folders = dict(zip((name for name, _, _ in points), bench.run_points(points)))
    result = steps_read(bench, folders)
    result["cpu_s"] = children_cpu() - started
    return result


def steps_read(bench, folders):
    """The figures of steps() from the folders of its three runs, keyed by run name."""
    step = STEP_CYCLES * STEP_PERIOD
    delays = {}
    for sweep, count in SWEEPS.items():
        wave = folders[sweep] / "wave.txt"
        pairs = pair_delays(bench.edge_times(wave, "v(root)"), bench.edge_times(wave, "v(out)"),
                            STEP_PERIOD)
        for index in range(count):
            start = FIRST_STEP + index * step
            value = settled_delay(pairs, start + SETTLE_AFTER, start + step + NEXT_AFTER)
            code = (index, 0) if sweep == "coarse" else (int(sweep.removeprefix("fine")), index)
            delays[code] = value

    coarse_steps = [delays[(code + 1, 0)] - delays[(code, 0)] for code in range(15)]
    fine_steps = {coarse: [delays[(coarse, fine + 1)] - delays[(coarse, fine)] for fine in range(8)]
                  for coarse in MIDDLE_COARSE}
    ratios = {coarse: (delays[(coarse, 8)] - delays[(coarse, 0)]) / (delays[(coarse + 1, 0)] - delays[(coarse, 0)])
              for coarse in MIDDLE_COARSE}
    everything = coarse_steps + fine_steps[4] + fine_steps[12]
    if min(everything) <= 0:
        fail("the delay does not rise with the code")
    start = FIRST_STEP + SETTLE_AFTER
    current = bench.measure("average", folders["fine4"] / "wave.txt", "--signal", "i(vline)", "--clock", "v(root)",
                            "--level", bench.vdd / 2, "--from", start, "--to", FIRST_STEP + step + NEXT_AFTER)
    result = {"delays": delays, "coarse_steps": coarse_steps, "fine_steps": fine_steps,
              "power": -current["mean"] * bench.vdd,
              "coarse_step_min": min(coarse_steps), "coarse_step_max": max(coarse_steps),
              "fine_step": max(fine_steps[4] + fine_steps[12]), "fine_step_min": min(fine_steps[4] + fine_steps[12]),
              "fine_range_ratio": min(ratios.values()), "ratios": ratios}
    note(f"steps at {bench.corner} (transistors), root to out at 2.5 GHz; supply {result['power'] * 1e6:.1f} uW at "
         "coarse 4, fine 0:")
    note("  coarse " + " ".join(f"{delays[(code, 0)] * 1e12:.2f}" for code in range(16)) + " ps")
    for coarse in MIDDLE_COARSE:
        note(f"  fine at coarse {coarse:2d}: " + " ".join(f"{delays[(coarse, fine)] * 1e12:.2f}" for fine in range(9))
             + f" ps, range / coarse step {ratios[coarse]:.3f}")
    return result


def carry_params(stop, vdd):
    params = {"period": CARRY_PERIOD, "step_time": CARRY_STEP, "first_step": CARRY_FIRST,
              "load_delay": CARRY_FIRST + LOAD_AFTER, "stop": stop, "max_step": MAX_STEP}
    for step, (coarse, fine) in enumerate(CARRY_CODES):
        params.update({f"level_coarse{bit}_{step}": vdd * (coarse >> bit & 1) for bit in range(4)})
        params.update({f"level_fine{bit}_{step}": vdd * (bit < fine) for bit in range(8)})
    return params


def carry_point(bench):
    """The transient of carry_run(), as (name, deck, outputs) for Bench.run_points."""
    stop = CARRY_FIRST + len(CARRY_CODES) * CARRY_STEP + TAIL
    coarse, fine = CARRY_CODES[0]
    deck = fill("spine_carry", carry_params(stop, bench.vdd), latch_presets(coarse, fine, bench.vdd),
                (bench.header, bench.netlist))
    return ("carry", deck, ["wave.txt"])


def carry_run(bench, fine_step=None):
    """One transient at a 3 GHz root clock through the codes of CARRY_CODES, each applied with the load
    toggle: the deskew controller's carry up from 7/8 to 8/3, fine steps down to 8/0 and its carry down to
    7/5. Every period and pulse width at out and at the end of trunk B is checked against the settled
    delays before and after each change (see pulse_figures); fine_step defaults to the smallest fine step
    of the run itself."""
    started = children_cpu()
    folder, = bench.run_points([carry_point(bench)])
    figures = carry_read(bench, folder, fine_step)
    figures["cpu_s"] = children_cpu() - started
    return figures


def carry_read(bench, folder, fine_step=None):
    """The figures of carry_run() from the folder of its run."""
    wave = folder / "wave.txt"
    root_rises = bench.edge_times(wave, "v(root)", "rise")
    out_rises = bench.edge_times(wave, "v(out)", "rise")
    line_pairs = pair_delays(root_rises, out_rises, CARRY_PERIOD)
    figures = {}
    for signal in ("out", "end"):
        rises = bench.edge_times(wave, f"v({signal})", "rise")
        falls = bench.edge_times(wave, f"v({signal})", "fall")
        if signal == "out":
            pairs = line_pairs
        else:
            # line and trunk together can exceed a period, so the trunk end is paired with out
            line_delay = {round(time * 1e15): delay for time, delay in line_pairs}
            pairs = [(time, trunk + line_delay[round((time - trunk) * 1e15)])
                     for time, trunk in pair_delays(out_rises, rises, CARRY_PERIOD)
                     if round((time - trunk) * 1e15) in line_delay]
        marks = []
        settled = {}
        for index, code in enumerate(CARRY_CODES):
            start = CARRY_FIRST + index * CARRY_STEP
            value = settled_delay(pairs, start + CARRY_SETTLE_AFTER, start + CARRY_STEP + CARRY_NEXT_AFTER)
            last = [time for time, _ in pairs if time < start + CARRY_STEP + CARRY_NEXT_AFTER][-1]
            marks.append((last, value))
            settled.setdefault(code, []).append(value)
        for code, values in settled.items():
            if max(values) - min(values) > REPEAT_SPREAD:
                fail(f"{signal}: code {code} settled at " + ", ".join(f"{value * 1e12:.2f}" for value in values) + " ps")
        delay = {code: values[0] for code, values in settled.items()}
        if not delay[(7, 8)] - delay[(7, 7)] > 0 or not delay[(8, 1)] - delay[(8, 0)] > 0:
            fail(f"{signal}: a fine step did not lengthen the delay")
        step = fine_step if fine_step is not None else min(delay[(7, 8)] - delay[(7, 7)], delay[(8, 1)] - delay[(8, 0)])
        inside = [time for time in rises if marks[0][0] <= time <= marks[-1][0]]
        inside_falls = [time for time in falls if inside[0] < time < inside[-1]]
        result = pulse_figures(inside, inside_falls, CARRY_PERIOD, step, marks)
        result["carry_change"] = delay[(8, 3)] - delay[(7, 8)]
        result["carry_down_change"] = delay[(7, 5)] - delay[(8, 0)]
        result["short_fine_steps"] = (CARRY_PERIOD - result["period_min"]) / step
        result["fine_step"] = step
        figures[signal] = result
        note(f"carry at {bench.corner} (transistors), {signal}: periods {result['period_min'] * 1e12:.2f} to "
             f"{result['period_max'] * 1e12:.2f} ps, high >= {result['high_min'] * 1e12:.2f} ps, "
             f"low >= {result['low_min'] * 1e12:.2f} ps, {result['bad']} bad; carries move the delay "
             f"{result['carry_change'] * 1e12:+.2f} ps up and {result['carry_down_change'] * 1e12:+.2f} ps down")
    return figures


def main(corner=None, workers=None, argv=()):
    bench = Bench("delay_line", cells=["delay_line", "wire", "trunk_b"], corner=corner, workers=workers)
    found = steps(bench)
    note(f"steps: {found['cpu_s'] / 60:.1f} CPU-minutes")
    carry = carry_run(bench)
    note(f"carry run: {carry['cpu_s'] / 60:.1f} CPU-minutes")

    figure("coarse_step_min_ps", found["coarse_step_min"] * 1e12)
    figure("coarse_step_max_ps", found["coarse_step_max"] * 1e12)
    figure("fine_step_ps", found["fine_step"] * 1e12)
    figure("fine_range_ratio", found["fine_range_ratio"])
    figure("line_power_uw", found["power"] * 1e6)
    for signal in ("out", "end"):
        figure(f"carry_{signal}_period_min_ps", carry[signal]["period_min"] * 1e12)
        figure(f"carry_{signal}_high_min_ps", carry[signal]["high_min"] * 1e12)
        figure(f"carry_{signal}_low_min_ps", carry[signal]["low_min"] * 1e12)
        figure(f"carry_{signal}_bad", carry[signal]["bad"])
