"""Closed loop on transistors, the logic co-simulated through d_cosim."""

import argparse
import math
import os
import resource
from pathlib import Path

import numpy

import dco
import fit
import spine_path
from common import ROOT, Bench, fail, figure, note, run_figures

CELLS = ["dco", "bias", "prescaler", "counter", "bbpd", "div2"]
DECK = ROOT / "bench" / "decks" / "loop.sp"
DIVIDE = {"tt": 20, "ss": 24, "ff": 16}
N_SELECT = {16: 0, 20: 1, 24: 2}
REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
EDGE = 15e-12
COSIM = ROOT / "build" / "cosim" / "pll_logic_cosim.so"
MODEL = Path(os.environ.get("DART_MODEL", ROOT / "build" / "bin" / "dart_model"))

# bench start of the loop
STATE_ACQUIRE = 2
STATE_TRACK = 3
START_GEAR = 3
GEAR_MIN_CYCLES = 4
SHIFT_THRESHOLD = 4
LOCK_WINDOW = 16
LOCK_THRESHOLD = 4
GEAR5_KP_SELECT = 1

# integral step of each gear, as log2 of word LSBs (1/1024 u): 2, 1/2, 1/128, 1/16 and 1/32 u. Gears 3 to 5
# differ from the architecture's starting table so that lock rises by about cycle 32 with the preset off by
# 0.1 u either way; see the design notes.
KI_CODES = {1: 11, 2: 9, 3: 3, 4: 6, 5: 5}
PHASE_ERROR = 15e-12

# Lock must rise before the last 20 cycles begin. At ss with the filtered bias it rose at cycle 32, after
# the start of the last 20 of a 52-cycle run, so the whole run keeps the plan's 60 cycles.
CYCLES = 60
LAST = 20
RELEASE = 2e-9
START_PULSE = 10e-12
START_WIDTH = 0.5e-9
DECISION_EDGE = 4
LOCK_ERROR_LIMIT = 20e-12

# step run
STEP_CYCLES = 13
# The ring's own start from preset nodes disturbs the rail, which relaxes with a time constant of about 9 ns,
# so the divider period still grew by 0.9 and 0.6 ps in the probe's last cycles after a 2 ns release (tt),
# also from the end state of an earlier probe. The step run and its probe hold the preset codes in reset
# for 16 ns more before the first decision.
STEP_RELEASE = 18e-9
STEP_ERROR = 50e-12
STEP_GEAR_MIN_CYCLES = 255
DRIFT_LIMIT = 0.3e-12
# The ff step run stopped on a time step too small at 63.05 ns with the fit's 2 ps step, as the detector
# resolved a divider edge 4 ps from the reference while the dither code changed, and ran through at 1.9 ps.
# The cause is not found, so the probes and every run after them take 95 % of the fit's step; they share
# one step, so the probe's correction holds.
STEP_SCALE = 0.95
# The RTL moves the DCO 1.25 to 1.37 reference cycles after a decision, so the code of decision k is
# read between these fractions of a cycle after its reference edge, before decision k + 1 lands.
APPLIED_FROM = 1.45
APPLIED_TO = 2.2
# the detector retimes early on the falling edge of ref, half a cycle after the decision
EARLY_READ = 0.75
SETTLED_NODES = (["vbp", "xdco.vr"]
                 + [f"xbias.{net}" for net in ("enb", "vbr", "vs", "vy", "vb", "va", "vdeg", "vo", "vt", "vz",
                                               "vg1", "vg2", "help", "helpb", "vk", "vu", "vj", "byp", "bypb",
                                               "ed", "ed1", "ed2")])

# The step run of the model has every noise source off, so the parameter file carries no noise: zero white
# jitter and a flicker level far below any ring's.
QUIET_NOISE = {"dco_white_jitter_s": 0.0, "dco_flicker_l1mhz_dbc": -300.0}

# d_cosim input order: din bits 30 down to 0, then din_cfg bits 28 down to 0, then din_gain bits 19 down to 0
FIELDS = [("n_sel", 2), ("gear5_kp_select", 1), ("start_gear", 3), ("preset_fine", 16), ("preset_band", 5),
          ("early", 1), ("rst_n", 1), ("div4_clk", 1), ("ref_clk", 1),
          ("start_state", 2), ("lock_threshold", 7), ("lock_window", 7), ("shift_threshold", 5),
          ("gear_min_cycles", 8), ("ki_codes", 20)]
OUTPUTS = (["nsel1", "nsel0", "gear2", "gear1", "gear0", "lock", "dither"]
           + [f"fine{bit}" for bit in range(9, -1, -1)] + [f"band{bit}" for bit in range(4, -1, -1)])
SIGNALS = {"ref_clk": "dref", "div4_clk": "ddiv4", "rst_n": "dreset_source", "early": "dearly"}


def logic_ports():
    """The d_cosim input list of the deck, most significant bit first."""
    ports = []
    for name, width in FIELDS:
        if name in SIGNALS:
            ports.append(SIGNALS[name])
        else:
            ports += [f"d{name}{bit}" for bit in range(width - 1, -1, -1)]
    return ports


def register_values(registers):
    """.param values of the register fields; the Ki codes go in one field per gear."""
    values = {}
    for name, width in FIELDS:
        if name in SIGNALS:
            continue
        value = registers[name]
        if not 0 <= value < 1 << width:
            fail(f"register {name} = {value} does not fit {width} bits")
        if name == "ki_codes":
            values.update({f"ki_gear{gear}": value >> 4 * (gear - 1) & 15 for gear in range(1, 6)})
        else:
            values[name] = value
    return values


def count_transistors(netlist, instances):
    """Transistors below the given subcircuit names, following X instances."""
    bodies, current = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(words)

    def count(name, seen=()):
        if name not in bodies:
            fail(f"subcircuit {name} is not in the netlist")
        if name in seen:
            fail(f"subcircuit {name} instantiates itself")
        total = 0
        for words in bodies[name]:
            kind = words[0][0].lower()
            if kind == "n":
                total += 1
            elif kind == "x":
                child = next(word for word in reversed(words) if "=" not in word).lower()
                total += count(child, seen + (name,))
        return total

    return sum(count(name) for name in instances)


