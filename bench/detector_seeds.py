"""Aperture offsets of the nominal detector and ten seeded copies, all in one deck driven by one stair."""

import math
from pathlib import Path

import numpy

import fit
import settle
from common import ROOT, BenchError, fail

CELL = ROOT / "spice" / "bbpd.sp"
DECK = "detector_seeds"

# copy 0 is the nominal detector and copy k takes seed k
COPIES = (None, *fit.SEEDS)

# The stair's edges all come from sources, whose corners the time step meets, so only the steps near an
# edge need to be short. Against a 4 ps limit, 20 ps gave the same decision at every probe of every copy
# at tt, in 4.4 CPU-minutes against 7.9.
MAX_STEP = 20e-12

# div's first rise crosses mid-rail here, and every reference edge crosses it about half its source's
# 15 ps edge after the source's delay
DIV_FIRST = 1.5e-9
REF_EDGE = 15e-12

# vernier runs, each with one cycle more than its probes, whose first is dropped: the coarse run's
# probes go from -5 to +9 ps at every copy, and the two fine runs take FINE_PROBES each about the copy's
# coarse bracket, the falling run's half a step above the rising run's, so that together they locate the
# flip to half a fine step
COARSE_STEP = 1e-12
COARSE_START = -6e-12
COARSE_PROBES = 15
FINE_STEP = 0.25e-12
FINE_PROBES = 8
RESOLUTION = FINE_STEP / 2
# the coarse run's measured probes may stray this far from the stair after their common shift is taken out
STAIR_LIMIT = 0.1e-12


def label(seed):
    return "nominal" if seed is None else f"seed {seed}"


def worst_change(mean, changes):
    """The offset change that puts the mean phase error furthest from zero, whichever its sign."""
    changes = [float(change) for change in changes]
    if not changes or not all(math.isfinite(value) for value in (mean, *changes)):
        fail("worst change: needs a mean and at least one change, all numbers")
    return max(changes, key=lambda change: abs(mean + change))


# reading a run

