"""Fits of the project's blocks at a bench's own corner, for the loop model."""

import math
import re
import resource
import threading
from pathlib import Path

import numpy

import dco
from common import fail, note

DECKS = Path(__file__).resolve().parent / "decks"

BANDS = dco.BANDS
FINE_MAX = dco.FINE_MAX
FINE_MID = dco.FINE_MID
TARGET_HZ = 5.0e9

# nominal points of the period fit; every band bit is switched alone somewhere, and both fine ends are
# taken at five bands so that the fine slope is fitted across the whole band range
ANCHOR_POINTS = [(band, fine) for band in dco.ANCHORS for fine in (0, FINE_MAX)]
FIT_POINTS = ([(band, fine) for band in (8, 24) for fine in (0, FINE_MAX)]
              + [(band, FINE_MID) for band in (1, 2, 4, 7, 12, 15, 20, 23, 28)]
              + [(16, 16), (16, 48)])
CONDITIONS = {"nominal": 0.0, "low": -0.01, "high": 0.01, "dither": 0.0}

BIAS_RAMP = 10e-9
BIAS_ENABLE = 20e-9
# the bypass opens up to 235 ns after enable (ss) and vbp is read after that
BIAS_STOP = 400e-9
BIAS_FINAL = 20e-9
BIAS_BAND = 0.01
# an enabled bias pulls vbp far below the supply; a bias left in its zero-current state parks it within
# a threshold of the supply
BIAS_STARTED = 0.15
BIAS_HELD_STOP = 40e-9
BIAS_HELD_LIMIT = 1e-3
# Held bias runs need a guess of every bias net, because with vbp and vbr alone the operating point
# failed at tt (timestep too small at en). Without a started bias to copy, these fractions of the
# supply from the running bias at tt are used.
BIAS_HELD_GUESS = {"vbp": 0.508, "xbias.vbr": 0.508, "xbias.vs": 0.725, "xbias.vb": 0.72, "xbias.va": 0.322,
                   "xbias.vdeg": 0.058, "xbias.vo": 0.407, "xbias.vt": 0.184, "xbias.vy": 0.454, "xbias.vz": 0.0,
                   "xbias.vk": 1.0, "xbias.vu": 0.0, "xbias.vj": 0.0, "xbias.enb": 0.0}

RIPPLE_PEAK = dco.RIPPLE_PEAK
RIPPLE_HZ = dco.RIPPLE_HZ
RIPPLE_PERIODS = dco.RIPPLE_PERIODS

# Three 4 ns windows from 2.5 ns gave the same settled rail to 10 uV as three 8 ns windows from 6 ns, at
# tt and ff. The value only presets the anchor points, whose own reruns take up any error.
FINDER_WINDOWS = (2.5e-9, 6.5e-9, 10.5e-9, 14.5e-9)

REFERENCE_PERIOD = 4e-9
CLOCK_DELAY = 20e-12
DETECTOR_RATIO = 5
# a 4 ps limit on the time step moved the div edge by 0.03 ps against 1 ps and halved the CPU (tt)
DETECTOR_MAX_STEP = 4e-12
# vernier runs: (step per cycle, cycles); the coarse run brackets the flip to within half its step of the
# midpoint, and each fine run counts its probes from one fine step beyond that bracket on one side to one
# fine step beyond it on the other. The fine runs first began at 0.375 ps below the midpoint on the rising
# side, and with every wire load doubled at tt the flip lay 0.42 ps below it, so that run never saw the
# decision change.
COARSE = (1e-12, 11)
FINE = (0.125e-12, 11)
FINE_SPAN = COARSE[0] / 2 + 2 * FINE[0]
# The balance sat at +0.7, +1.6 and +1.8 ps at ss, tt and ff, so the coarse run's counted probes go from
# -3 to +7 ps. A flip outside them fails the fit.
COARSE_START = -4e-12
SAMPLE_DELAY = 1e-9

# mismatch of the seeded comparator and detector copies: sigma of the threshold offset per device,
# 30 mV / sqrt(nfin * nf), drawn with numpy's default generator from each of these fixed seeds
SIGMA_VT = 30e-3
SEEDS = tuple(range(1, 11))


# decks

def dco_step(period):
    """Longest time step of a DCO transient: the gear method's frequency error grows as the step squared
    (-0.04 % at 1 ps and -0.16 % at 2 ps, ss near 6 GHz), so the fit and the loop take the same step."""
    return min(2e-12, max(0.5e-12, period / dco.STEPS_PER_PERIOD))