def divider_state(vdd, blocks):
    """Node levels of the prescaler, counter, div2 and detector at t = 0.

    The DCO output starts high, so div4_clk is high. The prescaler holds o1 low and o2 high, the counter,
    in /4 until the logic drives n_sel, holds oa low, ob high and oc low, and div2 holds o and root low.
    Returns (held, guessed): held nets are exact logic levels for .ic, guessed ones sit between two off
    devices or behind a pass device.
    """
    high, low, half = vdd, 0.0, vdd / 2
    held, guessed = {}, {}
    if "prescaler" in blocks:
        held.update({f"xprescaler.{net}": level for net, level in {
            "a1": high, "s1": low, "y1": high, "b1": low, "o1": low, "c1": low,
            "a2": high, "s2": high, "y2": low, "b2": low, "o2": high, "fb": low}.items()})
        guessed["xprescaler.c2"] = half
        held.update({"div4": high, "div4_b": low})
    if "counter" in blocks:
        flops = {"xa": {"a": high, "s": low, "y": high, "b": low, "c": low},
                 "xb": {"a": high, "s": high, "y": low, "b": low},
                 "xc": {"s": low, "y": high, "b": low, "c": low}}
        for flop, nets in flops.items():
            held.update({f"xcounter.{flop}.{net}": level for net, level in nets.items()})
        guessed.update({"xcounter.xb.c": half, "xcounter.xc.a": half, "xcounter.h": half})
        held.update({f"xcounter.{net}": level for net, level in {
            "oa": low, "ob": high, "oc": low, "da": low, "dc": high, "k": high, "m45": high,
            "f": high, "g": low, "e": low, "t": low, "u": high}.items()})
        held.update({"div": high, "div_b": low})
    if "div2" in blocks:
        held.update({f"xdiv2.{net}": level for net, level in {
            "a": high, "s": low, "y": high, "b": low, "o": low, "c": low, "x": high}.items()})
        held["root"] = low
    if "bbpd" in blocks:
        guessed.update({f"xdetector.{net}": level for net, level in {
            "refn": high, "ck": low, "divn": low, "dp": high, "divbn": high, "dm": low, "t": half,
            "x1": high, "x2": high, "o1": high, "o2": high, "q": low, "qb": high, "sq": low, "sqb": low,
            "ckb": high, "ma": high, "m": high, "mb": low, "mh": low, "mfa": high, "mfb": half,
            "sa": high, "s": high, "sb": half, "sfa": high, "sfb": half}.items()})
        guessed["early"] = low
    return held, guessed


def presets(bench, preset, models):
    """.ic and .nodeset lines that start every run in a known state.

    The logic drives every code low until its first events, so the DCO's bank nets are guessed for codes of
    zero, whatever the preset. A guess for the preset codes sent the operating point through singular
    matrices at ff. The dividers have no reset, and at ff their operating point did not converge from a
    blank guess, so their state is held until t = 0.
    """
    initial = preset[2]
    held, guessed = divider_state(bench.vdd, set(CELLS) - models)
    held.update(initial)
    if "dco" not in models:
        nets = dco.local_nets(bench.netlist.read_text(), "dco")
        state = dco.dco_state(nets, dco.code_levels(0, 0), bench.vdd, initial["xdco.vr"])
        guessed.update({node: level for node, level in state.items() if node not in held})
    lines = []
    if held:
        lines.append(".ic " + " ".join(f"v({node})={level:.6g}" for node, level in held.items()))
    if guessed:
        lines.append(".nodeset " + " ".join(f"v({node})={level:.6g}" for node, level in guessed.items()))
    return lines


def timing(first_decision, stop, maximum_step, release=RELEASE):
    """Reference and run timing: periodic reference edges whose fourth after the reset release is centred on
    first_decision, or none after the start pulse when first_decision is None (the probe)."""
    delay = stop + REFERENCE_PERIOD
    if first_decision is not None:
        delay = first_decision - (DECISION_EDGE - 1) * REFERENCE_PERIOD - EDGE / 2
        if delay <= max(release, START_WIDTH + 2 * EDGE):
            fail(f"the first reference edge at {delay * 1e9:.3f} ns comes before the reset release")
    return {"start_pulse": START_PULSE, "start_width": START_WIDTH, "edge": EDGE, "release": release,
            "reference_period": REFERENCE_PERIOD, "reference_delay": delay,
            "reference_on": 0 if first_decision is None else 1, "tstop": stop, "maximum_step": maximum_step}


def loop_registers(options, preset, divide, start_state=STATE_ACQUIRE, start_gear=None, gear_min_cycles=None):
    band, fine = preset[:2]
    return {
        "n_sel": N_SELECT[divide], "gear5_kp_select": options.gear5_kp, "start_state": start_state,
        "start_gear": options.start_gear if start_gear is None else start_gear,
        "preset_fine": round(fine * 1024), "preset_band": band, "lock_threshold": LOCK_THRESHOLD,
        "lock_window": LOCK_WINDOW, "shift_threshold": SHIFT_THRESHOLD,
        "gear_min_cycles": options.gear_cycles if gear_min_cycles is None else gear_min_cycles,
        "ki_codes": sum(code << 4 * (gear - 1) for gear, code in options.ki_codes.items()),
    }


def step_registers(options, preset, divide):
    """TRACK at gear 3, held there for the whole run."""
    return loop_registers(options, preset, divide, start_state=STATE_TRACK, start_gear=START_GEAR,
                          gear_min_cycles=STEP_GEAR_MIN_CYCLES)


def deck_text(bench, options, preset, divide, first_decision, stop, maximum_step, registers=None,
              record_state=False, release=RELEASE):
    """The committed loop deck with the corner, the cells or models, .param values and presets added."""
    parameters = register_values(registers or loop_registers(options, preset, divide))
    parameters.update(timing(first_decision, stop, maximum_step, release))
    parameters["divide"] = divide
    parameters["record_state"] = 1 if record_state else 0
    if "dco" in options.models:
        parameters.update(options.model_dco)
    lines = [f".include {bench.header}", f".include {bench.netlist}"]
    lines += [f".include {ROOT / 'bench' / 'models' / f'{name}_model.sp'}" for name in sorted(options.models)]
    lines.append(f'.param logic_library="{options.cosim}"')
    lines += [f".param {name}={value:.9g}" for name, value in parameters.items()]
    lines += presets(bench, preset, options.models)
    title, body = DECK.read_text().split("\n", 1)
    return "\n".join([title, *lines, body])