def read_columns(path, names):
    """{name: array} of time and the named vectors of a wrdata table written with vector names."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        fail(f"{path}: no table")
    header = lines[0].split()
    missing = [name for name in ("time", *names) if name not in header]
    if header[0] != "time" or missing:
        fail(f"{path}: no {', '.join(missing) or 'time first'} in the table")
    try:
        table = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        fail(f"{path}: a value is not a number")
    if table.ndim != 2 or table.shape[1] != len(header):
        fail(f"{path}: rows of unequal length")
    if not numpy.all(numpy.isfinite(table)):
        fail(f"{path}: a value is not a number")
    if not numpy.all(numpy.diff(table[:, 0]) > 0):
        fail(f"{path}: time does not increase")
    return {name: table[:, header.index(name)] for name in ("time", *names)}


def crossings(times, values, level, edge):
    """Times at which values cross level on the given edge, interpolated linearly between samples."""
    if edge not in ("rise", "fall"):
        fail(f"crossings: no edge {edge!r}")
    above = values > level
    if edge == "rise":
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    before, after = values[index], values[index + 1]
    found = times[index] + (level - before) / (after - before) * (times[index + 1] - times[index])
    return [float(time) for time in found]


def copy_pairs(columns, copy, level):
    """(div minus ref, early) of one copy for every reference cycle after the first, which starts from the
    preset latch."""
    times = columns["time"]
    ref, early = columns[f"v(ref{copy})"], columns[f"v(early{copy})"]
    pairs = fit.cycle_pairs(crossings(times, ref, level, "rise"), crossings(times, ref, level, "fall"),
                            crossings(times, columns["v(div)"], level, "rise"),
                            crossings(times, early, level, "rise"), crossings(times, early, level, "fall"), 0,
                            fit.SAMPLE_DELAY, fit.REFERENCE_PERIOD)
    return pairs[1:]


def single_flip(pairs):
    """Highest div minus ref at which early won and lowest at which it lost, from one monotonic stair whose
    decision changes exactly once: early where div comes first, late where it comes last."""
    pairs = list(pairs)
    for pair in pairs:
        if len(pair) != 2 or pair[1] not in (0, 1) or not math.isfinite(pair[0]):
            fail(f"pair {pair!r} is not (time, early)")
    levels = [early for _, early in sorted(pairs)]
    changes = sum(first != second for first, second in zip(levels, levels[1:]))
    if changes == 0:
        fail(f"the decision stayed {levels[0] if levels else 'unread'} over the whole stair, so the flip lies "
             f"outside it")
    if changes > 1:
        fail(f"the decision changed {changes} times along the stair")
    if levels[0] != 1:
        fail("early lost with div earliest and won with div latest")
    return (max(time for time, early in pairs if early), min(time for time, early in pairs if not early))


def fine_starts(centre, step=FINE_STEP, probes=FINE_PROBES):
    """Starts of the rising and the falling fine run about a coarse centre.

    With the first cycle dropped, the rising run's probes lie at centre + (k - (probes - 1) / 2) * step for
    k = 0 to probes - 1, and the falling run's half a step above each of them.
    """
    reach = (probes - 1) * step / 2
    return centre - reach - step, centre + reach + step / 2 + step


# runs

def div_params(timing, divide):
    """.param values of the div and div_b sources: the divider fit's mid-rail delays, 20 to 80 % edges and
    high time, with div's first rise at DIV_FIRST."""
    clock = 4 * fit.REFERENCE_PERIOD / divide
    high = timing["high_cycles"] * clock
    values = {"div_period": f"{fit.REFERENCE_PERIOD:.9e}"}
    for signal, (first, second) in (("div", ("rise", "fall")), ("div_b", ("fall", "rise"))):
        ramps = {edge: timing[f"{signal}_{edge}_time"] / settle.RAMP_SHARE for edge in (first, second)}
        if not all(math.isfinite(ramp) and ramp > 0 for ramp in ramps.values()):
            fail(f"divider timing: {signal} has no positive edge")
        start = DIV_FIRST + timing[f"{signal}_{first}"] - timing["div_rise"] - ramps[first] / 2
        end = DIV_FIRST + high + timing[f"{signal}_{second}"] - timing["div_rise"] - ramps[second] / 2
        width = end - start - ramps[first]
        if not 0 < width < fit.REFERENCE_PERIOD - ramps[first] - ramps[second]:
            fail(f"divider timing: {signal} is {width * 1e12:.1f} ps wide between edges")
        values.update({f"{signal}_delay": f"{start:.6e}", f"{signal}_{first}": f"{ramps[first]:.6e}",
                       f"{signal}_{second}": f"{ramps[second]:.6e}", f"{signal}_width": f"{width:.6e}"})
    return values


def params(divider, offsets, delays, step, probes):
    """Deck parameters of one vernier run: the div sources, a reference delay for every copy, the vernier
    step and every seeded copy's threshold offsets."""
    values = dict(divider)
    values.update({"ref_period": f"{fit.REFERENCE_PERIOD + step:.9e}",
                   "stop": f"{max(delays) + probes * fit.REFERENCE_PERIOD + fit.SAMPLE_DELAY * 2.5:.6e}",
                   "max_step": f"{MAX_STEP:.3e}"})
    values.update({f"ref_delay{copy}": f"{delay:.6e}" for copy, delay in enumerate(delays)})
    for seed in fit.SEEDS:
        values.update({f"seed{seed}_{hook}": f"{value:.6e}" for hook, value in offsets[seed].items()})
    return values