def fill(name, params, presets=(), includes=()):
    """A committed deck with include lines, .param values and presets after its title.

    Every parameter given must appear in the deck, so that a misspelt name fails instead of being ignored.
    """
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        fail(f"deck {path} is missing")
    title, body = path.read_text().split("\n", 1)
    if not title.strip() or title.startswith((".", "*", "+")):
        fail(f"deck {path} has no title line")
    for key in params:
        if not re.search(rf"\b{re.escape(key)}\b", body):
            fail(f"deck {name} does not use parameter {key}")
    lines = [title] + [f".include {include}" for include in includes]
    lines += [f".param {key}={value}" for key, value in params.items()]
    lines += list(presets)
    return "\n".join(lines) + "\n" + body


def bench_deck(bench, name, params, presets=()):
    return fill(name, params, presets, includes=(bench.header, bench.netlist))


def share_workers(bench):
    """Limit the bench's ngspice runs to its worker count across threads."""
    if getattr(bench, "shared_workers", False):
        return
    gate = threading.Semaphore(bench.workers)
    run_point = bench.run_point

    def limited(*arguments, **options):
        with gate:
            return run_point(*arguments, **options)

    bench.run_point = limited
    bench.shared_workers = True


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_last_row(path):
    """{vector: value} of the last row of a wrdata file written with vector names."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or len(lines[-1]) != len(lines[0]):
        fail(f"{path}: unreadable table")
    try:
        values = [float(word) for word in lines[-1]]
    except ValueError:
        fail(f"{path}: a value is not a number")
    if not all(math.isfinite(value) for value in values):
        fail(f"{path}: a value is not a number")
    return dict(zip(lines[0], values))


# bias start-up

def window_mean(samples, start):
    """Time-weighted mean of (time, value) samples from start to the last sample, trapezoidal."""
    inside = [(time, value) for time, value in samples if time >= start]
    for (time_a, _), (time_b, _) in zip(samples, samples[1:]):
        if not time_b > time_a:
            fail("window mean: time does not increase")
    if any(not (math.isfinite(time) and math.isfinite(value)) for time, value in samples):
        fail("window mean: a sample is not a number")
    if len(inside) < 2:
        fail("window mean: fewer than two samples in the window")
    area = sum((time_b - time_a) * (value_a + value_b) / 2
               for (time_a, value_a), (time_b, value_b) in zip(inside, inside[1:]))
    return area / (inside[-1][0] - inside[0][0])


def bias_settle(enable, stop, final_window, supply, final, exits):
    """Time from enable to the last exit of vbp from its settling band, or None when the bias did not start.

    final is the mean vbp over the last final_window of the run; exits are the times at which vbp crossed
    either edge of the band.
    """
    for value in (enable, stop, final_window, supply, final, *exits):
        if not math.isfinite(value):
            fail("bias start-up: a value is not a number")
    if not 0 < enable < stop - final_window:
        fail("bias start-up: enable must come before the final window")
    if supply - final < BIAS_STARTED:
        return None
    last = max([enable] + [time for time in exits if time >= enable])
    if last >= stop - final_window:
        return None
    return last - enable


def held_bias(supply, samples):
    """Last vbp of a bias run started at its operating point; fails unless vbp stayed there.

    samples are (time, vbp) over the whole run.
    """
    for (time_a, _), (time_b, _) in zip(samples, samples[1:]):
        if not time_b > time_a:
            fail("held bias: time does not increase")
    if len(samples) < 2:
        fail("held bias: fewer than two samples")
    values = [value for _, value in samples]
    if not all(math.isfinite(value) for value in (supply, *values)):
        fail("held bias: a value is not a number")
    if supply - max(values) < BIAS_STARTED:
        fail(f"held bias: vbp reached {max(values):.4f} V, so the bias left its operating point")
    if max(values) - min(values) > BIAS_HELD_LIMIT:
        fail(f"held bias: vbp moved {1e3 * (max(values) - min(values)):.2f} mV from its preset operating point")
    return values[-1]


class FitSweep(dco.Sweep):
    """The dco bench's rail-preset sweep, run on committed decks; dither is a condition at nominal supply."""

    def supply(self, name):
        if name not in CONDITIONS:
            fail(f"unknown dco condition {name}")
        return self.bench.vdd * (1 + CONDITIONS[name])

    def bias_point(self, names, startup=False):
        """Bias alone at each supply, started at its operating point; its nodes preset every DCO run.

        A nodeset of every bias net at its running value does the start-up device's work, so the DCO is
        characterised around the operating point even when the bias cannot leave its zero-current state.
        The values come from the start-up run when it is made and the bias started, else from
        BIAS_HELD_GUESS. The timing nets are set with the bypass open and the helper stage off, as they
        settle with en high. Only the start-up run, at nominal supply, begins unpowered.
        """
        fractions = dict(BIAS_HELD_GUESS)
        if startup:
            params = {"supply_scale": "1", "ramp": f"{BIAS_RAMP:g}", "enable": f"{BIAS_ENABLE:g}",
                      "stop": f"{BIAS_STOP:g}"}
            self.startup_folder = self.bench.run_points([(f"{self.prefix}bias_startup",
                                                          bench_deck(self.bench, "fit_bias", params),
                                                          ["wave.txt", "nodes.txt"])])[0]
            last = read_last_row(self.startup_folder / "nodes.txt")
            nodes = ["vbp"] + [f"xbias.{net}" for net in self.bias_nets]
            if all(node in last for node in nodes) and self.bench.vdd - last["vbp"] >= BIAS_STARTED:
                fractions = {node: last[node] / self.bench.vdd for node in nodes}
        fractions.update({f"xbias.{net}": level for net, level in dco.BYPASS_OPEN.items()})

        runs = sorted({name if name != "dither" else "nominal" for name in names})
        points = []
        for name in runs:
            scale = 1 + CONDITIONS[name]
            params = {"supply_scale": f"{scale:.6g}", "stop": f"{BIAS_HELD_STOP:g}"}
            guess = {node: fraction * self.bench.vdd * scale for node, fraction in fractions.items()}
            presets = [".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in guess.items())]
            points.append((f"{self.prefix}bias_{name}", bench_deck(self.bench, "fit_bias_held", params, presets),
                           ["wave.txt", "nodes.txt"]))
        folders = self.bench.run_points(points)
        for name, folder in zip(runs, folders):
            held_bias(self.supply(name), self.vbp_samples(folder))
            last = read_last_row(folder / "nodes.txt")
            values = {"vbp": last.get("vbp")}
            for net in self.bias_nets:
                values[f"xbias.{net}"] = last.get(f"xbias.{net}")
            missing = [key for key, value in values.items() if value is None]
            if missing:
                fail(f"bias run at {name} supply lacks {', '.join(missing)}")
            dco.bypass_open(values, self.supply(name), f"held bias run at {name} supply")
            self.bias[name] = values
        if "nominal" in self.bias:
            self.bias["dither"] = self.bias["nominal"]

    def startup(self):
        """Settling time of vbp after enable from the unpowered state, or None when it did not start; final vbp."""
        wave = self.startup_folder / "wave.txt"
        final = window_mean(self.vbp_samples(self.startup_folder), BIAS_STOP - BIAS_FINAL)
        exits = []
        for level in (final * (1 + BIAS_BAND), final * (1 - BIAS_BAND)):
            arguments = [wave, "--signal", "v(vbp)", "--level", level, "--edge", "either", "--from", BIAS_ENABLE]
            if self.bench.measure("count", *arguments)["count"]:
                found = self.bench.measure("edges", *arguments)
                exits += [found[f"edge_{index}"] for index in range(int(found["count"]))]
        return bias_settle(BIAS_ENABLE, BIAS_STOP, BIAS_FINAL, self.bench.vdd, final, exits), final

    def vbp_samples(self, folder):
        rows = [line.split() for line in (folder / "wave.txt").read_text().splitlines() if line.strip()]
        if not rows or rows[0][:2] != ["time", "v(vbp)"]:
            fail(f"{folder}: no v(vbp) in the bias wave")
        try:
            return [(float(row[0]), float(row[1])) for row in rows[1:]]
        except (ValueError, IndexError):
            fail(f"{folder}: unreadable bias wave")

    def deck(self, band, fine, supply, rail, period, stop, ripple=False):
        vdd = self.supply(supply)
        codes = dco.code_levels(band, fine)
        codes["dither"] = 1 if supply == "dither" else 0
        initial = dict(self.bias[supply])
        guess = dco.dco_state(self.dco_nets, codes, vdd, rail)
        for net in ("xdco.vr", "xdco.n1", "xdco.n2", "xdco.n3"):
            initial[net] = guess.pop(net)
        guess.update({pin: level * vdd for pin, level in codes.items()})
        guess.update({"out": vdd, "load": 0.0})
        params = {"supply_scale": f"{1 + CONDITIONS[supply]:.6g}",
                  "ripple_peak": f"{RIPPLE_PEAK:g}" if ripple else "0", "ripple_hz": f"{RIPPLE_HZ:g}"}
        params.update({pin: level for pin, level in codes.items()})
        params.update({"stop": f"{stop:.6e}",
                       "max_step": f"{dco_step(period):.3e}"})
        # logic levels as a first guess, because switched-off bank capacitors leave nodes without a DC path
        presets = [".nodeset " + " ".join(f"v({node})={value:.7g}" for node, value in guess.items()),
                   ".ic " + " ".join(f"v({node})={value:.7g}" for node, value in initial.items())]
        return bench_deck(self.bench, "fit_dco", params, presets)


# dco period fit

def features(band, fine):
    """Terms of the period fit: band bits and powers of the band load, fine load and its products.

    A code bit at 1 removes its load, so the load terms count the elements left in. The period of the
    starved ring is close to linear in the load; the powers take up the rail's shift with frequency.
    """
    band_load = BANDS - 1 - band
    fine_load = FINE_MAX - fine
    bits = [1 - (band >> bit & 1) for bit in range(5)]
    return [1.0, *bits, band_load ** 2, band_load ** 3, fine_load, fine_load * band_load, fine_load ** 2,
            fine_load * band_load ** 2]


def check_points(points):
    checked = []
    for point in points:
        if len(point) != 3:
            fail(f"dco fit: point {point!r} is not (band, fine, period)")
        band, fine, period = point
        if not (isinstance(band, int) and 0 <= band < BANDS and isinstance(fine, int) and 0 <= fine <= FINE_MAX):
            fail(f"dco fit: band {band!r}, fine {fine!r} is not a code")
        if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
            fail(f"dco fit: period {period!r} at band {band}, fine {fine} is not a positive number")
        checked.append((band, fine, float(period)))
    if len({(band, fine) for band, fine, _ in checked}) != len(checked):
        fail("dco fit: a code is given twice")
    return checked


def fit_periods(points):
    """Least-squares coefficients of the period against the codes, weighted for relative error."""
    points = check_points(points)
    terms = len(features(0, 0))
    if len(points) < terms + 2:
        fail(f"dco fit: {len(points)} points for {terms} terms")
    matrix = numpy.array([features(band, fine) for band, fine, _ in points])
    periods = numpy.array([period for _, _, period in points])
    if numpy.linalg.matrix_rank(matrix) < terms:
        fail("dco fit: the points do not separate every term")
    coefficients, *_ = numpy.linalg.lstsq(matrix / periods[:, None], numpy.ones(len(points)), rcond=None)
    return coefficients


def leave_one_out(points):
    """Largest relative error at each point of a fit made without it, in percent, with its code."""
    points = check_points(points)
    worst = None
    for index, (band, fine, period) in enumerate(points):
        coefficients = fit_periods(points[:index] + points[index + 1:])
        error = 100 * (fitted_period(coefficients, band, fine) / period - 1)
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, band, fine)
    return worst