def settled_state(path):
    """Rail and bias nets at the end of the probe, for the .ic of the step run."""
    last = fit.read_last_row(path)
    missing = [node for node in SETTLED_NODES if f"v({node})" not in last]
    if missing:
        fail(f"{path}: no {', '.join(missing)}")
    return {node: last[f"v({node})"] for node in SETTLED_NODES}


def drift_per_cycle(div_rises, start, periods=3):
    """Largest departure of one divider period from the mean of the last few after start.

    The fine correction takes out the mean, so what is left is the walk that the held codes still make
    in a cycle, mostly the rail and bias settling.
    """
    rises = [rise for rise in div_rises if rise >= start]
    intervals = [later - earlier for earlier, later in zip(rises, rises[1:])]
    if len(intervals) < periods:
        fail(f"drift needs {periods} divider periods after {start * 1e9:.2f} ns, found {len(intervals)}")
    last = intervals[-periods:]
    mean = sum(last) / periods
    return max(abs(interval - mean) for interval in last), mean


def step_cycles(ref_rises, div_rises, div4_rises, early, first_decision, cycles, neutral_period):
    """One row per reference window from the first decision: divider rises in the window, the decision, the
    DCO period while that decision's code was applied and whether it moved towards a smaller error.

    early(time) gives the detector's early output as 0 or 1. The period is judged against neutral_period,
    the DCO period at the preset (decisions before the first leave the DCO there). Windows whose applied
    interval runs past the last div4 rise give no period.
    """
    rises = [rise for rise in ref_rises if rise >= first_decision - REFERENCE_PERIOD / 4]
    if len(rises) < cycles:
        fail(f"the step run has {len(rises)} reference rises from the first decision, {cycles} needed")
    rows = []
    for index, reference in enumerate(rises[:cycles]):
        inside = [rise for rise in div_rises
                  if reference - REFERENCE_PERIOD / 2 <= rise < reference + REFERENCE_PERIOD / 2]
        row = {"cycle": index, "time": reference, "count": len(inside),
               "early": early(reference + EARLY_READ * REFERENCE_PERIOD), "period": None, "right": None}
        begin = reference + APPLIED_FROM * REFERENCE_PERIOD
        end = reference + APPLIED_TO * REFERENCE_PERIOD
        applied = [rise for rise in div4_rises if begin <= rise <= end]
        if div4_rises and div4_rises[-1] >= end:
            if len(applied) < 2:
                fail(f"cycle {index}: {len(applied)} div4 rises while its code was applied")
            row["period"] = (applied[-1] - applied[0]) / (len(applied) - 1) / 4
            # early means the divider came first, so the DCO must slow down
            row["right"] = (row["period"] > neutral_period) == bool(row["early"])
        rows.append(row)
    return rows


def step_verdict(rows, drift):
    """Passes when every window holds exactly one divider rise, every judged decision moved the period
    the right way, at least one decision was judged and the drift is within its limit."""
    judged = [row for row in rows if row["right"] is not None]
    return (bool(rows) and bool(judged) and all(row["count"] == 1 for row in rows)
            and all(row["right"] for row in judged) and drift < DRIFT_LIMIT)


def level_reader(wave, signal, threshold):
    """early(time) for one signal of a wrdata table: 1 above the threshold at the nearest sample before."""
    import numpy
    lines = Path(wave).read_text().splitlines()
    names = lines[0].split()
    if signal not in names or names[0] != "time":
        fail(f"{wave}: no {signal}")
    column = names.index(signal)
    try:
        table = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        fail(f"{wave}: a value is not a number")
    if table.ndim != 2 or table.shape[1] != len(names):
        fail(f"{wave}: unreadable table")
    times, values = table[:, 0], table[:, column]

    def level(time):
        index = int(numpy.searchsorted(times, time, side="right")) - 1
        if index < 0 or time > times[-1]:
            fail(f"{wave}: {signal} has no sample at {time * 1e9:.3f} ns")
        return 1 if values[index] > threshold else 0

    return level


# reduced DCO fit

# The bench's band takes five fine codes and each neighbour its two ends, which leaves two points more than
# the fit's terms, both on the bench's band.
CENTRE_FINES = (0, 16, fit.FINE_MID, 48, fit.FINE_MAX)
NEIGHBOUR_FINES = (0, fit.FINE_MAX)


def neighbourhood(band):
    """The band and its two neighbours, shifted inwards at the ends of the bank."""
    if not (isinstance(band, int) and 0 <= band < fit.BANDS):
        fail(f"band {band!r} is not a band of the DCO")
    low = min(max(band - 1, 0), fit.BANDS - 3)
    return tuple(range(low, low + 3))


def widened(bands, band):
    """The bands with one more beyond band when band is at their edge and not at the bank's."""
    if band == bands[0] and band > 0:
        return (band - 1, *bands)
    if band == bands[-1] and band < fit.BANDS - 1:
        return (*bands, band + 1)
    return tuple(bands)


def checked_mid_periods(mid_periods):
    """Measured mid-fine periods by band; fails unless there are two or more, each positive, falling with band."""
    if len(mid_periods) < 2:
        fail("dco fit: mid-fine periods of two bands or more are needed")
    ordered = sorted(mid_periods.items())
    for band, period in ordered:
        if not (isinstance(band, int) and 0 <= band < fit.BANDS):
            fail(f"dco fit: band {band!r} is not a band of the DCO")
        if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
            fail(f"dco fit: mid-fine period {period!r} at band {band} is not a positive number")
    for (band, period), (_, later) in zip(ordered, ordered[1:]):
        if later >= period:
            fail(f"dco fit: the mid-fine period does not fall from band {band}")
    return dict(ordered)


