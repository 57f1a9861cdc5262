"""DCO frequency at fixed codes from -40 to 125 °C, against the fine range that the band search leaves."""

import math

from common import Bench, fail, figure, note
from dco import (ANCHORS, BANDS, FINE_MAX, FINE_MID, TABLE_LONGEST_STEP, TABLE_STEPS, Sweep, interpolate,
                 rail_finder, settled_rail)

CELLS = ["dco", "bias"]
REFERENCE = 25.0
COLD = -40.0
HOT = 125.0
TARGET = 5e9
RANGE_LEFT = 16


def fine_unit(low, high, units=FINE_MAX):
    """Relative frequency step of one fine unit, from one band's frequencies at fine 0 and at the top code."""
    if not (math.isfinite(low) and math.isfinite(high)) or not 0 < low < high:
        fail(f"fine ends {low:g} and {high:g} Hz give no fine unit")
    return (high / low) ** (1 / units) - 1


def drift(frequencies, unit):
    """Drift from the reference temperature to every other one, as (percent, fine units) by temperature."""
    if REFERENCE not in frequencies:
        fail(f"no frequency at the reference temperature of {REFERENCE:g} C")
    if not (math.isfinite(unit) and unit > 0):
        fail(f"fine unit {unit} is not positive")
    for temp, value in frequencies.items():
        if not (math.isfinite(value) and value > 0):
            fail(f"frequency {value} at {temp:g} C")
    reference = frequencies[REFERENCE]
    return {temp: (100 * (value / reference - 1), math.log(value / reference) / math.log1p(unit))
            for temp, value in frequencies.items() if temp != REFERENCE}


def span(drifts):
    """Fine units between the coldest and hottest reading, including the reference at zero."""
    if not drifts:
        fail("no drift to span")
    units = [0.0] + [value[1] for value in drifts.values()]
    if not all(math.isfinite(value) for value in units):
        fail(f"drift of {units} fine units")
    return max(units) - min(units)


def widening(worst, left=RANGE_LEFT):
    """Fine units the bank must gain so that the range left on either side covers the worst drift."""
    if not (math.isfinite(worst) and worst >= 0):
        fail(f"worst drift of {worst} fine units")
    return max(0.0, 2 * (worst - left))


def search(sweep, target):
    """The band whose mid fine lies nearest the target, and the integer fine code interpolated in it.

    Returns the band, the fine code and every settled point by (band, fine).
    """
    guess = rail_finder(sweep)
    note(f"rail finder at {sweep.temp:g} C: {guess:.5f} V")
    table = sweep.run({(band, FINE_MID): (band, FINE_MID, "nominal", guess, 1 / target) for band in ANCHORS})
    rails = {band: settled_rail(sweep, table[(band, FINE_MID)]) for band in ANCHORS}
    periods = {band: 1 / table[(band, FINE_MID)]["freq"] for band in ANCHORS}
    centre = min(range(BANDS), key=lambda band: abs(interpolate(periods, band) - 1 / target))

    # step towards the target until the mid-fine frequency of both neighbours lies farther from it
    band = centre
    for _ in range(BANDS):
        candidates = [index for index in (band - 1, band, band + 1) if 0 <= index < BANDS]
        table.update(sweep.run({(index, FINE_MID): (index, FINE_MID, "nominal", interpolate(rails, index),
                                                    interpolate(periods, index))
                                for index in candidates if (index, FINE_MID) not in table}))
        nearest = min(candidates, key=lambda index: abs(table[(index, FINE_MID)]["freq"] - target))
        if nearest == band:
            break
        band = nearest

    middle = table[(band, FINE_MID)]
    table.update(sweep.run({(band, fine): (band, fine, "nominal", settled_rail(sweep, middle), 1 / middle["freq"])
                            for fine in (0, FINE_MAX)}))
    low, high = table[(band, 0)]["freq"], table[(band, FINE_MAX)]["freq"]
    if not low <= target <= high:
        fail(f"{target / 1e9:.3f} GHz is outside band {band} ({low / 1e9:.4f} to {high / 1e9:.4f} GHz)")
    fine = round(FINE_MAX * (1 / low - 1 / target) / (1 / low - 1 / high))
    return band, fine, table


def main(corner=None, workers=None, argv=()):
    bench = Bench("drift", CELLS, corner=corner, workers=workers)
    reference = Sweep(bench, prefix="t25_", steps=TABLE_STEPS, longest=TABLE_LONGEST_STEP, temp=REFERENCE)
    reference.bias_point(["nominal"])
    band, fine, table = search(reference, TARGET)
    note(f"{TARGET / 1e9:.1f} GHz code at {REFERENCE:g} C: band {band}, fine {fine}")

    # every point and the fine ends of its band at the reference, each started from its band's mid fine
    points = {"code": (band, fine), "low_end": (0, 0), "high_end": (BANDS - 1, FINE_MAX)}
    wanted = set(points.values()) | {(index, end) for index, _ in points.values() for end in (0, FINE_MAX)}
    requests = {}
    for key in sorted(wanted - set(table)):
        middle = table[(key[0], FINE_MID)]
        requests[key] = (key[0], key[1], "nominal", settled_rail(reference, middle), 1 / middle["freq"])
    table.update(reference.run(requests))
    frequencies = {name: {REFERENCE: table[point]["freq"]} for name, point in points.items()}
    cpu = reference.cpu

    # the other temperatures keep each point's rail offset from mid band, mid fine at the reference
    base = settled_rail(reference, table[(16, FINE_MID)])
    for temp in (COLD, HOT):
        sweep = Sweep(bench, prefix=f"t{temp:g}_", steps=TABLE_STEPS, longest=TABLE_LONGEST_STEP,
                      temp=temp)
        sweep.bias_point(["nominal"])
        guess = rail_finder(sweep)
        note(f"rail finder at {temp:g} C: {guess:.5f} V")
        results = sweep.run({name: (point[0], point[1], "nominal",
                                    guess + settled_rail(reference, table[point]) - base, 1 / table[point]["freq"])
                             for name, point in points.items()})
        for name in points:
            frequencies[name][temp] = results[name]["freq"]
        cpu += sweep.cpu

    note(f"drift at {bench.corner}: {cpu / 60:.1f} CPU-minutes in ngspice")
    note("point      band  fine  unit_pct  " + "  ".join(f"{temp:7g}C_ghz" for temp in (COLD, REFERENCE, HOT)))
    worst = 0.0
    for name, (index, code) in points.items():
        unit = fine_unit(table[(index, 0)]["freq"], table[(index, FINE_MAX)]["freq"])
        drifts = drift(frequencies[name], unit)
        note(f"{name:9s}  {index:4d}  {code:4d}  {100 * unit:8.4f}  "
             + "  ".join(f"{frequencies[name][temp] / 1e9:12.5f}" for temp in (COLD, REFERENCE, HOT)))
        figure(f"{name}_cold_pct", drifts[COLD][0])
        figure(f"{name}_hot_pct", drifts[HOT][0])
        figure(f"{name}_cold_u", drifts[COLD][1])
        figure(f"{name}_hot_u", drifts[HOT][1])
        figure(f"{name}_span_u", span(drifts))
        worst = max(worst, span(drifts))

    figure("code_band", band)
    figure("code_fine", fine)
    figure("code_range_left_u", min(fine, FINE_MAX - fine))
    figure("worst_span_u", worst)
    figure("widening_u", widening(worst))
