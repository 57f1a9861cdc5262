import argparse
import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy

import delay_line
from common import Bench, BenchError, fail, figure, note
from fit import children_cpu, fill

CELLS = ("div2", "wire", "trunk_a", "trunk_b", "delay_line", "skew_cmp")
DEFAULT_A = (0, 0)
SPINE_HZ = 2.5e9
# Against 1 ps, a 2 ps limit moved both path delays by 1.4 ps and their difference by 0.01 ps (tt), and
# 4 ps moved them by 4.2 ps; the controller works from differences.
MAX_STEP = 2e-12
# At ff with 190-fin repeaters single runs stopped on a time step too small at 2 ps (the default run at
# 918 ps, the run at 1.01 vdd with doubled wires at 924 ps) and ran at 1 ps, so a run that stops there is
# repeated once at this step.
RETRY_STEP = 1e-12

# The clock starts after the spine has settled from its all-zero start, so that the k-th root rise after
# QUIET is the one that makes the k-th rise at each trunk end.
QUIET = 0.6e-9
SETTLE_CYCLES = 3
WINDOW_CYCLES = 3
SETTLED_SPREAD = 0.5e-12

# each corner's measured DCO range; other corners take the whole range over the three
DCO_RANGE_HZ = {"tt": (3.04e9, 8.88e9), "ss": (2.46e9, 6.80e9), "ff": (3.30e9, 10.33e9)}
WHOLE_RANGE_HZ = (2.46e9, 10.33e9)

# div2 node levels at t = 0 as fractions of the supply
STARTS = {
    "zero": {},
    "half": {node: 0.5 for node in ("a", "s", "y", "b", "o", "c", "x")},
    "clash": {"a": 0, "s": 0, "y": 0, "b": 1, "o": 0.5, "c": 1, "x": 1},
}


# decks

def code_params(line, coarse, fine):
    if not (0 <= coarse <= 15 and 0 <= fine <= delay_line.FINE_STEPS):
        fail(f"code {coarse}, {fine} of line {line} is out of range")
    params = {f"code_{line}_coarse{bit}": coarse >> bit & 1 for bit in range(4)}
    params.update({f"code_{line}_fine{bit}": int(bit < fine) for bit in range(delay_line.FINE_STEPS)})
    return params


def presets(bench, code_a, code_b, start="zero", scale=1.0):
    vdd = bench.vdd * scale
    lines = []
    for instance, (coarse, fine) in (("xline_a", code_a), ("xline_b", code_b)):
        lines += [line.replace("v(xline.", f"v({instance}.") for line in delay_line.latch_presets(coarse, fine, vdd)]
    levels = STARTS[start]
    if levels:
        lines.append(".ic " + " ".join(f"v(xdivider.{node})={fraction * vdd:g}" for node, fraction in levels.items()))
    return lines


def spine_deck(bench, dco_hz, code_b, code_a=DEFAULT_A, scale=1.0, start="zero"):
    """The spine deck at one DCO frequency, with the code latches of both lines preset to their codes."""
    spine_period = 2 / dco_hz
    stop = QUIET + (SETTLE_CYCLES + WINDOW_CYCLES + 2) * spine_period
    params = {"scale": f"{scale:.6g}", "dco_period": f"{1e12 / dco_hz:.4f}p", "clock_delay": f"{QUIET * 1e12:g}p",
              "stop": f"{stop * 1e12:.1f}p", "max_step": f"{MAX_STEP * 1e12:g}p"}
    params.update(code_params("a", *code_a))
    params.update(code_params("b", *code_b))
    return fill("spine_path", params, presets(bench, code_a, code_b, start, scale), (bench.header, bench.netlist))


# measurements