def band_estimate(mid_periods, target):
    """Band whose mid-fine period, piecewise linear in band between the measured bands, lies nearest the target's
    period; the period is close to linear in the load left in."""
    mid_periods = checked_mid_periods(mid_periods)
    if not (math.isfinite(target) and target > 0):
        fail(f"target {target!r} is not a positive frequency")
    bands = range(min(mid_periods), max(mid_periods) + 1)
    return min(bands, key=lambda band: abs(math.log(dco.interpolate(mid_periods, band) * target)))


def local_features(bands, band, fine):
    """The full fit's form over a few neighbouring bands: an offset and a fine slope for each band and one
    fine bend."""
    fine_load = fit.FINE_MAX - fine
    own = [1.0 if band == other else 0.0 for other in bands]
    return [*own, *(value * fine_load for value in own), fine_load ** 2]


def local_period(coefficients, bands, band, fine):
    return float(numpy.dot(coefficients, local_features(bands, band, fine)))


def fit_local(points, bands):
    """Least-squares coefficients of the period over the given bands, weighted for relative error."""
    points = fit.check_points(points)
    outside = sorted({band for band, _, _ in points} - set(bands))
    if outside:
        fail(f"dco fit: points at bands {outside} outside the fitted bands {list(bands)}")
    terms = len(local_features(bands, bands[0], 0))
    if len(points) < terms + 2:
        fail(f"dco fit: {len(points)} points for {terms} terms")
    matrix = numpy.array([local_features(bands, band, fine) for band, fine, _ in points])
    periods = numpy.array([period for _, _, period in points])
    if numpy.linalg.matrix_rank(matrix) < terms:
        fail("dco fit: the points do not separate every term")
    coefficients, *_ = numpy.linalg.lstsq(matrix / periods[:, None], numpy.ones(len(points)), rcond=None)
    return coefficients


def local_worst_error(coefficients, bands, points):
    """Largest relative error of the reduced fit over the points, in percent, with its code."""
    return fit.worst_error(coefficients, points,
                           lambda values, band, fine: local_period(values, bands, band, fine))


def local_table(coefficients, bands):
    """Fitted period of every fine code of the fitted bands; fails unless it falls with every code step."""
    table = {(band, fine): local_period(coefficients, bands, band, fine) for band in bands
             for fine in range(fit.FINE_MAX + 1)}
    return fit.checked_table(table, bands)


def filled_table(table, bands, band, mid_periods):
    """Every band and fine code: the fitted bands as fitted, and every other band the fine curve of band scaled
    to a mid-fine period interpolated between the measured bands.

    The loop never leaves its preset band in these runs, so the other bands only complete the model's file.
    """
    nodes = {other: period for other, period in checked_mid_periods(mid_periods).items() if other not in bands}
    nodes.update({other: table[(other, fit.FINE_MID)] for other in bands})
    nodes = checked_mid_periods(nodes)
    if min(nodes) > 0 or max(nodes) < fit.BANDS - 1:
        fail("dco fit: the measured bands do not span the bank")
    curve = [table[(band, fine)] / table[(band, fit.FINE_MID)] for fine in range(fit.FINE_MAX + 1)]
    full = dict(table)
    for other in range(fit.BANDS):
        if other not in bands:
            middle = dco.interpolate(nodes, other)
            full.update({(other, fine): middle * share for fine, share in enumerate(curve)})
    return full


class LoopFit(fit.DcoFit):
    """The DCO fit reduced to what the settling run and the model's step run read: the held bias at nominal
    supply, the bench's band and its neighbours, and the dither unit at the bench's code. No start-up, supply
    or ripple runs."""

    def start(self):
        self.sweep.bias_point(["nominal"])

    def rail_preset(self, band, fine, reference, anchor_rails):
        """Rail preset from the settled points of the reference band, fitted in fine and moved by the anchors'
        change from that band; from the anchors alone before a point of that band has settled.

        The rail moved about 1 mV from fine 0 to 63 and far less from one band to the next (ff), against the
        56 uV within which a point settles in one run.
        """
        settled = [(code, dco.settled_rail(self.sweep, result)) for (other, code, condition), result
                   in self.results.items() if other == reference and condition == "nominal"]
        if not settled:
            return dco.interpolate(anchor_rails, band)
        nearest = sorted(settled, key=lambda item: abs(item[0] - fine))[:3]
        codes, values = zip(*nearest)
        curve = numpy.polyfit(codes, values, len(nearest) - 1)
        shift = dco.interpolate(anchor_rails, band) - dco.interpolate(anchor_rails, reference)
        return float(numpy.polyval(curve, fine)) + shift

    def measure_codes(self, codes, reference, anchor_rails, mid_periods):
        requests = {}
        for band, fine in codes:
            if (band, fine, "nominal") not in self.results:
                rail = self.rail_preset(band, fine, reference, anchor_rails)
                requests[(band, fine, "nominal")] = (band, fine, "nominal", rail, dco.interpolate(mid_periods, band))
        self.results.update(self.sweep.run(requests))
        for (band, fine, condition), result in self.results.items():
            if fine == fit.FINE_MID and condition == "nominal":
                mid_periods[band] = 1 / result["freq"]

    def nearest(self, target):
        return fit.nearest_code(self.table, target, self.bands)

    def anchors(self, rail, target):
        """Mid fine at the anchor bands, one run each from the rail finder's value: periods and rail presets.

        The first run's frequency came within 0.3 % of the settled run's (ff), against 2 to 6 % from one band
        to the next, so these runs place the band without settling and are not points of the fit.
        """
        sweep = self.sweep
        stop = dco.KICK_SETTLE + dco.WINDOW
        points = [(f"{sweep.prefix}anchor_b{band:02d}",
                   sweep.deck(band, fit.FINE_MID, "nominal", rail, 1 / target, stop), ["wave.txt"])
                  for band in dco.ANCHORS]
        periods, rails = {}, {}
        for band, folder in zip(dco.ANCHORS, self.bench.run_points(points)):
            result = sweep.measure(folder, "nominal")
            periods[band] = 1 / result["freq"]
            rails[band] = rail - result["drift"] / sweep.slope
        return periods, rails

    def run(self, target=fit.TARGET_HZ):
        sweep = self.sweep
        guess = fit.rail_finder(sweep)
        note(f"dco fit: rail finder {guess:.5f} V")
        mid_periods, anchor_rails = self.anchors(guess, target)
        centre = band_estimate(mid_periods, target)
        bands = neighbourhood(centre)

        # The bench's band settles its ends and middle first, whose rails preset every other point. A code at
        # the edge of the fitted bands takes the band beyond it as well.
        while True:
            first = [(centre, fine) for fine in (0, fit.FINE_MID, fit.FINE_MAX)]
            self.measure_codes(first, centre, anchor_rails, mid_periods)
            codes = [(band, fine) for band in bands for fine in NEIGHBOUR_FINES]
            codes += [(centre, fine) for fine in CENTRE_FINES]
            self.measure_codes(codes, centre, anchor_rails, mid_periods)
            points = [point for point in self.points() if point[0] in bands]
            coefficients = fit_local(points, bands)
            code = fit.nearest_code(local_table(coefficients, bands), target, bands)
            centre = code[0]
            grown = widened(bands, centre)
            if grown == bands and all((centre, fine, "nominal") in self.results for fine in CENTRE_FINES):
                break
            bands = grown

        # the bench's code at nominal supply, then the dither point from its settled rail
        self.bands = bands
        self.code = code
        band, fine = self.code
        if (band, fine, "nominal") not in self.results:
            rail = self.rail_preset(band, fine, band, anchor_rails)
            self.results.update(sweep.run({(band, fine, "nominal"): (band, fine, "nominal", rail, 1 / target)}))
        rail = dco.settled_rail(sweep, self.results[(band, fine, "nominal")])
        self.results.update(sweep.run({(band, fine, "dither"): (band, fine, "dither", rail, 1 / target)}))

        points = [point for point in self.points() if point[0] in bands]
        self.fitted_points = len(points)
        self.coefficients = fit_local(points, bands)
        fitted = local_table(self.coefficients, bands)
        self.table = filled_table(fitted, bands, band, mid_periods)
        self.error = local_worst_error(self.coefficients, bands, points)
        nominal = self.results[(band, fine, "nominal")]["freq"]
        base = min(fine, fit.FINE_MAX - 1)
        step = fitted[(band, base)] - fitted[(band, base + 1)]
        self.dither_unit = (1 / nominal - 1 / self.results[(band, fine, "dither")]["freq"]) / step
        self.fine_unit = step * nominal
        return self