def fitted_period(coefficients, band, fine):
    return float(numpy.dot(coefficients, features(band, fine)))


def worst_error(coefficients, points, period_of=fitted_period):
    """Largest relative error of the fit over the points, in percent, with its code."""
    worst = None
    for band, fine, period in check_points(points):
        error = 100 * (period_of(coefficients, band, fine) / period - 1)
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, band, fine)
    if worst is None:
        fail("dco fit: no points")
    return worst


def checked_table(table, bands):
    """The table, which must hold a positive period falling with every fine code and every step of the bands."""
    for band in bands:
        for fine in range(FINE_MAX + 1):
            period = table[(band, fine)]
            if not period > 0:
                fail(f"dco fit: period {period:g} at band {band}, fine {fine}")
            if fine and period >= table[(band, fine - 1)]:
                fail(f"dco fit: the period does not fall from fine {fine - 1} to {fine} in band {band}")
    for band in bands[1:]:
        if table[(band, FINE_MID)] >= table[(band - 1, FINE_MID)]:
            fail(f"dco fit: the period does not fall from band {band - 1} to {band}")
    return table


def period_table(coefficients):
    """Fitted period of every band and fine code; fails unless the period falls with every code step."""
    table = {(band, fine): fitted_period(coefficients, band, fine) for band in range(BANDS)
             for fine in range(FINE_MAX + 1)}
    return checked_table(table, range(BANDS))


