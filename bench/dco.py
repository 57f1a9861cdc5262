"""DCO tuning table: every band at both ends of the fine bank, and mid fine at three supplies."""

import csv
import resource
from concurrent.futures import ThreadPoolExecutor

from common import Bench, fail, figure, note

CELLS = ["dco", "bias"]
BANDS = 32
FINE_MAX = 63
FINE_MID = 31
SUPPLIES = {"low": -0.01, "nominal": 0.0, "high": 0.01}
ANCHORS = (0, 16, 31)

SOURCE_OHMS = "{500*rscale}"
BIAS_STOP = 250e-9
KICK_SETTLE = 0.5e-9
WINDOW = 2.0e-9
STEPS_PER_PERIOD = 100
RUNS = 4

# The rail relaxes with a time constant of about 8 ns and the frequency moves 3.6 %/V with its
# voltage (tt). With halves 1 ns apart, a drift of 8 uV leaves the rail within 60 uV of its settled
# value, which is 0.02 % of frequency: an eighth of a fine step at 5 GHz, and about the systematic
# error of integrating 100 steps a period.
DRIFT_LIMIT = 8e-6
RAIL_TAU = 8e-9

FINDER_STOP = 30e-9
FINDER_WINDOWS = (6e-9, 14e-9, 22e-9, 30e-9)

RIPPLE_PEAK = 7e-3
RIPPLE_HZ = 100e6
RIPPLE_PERIODS = 2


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


class Sweep:
    """DCO points with the bias connected, each started from a preset rail."""

    def __init__(self, bench, prefix=""):
        self.bench = bench
        self.prefix = prefix
        netlist = bench.netlist.read_text()
        self.bias_nets = local_nets(netlist, "bias")
        self.dco_nets = local_nets(netlist, "dco")
        self.bias = {}
        self.cpu = 0.0
        self.slope = -(WINDOW / 2) / RAIL_TAU
        self.slopes = []

    def supply(self, name):
        return self.bench.vdd * (1 + SUPPLIES[name])

    def bias_point(self, names):
        """Bias alone from the unpowered state; its settled nodes preset every DCO run."""
        points = []
        for name in names:
            body = "\n".join([
                f"vsupply vdd 0 pwl(0 0 10n {{vdd}})",
                f"ven en_drive 0 pwl(0 0 20n 0 {20e-9 + 15e-12:.6e} {{vdd}})",
                f"ren en_drive en {SOURCE_OHMS}",
                "xbias vdd 0 en vbp bias",
                f".tran 10p {BIAS_STOP:g}",
                ".control",
                "run",
                f"meas tran vbp_final find v(vbp) at={BIAS_STOP - 1e-9:g}",
                *[f"meas tran {net}_final find v(xbias.{net}) at={BIAS_STOP - 1e-9:g}" for net in self.bias_nets],
                ".endc",
            ])
            deck = self.bench.deck(f"dco bench, bias operating point at {name} supply", body, vdd=self.supply(name))
            points.append((f"{self.prefix}bias_{name}", deck, []))
        folders = self.bench.run_points(points)
        for name, folder in zip(names, folders):
            log = folder / "run.log"
            values = {"vbp": self.bench.meas_value(log, "vbp_final")}
            for net in self.bias_nets:
                values[f"xbias.{net}"] = self.bench.meas_value(log, f"{net}_final")
            self.bias[name] = values

    def deck(self, band, fine, supply, rail, period, stop, ripple=False):
        vdd = self.supply(supply)
        codes = code_levels(band, fine)
        source = "vsupply vdd 0 {vdd}"
        if ripple:
            source = f"vsupply vdd 0 sin({{vdd}} {RIPPLE_PEAK:g} {RIPPLE_HZ:g})"
        lines = [source, "ven en_drive 0 {vdd}", f"ren en_drive en {SOURCE_OHMS}"]
        for pin, level in codes.items():
            lines.append(f"vcode_{pin} {pin}_drive 0 {{{level}*vdd}}")
            lines.append(f"rcode_{pin} {pin}_drive {pin} {SOURCE_OHMS}")
        pins = " ".join([f"band{bit}" for bit in range(4, -1, -1)] + [f"fine{bit}" for bit in range(9, -1, -1)])
        initial = dict(self.bias[supply])
        guess = dco_state(self.dco_nets, codes, vdd, rail)
        for net in ("xdco.vr", "xdco.n1", "xdco.n2", "xdco.n3"):
            initial[net] = guess.pop(net)
        guess.update({pin: level * vdd for pin, level in codes.items()})
        guess.update({"out": vdd, "load": 0.0})
        step = min(2e-12, max(0.5e-12, period / STEPS_PER_PERIOD))
        lines += [
            "* Every other node gets its logic level as a first guess, so the operating point converges in one",
            "* Newton solve. Gmin stepping from a blank guess passes through singular matrices, because",
            "* switched-off MOS capacitors leave nodes without a DC path.",
            ".nodeset " + " ".join(f"v({node})={value:.7g}" for node, value in guess.items()),
            "xbias vdd 0 en vbp bias",
            f"xdco vdd 0 vbp {pins} dither out dco",
            "",
            "* prescaler clock input, on its own supply",
            "vload load_supply 0 {vdd}",
            "nload_n load out 0 0 nmos_lvt l=20n nfin=3",
            "nload_p load out load_supply load_supply pmos_lvt l=20n nfin=3",
            "cload load 0 {0.15f*wscale}",
            ".ic " + " ".join(f"v({node})={value:.7g}" for node, value in initial.items()),
            f".tran 1p {stop:.6e} 0 {step:.3e}",
            ".control",
            "save all @n.xdco.nhead[ids] @n.xdco.nhead[vth]",
            "run",
            "wrdata wave.txt v(out) v(xdco.vr) v(vbp) i(vsupply) @n.xdco.nhead[ids] @n.xdco.nhead[vth]",
            ".endc",
        ]
        title = f"dco bench, band {band} fine {fine} at {supply} supply"
        return self.bench.deck(title, "\n".join(lines), vdd=vdd)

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