def fitted_model(bench, target):
    """The loop's own DCO and detector fits at the bench's corner.

    Returns the fit, the model's parameter values and the parameter file's comments. Nothing is shared with
    the model bench: the fit runs here on the loop bench's own netlist.
    """
    fit.share_workers(bench)
    dco_fit = LoopFit(bench)
    dco_fit.start()
    detector = fit.ThreadResult(fit.DetectorFit(bench).run)
    dco_fit.run(target=target)
    detector = detector.result()
    error, error_band, error_fine = dco_fit.error
    first, last = dco_fit.bands[0], dco_fit.bands[-1]
    note(f"dco fit: bands {first} to {last}, {dco_fit.fitted_points} nominal points, worst error {error:+.4f} % at "
         f"band {error_band}, fine {error_fine}; code band {dco_fit.code[0]}, fine {dco_fit.code[1]}; fine unit "
         f"{100 * dco_fit.fine_unit:.4f} %, dither unit {dco_fit.dither_unit:.3f} u")
    note(f"detector: balance at div - ref = {detector.offset * 1e12:+.3f} ps, overlap {detector.window * 1e12:.3f} ps")

    values = {
        "corner": bench.corner, "vdd_v": bench.vdd, "temperature_c": bench.temp, "bias_settle_s": 0.0,
        "detector_offset_s": detector.offset, "detector_window_s": detector.window,
        "dco_dither_unit": dco_fit.dither_unit, "dco_pushing_dc": 0.0, "dco_pushing_100mhz": 0.0,
        "dco_fit_error_pct": abs(error), **QUIET_NOISE,
    }
    comments = [f"model parameters at {bench.corner}, fitted by the loop bench from transistor runs of the schematic",
                "no noise: the loop bench runs the model's noiseless step only",
                "bias_settle_s, dco_pushing_dc and dco_pushing_100mhz are not fitted: the step run starts with "
                "the DCO running and holds the supply",
                f"periods fitted at bands {first} to {last} only; every other band is band {dco_fit.code[0]}'s fine "
                f"curve scaled to a mid-fine period interpolated between measured bands, and the runs from the "
                f"bench's start never leave band {dco_fit.code[0]}"]
    return dco_fit, values, comments


def probe_scale(table, band, code, frequency):
    """The probe's period over the fit's at the whole code that the probe held."""
    if code != int(code) or (band, int(code)) not in table:
        fail(f"the probe held band {band}, fine {code}, which is not a code of the fit")
    if not (math.isfinite(frequency) and frequency > 0):
        fail(f"the probe's frequency {frequency!r} is not a positive number")
    return 1 / (frequency * table[(band, int(code))])


def model_parameters(bench, dco_fit, values, comments, scale):
    """The model's parameter file, with every fitted period multiplied by scale."""
    table = {code: period * scale for code, period in dco_fit.table.items()}
    comments = [*comments, f"fitted periods multiplied by {scale:.6f}, the probe's period at its code over the "
                           f"fit's, so that the model's DCO runs with the loop's own loads"]
    parameters = bench.dir / "model_parameters.txt"
    parameters.write_text(fit.parameter_text(values, table, comments))
    return parameters


def model_arguments(registers, divide, first_error, cycles):
    """dart_model step options for the registers, preset and start of the transistor run."""
    if not first_error or first_error != first_error or cycles < 2:
        fail("the model run needs a starting phase error and at least 2 cycles")
    codes = ",".join(str(registers["ki_codes"] >> 4 * gear & 15) for gear in range(5))
    return ["step", "--n", str(divide), "--band", str(registers["preset_band"]),
            "--word", repr(registers["preset_fine"] / 1024), "--gear", str(registers["start_gear"]),
            "--start-state", str(registers["start_state"]), "--phase-error-ps", repr(first_error * 1e12), "--cycles", str(cycles),
            "--ki-codes", codes, "--gear-min-cycles", str(registers["gear_min_cycles"]),
            "--shift-threshold", str(registers["shift_threshold"]),
            "--gear5-step", str(registers["gear5_kp_select"]), "--lock-window", str(registers["lock_window"]),
            "--lock-threshold", str(registers["lock_threshold"])]