def fine_step(coefficients, band, fine):
    """Period change for one fine code up, from the fit, in seconds (positive)."""
    return fitted_period(coefficients, band, fine) - fitted_period(coefficients, band, fine + 1)


def nearest_code(table, target, bands=range(BANDS)):
    """Band of the given ones whose fine code for the target lies nearest mid fine, and that fine code rounded."""
    best = None
    for band in bands:
        periods = [table[(band, fine)] for fine in range(FINE_MAX + 1)]
        if not periods[-1] <= 1 / target <= periods[0]:
            continue
        fine = min(range(FINE_MAX + 1), key=lambda code: abs(periods[code] - 1 / target))
        if best is None or abs(fine - FINE_MID) < abs(best[1] - FINE_MID):
            best = (band, fine)
    if best is None:
        fail(f"no band of the fit reaches {target / 1e9:.3f} GHz")
    return best


def pushing(low, nominal, high, supply_low, supply_nominal, supply_high):
    """(df/f)/(dv/v) from frequencies at two supplies either side of nominal."""
    for value in (low, nominal, high, supply_low, supply_nominal, supply_high):
        if not (math.isfinite(value) and value > 0):
            fail("pushing: a frequency or supply is not a positive number")
    if not supply_low < supply_nominal < supply_high:
        fail("pushing: supplies must be given low, nominal, high")
    return ((high - low) / nominal) / ((supply_high - supply_low) / supply_nominal)


