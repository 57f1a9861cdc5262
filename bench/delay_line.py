import tomllib

from common import ROOT, Bench, fail, figure, note
from fit import children_cpu, fill


FINE_STEPS = 16
CODE_PERIOD = 0.4e-9
# Each code is held from a preset start and read on the first out rise. The presets hold the whole line at
# rest with in low and the root driver at rest, so the first root rise comes at 50 ps. The run of the first
# eight fine codes at coarse 4 also reads the second rise, and the two must agree within SETTLED_SPREAD.
# A run ends a tail after the last root rise it reads, which covers its slowest code at ss with margin.
# When the line's supply power is wanted, the run that holds coarse 4 at fine 0 runs two whole cycles,
# over which it is averaged.
CODE_CLOCK = 0.05e-9
CODE_FROM = CODE_CLOCK
CODE_TAIL = 0.09e-9
CODE_TAIL_COARSE = 14e-12
CODE_TAIL_FINE = 1.5e-12
# doubled wires lengthen a coarse step by about 30 %
CODE_TAIL_WIRE = 0.4
CHECKED_FINE = range(1, 9)
LINES_PER_RUN = 8
# 3 ps moved delays by 1 ps and steps by 3 % against 1 ps at tt; 1.5 ps is the compromise with CPU time
MAX_STEP = 1.5e-12
# Held delays scatter by about 0.1 ps from one cycle to the next at out (ff, the integration's own), and
# the trunk end read 187.976 then 188.205 ps 1.5 ns after a carry at ff, so 0.2 ps failed a settled run;
# 0.5 ps, the spine path bench's tolerance, is still under half the smallest fine step (1.4 ps at ff).
SETTLED_SPREAD = 0.5e-12
MIDDLE_COARSE = (4, 12)
LOAD_AFTER = 0.1e-9

CARRY_PERIOD = 1 / 3e9
# a step that is not a whole number of periods moves the load toggle against the clock from one step to the next
CARRY_STEP = 4.8 * CARRY_PERIOD
CARRY_FIRST = 0.2e-9
CARRY_SETTLE_AFTER = 1.5e-9
CARRY_NEXT_AFTER = 0.7e-9
# the run ends two and a half cycles after the last code's settled window opens
CARRY_TAIL = CARRY_SETTLE_AFTER + 2.5 * CARRY_PERIOD - CARRY_STEP
# The deskew controller's own moves at a carry fine count of 6: a fine step up to 7/16, the carry up to
# 8/6 and a step down to 8/5, then the last fine step down to 8/0 and the carry down to 7/10 (coarse/fine).
# The jump from 8/5 to 8/1 only joins the two in one run.
CARRY_RUNS = {"carry": ((7, 15), (7, 16), (8, 6), (8, 5), (8, 1), (8, 0), (7, 10))}
RUNT_FRACTION = 0.4

# The start run ramps the supply from zero with no presets, releases start, writes a new code and toggles
# load once; the logic's reset code is held on the pins until then.
START_PERIOD = 0.4e-9
START_RAMP = 0.3e-9
START_CLOCK = 0.1e-9
START_RELEASE = 0.9e-9
# The delay before the load is read on the last two out rises before load_time. At ss with every wire
# load doubled the third out rise came at 1.156 ns, so with the load at 1.15 ns the rise during the
# supply ramp (101 ps after its root rise, against 236 ps) was one of the two; the load now comes a
# period later.
START_CODE_TIME = 1.5e-9
START_LOAD_TIME = 1.55e-9
START_STOP = 4.1e-9
START_CODES = ((4, 0), (12, 3))
# the new code must move the line by the held-code table's change within this share of a coarse step
START_TOLERANCE = 0.5


# decks