def rail_finder(sweep):
    """One long run at mid band and nominal supply; the rail's settled value is extrapolated from three windows.

    This gives the anchors a first preset within a few millivolts, from which four runs are enough.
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
        return third
    return third - (third - second) ** 2 / curvature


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


def main(corner=None, workers=None, argv=()):
    bench = Bench("dco", CELLS, corner=corner, workers=workers)
    sweep = Sweep(bench)
    sweep.bias_point(list(SUPPLIES))
    anchors, rails, periods = anchor_sweep(sweep, list(SUPPLIES), fines=(0, FINE_MID, FINE_MAX))

    requests = {}
    for band in range(BANDS):
        for fine, supply in [(0, "nominal"), (FINE_MAX, "nominal")] + [(FINE_MID, supply) for supply in SUPPLIES]:
            if (band, fine, supply) not in anchors:
                requests[(band, fine, supply)] = (band, fine, supply, interpolate(rails[(fine, supply)], band),
                                                  interpolate(periods[(fine, supply)], band))
    top = (BANDS - 1, FINE_MAX, "nominal")
    results = dict(anchors)
    results.update(sweep.run(requests, power=True))
    if len(results) != BANDS * 5:
        fail(f"{len(results)} points settled, {BANDS * 5} expected")

    frequency = {key: value["freq"] for key, value in results.items()}
    low = [frequency[(band, 0, "nominal")] for band in range(BANDS)]
    high = [frequency[(band, FINE_MAX, "nominal")] for band in range(BANDS)]
    middle = [frequency[(band, FINE_MID, "nominal")] for band in range(BANDS)]

    with open(bench.dir / "dco_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fine", "supply", "freq_hz"])
        for (band, fine, supply), value in sorted(frequency.items()):
            writer.writerow([band, fine, f"{sweep.supply(supply):.6g}", f"{value:.9g}"])

    overlaps = [100 * (high[band] - low[band + 1]) / low[band + 1] for band in range(BANDS - 1)
                if high[band] >= 4.0e9 and low[band] <= 6.0e9 and high[band + 1] >= 4.0e9 and low[band + 1] <= 6.0e9]
    if not overlaps:
        fail("no adjacent bands meet 4.0 to 6.0 GHz")

    pushing = [100 * abs(frequency[(band, FINE_MID, "high")] - frequency[(band, FINE_MID, "low")])
               / frequency[(band, FINE_MID, "nominal")] / 2 for band in range(BANDS)]

    # band steps are equal in capacitance, so DNL is taken on the period
    dnl = 0.0
    for edge in (low, high):
        period = [1 / value for value in edge]
        step = (period[0] - period[-1]) / (BANDS - 1)
        dnl = max([dnl] + [abs((period[band] - period[band + 1]) / step - 1) for band in range(BANDS - 1)])

    centre = min(range(BANDS), key=lambda band: abs(middle[band] - 5e9))
    if "power" not in results[(centre, FINE_MID, "nominal")]:
        results.update(sweep.run({(centre, FINE_MID, "nominal"): (
            centre, FINE_MID, "nominal", results[(centre, FINE_MID, "nominal")]["preset"], 1 / middle[centre])},
            power=True))
    power = results[(centre, FINE_MID, "nominal")]["power"]
    fine_lsb = 100 * ((high[centre] / low[centre]) ** (1 / FINE_MAX) - 1)
    ripple = ripple_point(sweep, results[(16, FINE_MID, "nominal")]["preset"], 1 / middle[16])

    runs = sum(value["runs"] for value in results.values())
    note(f"dco at {bench.corner}: {len(results)} points, {runs} runs, {sweep.cpu / 60:.1f} CPU-minutes")
    note("band  fine0_ghz  fine31_ghz  fine63_ghz  pushing_pct")
    for band in range(BANDS):
        note(f"{band:4d}  {low[band] / 1e9:9.4f}  {middle[band] / 1e9:10.4f}  {high[band] / 1e9:10.4f}"
             f"  {pushing[band]:11.4f}")

    figure("fmin_ghz", low[0] / 1e9)
    figure("fmax_ghz", high[-1] / 1e9)
    figure("overlap_pct", min(overlaps))
    figure("pushing_pct", max(pushing))
    figure("band_dnl", dnl)
    figure("power_mw", power * 1e3)
    figure("fine_lsb_pct", fine_lsb)
    figure("header_margin_mv", results[top]["margin"] * 1e3)
    figure("pushing_ac_pct", ripple * 100 / (100 * RIPPLE_PEAK / bench.vdd))