def settled_from_windows(means):
    """Settled value of a signal relaxing geometrically, from its means over three equal windows in a row.

    Returns the last mean when the steps do not shrink with the same sign.
    """
    if len(means) != 3 or not all(math.isfinite(mean) for mean in means):
        fail("rail finder: three finite window means are needed")
    first, second, third = means
    curvature = first + third - 2 * second
    if curvature == 0 or (second - first) * (third - second) <= 0 or abs(third - second) >= abs(second - first):
        return third
    return third - (third - second) ** 2 / curvature


def rail_finder(sweep, slope=False):
    """Settled rail at mid band from one run started at the bias's own guess.

    With slope, the finder's first window also sets the sweep's first correction (dco.take_finder_slope).
    """
    guess = sweep.bias["nominal"]["xbias.vb"] - 0.04
    deck = sweep.deck(16, FINE_MID, "nominal", guess, 1 / TARGET_HZ, FINDER_WINDOWS[-1])
    wave = sweep.bench.run_points([(f"{sweep.prefix}rail_finder", deck, ["wave.txt"])])[0] / "wave.txt"
    means = [sweep.bench.measure("average", wave, "--signal", "v(xdco.vr)", "--clock", "v(out)", "--level",
                                 sweep.bench.vdd / 2, "--from", start, "--to", end)["mean"]
             for start, end in zip(FINDER_WINDOWS, FINDER_WINDOWS[1:])]
    settled = settled_from_windows(means)
    if slope:
        dco.take_finder_slope(sweep, wave, guess, settled)
    return settled


class DcoFit:
    """The DCO fit at a bench's corner, from a reduced set of transistor points with the bias connected."""

    def __init__(self, bench, prefix="fit_"):
        self.bench = bench
        self.sweep = FitSweep(bench, prefix=prefix)
        self.results = {}

    def start(self):
        """Held bias runs at every supply and the start-up run; returns the settling time or None."""
        self.sweep.bias_point(list(CONDITIONS), startup=True)
        self.bias_settle, self.vbp_final = self.sweep.startup()
        return self.bias_settle

    def run(self, target=TARGET_HZ, ripple=True):
        sweep = self.sweep
        if not sweep.bias:
            self.start()

        guess = rail_finder(sweep, slope=True)
        note(f"dco fit: rail finder {guess:.5f} V")
        requests = {(band, fine, "nominal"): (band, fine, "nominal", guess, 1 / target)
                    for band, fine in ANCHOR_POINTS}
        self.results.update(sweep.run(requests, power=True))
        rails = {fine: {band: self.results[(band, fine, "nominal")]["preset"] for band in dco.ANCHORS}
                 for fine in (0, FINE_MAX)}
        periods = {fine: {band: 1 / self.results[(band, fine, "nominal")]["freq"] for band in dco.ANCHORS}
                   for fine in (0, FINE_MAX)}

        requests = {}
        for band, fine in FIT_POINTS:
            weight = fine / FINE_MAX
            rail = ((1 - weight) * dco.interpolate(rails[0], band)
                    + weight * dco.interpolate(rails[FINE_MAX], band))
            period = ((1 - weight) * dco.interpolate(periods[0], band)
                      + weight * dco.interpolate(periods[FINE_MAX], band))
            requests[(band, fine, "nominal")] = (band, fine, "nominal", rail, period)
        self.results.update(sweep.run(requests))

        # code for the target at nominal supply first, whose settled rail presets the supply and dither points
        coefficients = fit_periods(self.points())
        self.code = nearest_code(period_table(coefficients), target)
        band, fine = self.code
        if (band, fine, "nominal") not in self.results:
            rail = self.rail_at(band, fine)
            self.results.update(sweep.run({(band, fine, "nominal"): (band, fine, "nominal", rail, 1 / target)}))
        rail = dco.settled_rail(sweep, self.results[(band, fine, "nominal")])
        requests = {(band, fine, condition): (band, fine, condition, rail, 1 / target)
                    for condition in ("low", "high", "dither")}
        self.results.update(sweep.run(requests))
        if ripple:
            self.ripple = self.ripple_point(band, fine, rail)

        self.coefficients = fit_periods(self.points())
        self.table = period_table(self.coefficients)
        self.error = worst_error(self.coefficients, self.points())
        self.error_left_out = leave_one_out(self.points())
        frequency = {condition: self.results[(band, fine, condition)]["freq"] for condition in CONDITIONS}
        self.pushing_dc = pushing(frequency["low"], frequency["nominal"], frequency["high"],
                                  sweep.supply("low"), sweep.supply("nominal"), sweep.supply("high"))
        step = fine_step(self.coefficients, band, fine)
        self.dither_unit = (1 / frequency["nominal"] - 1 / frequency["dither"]) / step
        self.fine_unit = step * frequency["nominal"]
        return self

    def points(self):
        return [(band, fine, 1 / result["freq"]) for (band, fine, condition), result in sorted(self.results.items())
                if condition == "nominal"]

    def rail_at(self, band, fine):
        """Settled rail of the measured nominal point nearest in band at the nearest fine."""
        nominal = [(key, result) for key, result in self.results.items() if key[2] == "nominal"]
        key, result = min(nominal, key=lambda item: (abs(item[0][0] - band) + abs(item[0][1] - fine) / 16))
        return dco.settled_rail(self.sweep, result)

    def ripple_point(self, band, fine, rail):
        """Relative frequency modulation over relative supply modulation for the supply tone."""
        stop = dco.KICK_SETTLE + RIPPLE_PERIODS / RIPPLE_HZ
        deck = self.sweep.deck(band, fine, "nominal", rail, 1 / TARGET_HZ, stop, ripple=True)
        folder = self.bench.run_points([(f"{self.sweep.prefix}ripple", deck, ["wave.txt"])])[0]
        tone = self.bench.measure("tone", folder / "wave.txt", "--signal", "v(out)", "--level", self.bench.vdd / 2,
                                  "--tone-hz", RIPPLE_HZ, "--from", dco.KICK_SETTLE)
        return tone["fm_rel_amp"] / (RIPPLE_PEAK / self.bench.vdd)

    def nearest(self, target):
        return nearest_code(self.table, target)

    def preset(self, target):
        """Band, fractional fine code, node presets and relative fine step for a target, from the fit."""
        table = self.table
        band, _ = self.nearest(target)
        periods = [table[(band, fine)] for fine in range(FINE_MAX + 1)]
        for fine in range(FINE_MAX):
            if periods[fine] >= 1 / target >= periods[fine + 1]:
                fraction = (periods[fine] - 1 / target) / (periods[fine] - periods[fine + 1])
                break
        code = fine + fraction
        initial = dict(self.sweep.bias["nominal"])
        rail = self.rail_at(band, round(code))
        initial.update({"xdco.vr": rail, "xdco.n1": 0.0, "xdco.n2": rail, "xdco.n3": 0.0})
        step = periods[fine] / periods[fine + 1] - 1
        return band, code, initial, step


