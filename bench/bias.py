"""Bias start-up from the unpowered state, supply rejection of the DCO current, bias power, and the drop across Rf."""

from common import Bench, BenchError, fail, figure, note
from dco import FINE_MID, Sweep, fine_bits, rail_finder
from noise import device_sizes

CELLS = ["bias", "dco"]
START_BAND = 16
RAMP = 10e-9
ENABLE = 20e-9
EDGE = 15e-12
# the bypass opens up to 235 ns after en (ss), and the run shows vbp after that
STOP = 400e-9
FINAL = 20e-9
SETTLE_BAND = 0.01
# a running bias holds vbr far below the supply
STARTED = 0.15
STEP = 2e-12


def startup_deck(bench):
    """vdd ramps from zero and en rises after it; nothing is preset."""
    pins = " ".join([f"band{bit}" for bit in range(4, -1, -1)] + [f"fine{bit}" for bit in range(9, -1, -1)])
    codes = {f"band{bit}": START_BAND >> bit & 1 for bit in range(5)}
    codes.update(fine_bits(FINE_MID))
    codes["dither"] = 0
    ramp = f"pwl(0 0 {RAMP:g} {{vdd}})"
    lines = [
        f"vsupply vdd 0 {ramp}",
        f"vbias_supply vdd_bias 0 {ramp}",
        f"ven en_drive 0 pwl(0 0 {ENABLE:g} 0 {ENABLE + EDGE:g} {{vdd}})",
        "ren en_drive en {500*rscale}",
    ]
    for pin, level in codes.items():
        lines.append(f"vcode_{pin} {pin}_drive 0 {ramp if level else 0}")
        lines.append(f"rcode_{pin} {pin}_drive {pin} {{500*rscale}}")
    lines += [
        "* switched-off MOS capacitors make the plain first operating-point iteration singular",
        ".option noopiter",
        "xbias vdd_bias 0 en vbp bias",
        f"xdco vdd 0 vbp {pins} dither out dco",
        "",
        "* prescaler clock input",
        f"vload load_supply 0 {ramp}",
        "nload_n load out 0 0 nmos_lvt l=20n nfin=3",
        "nload_p load out load_supply load_supply pmos_lvt l=20n nfin=3",
        "cload load 0 {0.15f*wscale}",
        f".tran 1p {STOP:g} 0 {STEP:g}",
        ".control",
        "run",
        "wrdata wave.txt v(vbp) v(out) i(vbias_supply) v(xbias.vbr) v(xbias.byp) v(xbias.help)",
        f"meas tran vbp_final avg v(vbp) from={STOP - FINAL:g} to={STOP - STEP:g}",
        f"meas tran vbr_final avg v(xbias.vbr) from={STOP - FINAL:g} to={STOP - STEP:g}",
        f"meas tran bias_current avg i(vbias_supply) from={STOP - FINAL:g} to={STOP - STEP:g}",
        ".endc",
    ]
    return bench.deck(f"bias start-up at {bench.corner}", "\n".join(lines))


def crossings(bench, wave, level, start, signal="v(vbp)", edge="either"):
    arguments = [wave, "--signal", signal, "--level", level, "--edge", edge, "--from", start]
    if bench.measure("count", *arguments)["count"] == 0:
        return []
    edges = bench.measure("edges", *arguments)
    return [edges[f"edge_{index}"] for index in range(int(edges["count"]))]


def offset_deck(bench, preset, rail):
    """Bias held at its operating point, loaded by a copy of the dco header with its drain at the settled rail.

    The transient cannot show the drop across Rf, because vbp moves with a time constant of 160 us once
    the bypass has opened, so an operating point gives it.
    """
    length, fins = device_sizes(bench.netlist.read_text(), "Nhead")
    lines = [
        "vsupply vdd 0 {vdd}",
        "ven en_drive 0 {vdd}",
        "ren en_drive en {500*rscale}",
        "xbias vdd 0 en vbp bias",
        f"nheader rail vbp vdd vdd pmos_lvt l={length} nfin={fins}",
        f"vrail rail 0 {rail:.6g}",
        ".nodeset " + " ".join(f"v({net})={value:.6g}" for net, value in preset.items()),
        ".control",
        "op",
        "let gate_offset = v(vbp) - v(xbias.vbr)",
        "let regulated = v(xbias.vbr)",
        "print gate_offset",
        "print regulated",
        ".endc",
    ]
    return bench.deck(f"bias gate leakage offset at {bench.corner}", "\n".join(lines))


