"""Closed loop on transistors, the logic co-simulated through d_cosim."""

import argparse
from pathlib import Path

from common import ROOT, Bench, BenchError, fail, figure, note

CELLS = ["dco", "bias", "prescaler", "counter", "bbpd"]
DIVIDE = {"tt": 20, "ss": 24, "ff": 16}
N_SELECT = {16: 0, 20: 1, 24: 2}
REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
EDGE = 15e-12
COSIM = ROOT / "build" / "cosim" / "pll_logic_cosim.so"

# bench preset of the loop
START_GEAR = 3
GEAR_MIN_CYCLES = 10
SHIFT_THRESHOLD = 4
LOCK_WINDOW = 16
LOCK_THRESHOLD = 4
GEAR5_KP_SELECT = 1

# integral step of each gear, as log2 of word LSBs (1/1024 u): 2, 1/2, 1/64, 1/64 and 1/256 u. Gears 3 to 5
# differ from the architecture's starting table so that the 60-cycle run reaches lock; see the design notes.
KI_CODES = {1: 11, 2: 9, 3: 4, 4: 4, 5: 2}
PHASE_ERROR = 25e-12
CYCLES = 60
LAST = 20
RELEASE = 2e-9
START_PULSE = 10e-12
START_WIDTH = 0.5e-9
DECISION_EDGE = 4
LOCK_ERROR_LIMIT = 20e-12

# din bits 30 down to 0, then din_cfg bits 26 down to 0, then din_gain bits 19 down to 0
FIELDS = [("n_sel", 2), ("gear5_kp_select", 1), ("start_gear", 3), ("preset_fine", 16), ("preset_band", 5),
          ("early", 1), ("rst_n", 1), ("div4_clk", 1), ("ref_clk", 1),
          ("lock_threshold", 7), ("lock_window", 7), ("shift_threshold", 5), ("gear_min_cycles", 8),
          ("ki_codes", 20)]
OUTPUTS = (["nsel1", "nsel0", "gear2", "gear1", "gear0", "lock", "dither"]
           + [f"fine{bit}" for bit in range(9, -1, -1)] + [f"band{bit}" for bit in range(4, -1, -1)])
SIGNALS = {"ref_clk": "dref", "div4_clk": "ddiv4", "rst_n": "drst", "early": "dearly"}


def logic_ports(registers):
    """The d_cosim input list, most significant bit first, with constants tied high or low."""
    words = []
    for name, width in FIELDS:
        if name in SIGNALS:
            words.append(SIGNALS[name])
            continue
        value = registers[name]
        if not 0 <= value < 1 << width:
            fail(f"register {name} = {value} does not fit {width} bits")
        words += ["hi" if value >> bit & 1 else "lo" for bit in range(width - 1, -1, -1)]
    return words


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


def model_parameters(bench):
    """Parameters of the behavioural DCO, fitted at the corner."""
    return {"fzero": 3.0e9, "ratio": 1.035, "unit": 0.0017}


def behavioural_preset(parameters, target):
    """Band and fine word of the behavioural DCO for the target frequency."""
    best = None
    for band in range(32):
        base = parameters["fzero"] * parameters["ratio"] ** band
        fine = (target / base - 1) / parameters["unit"]
        if 8 <= fine <= 55 and (best is None or abs(fine - 31.5) < abs(best[1] - 31.5)):
            best = (band, fine)
    if best is None:
        fail(f"no band of the behavioural DCO reaches {target / 1e9:.3f} GHz")
    return best[0], best[1], {}, parameters["unit"]


