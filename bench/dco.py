"""DCO tuning table: every band at both ends of the fine bank and at mid fine either side of the nominal supply."""

import csv
import math
import re
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from common import Bench, fail, figure, note

CELLS = ["dco", "bias"]
BANDS = 32
FINE_MAX = 63
FINE_MID = 31
SUPPLIES = {"low": -0.01, "nominal": 0.0, "high": 0.01}
ANCHORS = (0, 16, 31)

DECKS = Path(__file__).resolve().parent / "decks"
POINT_DECK = DECKS / "dco_point.sp"
BIAS_DECK = DECKS / "dco_bias.sp"

KICK_SETTLE = 0.5e-9
WINDOW = 2.0e-9
RUNS = 4

# The tuning table runs at 50 steps a period, the loop preset and the bias bench at 100, and no step is
# longer than 2 ps. Longer steps stopped on a time step too small at the en pin after ringing, or on a
# singular matrix in a bank capacitor: 3 ps in the rail finder at -40 C, 4 ps at band 16 and 5 ps at
# band 0 (tt). The low and high supply points keep 100 steps, because pushing is their difference of
# about 0.06 %, and with 50 steps and up to 3 ps a pair scattered by up to 0.03 % (pushing read
# 0.048 %/% instead of 0.031, tt).
STEPS_PER_PERIOD = 100
LONGEST_STEP = 2e-12
TABLE_STEPS = 50
TABLE_LONGEST_STEP = 2e-12

# The rail relaxes with a time constant of about 7 ns, and the frequency moves about 0.35 % per mV of
# rail (tt). With halves 1 ns apart the drift is about a seventh of the preset's error, so 8 uV leaves
# the rail within 60 uV of its settled value, which is 0.02 % of frequency or an eighth of a fine step
# at 5 GHz. Above 5 GHz, where 2 ps is more than a fiftieth of a period, the table reads up to 0.05 % low
# against 100 steps (band 31, tt). The limit stays at 8 uV all the same, because that offset changes
# smoothly with band while a rail error differs from point to point.
DRIFT_LIMIT = 8e-6
RAIL_TAU = 7e-9

# Three 4 ns windows from 2.5 ns extrapolate to within 1 uV of three 8 ns windows from 6 ns (tt), at half the run.
FINDER_STOP = 14.5e-9
FINDER_WINDOWS = (2.5e-9, 6.5e-9, 10.5e-9, 14.5e-9)

# The finder starts about 30 mV from its settled rail, and the drift of its first window against that
# error gives the slope for the first correction of every point: -0.199 at ff, against -0.186 to -0.208
# from the secants of the anchors, where the fixed -1/7 overshot and every anchor took a third run.
FINDER_SLOPE_ERROR = 2e-3
FINDER_SLOPE_RANGE = (-0.5, -0.02)

RIPPLE_PEAK = 7e-3
RIPPLE_HZ = 100e6
RIPPLE_PERIODS = 2

# bias timing nets with the bypass open and the helper stage off, as fractions of the supply
BYPASS_OPEN = {"ed": 1, "ed1": 0, "ed2": 1, "byp": 0, "bypb": 1, "help": 0, "helpb": 1, "vg1": 0, "vg2": 1}