def run_model(bench, name, arguments, expected):
    if not MODEL.is_file():
        fail(f"{MODEL} is missing: build the model first")
    return run_figures([MODEL, *arguments], expected, log=bench.dir / f"model_{name}.log")


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def parse(argv):
    parser = argparse.ArgumentParser(prog="loop")
    parser.add_argument("--n", type=int, default=None)
    parser.add_argument("--whole", action="store_true",
                        help="the whole 60-cycle transistor loop instead of the settling and step runs")
    parser.add_argument("--models", default="",
                        help="dividers replaced by behavioural models in the whole loop, e.g. prescaler,counter")
    parser.add_argument("--cycles", type=int, default=None, help="cycles of the whole loop (60) or the step run (13)")
    parser.add_argument("--start-gear", type=int, default=START_GEAR)
    parser.add_argument("--gear-cycles", type=int, default=GEAR_MIN_CYCLES)
    parser.add_argument("--gear5-kp", type=int, default=GEAR5_KP_SELECT, choices=(0, 1))
    parser.add_argument("--ki", default=",".join(str(KI_CODES[gear]) for gear in range(3, 6)),
                        help="Ki codes of gears 3, 4 and 5")
    parser.add_argument("--phase-error", type=float, default=None,
                        help="start of the whole loop (15) or step of the step run (50), ps")
    parser.add_argument("--preset-offset", type=float, default=0.0,
                        help="fine units added to the preset after the probe, for trials of a preset error")
    parser.add_argument("--cosim", default=str(COSIM), help="logic library, for trials of other builds")
    options = parser.parse_args(argv)
    options.models = {name for name in options.models.split(",") if name}
    unknown = options.models - set(CELLS)
    if unknown:
        fail(f"no behavioural model of {', '.join(sorted(unknown))}")
    if options.models and not options.whole:
        fail("behavioural blocks are for trials of the whole loop (--whole)")
    if options.models & {"dco", "bias"}:
        fail("the behavioural DCO is the settling run's, fitted at the corner; the whole loop keeps the transistor "
             "DCO and bias")
    codes = options.ki.split(",")
    if len(codes) != 3 or not all(code.isdigit() for code in codes):
        fail(f"--ki needs three codes for gears 3, 4 and 5, not '{options.ki}'")
    options.ki_codes = {**KI_CODES, **{gear: int(code) for gear, code in zip((3, 4, 5), codes)}}
    options.model_dco = {}
    if options.cycles is None:
        options.cycles = CYCLES if options.whole else STEP_CYCLES
    if options.phase_error is None:
        options.phase_error = (PHASE_ERROR if options.whole else STEP_ERROR) * 1e12
    options.release = RELEASE if options.whole else STEP_RELEASE
    return options


def probe(bench, options, preset, divide, target, name="probe"):
    """The loop deck with the logic held at its presets (no reference edges after the start pulse).

    It gives the DCO's frequency with the loop's own loads, which corrects the fine preset, the divider
    edge before the first decision, which places the reference, the drift with the codes held and the rail
    and bias nets at its end. The DCO bench interpolates the fine code linearly in period and loads the DCO
    with an inverter, so its preset was 0.9 u off at tt.
    """
    release = options.release
    stop = release + DECISION_EDGE * REFERENCE_PERIOD + 1e-9
    step = STEP_SCALE * fit.dco_step(1 / target)
    deck = deck_text(bench, options, preset, divide, None, stop, step, record_state=True, release=release)
    outputs = ["wave.txt", "state.txt"]
    folder = bench.run_points([(name, deck, outputs)])[0]
    wave = folder / "wave.txt"
    running = bench.measure("freq", wave, "--signal", "v(div4)", "--level", bench.vdd / 2, "--from", release + 1e-9)
    frequency = 4 * running["freq_hz"]
    correction = (target / frequency - 1) / preset[3]
    if abs(correction) > 4:
        fail(f"the DCO in the loop is {correction:.1f} fine units from its bench preset")
    edges = bench.measure("edges", wave, "--signal", "v(div)", "--level", bench.vdd / 2, "--edge", "rise",
                          "--from", release + (DECISION_EDGE - 1) * REFERENCE_PERIOD + 0.3e-9)
    drift, _ = drift_per_cycle(bench.edge_times(wave, "v(div)"), release)

    # The divider edge moves with the corrected frequency, in proportion to its time from the release: the
    # sigma-delta adds the fraction of the word only once the logic runs, 2.9 ns after the release (tt).
    division = release + (edges["edge_0"] - release) * frequency / target
    initial = dict(preset[2])
    settled = settled_state(folder / "state.txt")
    initial.update(settled)
    initial["xdco.n2"] = settled["xdco.vr"]
    corrected = (preset[0], preset[1] + correction + options.preset_offset, initial, *preset[3:])
    note(f"{name}: DCO at {frequency / 1e9:.5f} GHz, fine corrected by {correction:+.3f} to {corrected[1]:.3f}"
         f"{f' (offset {options.preset_offset:+.3f})' if options.preset_offset else ''}; divider edge "
         f"{edges['edge_0'] * 1e9:.4f} ns, expected {division * 1e9:.4f} ns; drift with the codes held "
         f"{drift * 1e12:.3f} ps a cycle")
    return {"preset": corrected, "code": preset[1], "frequency": frequency, "division": division, "drift": drift,
            "step": step}