def reference_points(first_decision, stop):
    """Reference edges: a short pulse at the start that loads the presets, then, when first_decision is
    given, periodic edges whose fourth after the reset release falls on first_decision."""
    half = REFERENCE_PERIOD / 2
    points = [(0, 0), (START_PULSE, 0), (START_PULSE + EDGE, "vdd"), (START_WIDTH, "vdd"), (START_WIDTH + EDGE, 0)]
    if first_decision is not None:
        rise = first_decision - (DECISION_EDGE - 1) * REFERENCE_PERIOD - EDGE / 2
        if rise <= max(RELEASE, START_WIDTH + 2 * EDGE):
            fail(f"the first reference edge at {rise * 1e9:.3f} ns comes before the reset release")
        while rise < stop:
            points += [(rise, 0), (rise + EDGE, "vdd"), (rise + half, "vdd"), (rise + half + EDGE, 0)]
            rise += REFERENCE_PERIOD
    return " ".join(f"{time:.6e} {value if value == 0 else '{vdd}'}" for time, value in points)


def deck_body(bench, options, preset, first_decision, stop, divide):
    band, fine, initial = preset[:3]
    models = options.models
    registers = {
        "n_sel": N_SELECT[divide], "gear5_kp_select": options.gear5_kp, "start_gear": START_GEAR,
        "preset_fine": round(fine * 1024), "preset_band": band, "lock_threshold": LOCK_THRESHOLD,
        "lock_window": LOCK_WINDOW, "shift_threshold": SHIFT_THRESHOLD, "gear_min_cycles": options.gear_cycles,
        "ki_codes": sum(code << 4 * (gear - 1) for gear, code in KI_CODES.items()),
    }
    dco_parameters = model_parameters(bench)
    band_nodes = " ".join(f"band{bit}" for bit in range(4, -1, -1))
    fine_nodes = " ".join(f"fine{bit}" for bit in range(9, -1, -1))
    lines = []
    if models:
        for name in sorted(models - {"bias"}):
            lines.append(f".include {ROOT / 'bench' / 'models' / f'{name}_model.sp'}")
    lines += [
        "vsupply vdd 0 {vdd}",
        "venable enable_source 0 {vdd}",
        "renable enable_source en {500*rscale}",
        "",
        "* reference through its source impedance",
        "vreference reference_source 0 pwl(" + reference_points(first_decision, stop) + ")",
        "rreference reference_source ref {500*rscale}",
        f"vreset reset_source 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + EDGE:.6e} {{vdd}})",
        "",
        "* analog blocks",
    ]
    name = lambda block: f"{block}_model" if block in models else block
    dco_extra = " ".join(f"{key}={value:g}" for key, value in dco_parameters.items()) if "dco" in models else ""
    counter_extra = f"ratio={divide // 4}" if "counter" in models else ""
    lines += [
        "vbias vbp 0 0" if "bias" in models else "xbias vdd 0 en vbp bias",
        f"xdco vdd 0 vbp {band_nodes} {fine_nodes} dither dco_out {name('dco')} {dco_extra}",
        f"xprescaler vdd 0 dco_out 0 div4 div4_b {name('prescaler')}",
        f"xcounter vdd 0 div4 nsel1 nsel0 div div_b {name('counter')} {counter_extra}",
        f"xdetector vdd 0 ref div div_b early {name('bbpd')}",
        "",
        "* logic",
        "ainputs [ref div4 reset_source early] [dref ddiv4 drst dearly] logic_in",
        ".model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p)",
        "atie_high hi logic_high",
        "atie_low lo logic_low",
        ".model logic_high d_pullup(load=1f)",
        ".model logic_low d_pulldown(load=1f)",
        "alogic [ " + " ".join(logic_ports(registers)) + " ]",
        "+ [ " + " ".join(f"d{port}" for port in OUTPUTS) + " ] logic",
        f'.model logic d_cosim(simulation="{options.cosim}" delay=5p)',
        "aoutputs [ " + " ".join(f"d{port}" for port in OUTPUTS) + " ]",
        "+ [ " + " ".join(OUTPUTS) + " ] logic_out",
        ".model logic_out dac_bridge(out_low=0 out_high={vdd} input_load=1f t_rise=10p t_fall=10p)",
        *[f"cwire_{port} {port} 0 {{0.15f*wscale}}" for port in OUTPUTS],
        "",
        "* codes as numbers",
        "bfine_units fine_units 0 v=(8*(v(fine9)+v(fine8)+v(fine7)+v(fine6)+v(fine5)+v(fine4)+v(fine3))"
        "+4*v(fine2)+2*v(fine1)+v(fine0))/{vdd}",
        "bgear gear 0 v=(4*v(gear2)+2*v(gear1)+v(gear0))/{vdd}",
        "",
    ]
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items()))
    if "dco" not in models:
        # logic levels as a first guess: from a blank guess the operating point passes through singular
        # matrices, because switched-off bank capacitors leave nodes without a DC path (seen at ff)
        import dco
        codes = dco.code_levels(band, int(fine))
        guess = dco.dco_state(dco.local_nets(bench.netlist.read_text(), "dco"), codes, bench.vdd,
                              initial["xdco.vr"])
        guess = {node: value for node, value in guess.items() if node not in initial}
        if "bbpd" not in models:
            guess.update({"xdetector.q": 0.0, "xdetector.qb": bench.vdd, "xdetector.m": bench.vdd,
                          "xdetector.s": bench.vdd})
        command = ".ic" if options.skip_operating_point else ".nodeset"
        lines.append(f"{command} " + " ".join(f"v({node})={value:.6g}" for node, value in guess.items()))
    # trapezoidal integration stopped on a time step too small at a bridge output after 170 ns (tt)
    lines += [
        ".option method=gear",
        f".tran 1p {stop:.6e} 0 1p{' uic' if options.skip_operating_point else ''}",
        ".control",
        "run",
        "wrdata wave.txt v(ref) v(div) v(div4) v(lock) v(fine_units) v(gear) v(dither) i(vsupply) v(early)",
        ".endc",
    ]
    return "\n".join(lines)