def latch_presets(coarse, fine, vdd):
    """Code latches holding a code at t = 0, and the line at rest with in low.

    The selects are active low and the decoded lines active high. With in low every entry gate is low, so
    every pass node is high and every back node low whatever the code.
    """
    levels = {}
    for stage in range(16):
        levels[f"xline.held{stage}"] = vdd if stage == coarse else 0
        levels[f"xline.select{stage}"] = 0 if stage == coarse else vdd
    for bit in range(FINE_STEPS):
        levels[f"xline.fine_on{bit}"] = vdd if bit < fine else 0
        levels[f"xline.fine_off{bit}"] = 0 if bit < fine else vdd
    levels["xline.broadcast"] = vdd
    for stage in range(16):
        levels[f"xline.entry{stage}"] = 0
        levels[f"xline.pass{stage}"] = vdd
        if stage:
            levels[f"xline.back{stage}"] = 0
    levels.update({"xline.fine": 0, "xline.drive": vdd, "xline.clock": 0})
    return [".ic " + " ".join(f"v({node})={level:g}" for node, level in levels.items())]


def table_codes():
    """Every coarse code at fine 0, then every other fine code at the two middle coarse codes."""
    return ([(coarse, 0) for coarse in range(16)]
            + [(coarse, fine) for coarse in MIDDLE_COARSE for fine in range(1, FINE_STEPS + 1)])


def padded(codes):
    """The codes of one held-code run, the last repeated on the lines left over."""
    codes = [tuple(code) for code in codes]
    if not 0 < len(codes) <= LINES_PER_RUN:
        fail(f"{len(codes)} codes for a run of {LINES_PER_RUN} lines")
    return codes + [codes[-1]] * (LINES_PER_RUN - len(codes))


def checked(codes):
    """Whether a held-code run reads two rises of each line: the run of the first fine codes at coarse 4."""
    return all(coarse == MIDDLE_COARSE[0] and fine in CHECKED_FINE for coarse, fine in codes)


def code_stop(codes, power=False, wscale=1.0):
    """End of a held-code run: a tail after the last root rise it reads, longer for slower codes and for
    heavier local wire loads."""
    tail = CODE_TAIL + max(CODE_TAIL_COARSE * coarse + CODE_TAIL_FINE * fine for coarse, fine in codes)
    tail *= 1 + CODE_TAIL_WIRE * max(0.0, wscale - 1)
    if power and (MIDDLE_COARSE[0], 0) in codes:
        return CODE_CLOCK + 2 * CODE_PERIOD + 0.05e-9
    if checked(codes):
        return CODE_CLOCK + CODE_PERIOD + tail
    return CODE_CLOCK + tail