def stair_shift(pairs, start, step, limit=STAIR_LIMIT):
    """Mean of measured minus planned div minus ref over a run's probes, which lie at start + k * step for
    k = 1, 2 and on; fails when a probe strays from the stair by more than limit after that shift."""
    if not pairs:
        fail("stair: no probes")
    errors = [time - (start + index * step) for index, (time, _) in enumerate(pairs, 1)]
    shift = sum(errors) / len(errors)
    worst = max(abs(error - shift) for error in errors)
    if not worst <= limit:
        fail(f"stair: a probe lies {worst * 1e12:.3f} ps off the planned stair")
    return shift


class Seeds:
    """Offsets of every copy from one coarse and two fine vernier runs of the whole deck."""

    def __init__(self, bench, timing, divide):
        self.bench = bench
        self.level = bench.vdd / 2
        self.divider = div_params(timing, divide)
        self.div_time = DIV_FIRST - REF_EDGE / 2
        devices = fit.hooks(CELL.read_text())
        self.offsets = {seed: fit.draw(devices, seed) for seed in fit.SEEDS}
        self.presets = fit.detector_presets(bench, [(f"xdetector{copy}", f"early{copy}")
                                                    for copy in range(len(COPIES))], counter=False)

    def vernier(self, name, starts, step, probes):
        """One run with every copy's reference stepping by step against div each cycle from its own start of
        div minus ref; the (div minus ref, early) pairs of every copy's probes."""
        delays = [self.div_time - start for start in starts]
        deck = fit.bench_deck(self.bench, DECK, params(self.divider, self.offsets, delays, -step, probes),
                              self.presets)
        point = f"seeds_{name}"
        self.points.append(point)
        folder = self.bench.run_points([(point, deck, ["wave.txt"])])[0]
        names = ["v(div)"] + [f"v({net}{copy})" for net in ("ref", "early") for copy in range(len(COPIES))]
        columns = read_columns(folder / "wave.txt", names)
        found = []
        for copy, seed in enumerate(COPIES):
            try:
                pairs = copy_pairs(columns, copy, self.level)
                if len(pairs) != probes:
                    fail(f"{len(pairs)} probes, {probes} planned")
                found.append(pairs)
            except BenchError as error:
                fail(f"{name} run, copy {copy} ({label(seed)}): {error}")
        return found

    def each_copy(self, name, function, *columns):
        """function applied to every copy's share of the columns, failing with the run and copy named."""
        results = []
        for copy, seed in enumerate(COPIES):
            try:
                results.append(function(*(column[copy] for column in columns)))
            except BenchError as error:
                fail(f"{name} run, copy {copy} ({label(seed)}): {error}")
        return results

    def run(self):
        self.points = []
        copies = len(COPIES)

        # coarse stair, the same at every copy
        coarse = self.vernier("coarse", [COARSE_START] * copies, COARSE_STEP, COARSE_PROBES)
        brackets = self.each_copy("coarse", single_flip, coarse)
        shifts = self.each_copy("coarse", lambda pairs: stair_shift(pairs, COARSE_START, COARSE_STEP), coarse)

        # fine stairs about each copy's bracket, both ways at once
        starts = [fine_starts((early + late) / 2 - shift) for (early, late), shift in zip(brackets, shifts)]
        rising = fit.ThreadResult(self.vernier, "rising", [start for start, _ in starts], FINE_STEP, FINE_PROBES)
        falling = self.vernier("falling", [start for _, start in starts], -FINE_STEP, FINE_PROBES)
        rising = rising.result()
        self.each_copy("rising", single_flip, rising)
        self.each_copy("falling", single_flip, falling)

        self.found = {}
        for copy, seed in enumerate(COPIES):
            offset, window, _ = fit.boundary(rising[copy] + falling[copy])
            self.found[seed] = {"offset": offset, "window": window}
        self.nominal = self.found[None]["offset"]
        self.changes = {seed: self.found[seed]["offset"] - self.nominal for seed in fit.SEEDS}
        self.cpu_minutes = sum(self.bench.point_cpu[point] for point in self.points) / 60
        return self