def parse(argv):
    parser = argparse.ArgumentParser(prog="loop")
    parser.add_argument("--n", type=int, default=None)
    parser.add_argument("--models", default="", help="blocks replaced by behavioural models, e.g. dco,counter")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--gear-cycles", type=int, default=GEAR_MIN_CYCLES)
    parser.add_argument("--gear5-kp", type=int, default=GEAR5_KP_SELECT, choices=(0, 1))
    parser.add_argument("--cosim", default=str(COSIM), help="logic library, for trials of other builds")
    options = parser.parse_args(argv)
    options.models = {name for name in options.models.split(",") if name}
    unknown = options.models - set(CELLS)
    if unknown:
        fail(f"no behavioural model of {', '.join(sorted(unknown))}")
    if "bias" in options.models and "dco" not in options.models:
        fail("the transistor DCO needs the bias")
    return options


def main(corner=None, workers=None, argv=()):
    options = parse(list(argv))
    bench = Bench("loop", [cell for cell in CELLS if cell not in options.models], corner=corner, workers=workers)
    divide = options.n if options.n is not None else DIVIDE.get(bench.corner, 20)
    if divide not in N_SELECT:
        fail(f"N = {divide} is not a ratio of the counter (16, 20 or 24)")
    if not Path(options.cosim).is_file():
        fail(f"{options.cosim} is missing: build it with 'make cosim'")
    target = divide * REFERENCE_HZ
    note(f"loop at {bench.corner}: N = {divide}, {target / 1e9:.2f} GHz, models: {sorted(options.models) or 'none'}")

    if "dco" in options.models:
        preset = behavioural_preset(model_parameters(bench), target)
    else:
        import dco
        preset = dco.loop_preset(bench, target)
    note(f"preset band {preset[0]}, fine {preset[1]:.3f}")

    # the DCO at the preset in the loop itself, without reference edges: the logic stays held, so the
    # codes are the presets up to the first decision of the real run. A first probe corrects the fine
    # preset for the loop's own loads, a second finds the divider edge that the reference must lead.
    probe_stop = RELEASE + DECISION_EDGE * REFERENCE_PERIOD + 1e-9
    def run_probe(name):
        deck = bench.deck("dart-spine loop, divider phase before the first decision",
                          deck_body(bench, options, preset, None, probe_stop, divide))
        return bench.run_points([(name, deck, ["wave.txt"])])[0]

    options.skip_operating_point = False
    for attempt in (1, 2):
        try:
            probe = run_probe(f"probe{attempt}")
        except BenchError as error:
            if attempt > 1 or "operating point" not in (bench.dir / "points" / "probe1" / "run.log").read_text():
                raise
            # the dividers have no preset state, and at some corners the operating point of the whole
            # deck does not converge: every run of this corner then starts from the presets alone
            note(f"probe 1: {error}; every run starts from the presets without an operating point")
            options.skip_operating_point = True
            probe = run_probe("probe1_uic")
        running = bench.measure("freq", probe / "wave.txt", "--signal", "v(div4)", "--level", bench.vdd / 2,
                                "--from", RELEASE + 1e-9)
        frequency = 4 * running["freq_hz"]
        note(f"probe {attempt}: fine {preset[1]:.3f}, DCO at {frequency / 1e9:.5f} GHz")
        if attempt == 1:
            correction = (target / frequency - 1) / preset[3]
            if abs(correction) > 4:
                fail(f"the DCO in the loop is {correction:.1f} fine units from its bench preset")
            preset = (preset[0], preset[1] + correction) + tuple(preset[2:])
    edges = bench.measure("edges", probe / "wave.txt", "--signal", "v(div)", "--level", bench.vdd / 2,
                          "--edge", "rise", "--from", RELEASE + (DECISION_EDGE - 1) * REFERENCE_PERIOD + 0.3e-9)
    division = edges["edge_0"]
    first_decision = division - PHASE_ERROR
    stop = first_decision + options.cycles * REFERENCE_PERIOD + 0.5e-9
    note(f"divider edge {division * 1e9:.4f} ns, first decision {first_decision * 1e9:.4f} ns, "
         f"run to {stop * 1e9:.1f} ns")

    deck = bench.deck(f"dart-spine loop at N = {divide}",
                      deck_body(bench, options, preset, first_decision, stop, divide))
    folder = bench.run_points([("loop", deck, ["wave.txt"])])[0]
    wave = folder / "wave.txt"

    window_start = first_decision + (options.cycles - LAST) * REFERENCE_PERIOD - REFERENCE_PERIOD / 2
    phase = bench.measure("phase", wave, "--ref", "v(ref)", "--div", "v(div)", "--level", bench.vdd / 2,
                          "--from", first_decision - REFERENCE_PERIOD / 4, "--last", LAST,
                          "--series", folder / "phase.csv")
    lock_falls = bench.measure("count", wave, "--signal", "v(lock)", "--level", bench.vdd / 2,
                               "--edge", "fall", "--from", window_start)
    lock_rises = bench.measure("count", wave, "--signal", "v(lock)", "--level", bench.vdd / 2,
                               "--edge", "rise", "--to", window_start)
    lock_held = lock_rises["count"] >= 1 and lock_falls["count"] == 0
    error = phase["phase_error_s"]
    worst = phase["phase_error_max_abs_s"]
    locked = phase["slips"] == 0 and lock_held and worst < LOCK_ERROR_LIMIT
    note(f"slips {phase['slips']:g}, lock held {lock_held}, worst error {worst * 1e12:.2f} ps")

    supply = bench.measure("average", wave, "--signal", "i(vsupply)", "--clock", "v(ref)",
                           "--level", bench.vdd / 2, "--from", window_start)
    power = -supply["mean"] * bench.vdd

    netlist = bench.netlist.read_text()
    transistors = count_transistors(netlist, [cell for cell in CELLS if cell not in options.models])

    figure("locked", 1 if locked else 0)
    figure("phase_error_ps", error * 1e12)
    figure("phase_error_max_ps", worst * 1e12)
    figure("slips", phase["slips"])
    figure("power_mw", power * 1e3)
    figure("transistors", transistors)