def main(corner=None, workers=None, argv=()):
    bench = Bench("bias", CELLS, corner=corner, workers=workers)
    folder = bench.run_points([("startup", startup_deck(bench), ["wave.txt"])])[0]
    wave = folder / "wave.txt"
    level = bench.vdd / 2

    try:
        oscillation = bench.measure("freq", wave, "--signal", "v(out)", "--level", level, "--from", STOP - FINAL)
        start_ok = 1 if oscillation["cycles"] >= 10 else 0
        note(f"dco at {oscillation['freq_hz'] / 1e9:.3f} GHz after start-up")
    except BenchError as error:
        note(f"no dco oscillation at the end of the start-up run: {error}")
        oscillation, start_ok = None, 0
    if not start_ok:
        figure("start_ok", start_ok)
        fail("the dco does not oscillate after start-up")

    final = bench.meas_value(folder / "run.log", "vbp_final")
    offset = final - bench.meas_value(folder / "run.log", "vbr_final")
    power = -bench.meas_value(folder / "run.log", "bias_current") * bench.vdd

    # the bypass opens on the last fall of byp, and the helper stage turns off on the last fall of help
    opening = crossings(bench, wave, level, ENABLE, "v(xbias.byp)", "fall")
    helper = crossings(bench, wave, level, ENABLE, "v(xbias.help)", "fall")
    if not opening or not helper:
        fail("the bias bypass does not open in the start-up run")
    if crossings(bench, wave, level, opening[-1] + EDGE, "v(xbias.byp)", "rise"):
        fail("the bias bypass closes again after it has opened")
    if opening[-1] >= STOP - FINAL:
        fail(f"the bias bypass opens at {opening[-1] * 1e9:.1f} ns, inside the final window")

    # vbp settles once it stays inside the band around its final value
    band = SETTLE_BAND * final
    last = max(crossings(bench, wave, final + band, ENABLE) + crossings(bench, wave, final - band, ENABLE) + [ENABLE])
    if last >= STOP - FINAL:
        fail(f"vbp still leaves the {SETTLE_BAND:.0%} band at {last * 1e9:.1f} ns")
    settle = last - ENABLE

    # supply rejection of the header current, with the rail preset and settled as in the dco bench
    sweep = Sweep(bench, prefix="rejection_")
    sweep.bias_point(["low", "nominal", "high"])
    guess = rail_finder(sweep)
    requests = {supply: (START_BAND, FINE_MID, supply, guess, 1 / 5e9) for supply in ("low", "nominal", "high")}
    results = sweep.run(requests, header=True)
    current = {supply: results[supply]["header"] for supply in results}
    rejection = 100 * (current["high"] - current["low"]) / current["nominal"] / 2

    # drop across Rf from the leakage on vbp, with the header loaded as in the nominal rejection run
    preset = dict(sweep.bias["nominal"])
    preset["vbp"] = preset["xbias.vbr"]
    point = bench.run_point("gate_offset", offset_deck(bench, preset, results["nominal"]["rail"]))
    gate_offset = bench.meas_value(point / "run.log", "gate_offset")
    if bench.vdd - bench.meas_value(point / "run.log", "regulated") < STARTED:
        fail("the offset operating point has the bias in its zero-current state")

    note(f"bias at {bench.corner}: vbp {final:.4f} V, header current {current['nominal'] * 1e3:.4f} mA, "
         f"{sweep.cpu / 60:.1f} CPU-minutes for the rejection runs")
    note(f"bypass open {(opening[-1] - ENABLE) * 1e9:.1f} ns and helper off {(helper[-1] - ENABLE) * 1e9:.1f} ns "
         f"after en, vbp - vbr {offset * 1e3:.3f} mV at the end of the start-up run")
    figure("settle_ns", settle * 1e9)
    figure("bypass_open_ns", (opening[-1] - ENABLE) * 1e9)
    figure("gate_offset_mv", gate_offset * 1e3)
    figure("start_ok", start_ok)
    figure("current_pushing_pct", rejection)
    figure("power_mw", power * 1e3)