def step_run(bench, options, probed, divide, target):
    """Every block on transistors from lock at the corrected codes, with a phase step at the first decision."""
    preset = probed["preset"]
    registers = step_registers(options, preset, divide)
    first_decision = probed["division"] - options.phase_error * 1e-12
    stop = first_decision + (options.cycles + 0.25) * REFERENCE_PERIOD
    deck = deck_text(bench, options, preset, divide, first_decision, stop, probed["step"], registers=registers,
                     release=options.release)
    folder = bench.run_points([("step", deck, ["wave.txt"])])[0]
    wave = folder / "wave.txt"

    level = bench.vdd / 2
    phase = bench.measure("phase", wave, "--ref", "v(ref)", "--div", "v(div)", "--level", level,
                          "--from", first_decision - REFERENCE_PERIOD / 4, "--last", options.cycles,
                          "--series", folder / "phase.csv")
    rows = step_cycles(bench.edge_times(wave, "v(ref)"), bench.edge_times(wave, "v(div)"),
                       bench.edge_times(wave, "v(div4)"), level_reader(wave, "v(early)", level), first_decision,
                       options.cycles, 1 / target)
    errors = [float(line.split(",")[-1]) for line in (folder / "phase.csv").read_text().splitlines()[1:]]
    for row, error in zip(rows, errors):
        period = "     -" if row["period"] is None else f"{(row['period'] * target - 1) * 100:+.4f} %"
        verdict = {None: "not judged", True: "right", False: "WRONG"}[row["right"]]
        note(f"cycle {row['cycle']:2d}: error {error * 1e12:+7.2f} ps, divider rises {row['count']}, "
             f"early {row['early']}, DCO period {period} from N f_ref, {verdict}")
    supply = bench.measure("average", wave, "--signal", "i(vsupply)", "--clock", "v(ref)", "--level", level,
                           "--from", first_decision - REFERENCE_PERIOD / 4)
    passed = step_verdict(rows, probed["drift"])
    return {"registers": registers, "rows": rows, "phase": phase, "series": folder / "phase.csv",
            "passed": passed, "power": -supply["mean"] * bench.vdd}


def whole_run(bench, options, probed, divide):
    """The 60-cycle loop from ACQUIRE with a starting phase error."""
    preset = probed["preset"]
    first_decision = probed["division"] - options.phase_error * 1e-12
    stop = first_decision + options.cycles * REFERENCE_PERIOD + 0.5e-9
    folder = bench.run_points([("loop", deck_text(bench, options, preset, divide, first_decision, stop,
                                                  probed["step"]), ["wave.txt"])])[0]
    wave = folder / "wave.txt"
    level = bench.vdd / 2

    window_start = first_decision + (options.cycles - LAST) * REFERENCE_PERIOD - REFERENCE_PERIOD / 2
    phase = bench.measure("phase", wave, "--ref", "v(ref)", "--div", "v(div)", "--level", level,
                          "--from", first_decision - REFERENCE_PERIOD / 4, "--last", LAST,
                          "--series", folder / "phase.csv")
    lock_falls = bench.measure("count", wave, "--signal", "v(lock)", "--level", level, "--edge", "fall",
                               "--from", window_start)
    lock_rises = bench.measure("count", wave, "--signal", "v(lock)", "--level", level, "--edge", "rise",
                               "--to", window_start)
    lock_held = lock_rises["count"] >= 1 and lock_falls["count"] == 0
    if bench.measure("count", wave, "--signal", "v(lock)", "--level", level, "--edge", "rise")["count"]:
        rise = bench.measure("edges", wave, "--signal", "v(lock)", "--level", level, "--edge", "rise")
        note(f"lock rises at cycle {(rise['edge_0'] - first_decision) / REFERENCE_PERIOD:.1f} of {options.cycles}")
    worst = phase["phase_error_max_abs_s"]
    locked = phase["slips"] == 0 and lock_held and worst < LOCK_ERROR_LIMIT
    note(f"slips {phase['slips']:g}, lock held {lock_held}, worst error {worst * 1e12:.2f} ps")
    supply = bench.measure("average", wave, "--signal", "i(vsupply)", "--clock", "v(ref)", "--level", level,
                           "--from", window_start)
    return {"registers": loop_registers(options, preset, divide), "phase": phase, "series": folder / "phase.csv",
            "locked": locked, "power": -supply["mean"] * bench.vdd}


def compare_model(bench, dco_fit, values, comments, probed, target, run, divide):
    """The model from the run's own start, compared on the phase-step response."""
    # The fit's DCO carries an inverter load and the loop's the prescaler, and the probe measured the
    # difference at its code (0.35 u at ss), so the model's periods take the probe's scale. The probe holds
    # the whole code nearest the fit's preset, so the scale is taken there and not at the target.
    scale = probe_scale(dco_fit.table, probed["preset"][0], probed["code"], probed["frequency"])
    parameters = model_parameters(bench, dco_fit, values, comments, scale)
    arguments = model_arguments(run["registers"], divide, run["phase"]["first_error_s"], int(run["phase"]["cycles"]))
    series = bench.dir / "model_series.csv"
    stepped = run_model(bench, "step", [arguments[0], "--params", parameters, *arguments[1:], "--series", series],
                        ("first_error_ps",))
    agreement = run_model(bench, "compare", ["compare", "--model", series, "--transistor", run["series"]],
                          ("model_error_pct", "first_reversal", "compared_cycles"))
    note(f"model from {stepped['first_error_ps']:.3f} ps: {agreement['model_error_pct']:.2f} % of the step over "
         f"{agreement['compared_cycles']:g} cycles, first reversal at cycle {agreement['first_reversal']:g}")
    for line in unjudged_parts((bench.dir / "model_compare.log").read_text()):
        note(f"model limit cycle {line}")
    return agreement


def unjudged_parts(log):
    """The comparison's lines for limit-cycle parts that could not be judged, which gate nothing."""
    return [line for line in log.splitlines() if line.startswith("not judged: ")]


def settle_registers(options, preset, divide):
    return loop_registers(options, preset, divide, start_state=STATE_ACQUIRE, start_gear=START_GEAR)