def counted_delays(triggers, targets, start):
    """Delays from the k-th trigger rise at or after start to the k-th target rise at or after start.

    Both signals must be static at start and the path between them must not invert, so that every
    trigger rise makes exactly one target rise. A negative or zero delay fails.
    """
    triggers = [time for time in triggers if time >= start]
    targets = [time for time in targets if time >= start]
    if any(later < earlier for earlier, later in zip(triggers, triggers[1:])) or \
            any(later < earlier for earlier, later in zip(targets, targets[1:])):
        fail("edges out of order")
    delays = [target - trigger for trigger, target in zip(triggers, targets)]
    if not delays:
        fail(f"no rises to pair after {start * 1e9:.3f} ns")
    if min(delays) <= 0:
        fail(f"a target rise comes before its trigger ({min(delays) * 1e12:.2f} ps)")
    return delays


def preceding_delays(triggers, targets):
    """For every target rise, its delay from the last trigger rise before it; targets before the first
    trigger are skipped."""
    if not triggers:
        fail("no trigger rises")
    delays = []
    cursor = -1
    for target in targets:
        while cursor + 1 < len(triggers) and triggers[cursor + 1] < target:
            cursor += 1
        if cursor >= 0:
            delays.append(target - triggers[cursor])
    if not delays:
        fail("no target rise follows a trigger rise")
    return delays


def settled(delays, skip, count, spread=SETTLED_SPREAD):
    """Mean of delays[skip:skip + count], which must all be there and agree within spread."""
    window = delays[skip:skip + count]
    if len(window) < count:
        fail(f"{len(window)} delays after the first {skip}, {count} needed")
    if max(window) - min(window) > spread:
        fail(f"delay not settled: {min(window) * 1e12:.3f} to {max(window) * 1e12:.3f} ps")
    return sum(window) / len(window)


def worst_distance(duties_pct):
    """The largest distance of any duty cycle from 50 %."""
    if not duties_pct:
        fail("no duty cycles")
    return max(abs(duty - 50) for duty in duties_pct)


def read_signals(wave, signals):
    """{signal: (times, values)} from a wrdata file written with vector names."""
    try:
        with open(wave) as file:
            names = file.readline().split()
        table = numpy.loadtxt(wave, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"{wave}: unreadable ({error})")
    if not names or names[0] != "time" or table.shape[1] != len(names) or not numpy.isfinite(table).all():
        fail(f"{wave}: unreadable table")
    missing = [signal for signal in signals if signal not in names]
    if missing:
        fail(f"{wave} lacks {', '.join(missing)}")
    return {signal: (table[:, 0], table[:, names.index(signal)]) for signal in signals}