# detector

def detector_params(bench, ref_delay, step, cycles):
    select1, select0 = {4: (0, 0), 5: (0, 1), 6: (1, 0)}[DETECTOR_RATIO]
    clock_period = REFERENCE_PERIOD / DETECTOR_RATIO
    return {"clock_delay": f"{CLOCK_DELAY:.6e}", "clock_period": f"{clock_period:.6e}", "select1": select1,
            "select0": select0, "ref_delay": f"{ref_delay:.6e}", "ref_period": f"{REFERENCE_PERIOD + step:.9e}",
            "stop": f"{ref_delay + cycles * REFERENCE_PERIOD + SAMPLE_DELAY * 2.5:.6e}",
            "max_step": f"{DETECTOR_MAX_STEP:.3e}"}


def detector_presets(bench, detectors=(("xdetector", "early"),), counter=True):
    # a state of the /5 sequence for the counter, and every detector's latch in its reset state
    vdd = bench.vdd
    nodes = [f"v(xcounter.oa)={vdd:g} v(xcounter.ob)=0 v(xcounter.oc)=0"] if counter else []
    nodes += [f"v({name}.q)=0 v({name}.qb)={vdd:g} v({name}.m)={vdd:g} v({name}.s)={vdd:g} v({early})=0"
              for name, early in detectors]
    return [".ic " + " ".join(nodes)]


def cycle_pairs(ref_rises, ref_falls, div_rises, early_rises, early_falls, initial, sample_delay, period):
    """(div minus ref, early) for every reference cycle; early is read sample_delay after the ref fall.

    Fails when a cycle has no div edge within a quarter period or no falling ref edge before the next rise.
    """
    for value in (*ref_rises, *ref_falls, *div_rises, *early_rises, *early_falls, sample_delay, period):
        if not math.isfinite(value):
            fail("detector: an edge time is not a number")
    if not ref_rises:
        fail("detector: no reference edges")
    if initial not in (0, 1):
        fail("detector: initial early level must be 0 or 1")
    moves = sorted([(time, 1) for time in early_rises] + [(time, 0) for time in early_falls])
    pairs = []
    for index, rise in enumerate(ref_rises):
        near = [time for time in div_rises if abs(time - rise) < period / 4]
        if len(near) != 1:
            fail(f"detector: {len(near)} div edges near the ref edge at {rise * 1e9:.4f} ns")
        falls = [time for time in ref_falls if rise < time < rise + period * 0.75]
        if len(falls) != 1:
            fail(f"detector: no single ref fall after the rise at {rise * 1e9:.4f} ns")
        sample = falls[0] + sample_delay
        level = initial
        for time, value in moves:
            if time > sample:
                break
            level = value
        pairs.append((near[0] - rise, level))
    return pairs