def local_nets(netlist, cell):
    """Internal nets of one subcircuit, read from the netlist."""
    nets, ports, inside = [], [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == cell:
            inside, ports = True, [word.lower() for word in words[2:]]
            continue
        if not inside:
            continue
        if words[0] == "+" and not nets:
            ports += [word.lower() for word in words[1:]]
            continue
        if words[0].lower() == ".ends":
            break
        kind = words[0][0].lower()
        terminals = words[1:5] if kind == "n" else words[1:3] if kind in "cr" else []
        for net in terminals:
            net = net.lower()
            if net not in ports and net != "0" and net not in nets:
                nets.append(net)
    if not nets:
        fail(f"subcircuit {cell} not found in {cell} netlist")
    return nets


def bypass_open(values, vdd, where):
    """Fails unless every bias timing net in values ("xbias.byp" and so on) lies on its settled side of vdd/2."""
    wrong = []
    for net, level in BYPASS_OPEN.items():
        value = values.get(f"xbias.{net}")
        if value is None or not math.isfinite(value):
            fail(f"{where}: no value of bias net {net}")
        if (value > vdd / 2) != bool(level):
            wrong.append(f"{net} at {value:.3f} V")
    if wrong:
        fail(f"{where}: bias bypass not open or helper stage still on ({', '.join(wrong)})")


def dco_state(nets, codes, vdd, rail):
    """Node voltages of the DCO with its codes applied and the ring kicked, for a start without an operating point.

    Every bank element e has its input inverted on e_b, its nmos capacitor channel on e_n (at vdd when off)
    and its pmos capacitor channel on e_p (at the rail when on).
    """
    state = {"vr": rail, "n1": 0.0, "n2": rail, "n3": 0.0, "buf1": vdd, "buf2": 0.0}
    for name, bit in codes.items():
        state[f"{name}_b"] = (1 - bit) * vdd
        state[f"{name}_n"] = bit * vdd
        state[f"{name}_p"] = (1 - bit) * rail
    missing = [net for net in nets if net not in state]
    if missing:
        fail(f"no start value for dco nets {', '.join(missing)}")
    return {f"xdco.{net}": state[net] for net in nets}


def fine_bits(code):
    """Thermometer fine9..fine3 (8 units each) and binary fine2..fine0."""
    bits = {f"fine{bit}": 0 for bit in range(10)}
    for index in range(code >> 3):
        bits[f"fine{3 + index}"] = 1
    for bit in range(3):
        bits[f"fine{bit}"] = code >> bit & 1
    return bits


def code_levels(band, fine):
    """Logic level of every code pin for a band and an integer fine code, dither off."""
    codes = {f"band{bit}": band >> bit & 1 for bit in range(5)}
    codes.update(fine_bits(fine))
    codes["dither"] = 0
    return codes


def filled(template, includes, params=None, presets=()):
    """A committed deck with include lines, parameter values and node presets placed below its title.

    Every parameter must appear in the deck, so that a misspelt name fails instead of being ignored.
    """
    if not template.is_file():
        fail(f"deck {template} is missing")
    title, _, body = template.read_text().partition("\n")
    if not title.strip() or title.startswith((".", "*", "+")):
        fail(f"deck {template} has no title line")
    if not body.rstrip().lower().endswith(".end"):
        fail(f"deck {template} does not end with .end")
    params = params or {}
    for name in params:
        if not re.search(rf"\b{re.escape(name)}\b", body):
            fail(f"deck {template} does not use parameter {name}")
    lines = [title] + [f".include {path}" for path in includes]
    if params:
        lines.append(".param " + " ".join(f"{name}={value:.7g}" for name, value in params.items()))
    lines += list(presets)
    return "\n".join(lines) + "\n" + body


class Sweep:
    """DCO points with the bias connected, each started from a preset rail."""

    def __init__(self, bench, prefix="", steps=STEPS_PER_PERIOD, longest=LONGEST_STEP, temp=None,
                 precise=()):
        self.bench = bench
        self.prefix = prefix
        self.steps = steps
        self.longest = longest
        self.precise = set(precise)
        self.temp = temp
        netlist = bench.netlist.read_text()
        self.bias_nets = local_nets(netlist, "bias")
        self.dco_nets = local_nets(netlist, "dco")
        self.bias = {}
        self.cpu = 0.0
        self.slope = -(WINDOW / 2) / RAIL_TAU
        self.slopes = []

    def supply(self, name):
        return self.bench.vdd * (1 + SUPPLIES[name])

    def header(self, supply):
        """Corner header at one supply (and the sweep's temperature), written once."""
        suffix = "" if self.temp is None else f"_{self.temp:g}c"
        path = self.bench.dir / f"{self.prefix}header_{supply}{suffix}.spice"
        text = self.bench.header_text(vdd=self.supply(supply), temp=self.temp)
        if not path.is_file() or path.read_text() != text:
            path.write_text(text)
        return path

    def bias_point(self, names):
        """Bias alone from the unpowered state; its settled nodes preset every DCO run.

        The run must end with the bypass open and the helper stage off, so that neither switches during a DCO run.
        """
        template = BIAS_DECK.read_text() if BIAS_DECK.is_file() else ""
        missing = [net for net in ["vbp"] + [f"xbias.{net}" for net in self.bias_nets]
                   if f"find v({net})" not in template]
        if missing:
            fail(f"{BIAS_DECK} measures no final value of {', '.join(missing)}")
        points = []
        for name in names:
            deck = filled(BIAS_DECK, [self.header(name), self.bench.netlist])
            points.append((f"{self.prefix}bias_{name}", deck, []))
        folders = self.bench.run_points(points)
        for name, folder in zip(names, folders):
            log = folder / "run.log"
            values = {"vbp": self.bench.meas_value(log, "vbp_final")}
            for net in self.bias_nets:
                values[f"xbias.{net}"] = self.bench.meas_value(log, f"{net}_final")
            bypass_open(values, self.supply(name), f"bias run at {name} supply")
            self.bias[name] = values

    def step(self, period, supply):
        if supply in self.precise:
            return max(0.5e-12, min(LONGEST_STEP, period / STEPS_PER_PERIOD))
        return max(0.5e-12, min(self.longest, period / self.steps))

    def deck(self, band, fine, supply, rail, period, stop, ripple=False):
        vdd = self.supply(supply)
        codes = code_levels(band, fine)
        initial = dict(self.bias[supply])
        guess = dco_state(self.dco_nets, codes, vdd, rail)
        for net in ("xdco.vr", "xdco.n1", "xdco.n2", "xdco.n3"):
            initial[net] = guess.pop(net)

        # Every other node gets its logic level as a first guess, so the operating point converges in
        # one Newton solve. Gmin stepping from a blank guess passes through singular matrices, because
        # switched-off MOS capacitors leave nodes without a DC path.
        guess.update({pin: level * vdd for pin, level in codes.items()})
        guess.update({"out": vdd, "load": 0.0})

        params = {"stop": stop, "step": self.step(period, supply), "ripple_peak": RIPPLE_PEAK if ripple else 0.0,
                  "ripple_hz": RIPPLE_HZ}
        params.update({f"level_{pin}": level for pin, level in codes.items()})
        presets = [".nodeset " + " ".join(f"v({node})={value:.7g}" for node, value in guess.items()),
                   ".ic " + " ".join(f"v({node})={value:.7g}" for node, value in initial.items())]
        return filled(POINT_DECK, [self.header(supply), self.bench.netlist], params, presets)

    def measure(self, folder, supply, power=False, header=False):
        level = self.supply(supply) / 2
        wave = folder / "wave.txt"
        frequency = self.bench.measure("freq", wave, "--signal", "v(out)", "--level", level, "--from", KICK_SETTLE)
        rail = self.bench.measure("average", wave, "--signal", "v(xdco.vr)", "--clock", "v(out)", "--level", level,
                                  "--from", KICK_SETTLE)
        result = {"freq": frequency["freq_hz"], "rail": rail["mean"], "drift": rail["drift"]}
        if power:
            current = self.bench.measure("average", wave, "--signal", "i(vsupply)", "--clock", "v(out)",
                                         "--level", level, "--from", KICK_SETTLE)
            result["power"] = -current["mean"] * self.supply(supply)
        if header:
            clock = ["--clock", "v(out)", "--level", level, "--from", KICK_SETTLE]
            current = self.bench.measure("average", wave, "--signal", "@n.xdco.nhead[ids]", *clock)
            threshold = self.bench.measure("average", wave, "--signal", "@n.xdco.nhead[vth]", *clock)
            gate = self.bench.measure("average", wave, "--signal", "v(vbp)", *clock)
            result["header"] = abs(current["mean"])
            # drain-source voltage less the overdrive, vdd - vr - (vdd - vbp - |vth|)
            result["margin"] = gate["mean"] + abs(threshold["mean"]) - result["rail"]
        return result

    def run(self, requests, power=False, header=False):
        """requests: {key: (band, fine, supply, rail guess, period guess)}; returns settled results by key.

        Every point is rerun from a corrected rail preset until the rail stops drifting, at most RUNS times.
        """
        history = {key: [] for key in requests}
        pending = dict(requests)
        results = {}
        for attempt in range(1, RUNS + 1):
            if not pending:
                break
            points, order = [], []
            for key, (band, fine, supply, rail, period) in pending.items():
                stop = KICK_SETTLE + WINDOW
                name = f"{self.prefix}b{band:02d}_f{fine:02d}_{supply}_{attempt}"
                points.append((name, self.deck(band, fine, supply, rail, period, stop), ["wave.txt"]))
                order.append(key)
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            folders = self.bench.run_points(points)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.cpu += after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
            with ThreadPoolExecutor(self.bench.workers) as pool:
                measured = list(pool.map(
                    lambda item: self.measure(item[1], pending[item[0]][2], power and pending[item[0]][2] == "nominal",
                                              header),
                    zip(order, folders)))
            retry = {}
            for key, result in zip(order, measured):
                band, fine, supply, rail, period = pending[key]
                history[key].append((rail, result["drift"], result["freq"]))
                if abs(result["drift"]) <= DRIFT_LIMIT:
                    results[key] = dict(result, runs=attempt, preset=rail)
                    continue
                retry[key] = (band, fine, supply, self.next_preset(history[key]), 1 / result["freq"])
            for runs in history.values():
                if len(runs) >= 2 and runs[-1][0] != runs[-2][0]:
                    self.slopes.append((runs[-1][1] - runs[-2][1]) / (runs[-1][0] - runs[-2][0]))
            if self.slopes:
                self.slope = sorted(self.slopes)[len(self.slopes) // 2]
            pending = retry
        if pending:
            worst = max(pending, key=lambda key: abs(history[key][-1][1]))
            band, fine, supply = pending[worst][:3]
            fail(f"rail still drifting after {RUNS} runs at band {band}, fine {fine}, {supply} supply "
                 f"({history[worst][-1][1] * 1e6:.1f} uV between halves, limit {DRIFT_LIMIT * 1e6:.0f} uV)")
        return results

    def next_preset(self, history):
        """Secant on drift against preset; a first correction uses the slope seen so far on other points."""
        if len(history) == 1:
            rail, drift, _ = history[0]
            return rail - drift / self.slope
        (rail_a, drift_a, _), (rail_b, drift_b, _) = history[-2], history[-1]
        if drift_b == drift_a or rail_b == rail_a:
            fail("rail preset iteration made no progress")
        return rail_b - drift_b * (rail_b - rail_a) / (drift_b - drift_a)


def interpolate(anchors, band):
    """Piecewise-linear value against band between the anchor bands."""
    keys = sorted(anchors)
    for low, high in zip(keys, keys[1:]):
        if low <= band <= high:
            weight = (band - low) / (high - low)
            return anchors[low] + weight * (anchors[high] - anchors[low])
    fail(f"band {band} lies outside the anchors")


def finder_slope(preset, settled, drift):
    """Drift of a point's window against its rail preset error, from the rail finder's first window.

    Returns None when the finder started too near its settled rail to tell, or the slope is not one of a
    relaxing rail.
    """
    for value in (preset, settled, drift):
        if not math.isfinite(value):
            fail("finder slope: a value is not a number")
    if abs(preset - settled) < FINDER_SLOPE_ERROR:
        return None
    slope = drift / (preset - settled)
    if not FINDER_SLOPE_RANGE[0] <= slope <= FINDER_SLOPE_RANGE[1]:
        return None
    return slope


def rail_finder(sweep, slope=False):
    """One long run at mid band and nominal supply; the rail's settled value is extrapolated from three windows.

    This gives the anchors a first preset within a few millivolts, from which four runs are enough. With
    slope, the finder's first window, read as a point's window, also sets the sweep's first correction.
    """
    guess = sweep.bias["nominal"]["xbias.vb"] - 0.04
    deck = sweep.deck(16, FINE_MID, "nominal", guess, 1 / 5e9, FINDER_STOP)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = sweep.bench.run_points([(f"{sweep.prefix}rail_finder", deck, ["wave.txt"])])[0]
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    sweep.cpu += after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    means = []
    for start, end in zip(FINDER_WINDOWS, FINDER_WINDOWS[1:]):
        means.append(sweep.bench.measure("average", folder / "wave.txt", "--signal", "v(xdco.vr)", "--clock",
                                         "v(out)", "--level", sweep.bench.vdd / 2, "--from", start,
                                         "--to", end)["mean"])
    first, second, third = means
    curvature = first + third - 2 * second
    if curvature == 0 or (second - first) * (third - second) <= 0:
        settled = third
    else:
        settled = third - (third - second) ** 2 / curvature
    if slope:
        take_finder_slope(sweep, folder / "wave.txt", guess, settled)
    return settled


def take_finder_slope(sweep, wave, guess, settled):
    """Sets the sweep's first correction from the finder's window at the points' own span."""
    window = sweep.bench.measure("average", wave, "--signal", "v(xdco.vr)", "--clock", "v(out)", "--level",
                                 sweep.bench.vdd / 2, "--from", KICK_SETTLE, "--to", KICK_SETTLE + WINDOW)
    found = finder_slope(guess, settled, window["drift"])
    if found is None:
        note(f"rail finder: drift slope {window['drift'] / (guess - settled):.3f} not taken, "
             f"first corrections use {sweep.slope:.3f}")
    else:
        sweep.slope = found
        note(f"rail finder: drift slope {found:.3f}")


def anchor_sweep(sweep, supplies, fines=(FINE_MID,)):
    """Anchor bands, settled from the rail finder's value.

    Returns the results and, per (fine, supply), the settled rail presets and periods of the anchor bands.
    """
    requests = {}
    guess = rail_finder(sweep)
    note(f"rail finder: {guess:.5f} V")
    for supply in supplies:
        for band in ANCHORS:
            for fine in fines if supply == "nominal" else (FINE_MID,):
                requests[(band, fine, supply)] = (band, fine, supply, guess, 1 / 5e9)
    results = sweep.run(requests, power=True, header=True)
    rails, periods = {}, {}
    for band, fine, supply in results:
        rails.setdefault((fine, supply), {})[band] = results[(band, fine, supply)]["preset"]
        periods.setdefault((fine, supply), {})[band] = 1 / results[(band, fine, supply)]["freq"]
    return results, rails, periods


def loop_preset(bench, target):
    """Band, fractional fine code, node presets and relative step of one fine unit, for the target frequency.

    Used by the loop bench at its own corner: a reduced table around the target only.
    """
    sweep = Sweep(bench, prefix="preset_")
    sweep.bias_point(["nominal"])
    _, rails, periods = anchor_sweep(sweep, ["nominal"])
    guess = {band: interpolate(periods[(FINE_MID, "nominal")], band) for band in range(BANDS)}
    band = min(range(BANDS), key=lambda index: abs(1 / guess[index] - target))

    for _ in range(3):
        requests = {fine: (band, fine, "nominal", interpolate(rails[(FINE_MID, "nominal")], band), guess[band])
                    for fine in (0, FINE_MAX)}
        results = sweep.run(requests)
        low, high = results[0]["freq"], results[FINE_MAX]["freq"]
        fine = FINE_MAX * (1 / low - 1 / target) / (1 / low - 1 / high)
        if fine < 8 and band > 0:
            band -= 1
        elif fine > FINE_MAX - 8 and band < BANDS - 1:
            band += 1
        else:
            break
    if not 0 <= fine <= FINE_MAX:
        fail(f"{target / 1e9:.3f} GHz is outside band {band} ({low / 1e9:.3f} to {high / 1e9:.3f} GHz)")
    rail = results[0]["preset"] + fine / FINE_MAX * (results[FINE_MAX]["preset"] - results[0]["preset"])
    initial = dict(sweep.bias["nominal"])
    initial.update({"xdco.vr": rail, "xdco.n1": 0.0, "xdco.n2": rail, "xdco.n3": 0.0})
    note(f"dco preset: band {band}, fine {fine:.2f}, {sweep.cpu / 60:.1f} CPU-minutes")
    step = (high / low) ** (1 / FINE_MAX) - 1
    return band, fine, initial, step


def ripple_point(sweep, rail, period):
    """Mid band, mid fine, with the supply rippled; returns the relative frequency modulation."""
    stop = KICK_SETTLE + RIPPLE_PERIODS / RIPPLE_HZ
    deck = sweep.deck(16, FINE_MID, "nominal", rail, period, stop, ripple=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = sweep.bench.run_points([("ripple", deck, ["wave.txt"])])[0]
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    sweep.cpu += after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    tone = sweep.bench.measure("tone", folder / "wave.txt", "--signal", "v(out)", "--level", sweep.bench.vdd / 2,
                               "--tone-hz", RIPPLE_HZ, "--from", KICK_SETTLE)
    return tone["fm_rel_amp"]


SERIES = [(FINE_MID, "nominal"), (0, "nominal"), (FINE_MAX, "nominal"), (FINE_MID, "low"), (FINE_MID, "high")]

# Mid fine at nominal supply is read only at the band nearest 5 GHz (power and the fine step's band) and as
# the other series' start, so it runs at the anchors and the centre's candidates, not at every band.
TABLE_SERIES = SERIES[1:]
CENTRE_HZ = 5e9
CENTRE_CANDIDATES = 2


def settled_rail(sweep, result):
    """Rail that an accepted run would settle to, from its preset and the drift it still showed."""
    return result["preset"] - result["drift"] / sweep.slope


def curve(values, band):
    """Quadratic through the two settled bands around band and the next nearest one; linear with two."""
    keys = sorted(values)
    below = [key for key in keys if key < band]
    above = [key for key in keys if key > band]
    if not below or not above:
        fail(f"band {band} lies outside the settled bands")
    chosen = [below[-1], above[0]]
    others = below[:-1][-1:] + above[1:2]
    if others:
        chosen.append(min(others, key=lambda key: abs(key - band)))
    total = 0.0
    for key in chosen:
        weight = 1.0
        for other in chosen:
            if other != key:
                weight *= (band - other) / (key - other)
        total += weight * values[key]
    return total


def band_pushing(low, high):
    """Frequency change in % for 1 % of supply, from the points at -1 % and +1 %, against their mean."""
    for value in (low, high):
        if not (math.isfinite(value) and value > 0):
            fail("pushing: a frequency is not a positive number")
    return 100 * abs(high - low) / ((high + low) / 2) / 2


def mid_positions(periods):
    """Where mid fine lies between the fine ends, (P0 - P31) / (P0 - P63), at every band with all three.

    periods: {(band, fine): period} at nominal supply.
    """
    positions = {}
    for band in sorted({band for band, fine in periods if fine == FINE_MID}):
        ends = [periods.get((band, fine)) for fine in (0, FINE_MID, FINE_MAX)]
        if None in ends:
            continue
        if not all(math.isfinite(value) and value > 0 for value in ends) or not ends[0] > ends[1] > ends[2]:
            fail(f"band {band}: the period does not fall from fine 0 through {FINE_MID} to {FINE_MAX}")
        positions[band] = (ends[0] - ends[1]) / (ends[0] - ends[2])
    return positions


def mid_position(positions, band):
    """Mid position at a band, measured or from the curve through the measured bands, else the nearest one."""
    if band in positions:
        return positions[band]
    if min(positions) < band < max(positions):
        return curve(positions, band)
    return positions[min(positions, key=lambda key: abs(key - band))]


def centre_candidates(periods, target=CENTRE_HZ, count=CENTRE_CANDIDATES):
    """Bands whose mid-fine frequency, placed between the fine ends as at the measured bands, lies nearest target.

    periods: {(band, fine): period} at nominal supply, both fine ends at every band.
    """
    positions = mid_positions(periods)
    if len(positions) < 2:
        fail("fewer than two bands with mid fine measured")
    estimate = {}
    for band in range(BANDS):
        if (band, 0) not in periods or (band, FINE_MAX) not in periods:
            fail(f"band {band} lacks a fine end")
        position = mid_position(positions, band)
        estimate[band] = periods[(band, 0)] - position * (periods[(band, 0)] - periods[(band, FINE_MAX)])
    return sorted(range(BANDS), key=lambda band: abs(1 / estimate[band] - target))[:count]


def table_sweep(sweep):
    """Every band of every table series, settled in rounds that halve the gaps between settled bands.

    Mid fine at nominal supply goes first at the anchors from the rail finder's value and gives the drift
    slope. The other series start from its rails, and each later preset comes from the settled neighbours.
    """
    guess = rail_finder(sweep, slope=True)
    note(f"rail finder: {guess:.5f} V")
    requests = {(band, FINE_MID, "nominal"): (band, FINE_MID, "nominal", guess, 1 / 5e9) for band in ANCHORS}
    results = sweep.run(requests, power=True, header=True)

    requests = {}
    for fine, supply in TABLE_SERIES:
        for band in ANCHORS:
            start = results[(band, FINE_MID, "nominal")]
            requests[(band, fine, supply)] = (band, fine, supply, settled_rail(sweep, start), 1 / start["freq"])
    results.update(sweep.run(requests, power=True, header=True))

    # The curve's miss at a new band is nearly the same in every series (+37 to +60 uV at band 8, ff), so
    # the lead series runs each round first and the others take its miss into their presets.
    while True:
        requests = {}
        for fine, supply in TABLE_SERIES:
            settled = {key[0]: value for key, value in results.items() if key[1:] == (fine, supply)}
            rails = {band: settled_rail(sweep, value) for band, value in settled.items()}
            periods = {band: 1 / value["freq"] for band, value in settled.items()}
            bands = sorted(settled)
            for low, high in zip(bands, bands[1:]):
                if high - low > 1:
                    band = (low + high) // 2
                    requests[(band, fine, supply)] = (band, fine, supply, curve(rails, band), curve(periods, band))
        if not requests:
            return results
        lead = {key: request for key, request in requests.items() if key[1:] == TABLE_SERIES[0]}
        results.update(sweep.run(lead, power=True, header=True))
        for key, (band, fine, supply, rail, period) in list(requests.items()):
            if key in lead:
                del requests[key]
            elif (band, *TABLE_SERIES[0]) in lead:
                miss = settled_rail(sweep, results[(band, *TABLE_SERIES[0])]) - lead[(band, *TABLE_SERIES[0])][3]
                requests[key] = (band, fine, supply, rail + miss, period)
        results.update(sweep.run(requests, power=True, header=True))


def centre_points(sweep, results):
    """Mid fine at nominal supply at the candidates for the band nearest 5 GHz; returns that band.

    Each candidate starts from the fine ends' settled rails at its band, weighted by the mid position.
    """
    periods = {(band, fine): 1 / value["freq"] for (band, fine, supply), value in results.items()
               if supply == "nominal"}
    positions = mid_positions(periods)
    requests = {}
    for band in centre_candidates(periods):
        if (band, FINE_MID, "nominal") in results:
            continue
        position = mid_position(positions, band)
        ends = [settled_rail(sweep, results[(band, fine, "nominal")]) for fine in (0, FINE_MAX)]
        period = periods[(band, 0)] - position * (periods[(band, 0)] - periods[(band, FINE_MAX)])
        requests[(band, FINE_MID, "nominal")] = (band, FINE_MID, "nominal",
                                                 ends[0] + position * (ends[1] - ends[0]), period)
    if requests:
        results.update(sweep.run(requests, power=True, header=True))
    middle = {band: value["freq"] for (band, fine, supply), value in results.items()
              if (fine, supply) == (FINE_MID, "nominal")}
    return min(middle, key=lambda band: abs(middle[band] - CENTRE_HZ))


def main(corner=None, workers=None, argv=()):
    bench = Bench("dco", CELLS, corner=corner, workers=workers)
    sweep = Sweep(bench, steps=TABLE_STEPS, longest=TABLE_LONGEST_STEP, precise=("low", "high"))
    sweep.bias_point(list(SUPPLIES))
    results = table_sweep(sweep)
    top = (BANDS - 1, FINE_MAX, "nominal")
    table_points = BANDS * len(TABLE_SERIES) + len(ANCHORS)
    if len(results) != table_points:
        fail(f"{len(results)} points settled, {table_points} expected")
    centre = centre_points(sweep, results)

    frequency = {key: value["freq"] for key, value in results.items()}
    low = [frequency[(band, 0, "nominal")] for band in range(BANDS)]
    high = [frequency[(band, FINE_MAX, "nominal")] for band in range(BANDS)]
    middle = {band: frequency[(band, fine, supply)] for band, fine, supply in frequency
              if (fine, supply) == (FINE_MID, "nominal")}

    with open(bench.dir / "dco_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fine", "supply", "freq_hz"])
        for (band, fine, supply), value in sorted(frequency.items()):
            writer.writerow([band, fine, f"{sweep.supply(supply):.6g}", f"{value:.9g}"])

    overlaps = [100 * (high[band] - low[band + 1]) / low[band + 1] for band in range(BANDS - 1)
                if high[band] >= 4.0e9 and low[band] <= 6.0e9 and high[band + 1] >= 4.0e9 and low[band + 1] <= 6.0e9]
    if not overlaps:
        fail("no adjacent bands meet 4.0 to 6.0 GHz")

    pushing = [band_pushing(frequency[(band, FINE_MID, "low")], frequency[(band, FINE_MID, "high")])
               for band in range(BANDS)]

    # band steps are equal in capacitance, so DNL is taken on the period
    dnl = 0.0
    for edge in (low, high):
        period = [1 / value for value in edge]
        step = (period[0] - period[-1]) / (BANDS - 1)
        dnl = max([dnl] + [abs((period[band] - period[band + 1]) / step - 1) for band in range(BANDS - 1)])

    power = results[(centre, FINE_MID, "nominal")]["power"]
    fine_lsb = 100 * ((high[centre] / low[centre]) ** (1 / FINE_MAX) - 1)
    ripple = ripple_point(sweep, results[(16, FINE_MID, "nominal")]["preset"], 1 / middle[16])

    runs = sum(value["runs"] for value in results.values())
    note(f"dco at {bench.corner}: {len(results)} points, {runs} runs, {sweep.cpu / 60:.1f} CPU-minutes; "
         f"band {centre} nearest {CENTRE_HZ / 1e9:g} GHz at mid fine")
    note("band  fine0_ghz  fine31_ghz  fine63_ghz  pushing_pct")
    for band in range(BANDS):
        mid = f"{middle[band] / 1e9:10.4f}" if band in middle else f"{'-':>10s}"
        note(f"{band:4d}  {low[band] / 1e9:9.4f}  {mid}  {high[band] / 1e9:10.4f}  {pushing[band]:11.4f}")

    figure("fmin_ghz", low[0] / 1e9)
    figure("fmax_ghz", high[-1] / 1e9)
    figure("overlap_pct", min(overlaps))
    figure("pushing_pct", max(pushing))
    figure("band_dnl", dnl)
    figure("power_mw", power * 1e3)
    figure("fine_lsb_pct", fine_lsb)
    figure("header_margin_mv", results[top]["margin"] * 1e3)
    figure("pushing_ac_pct", ripple * 100 / (100 * RIPPLE_PEAK / bench.vdd))