def swing(times, values, start, stop, vdd):
    """Lowest and highest level of a signal in [start, stop], as percentages of the supply."""
    if not vdd > 0 or not stop > start:
        fail("swing: needs a positive supply and a window")
    inside = (numpy.asarray(times) >= start) & (numpy.asarray(times) <= stop)
    if inside.sum() < 2:
        fail(f"swing: no samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    window = numpy.asarray(values)[inside]
    return 100 * float(window.min()) / vdd, 100 * float(window.max()) / vdd


def narrowest_swing(levels):
    """The smallest high minus low of {signal: (low, high)} in %, and its signal."""
    if not levels:
        fail("no swings")
    signal = min(levels, key=lambda name: levels[name][1] - levels[name][0])
    low, high = levels[signal]
    if not (math.isfinite(low) and math.isfinite(high)):
        fail(f"swing of {signal} is not a number")
    return high - low, signal


def sensitivity(low, high, low_scale, high_scale):
    """Relative change of a delay per relative change of supply (% per %), from two supply points."""
    if high_scale <= low_scale or low <= 0 or high <= 0:
        fail("a sensitivity needs two positive delays at two rising supplies")
    middle = (low + high) / 2
    return ((high - low) / middle) / ((high_scale - low_scale) / ((high_scale + low_scale) / 2))


def spine_run(bench, name, dco_hz, code_b, code_a=DEFAULT_A, scale=1.0, start="zero"):
    return (name, spine_deck(bench, dco_hz, code_b, code_a, scale, start), ["wave.txt"])


def retry_deck(deck, step=RETRY_STEP):
    """The deck with its max_step parameter set to step."""
    lines = deck.split("\n")
    found = [index for index, line in enumerate(lines) if re.fullmatch(r"\.param max_step=\S+", line)]
    if len(found) != 1:
        fail(f"{len(found)} max_step parameters in the spine deck")
    lines[found[0]] = f".param max_step={step * 1e12:g}p"
    return "\n".join(lines)


def stopped_on_step(folder):
    """Whether an ngspice run in folder stopped on a time step too small."""
    log = folder / "run.log"
    return log.is_file() and re.search(r"(?i)timestep too small", log.read_text(errors="replace")) is not None


def run_spine_points(bench, points):
    """bench.run_points for spine decks, with a run that stops on a time step too small repeated once at
    RETRY_STEP."""
    def run(name, deck, outputs):
        try:
            return bench.run_point(name, deck, outputs)
        except BenchError:
            if not stopped_on_step(bench.dir / "points" / name):
                raise
        note(f"{name}: time step too small at {MAX_STEP * 1e12:g} ps, repeated at {RETRY_STEP * 1e12:g} ps")
        return bench.run_point(name, retry_deck(deck), outputs)

    with ThreadPoolExecutor(bench.workers) as pool:
        futures = [pool.submit(run, *point) for point in points]
    return [future.result() for future in futures]


def path_delay_pair(bench, folder, scale=1.0):
    """Settled delays root to clk_a and root to clk_b of one run."""
    wave = folder / "wave.txt"
    level = bench.vdd * scale / 2
    root = bench.edge_times(wave, "v(root)", "rise", level)
    return tuple(settled(counted_delays(root, bench.edge_times(wave, f"v(clk_{line})", "rise", level), QUIET),
                         SETTLE_CYCLES, WINDOW_CYCLES) for line in ("a", "b"))


# functions of the spine bench

def path_delays(bench, codes, dco_hz=2 * SPINE_HZ):
    """Delays root to clk_a and root to clk_b, in seconds, for each (coarse_b, fine_b) in codes with line A
    at its default code; one run per code, side by side on the bench's workers.

    Each delay is the mean over WINDOW_CYCLES rising edges after SETTLE_CYCLES, and the edges of the
    window must agree within SETTLED_SPREAD. Returns a list of dicts with code, delay_a and delay_b.
    """
    codes = [tuple(code) for code in codes]
    if not codes:
        fail("no codes")
    runs = [spine_run(bench, f"path_c{coarse}_f{fine}", dco_hz, (coarse, fine)) for coarse, fine in codes]
    table = []
    for code, folder in zip(codes, run_spine_points(bench, runs)):
        delay_a, delay_b = path_delay_pair(bench, folder)
        table.append({"code": code, "delay_a": delay_a, "delay_b": delay_b})
    return table


def default_run(bench, dco_hz=2 * SPINE_HZ):
    """One run with both lines at A's default code and the nominal supply; duty, supply_power,
    insertion_delay and divider_duty can all read it instead of running their own."""
    folder, = run_spine_points(bench, [spine_run(bench, f"default_{dco_hz / 1e9:.2f}", dco_hz, DEFAULT_A)])
    return folder


def duty(bench, dco_hz=2 * SPINE_HZ, folder=None):
    """Duty cycle in % at both trunk ends, both lines at A's default code, and the worst distance from 50 %.

    Returns duty_a_pct, duty_b_pct and duty_worst_pct, each over WINDOW_CYCLES after SETTLE_CYCLES."""
    folder = folder or default_run(bench, dco_hz)
    wave = folder / "wave.txt"
    start = QUIET + SETTLE_CYCLES * 2 / dco_hz
    stop = start + WINDOW_CYCLES * 2 / dco_hz
    figures = {}
    for line in ("a", "b"):
        found = bench.measure("duty", wave, "--signal", f"v(clk_{line})", "--level", bench.vdd / 2,
                              "--from", start, "--to", stop)
        figures[f"duty_{line}_pct"] = found["duty"] * 100
    figures["duty_worst_pct"] = worst_distance([figures["duty_a_pct"], figures["duty_b_pct"]])
    return figures


def swings(bench, dco_hz=2 * SPINE_HZ, folder=None):
    """Lowest and highest level in % of the supply at both line outputs and both trunk ends over the
    settled window of the default run."""
    folder = folder or default_run(bench, dco_hz)
    start = QUIET + SETTLE_CYCLES * 2 / dco_hz
    stop = start + WINDOW_CYCLES * 2 / dco_hz
    signals = read_signals(folder / "wave.txt", ("v(line_a)", "v(line_b)", "v(clk_a)", "v(clk_b)"))
    return {name[2:-1]: swing(times, values, start, stop, bench.vdd) for name, (times, values) in signals.items()}


def supply_power(bench, spine_hz=SPINE_HZ, folder=None):
    """Mean supply power in mW of div2, both lines and both trunks at spine_hz, both lines at A's default
    code; the DCO stage and the comparator have supplies of their own."""
    folder = folder or default_run(bench, 2 * spine_hz)
    start = QUIET + SETTLE_CYCLES / spine_hz
    found = bench.measure("average", folder / "wave.txt", "--signal", "i(vspine)", "--clock", "v(root)",
                          "--level", bench.vdd / 2, "--from", start)
    if found["cycles"] < WINDOW_CYCLES:
        fail(f"power averaged over {found['cycles']:g} cycles")
    return -found["mean"] * bench.vdd * 1e3


def insertion_delay(bench, supply_scale, dco_hz=2 * SPINE_HZ, folder=None):
    """Delays in seconds from a rise of the div2 input to the rise it makes at clk_a and at clk_b, with
    every supply at vdd * supply_scale and both lines at A's default code.

    The div2 delay is read from the DCO rise before each root rise, the rest as in path_delays. A folder
    given must hold a run at this supply scale."""
    if folder is None:
        name = f"insertion_{supply_scale:.4f}"
        folder, = run_spine_points(bench, [spine_run(bench, name, dco_hz, DEFAULT_A, scale=supply_scale)])
    wave = folder / "wave.txt"
    level = bench.vdd * supply_scale / 2
    root = [time for time in bench.edge_times(wave, "v(root)", "rise", level) if time >= QUIET]
    divider = settled(preceding_delays(bench.edge_times(wave, "v(dco)", "rise", level), root), SETTLE_CYCLES,
                      WINDOW_CYCLES)
    delay_a, delay_b = path_delay_pair(bench, folder, supply_scale)
    return {"delay_a": divider + delay_a, "delay_b": divider + delay_b, "divider": divider}


def supply_sensitivity(bench, step=0.01):
    """Insertion delay change per supply change (% per %) at both trunk ends, from runs at 1 - step and
    1 + step of vdd, side by side."""
    scales = (1 - step, 1 + step)
    runs = [spine_run(bench, f"insertion_{scale:.4f}", 2 * SPINE_HZ, DEFAULT_A, scale=scale) for scale in scales]
    low, high = (insertion_delay(bench, scale, folder=folder)
                 for scale, folder in zip(scales, run_spine_points(bench, runs)))
    return {line: sensitivity(low[f"delay_{line}"], high[f"delay_{line}"], 1 - step, 1 + step) for line in ("a", "b")}


def divider_duty(bench, folder=None):
    """div2 output duty cycle in % at the low and high ends of the corner's DCO range and at 5.0 GHz,
    each started from the all-zero state and, at the high end, from two more arbitrary states.

    Fails unless the root runs at exactly half the DCO rate in every run. A folder given must hold the
    default run at 5.0 GHz."""
    low, high = DCO_RANGE_HZ.get(bench.corner, WHOLE_RANGE_HZ)
    cases = [(low, "zero"), (5e9, "zero"), (high, "zero"), (high, "half"), (high, "clash")]
    runs = [spine_run(bench, f"div2_{dco_hz / 1e9:.2f}_{start}", dco_hz, DEFAULT_A, start=start)
            for dco_hz, start in cases if folder is None or (dco_hz, start) != (5e9, "zero")]
    folders = run_spine_points(bench, runs)
    if folder is not None:
        folders.insert(1, folder)
    results = []
    for (dco_hz, start), folder in zip(cases, folders):
        wave = folder / "wave.txt"
        level = bench.vdd / 2
        begin = QUIET + SETTLE_CYCLES * 2 / dco_hz
        ratio = bench.measure("ratio", wave, "--fast", "v(dco)", "--slow", "v(root)", "--level", level,
                              "--from", begin)
        if ratio["ratio_min"] != 2 or ratio["ratio_max"] != 2 or ratio["periods"] < WINDOW_CYCLES:
            fail(f"{folder.name}: root divides the DCO clock by {ratio['ratio_min']:g} to {ratio['ratio_max']:g}")
        found = bench.measure("duty", wave, "--signal", "v(root)", "--level", level, "--from", begin)
        results.append({"dco_hz": dco_hz, "start": start, "duty_pct": found["duty"] * 100})
    return results


def main(corner=None, workers=None, argv=()):
    parser = argparse.ArgumentParser(prog="spine_path")
    parser.add_argument("--part", choices=("all", "divider", "paths", "duty", "power", "insertion", "table"),
                        default="all")
    arguments = parser.parse_args(list(argv))
    bench = Bench("spine_path", cells=CELLS, corner=corner, workers=workers)
    note(f"spine_path at {bench.corner}: vdd {bench.vdd:g} V, {bench.temp:g} C")
    part = arguments.part

    def timed(label, function, *args):
        before = children_cpu()
        result = function(*args)
        note(f"{label}: {(children_cpu() - before) / 60:.2f} CPU-minutes")
        return result

    shared = timed("default_run", default_run, bench) if part == "all" else None

    if part in ("all", "divider"):
        for row in timed("divider_duty", divider_duty, bench, shared):
            label = f"{row['dco_hz'] / 1e9:.2f}".replace(".", "p")
            figure(f"div2_duty_{label}_{row['start']}_pct", row["duty_pct"])
    if part in ("all", "paths"):
        if shared:
            row = dict(zip(("delay_a", "delay_b"), path_delay_pair(bench, shared)))
        else:
            row, = timed("path_delays", path_delays, bench, [DEFAULT_A])
        figure("path_a_ps", row["delay_a"] * 1e12)
        figure("path_b_ps", row["delay_b"] * 1e12)
        figure("trunk_skew_ps", (row["delay_a"] - row["delay_b"]) * 1e12)
    if part == "table":
        codes = [(coarse, 0) for coarse in range(16)]
        codes += [(coarse, fine) for coarse in (4, 12) for fine in range(1, delay_line.FINE_STEPS + 1)]
        for row in timed("path_delays", path_delays, bench, codes):
            note(f"b coarse {row['code'][0]:2d} fine {row['code'][1]}: a {row['delay_a'] * 1e12:8.3f} ps  "
                 f"b {row['delay_b'] * 1e12:8.3f} ps")
    if part in ("all", "duty"):
        for name, value in timed("duty", duty, bench, 2 * SPINE_HZ, shared).items():
            figure(name, value)
    if part in ("all", "power"):
        figure("spine_power_mw", timed("supply_power", supply_power, bench, SPINE_HZ, shared))
    if part in ("all", "insertion"):
        nominal = timed("insertion_delay", insertion_delay, bench, 1.0, 2 * SPINE_HZ, shared)
        figure("insertion_a_ps", nominal["delay_a"] * 1e12)
        figure("insertion_b_ps", nominal["delay_b"] * 1e12)
        figure("div2_delay_ps", nominal["divider"] * 1e12)
        for line, value in timed("supply_sensitivity", supply_sensitivity, bench).items():
            figure(f"insertion_{line}_pct_per_pct", value)


if __name__ == "__main__":
    import sys
    options = argparse.ArgumentParser(prog="spine_path")
    options.add_argument("--corner")
    options.add_argument("--workers", type=int)
    known, rest = options.parse_known_args()
    try:
        main(corner=known.corner, workers=known.workers, argv=rest)
    except BenchError as error:
        print(f"spine_path: {error}", file=sys.stderr)
        sys.exit(1)