def first_delay(pairs, start, stop):
    """The delay of the first out rise in [start, stop)."""
    inside = [delay for time, delay in pairs if start <= time < stop]
    if not inside:
        fail(f"no out rise between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return inside[0]


def codes_params(codes, power=False, wscale=1.0):
    """.param values of the held-code deck, line k at the k-th code."""
    codes = padded(codes)
    params = {"period": CODE_PERIOD, "clock_delay": CODE_CLOCK, "stop": code_stop(codes, power, wscale),
              "max_step": MAX_STEP}
    for index, (coarse, fine) in enumerate(codes):
        if not (0 <= coarse <= 15 and 0 <= fine <= FINE_STEPS):
            fail(f"code {coarse}/{fine} is out of range")
        params.update({f"code{index}_coarse{bit}": coarse >> bit & 1 for bit in range(4)})
        params.update({f"code{index}_fine{bit}": int(bit < fine) for bit in range(FINE_STEPS)})
    return params


def codes_presets(codes, vdd):
    """The latch presets of each line, and its root driver at rest, which would otherwise pulse in at t = 0."""
    lines = []
    for index, (coarse, fine) in enumerate(padded(codes)):
        lines += [line.replace("v(xline.", f"v(xcode{index}.xline.") for line in latch_presets(coarse, fine, vdd)]
        lines.append(f".ic v(xcode{index}.root_b)={vdd:g} v(xcode{index}.root)=0")
    return lines


# measurements

def pair_delays(root_rises, out_rises, period):
    """(out rise, delay) for every out rise, each against the last root rise before it. A delay must be
    shorter than a period, so that the pairing is unique."""
    if len(root_rises) < 1 or len(out_rises) < 1:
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


def start_figures(root_rises, out_rises, end_rises, period, release, load_time, stop, expected, coarse_step):
    """First clock at the trunk end and the first load of a line started from the unpowered state.

    The line's delay is read on the two out rises before load_time and the last two before stop, each
    against the root rise before it. The trunk end must run at the root's period over its last two
    periods, and the load must move the delay by expected within START_TOLERANCE of a coarse step.
    """
    if not coarse_step > 0 or not period > 0:
        fail("start: needs a positive period and coarse step")
    if not end_rises:
        fail("start: no clock at the trunk end")
    pairs = pair_delays(root_rises, out_rises, period)
    before = [delay for time, delay in pairs if time < load_time]
    after = [delay for time, delay in pairs if time < stop]
    if len(before) < 2 or len(after) < 4:
        fail(f"start: {len(before)} out rises before the load and {len(after)} in all")
    settled_before = settled_delay(pairs, 0.0, load_time, SETTLED_SPREAD)
    settled_after = settled_delay(pairs, load_time, stop, SETTLED_SPREAD)
    last = [time for time in end_rises if time < stop][-3:]
    if len(last) < 3:
        fail(f"start: {len(last)} rises at the trunk end")
    periods = [second - first for first, second in zip(last, last[1:])]
    steady = all(abs(length - period) < SETTLED_SPREAD for length in periods)
    change = settled_after - settled_before
    loaded = abs(change - expected) < START_TOLERANCE * coarse_step
    first = end_rises[0]
    return {"first_clock": first, "before": settled_before, "after": settled_after, "change": change,
            "expected": expected, "steady": steady, "loaded": loaded,
            "ok": int(steady and loaded and first < release)}


# runs

def steps_points(bench, power=False):
    """The held-code runs of steps(), as (name, deck, outputs) for Bench.run_points, and their codes."""
    codes = table_codes()
    groups = [codes[index:index + LINES_PER_RUN] for index in range(0, len(codes), LINES_PER_RUN)]
    points = []
    for number, group in enumerate(groups):
        deck = fill("delay_codes", codes_params(group, power, bench.params.get("wscale", 1.0)),
                    codes_presets(group, bench.vdd),
                    (bench.header, bench.netlist))
        points.append((f"codes{number}", deck, ["wave.txt"]))
    return points, groups


def steps(bench, power=False):
    """Delay from root to out of every coarse code at fine 0 and of every fine code at coarse 4 and 12,
    and with power the line's supply power at coarse 4, fine 0.

    Each code is held by its own line from preset code latches, eight lines to a run, at 2.5 GHz.
    """
    started = children_cpu()
    points, groups = steps_points(bench, power)
    result = steps_read(bench, list(zip(groups, bench.run_points(points))), power)
    result["cpu_s"] = children_cpu() - started
    return result


def steps_read(bench, runs, power=False):
    """The figures of steps() from (codes, folder) of each held-code run."""
    delays = {}
    supply = None
    for codes, folder in runs:
        wave = folder / "wave.txt"
        stop = code_stop(codes, power, bench.params.get("wscale", 1.0))
        for index, code in enumerate(codes):
            root = f"v(root{index})"
            pairs = pair_delays(bench.edge_times(wave, root), bench.edge_times(wave, f"v(out{index})"), CODE_PERIOD)
            if checked(codes):
                delays[code] = settled_delay(pairs, CODE_FROM, stop)
            else:
                delays[code] = first_delay(pairs, CODE_FROM, stop)
            if power and code == (MIDDLE_COARSE[0], 0):
                current = bench.measure("average", wave, "--signal", f"i(vline{index})", "--clock", root,
                                        "--level", bench.vdd / 2, "--from", CODE_FROM, "--to", stop)
                supply = -current["mean"] * bench.vdd
    if power and supply is None:
        fail(f"the held-code runs lack the power run at {MIDDLE_COARSE[0]}/0")
    result = step_figures(delays)
    result["power"] = supply
    ratios = result["ratios"]
    note(f"steps at {bench.corner} (transistors), root to out at 2.5 GHz"
         + (f"; supply {supply * 1e6:.1f} uW at coarse 4, fine 0:" if power else ":"))
    note("  coarse " + " ".join(f"{delays[(code, 0)] * 1e12:.2f}" for code in range(16)) + " ps")
    for coarse in MIDDLE_COARSE:
        note(f"  fine at coarse {coarse:2d}: " + " ".join(f"{delays[(coarse, fine)] * 1e12:.2f}" for fine in range(FINE_STEPS + 1))
             + f" ps, range / coarse step {ratios[coarse]:.3f}")
    return result


def step_figures(delays):
    """Steps, fine range ratio and deskew range of a held-code table {(coarse, fine): delay}."""
    missing = [code for code in table_codes() if code not in delays]
    if missing:
        fail(f"the held-code table lacks codes {missing}")
    coarse_steps = [delays[(code + 1, 0)] - delays[(code, 0)] for code in range(15)]
    fine_steps = {coarse: [delays[(coarse, fine + 1)] - delays[(coarse, fine)] for fine in range(FINE_STEPS)]
                  for coarse in MIDDLE_COARSE}
    every_fine = [step for coarse in MIDDLE_COARSE for step in fine_steps[coarse]]
    if min(coarse_steps + every_fine) <= 0:
        fail("the delay does not rise with the code")
    ratios = {coarse: (delays[(coarse, FINE_STEPS)] - delays[(coarse, 0)])
              / (delays[(coarse + 1, 0)] - delays[(coarse, 0)]) for coarse in MIDDLE_COARSE}
    return {"delays": delays, "coarse_steps": coarse_steps, "fine_steps": fine_steps,
            "coarse_step_min": min(coarse_steps), "coarse_step_max": max(coarse_steps),
            "fine_step": max(every_fine), "fine_step_min": min(every_fine),
            "fine_range_ratio": min(ratios.values()), "fine_range_ratio_max": max(ratios.values()),
            "ratios": ratios, "deskew_range": deskew_range(delays)}


def fine_step_verdict(fine_step, limit):
    if not limit > 0:
        fail(f"fine step limit {limit} is not positive")
    if fine_step > limit:
        fail(f"fine step over the limit: {fine_step * 1e12:.3f} ps against {limit * 1e12:g} ps")


def deskew_range(delays):
    """B's delay from 0/0 to 15/16: the fine range at coarse 15 is extrapolated from the two middle coarse
    codes, as the spine bench builds B's table."""
    low, high = MIDDLE_COARSE
    weight = (15 - low) / (high - low)
    fine = ((1 - weight) * (delays[(low, FINE_STEPS)] - delays[(low, 0)])
            + weight * (delays[(high, FINE_STEPS)] - delays[(high, 0)]))
    return delays[(15, 0)] + fine - delays[(0, 0)]


def fine_step_limit(path=None):
    """The max of the delay_fine_step row of the sign-off limits."""
    path = path or ROOT / "signoff" / "dart_spine.limits.toml"
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read the limits: {error}")
    rows = [row for row in limits.get("spec", []) if row.get("name") == "delay_fine_step"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        fail(f"{path} has no single delay_fine_step row with a max")
    return float(rows[0]["max"]) * 1e-12


def carry_params(codes, stop, vdd):
    params = {"period": CARRY_PERIOD, "step_time": CARRY_STEP, "first_step": CARRY_FIRST,
              "load_delay": CARRY_FIRST + LOAD_AFTER, "stop": stop, "max_step": MAX_STEP}
    for step, (coarse, fine) in enumerate(codes):
        params.update({f"level_coarse{bit}_{step}": vdd * (coarse >> bit & 1) for bit in range(4)})
        params.update({f"level_fine{bit}_{step}": vdd * (bit < fine) for bit in range(FINE_STEPS)})
    return params


def carry_points(bench):
    """The transients of carry_run(), as (name, deck, outputs) for Bench.run_points."""
    points = []
    for name, codes in CARRY_RUNS.items():
        stop = CARRY_FIRST + len(codes) * CARRY_STEP + CARRY_TAIL
        presets = latch_presets(*codes[0], bench.vdd) + [f".ic v(root_b)={bench.vdd:g} v(root)=0"]
        deck = fill("spine_carry", carry_params(codes, stop, bench.vdd), presets, (bench.header, bench.netlist))
        points.append((name, deck, ["wave.txt"]))
    return points


def carry_run(bench, fine_step=None):
    """The runs of CARRY_RUNS at a 3 GHz root clock, each code applied with the load toggle.

    Every period and pulse width at out and at the end of trunk B is checked against the settled delays
    before and after each change (see pulse_figures); fine_step defaults to the smaller of the fine steps
    up to 7/16 and down to 8/0 that the runs themselves make.
    """
    started = children_cpu()
    points = carry_points(bench)
    folders = dict(zip((name for name, _, _ in points), bench.run_points(points)))
    figures = carry_read(bench, folders, fine_step)
    figures["cpu_s"] = children_cpu() - started
    return figures


def carry_settled(bench, wave, codes):
    """Edges and settled delays of one carry run: {signal: (rises, falls, marks, {code: delay})}."""
    root_rises = bench.edge_times(wave, "v(root)", "rise")
    out_rises = bench.edge_times(wave, "v(out)", "rise")
    line_pairs = pair_delays(root_rises, out_rises, CARRY_PERIOD)
    found = {}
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
        delay = {}
        for index, code in enumerate(codes):
            start = CARRY_FIRST + index * CARRY_STEP
            value = settled_delay(pairs, start + CARRY_SETTLE_AFTER, start + CARRY_STEP + CARRY_NEXT_AFTER)
            last = [time for time, _ in pairs if time < start + CARRY_STEP + CARRY_NEXT_AFTER][-1]
            marks.append((last, value))
            delay[code] = value
        found[signal] = (rises, falls, marks, delay)
    return found


def carry_read(bench, folders, fine_step=None):
    """The figures of carry_run() from the folders of its runs, keyed by run name."""
    runs = {name: carry_settled(bench, folders[name] / "wave.txt", codes) for name, codes in CARRY_RUNS.items()}
    figures = {}
    for signal in ("out", "end"):
        delay = {code: value for run in runs.values() for code, value in run[signal][3].items()}
        up, down = delay[(7, FINE_STEPS)] - delay[(7, FINE_STEPS - 1)], delay[(8, 1)] - delay[(8, 0)]
        if not up > 0 or not down > 0:
            fail(f"{signal}: a fine step did not lengthen the delay")
        step = fine_step if fine_step is not None else min(up, down)
        parts = []
        for name in CARRY_RUNS:
            rises, falls, marks, _ = runs[name][signal]
            inside = [time for time in rises if marks[0][0] <= time <= marks[-1][0]]
            inside_falls = [time for time in falls if inside[0] < time < inside[-1]]
            parts.append(pulse_figures(inside, inside_falls, CARRY_PERIOD, step, marks))
        result = {"period_min": min(part["period_min"] for part in parts),
                  "period_max": max(part["period_max"] for part in parts),
                  "high_min": min(part["high_min"] for part in parts),
                  "low_min": min(part["low_min"] for part in parts),
                  "bad": sum(part["bad"] for part in parts)}
        result["carry_change"] = delay[CARRY_RUNS["carry"][2]] - delay[(7, FINE_STEPS)]
        result["carry_down_change"] = delay[CARRY_RUNS["carry"][-1]] - delay[(8, 0)]
        result["short_fine_steps"] = (CARRY_PERIOD - result["period_min"]) / step
        result["fine_step"] = step
        figures[signal] = result
        note(f"carry at {bench.corner} (transistors), {signal}: periods {result['period_min'] * 1e12:.2f} to "
             f"{result['period_max'] * 1e12:.2f} ps, high >= {result['high_min'] * 1e12:.2f} ps, "
             f"low >= {result['low_min'] * 1e12:.2f} ps, {result['bad']} bad; carries move the delay "
             f"{result['carry_change'] * 1e12:+.2f} ps up and {result['carry_down_change'] * 1e12:+.2f} ps down")
    return figures


def start_params(vdd, codes=START_CODES):
    params = {"period": START_PERIOD, "clock_delay": START_CLOCK, "ramp": START_RAMP, "release": START_RELEASE,
              "code_time": START_CODE_TIME, "load_time": START_LOAD_TIME, "stop": START_STOP, "max_step": MAX_STEP}
    for step, (coarse, fine) in enumerate(codes):
        params.update({f"level_coarse{bit}_{step}": vdd * (coarse >> bit & 1) for bit in range(4)})
        params.update({f"level_fine{bit}_{step}": vdd * (bit < fine) for bit in range(FINE_STEPS)})
    return params


def start_point(bench):
    deck = fill("spine_start", start_params(bench.vdd), (), (bench.header, bench.netlist))
    return ("start", deck, ["wave.txt"])


def start_run(bench, table):
    """Line A and trunk A from the unpowered state: a supply ramp, no .ic, start held by the logic until
    release, then the first load with a new code. table: the held-code delays of steps()."""
    started = children_cpu()
    folder, = bench.run_points([start_point(bench)])
    figures = start_read(bench, folder / "wave.txt", table)
    figures["cpu_s"] = children_cpu() - started
    return figures


def start_read(bench, wave, table):
    old, new = START_CODES
    missing = [code for code in (old, new, (old[0] + 1, 0)) if code not in table]
    if missing:
        fail(f"start: the held-code table lacks {missing}")
    edges = bench.edge_times
    found = start_figures(edges(wave, "v(root)"), edges(wave, "v(out)"), edges(wave, "v(end)"), START_PERIOD,
                          START_RELEASE, START_LOAD_TIME, START_STOP, table[new] - table[old],
                          table[(old[0] + 1, 0)] - table[old])
    note(f"start at {bench.corner} (transistors), supply from 0 V in {START_RAMP * 1e9:g} ns: first clock at the "
         f"trunk end {found['first_clock'] * 1e9:.3f} ns, start released at {START_RELEASE * 1e9:g} ns; the load of "
         f"{new[0]}/{new[1]} moved the line {found['change'] * 1e12:+.2f} ps against {found['expected'] * 1e12:+.2f} "
         f"in the table; trunk end {'steady' if found['steady'] else 'not steady'}")
    return found


def main(corner=None, workers=None, argv=()):
    bench = Bench("delay_line", cells=["delay_line"], corner=corner, workers=workers)
    limit = fine_step_limit()
    found = steps(bench, power=True)
    note(f"steps: {found['cpu_s'] / 60:.2f} CPU-minutes in {len(bench.point_cpu)} held-code runs")

    figure("coarse_step_min_ps", found["coarse_step_min"] * 1e12)
    figure("coarse_step_max_ps", found["coarse_step_max"] * 1e12)
    figure("fine_step_ps", found["fine_step"] * 1e12)
    figure("fine_step_min_ps", found["fine_step_min"] * 1e12)
    figure("fine_range_ratio", found["fine_range_ratio"])
    figure("deskew_range_ps", found["deskew_range"] * 1e12)
    figure("line_power_uw", found["power"] * 1e6)
    fine_step_verdict(found["fine_step"], limit)