def main(corner=None, workers=None, argv=()):
    options = parse(list(argv))
    # the loop deck's cells, and the spine's for its power run
    cells = [cell for cell in CELLS if cell not in options.models]
    bench = Bench("loop", cells + [cell for cell in spine_path.CELLS if cell not in cells], corner=corner,
                  workers=workers)
    divide = options.n if options.n is not None else DIVIDE.get(bench.corner, 20)
    if divide not in N_SELECT:
        fail(f"N = {divide} is not a ratio of the counter (16, 20 or 24)")
    if not Path(options.cosim).is_file():
        fail(f"{options.cosim} is missing: build it with 'make cosim'")
    target = divide * REFERENCE_HZ
    note(f"loop at {bench.corner}: N = {divide}, {target / 1e9:.2f} GHz, "
         f"{'whole loop' if options.whole else 'settling and step runs'}, models: {sorted(options.models) or 'none'}")

    # The fit's preset is closer than the DCO bench's (which needed +0.92 and +1.18 u at tt and ss), so the
    # transistor loop takes its preset from the fit; the probe corrects the rest and places the reference.
    fitted_values = None
    if options.models:
        preset = dco.loop_preset(bench, target)
    else:
        dco_fit, fitted_values, comments = fitted_model(bench, target)
        preset = dco_fit.preset(target)
    fitted = cpu_minutes()
    note(f"preset band {preset[0]}, fine {preset[1]:.3f}, {fitted:.1f} CPU-minutes so far")

    # The settling run and the detector copies need only the fits and the divider timing, so they start beside
    # the probes. The copies take the settling run's div and div_b edges, so that the seeds' offset changes apply
    # to the detector as the settling run drives it.
    if not options.whole:
        import detector_seeds
        import settle
        timing = settle.divider_fit(bench, divide)
        settled = fit.ThreadResult(settle.settling_run, bench, settle_registers(options, preset, divide), divide,
                                   dco_fit, PHASE_ERROR, CYCLES, timing)
        seeded = fit.ThreadResult(detector_seeds.Seeds(bench, timing, divide).run)

    # The probe holds a whole fine code, so that the sigma-delta stays off and each divider period shows the
    # settling alone. A fractional word moved single periods by up to 0.39 ps at tt.
    held = (preset[0], float(round(preset[1])), *preset[2:])
    probed = probe(bench, options, held, divide, target)

    # the spine's own supply power at 2.5 GHz, in a short run beside the loop's runs
    spine_power = fit.ThreadResult(spine_path.supply_power, bench)
    if options.whole:
        run = whole_run(bench, options, probed, divide)
        spine_mw = spine_power.result()
        figure("locked", 1 if run["locked"] else 0)
        figure("phase_error_ps", run["phase"]["phase_error_s"] * 1e12)
        figure("phase_error_max_ps", run["phase"]["phase_error_max_abs_s"] * 1e12)
        figure("slips", run["phase"]["slips"])
    else:
        run = step_run(bench, options, probed, divide, target)
        spine_mw = spine_power.result()
        settling = settled.result()
        note(f"settling run: lock from cycle {settling['lock_cycle']}, slips {settling['slips']:g}, worst "
             f"{settling['phase_error_max_abs_s'] * 1e12:.2f} ps, {settling['cpu_minutes']:.1f} CPU-minutes")
        seeds = seeded.result()
        mean = settling["phase_error_s"]
        worst = detector_seeds.worst_change(mean, seeds.changes.values())
        note(f"detector copies: nominal balance at div - ref = {seeds.nominal * 1e12:+.3f} ps with the settling run's "
             f"edges, {(seeds.nominal - fitted_values['detector_offset_s']) * 1e12:+.3f} ps from the fit with the "
             f"counter's own; widest overlap {max(found['window'] for found in seeds.found.values()) * 1e12:.3f} ps; "
             f"sigma dVt {fit.SIGMA_VT * 1e3:g} mV / sqrt(nfin * nf); {seeds.cpu_minutes:.2f} CPU-minutes")
        judged = [row for row in run["rows"] if row["right"] is not None]
        figure("locked", 1 if run["passed"] and settling["locked"] else 0)
        figure("phase_error_ps", (mean + worst) * 1e12)
        figure("phase_error_mean_ps", mean * 1e12)
        figure("detector_offset_ps", seeds.nominal * 1e12)
        for seed in fit.SEEDS:
            figure(f"detector_seed_{seed}_ps", seeds.found[seed]["offset"] * 1e12)
        figure("detector_worst_change_ps", worst * 1e12)
        figure("detector_resolution_ps", detector_seeds.RESOLUTION * 1e12)
        figure("phase_error_max_ps", settling["phase_error_max_abs_s"] * 1e12)
        figure("slips", settling["slips"])
        figure("settle_locked", settling["locked"])
        figure("step_passed", 1 if run["passed"] else 0)
        figure("step_windows_one_edge", sum(row["count"] == 1 for row in run["rows"]))
        figure("step_windows", len(run["rows"]))
        figure("step_right_sign", sum(bool(row["right"]) for row in judged))
        figure("step_judged", len(judged))
        figure("drift_ps", probed["drift"] * 1e12)
    ran = cpu_minutes()

    figure("power_mw", run["power"] * 1e3 + spine_mw)
    figure("pll_power_mw", run["power"] * 1e3)
    figure("spine_power_mw", spine_mw)
    figure("transistors", count_transistors(bench.netlist.read_text(), cells))

    if fitted_values is None:
        note("behavioural blocks in the loop, so the model was neither fitted nor compared")
        return
    agreement = compare_model(bench, dco_fit, fitted_values, comments, probed, target, run, divide)
    done = cpu_minutes()

    # the probe and the detector copies by their own runs' CPU, because other runs go on beside them
    probe_cpu = bench.point_cpu["probe"] / 60
    parts = [("fit and preset", fitted), ("probe", probe_cpu)]
    if options.whole:
        parts.append(("loop run", ran - fitted - probe_cpu))
    else:
        parts += [("step, settling and spine runs", ran - fitted - probe_cpu - seeds.cpu_minutes),
                  ("detector copies", seeds.cpu_minutes)]
    parts.append(("model", done - ran))
    note("CPU-minutes: " + ", ".join(f"{name} {minutes:.2f}" for name, minutes in parts) + f", in all {done:.2f}")
    figure("model_error_pct", agreement["model_error_pct"])
    figure("model_first_reversal", agreement["first_reversal"])
    limit_cycle = {"peak to peak": "model_error_peak_to_peak_pct", "reversal interval": "model_error_reversal_pct"}
    for name, part in limit_cycle.items():
        if part in agreement:
            note(f"model limit cycle, {name}: {agreement[part]:.1f} % (information, gates nothing)")