def boundary(pairs):
    """Balance point, width of the region where decisions overlap, and bracket of a clean flip.

    pairs are (div minus ref, early). Early must win at the most negative difference and lose at the most
    positive, or the decision sign is wrong.
    """
    pairs = list(pairs)
    for pair in pairs:
        if len(pair) != 2 or pair[1] not in (0, 1) or not math.isfinite(pair[0]):
            fail(f"detector: pair {pair!r} is not (time, early)")
    early = [time for time, level in pairs if level]
    late = [time for time, level in pairs if not level]
    if not early or not late:
        fail("detector: the decisions never changed, so the flip lies outside the probes")
    ordered = sorted(pairs)
    if ordered[0][1] != 1 or ordered[-1][1] != 0:
        fail("detector: early lost with div earliest or won with div latest")
    highest_early, lowest_late = max(early), min(late)
    offset = (highest_early + lowest_late) / 2
    window = max(0.0, highest_early - lowest_late)
    bracket = max(0.0, lowest_late - highest_early)
    return offset, window, bracket


def fine_runs(coarse):
    """(name, start, step) of the two fine vernier runs about the coarse run's balance point.

    Each run takes FINE[1] + 1 cycles and drops its first, so its probes lie at start + k * step for
    k = 1 to FINE[1]: from one fine step below the coarse bracket to one above it, each way.
    """
    step = FINE[0]
    return (("rising", coarse - FINE_SPAN, step), ("falling", coarse + FINE_SPAN, -step))


class DetectorFit:
    """Aperture offset, decision window and resolve time of the detector fed by the counter."""

    def __init__(self, bench, prefix="detector_"):
        self.bench = bench
        self.prefix = prefix
        self.level = bench.vdd / 2

    def edges(self, wave, signal, edge):
        arguments = [wave, "--signal", signal, "--level", self.level, "--edge", edge]
        if not self.bench.measure("count", *arguments)["count"]:
            return []
        found = self.bench.measure("edges", *arguments)
        return [found[f"edge_{index}"] for index in range(int(found["count"]))]

    def vernier(self, name, start, step, cycles):
        """One run with the reference stepping by step against div each cycle, from div minus ref = start."""
        ref_delay = self.div_time - start
        deck = bench_deck(self.bench, "fit_detector", detector_params(self.bench, ref_delay, -step, cycles),
                          detector_presets(self.bench))
        folder = self.bench.run_points([(f"{self.prefix}{name}", deck, ["wave.txt"])])[0]
        wave = folder / "wave.txt"
        rises = self.edges(wave, "v(ref)", "rise")
        pairs = cycle_pairs(rises, self.edges(wave, "v(ref)", "fall"), self.edges(wave, "v(div)", "rise"),
                            self.edges(wave, "v(early)", "rise"), self.edges(wave, "v(early)", "fall"), 0,
                            SAMPLE_DELAY, REFERENCE_PERIOD)
        # the first cycle starts from the preset latch, not from a decision
        return wave, rises[1:], pairs[1:]

    def resolve(self, wave, rises, pairs):
        """Ref rise to the later of q and qb crossing mid-rail, in the cycle where the decision changed."""
        for index in range(1, len(pairs)):
            if pairs[index][1] != pairs[index - 1][1]:
                early = pairs[index][1] == 1
                delays = []
                for output, edge in (("v(xdetector.q)", "rise" if early else "fall"),
                                     ("v(xdetector.qb)", "fall" if early else "rise")):
                    found = self.bench.measure("delay", wave, "--trig", "v(ref)", "--trig-level", self.level,
                                               "--trig-edge", "rise", "--from", rises[index] - REFERENCE_PERIOD / 4,
                                               "--targ", output, "--targ-level", self.level, "--targ-edge", edge)
                    delays.append(found["delay_s"])
                if not 0 < max(delays) < REFERENCE_PERIOD / 4:
                    fail(f"{wave}: latch did not settle after the decision changed ({max(delays) * 1e12:.1f} ps)")
                return max(delays), abs(pairs[index][0] - self.offset)
        fail(f"{wave}: the decision never changed")

    def probe(self):
        """Time of the counter's first div edge, which the reference does not disturb."""
        probe = bench_deck(self.bench, "fit_detector", detector_params(self.bench, 1e-9, 0, 1),
                           detector_presets(self.bench))
        folder = self.bench.run_points([(f"{self.prefix}probe", probe, ["wave.txt"])])[0]
        divs = [time for time in self.edges(folder / "wave.txt", "v(div)", "rise") if time > REFERENCE_PERIOD / 4]
        refs = self.edges(folder / "wave.txt", "v(ref)", "rise")
        if not divs or not refs:
            fail(f"{folder}: no div edge from the counter or no reference edge")
        # ref crosses mid-rail behind its source impedance some picoseconds after the source's edge
        self.div_time = divs[0] - (refs[0] - 1e-9)
        return self.div_time

    def run(self):
        self.probe()
        step, cycles = COARSE
        _, _, pairs = self.vernier("coarse", COARSE_START, step, cycles)
        coarse, _, _ = boundary(pairs)
        step, cycles = FINE
        runs = {}
        threads = {}
        for name, start, direction in fine_runs(coarse):
            threads[name] = ThreadResult(self.vernier, name, start, direction, cycles + 1)
        for name, thread in threads.items():
            runs[name] = thread.result()
        self.pairs = runs["rising"][2] + runs["falling"][2]
        self.offset, self.window, self.bracket = boundary(self.pairs)
        resolved = [self.resolve(*runs[name]) for name in runs]
        self.resolve_time = max(time for time, _ in resolved)
        self.resolve_distance = max(distance for _, distance in resolved)
        self.step = step
        return self


class ThreadResult:
    """A call on its own thread whose exception reaches the caller."""

    def __init__(self, function, *arguments):
        self.value, self.error = None, None
        self.thread = threading.Thread(target=self._call, args=(function, arguments))
        self.thread.start()

    def _call(self, function, arguments):
        try:
            self.value = function(*arguments)
        except BaseException as error:  # re-raised in result()
            self.error = error

    def result(self):
        self.thread.join()
        if self.error is not None:
            raise self.error
        return self.value


# mismatch

def hooks(text):
    """(device, hook parameter, nfin * nf) for every transistor of the cell; every one must carry a hook."""
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        if not re.match(r"^N\w+\s", line):
            continue
        words = line.split("$", 1)[0].split()
        fields = dict(word.split("=", 1) for word in words[5:] if "=" in word)
        hook = re.fullmatch(r"\{(dvt_\w+)\}", fields.get("delvtrand", ""))
        if not hook:
            fail(f"line {number}: {words[0]} has no delvtrand hook")
        try:
            fins = int(fields["nfin"]) * int(fields.get("nf", "1"))
        except (KeyError, ValueError):
            fail(f"line {number}: {words[0]} has no integer nfin")
        if fins < 1:
            fail(f"line {number}: {words[0]} has {fins} fins")
        devices.append((words[0], hook.group(1), fins))
    if not devices:
        fail("no transistors in the cell")
    names = [hook for _, hook, _ in devices]
    if len(set(names)) != len(names):
        fail("two devices share a delvtrand hook")
    return devices


def draw(devices, seed):
    """{hook: threshold offset in V} for one seed; seed None gives the nominal cell."""
    if seed is None:
        return {hook: 0.0 for _, hook, _ in devices}
    generator = numpy.random.default_rng(seed)
    return {hook: float(generator.normal(0.0, SIGMA_VT / math.sqrt(fins))) for _, hook, fins in devices}


# parameter file

KEYS = ("corner", "vdd_v", "temperature_c", "bias_settle_s", "detector_offset_s", "detector_window_s",
        "dco_dither_unit", "dco_pushing_dc", "dco_pushing_100mhz", "dco_fit_error_pct", "dco_white_jitter_s",
        "dco_flicker_l1mhz_dbc")


def parameter_text(values, table, comments=()):
    """The model's parameter file: key = value lines and a period line for every code."""
    missing = [key for key in KEYS if key not in values]
    extra = [key for key in values if key not in KEYS]
    if missing or extra:
        fail(f"parameter file: missing {missing}, unknown {extra}")
    if set(table) != {(band, fine) for band in range(BANDS) for fine in range(FINE_MAX + 1)}:
        fail("parameter file: the period table must hold every band and fine code")
    lines = [f"# {comment}" for comment in comments]
    for key in KEYS:
        value = values[key]
        if isinstance(value, str):
            if not re.fullmatch(r"[\w.+-]+", value):
                fail(f"parameter file: {key} = {value!r} is not one word")
            text = value
        elif value is None:
            text = "none"
        else:
            if not math.isfinite(value):
                fail(f"parameter file: {key} is not a number")
            text = f"{value:.9g}"
        lines.append(f"{key} = {text}")
    for band, fine in sorted(table):
        lines.append(f"period {band} {fine} {table[(band, fine)]:.9e}")
    return "\n".join(lines) + "\n"

