"""DCO random jitter and phase noise, estimated from the impulse sensitivity and .noise at the cycle's bias points.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an
estimate built from transistor simulations of the schematic. One transient with small charge kicks on the
ring nodes gives each node's timing shift per coulomb against phase (the impulse sensitivity function in
seconds per coulomb), and the share of each kick's charge that ends on the rail. Two short runs with the
rail preset either side of its settled value give the timing shift per coulomb put on the rail, through
which the header and the bias act. Each ring device is biased at the node voltages of 32 instants of the
cycle, and .noise gives its drain-current noise, white and 1/f. The bank elements whose load is in are
taken at the mean node voltage and weighted by the harmonics of the sensitivity.

The sums follow the time-variant phase noise theory of Hajimiri and Lee ("A general theory of phase noise
in electrical oscillators") and its ring form by Hajimiri, Limotyrakis and Lee ("Jitter and phase noise in
ring oscillators"). White noise of one-sided
density S(t) gives a period variance of the integral of h^2 S / 2 over one cycle, and 1/f noise B/f gives
L(f) = f0^2 (mean of h sqrt(B))^2 / (2 f^3).

The header and the bias act through the rail. Rail charge moves the period by rail_h seconds per coulomb, so a
header current density S(f) gives a fractional frequency density rail_h^2 S(f) under the rail's own low-pass
(about 30 MHz at tt). With the filtered header gate S(f) is not white plus 1/f. The bias part falls steeply
above the filter's corner and the header's own white and 1/f noise remain, so a two-term fit cannot hold over
the 10 kHz to 125 MHz band. The header spectrum is therefore read from .noise at ten points a decade and fitted
over that band with non-negative variances of first-order processes at the model's corners (1 kHz to 1 GHz,
four a decade), which the model adds to its flicker processes. The fit is refused when its worst error in
the band exceeds FM_FIT_LIMIT of the density. The per-cycle white jitter then holds the ring and the bank only.
"""

import argparse
import math
import re
import resource
from pathlib import Path

import numpy

import dco
from common import Bench, fail, figure, note

CELLS = ["dco", "bias"]
DECKS = Path(__file__).resolve().parent / "decks"

TARGET_HZ = 5.0e9
OFFSET_HZ = 1e6
BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 125e6

KICKS_PER_NODE = 14
DOUBLE_KICKS = 4
KICK_CHARGE = 1e-15
KICK_EDGE = 2e-12
KICK_FLAT = 2e-12
CYCLES_BETWEEN_KICKS = 3
SWEEP_CYCLES = 1.12
FOURIER_ORDER = 5
GAP_LIMIT = 0.2
FIT_LIMIT = 0.05
LEAD_CYCLES = 8
RECOVERY_CYCLES = 1.5
GUARD_CYCLES = 0.2
DRIFT_ORDER = 3
STEPS_PER_PERIOD = 160

PHASES = 32
RAIL_OFFSET = 0.010
RAIL_PAIRS = 3
WHITE_HZ = 1e9
FLICKER_HZ = 1e3

# the model's first-order frequency noise processes
FM_LOWEST_CORNER_HZ = 1e3
FM_CORNER_RATIO = 10 ** 0.25
FM_CORNERS = 25
FM_FIT_LIMIT = 0.1

RING_NODES = ("n1", "n2", "n3")
BANK_KINDS = ("band4", "band3", "band2", "band1", "band0", "fine9", "fine2", "fine1", "fine0")


# netlist sizes

def device_sizes(netlist, name):
    """l and nfin of one device of the dco subcircuit, as written in its netlist."""
    match = re.search(rf"(?im)^{re.escape(name)}\s+(?:\S+\s+){{4}}\S+\s+l=(\S+)\s+nfin=(\d+)", netlist)
    if not match:
        fail(f"device {name} not found in the dco netlist")
    return match.group(1), int(match.group(2))


def rail_capacitance(netlist, cscale):
    match = re.search(r"(?im)^crail\s+vr\s+vss\s+\{([0-9.]+)p\*cscale\}", netlist)
    if not match:
        fail("rail capacitor Crail not found in the dco netlist")
    return float(match.group(1)) * 1e-12 * cscale


def bank_kind(element):
    """The probe that stands for a bank element: fine9..fine3 share one size, the dither unit is fine0's."""
    if re.fullmatch(r"fine[3-9]", element):
        return "fine9"
    if element == "dither":
        return "fine0"
    return element


def bank_params(netlist):
    params = {}
    for kind in BANK_KINDS:
        cap = f"N{kind}_cn1" if kind.startswith("band") else f"N{kind}_cn"
        sw_l, params[f"{kind}_nn"] = device_sizes(netlist, f"N{kind}_nn")
        params[f"{kind}_sw_l"] = sw_l
        params[f"{kind}_np"] = device_sizes(netlist, f"N{kind}_np")[1]
        params[f"{kind}_pn"] = device_sizes(netlist, f"N{kind}_pn")[1]
        params[f"{kind}_pp"] = device_sizes(netlist, f"N{kind}_pp")[1]
        params[f"{kind}_cap_l"], params[f"{kind}_cn"] = device_sizes(netlist, cap)
        params[f"{kind}_cp"] = device_sizes(netlist, cap.replace("_cn", "_cp"))[1]
    for element in [f"fine{bit}" for bit in range(3, 9)] + ["dither"]:
        kind = bank_kind(element)
        for role in ("nn", "np", "pn", "pp", "cn"):
            if device_sizes(netlist, f"N{element}_{role}")[1] != params[f"{kind}_{role}"]:
                fail(f"bank element {element} differs from {kind}, which stands for it")
    return params


def present_elements(codes):
    """Bank elements whose load is in (code bit 0), by ring node."""
    present = {node: [] for node in RING_NODES}
    for name, bit in codes.items():
        if bit:
            continue
        nodes = RING_NODES if name.startswith("band") else ("n1",)
        for node in nodes:
            present[node].append(bank_kind(name))
    return present


# decks

def filled(bench, deck, params, presets=()):
    """A committed deck with the corner, the cells, its .param values and its presets after the title."""
    text = (DECKS / deck).read_text()
    title, body = text.split("\n", 1)
    lines = [title, f".include {bench.header}", f".include {bench.netlist}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    lines += list(presets)
    return "\n".join(lines) + "\n" + body


def read_columns(path):
    """A wrdata file with vector names: {name: array}."""
    if not Path(path).is_file():
        fail(f"{path} is missing")
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not names or not rows or any(len(row) != len(names) for row in rows):
        fail(f"{path}: unreadable table")
    try:
        data = numpy.array(rows, dtype=float)
    except ValueError:
        fail(f"{path}: a value is not a number")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_spectrum(path):
    """onoise_spectrum from wrdata (frequency, A/sqrt(Hz) through a 1 ohm transresistance) as A^2/Hz."""
    if not Path(path).is_file():
        fail(f"{path} is missing")
    rows = []
    lines = Path(path).read_text().splitlines()
    if lines and lines[0].split() == ["frequency", "onoise_spectrum"]:
        lines = lines[1:]
    for line in lines:
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            fail(f"{path}: unparsed line '{line.strip()}'")
        if len(values) != 2:
            fail(f"{path}: unparsed line '{line.strip()}'")
        rows.append(values)
    if len(rows) < 2:
        fail(f"{path}: no spectrum")
    frequency, density = numpy.array(rows).T
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0) or numpy.any(density < 0):
        fail(f"{path}: frequencies must rise and densities must not be negative")
    return frequency, density ** 2


def spectrum_at(frequency, psd, at):
    """Log-log interpolation of a spectrum; outside its range is an error."""
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        fail(f"{at:.4g} Hz lies outside the simulated {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return float(numpy.exp(numpy.interp(numpy.log(at), numpy.log(frequency), numpy.log(numpy.maximum(psd, 1e-300)))))


def white_and_flicker(frequency, psd, white_hz, flicker_hz):
    """Split S(f) = A + B/f with B read at flicker_hz and A at white_hz."""
    low = spectrum_at(frequency, psd, flicker_hz)
    high = spectrum_at(frequency, psd, white_hz)
    coefficient = (low - high) / (1 / flicker_hz - 1 / white_hz)
    # a device that is off has a flat spectrum, and rounding can tip it a little the wrong way
    if coefficient < 0 and high - low <= 1e-3 * high:
        coefficient = 0.0
    white = high - coefficient / white_hz
    if coefficient < 0 or white < 0:
        fail("spectrum does not fall as A + B/f between the two frequencies")
    return white, coefficient


# impulse sensitivity

def kick_schedule(period, start, kicks_per_node=KICKS_PER_NODE, doubles=DOUBLE_KICKS):
    """Kick centre times, nodes and charge multiples (signed).

    Successive kicks on one node sweep a little over one cycle in equal steps, and the double kicks step
    by quarter cycles. A sweep stays spread when the real period differs a little from the one given
    (the runs that give it use a coarser time step), where a stride of several tenths of a cycle can fall
    onto a fraction such as 5/8 and visit only a few phases.
    """
    if kicks_per_node % 2 or doubles % 2:
        fail("kicks come in pairs of opposite sign")
    spacing = (CYCLES_BETWEEN_KICKS + SWEEP_CYCLES / (3 * kicks_per_node)) * period
    kicks = []
    for index in range(kicks_per_node):
        for offset, node in enumerate(RING_NODES):
            kicks.append((start + (3 * index + offset) * spacing, node, 1.0 - 2 * (index % 2)))
    double_start = start + 3 * kicks_per_node * spacing
    double_spacing = (CYCLES_BETWEEN_KICKS + 1 / doubles) * period
    for index in range(doubles):
        kicks.append((double_start + index * double_spacing, "n1", 2.0 - 4 * (index % 2)))
    centre = KICK_EDGE + KICK_FLAT / 2
    params = {"kick_charge": f"{KICK_CHARGE:.6e}", "kick_edge": f"{KICK_EDGE:.6e}", "kick_flat": f"{KICK_FLAT:.6e}",
              "kick_start": f"{start - centre:.9e}", "kick_spacing": f"{spacing:.9e}",
              "kicks_per_node": kicks_per_node, "double_start": f"{double_start - centre:.9e}",
              "double_spacing": f"{double_spacing:.9e}", "double_count": doubles}
    stop = double_start + doubles * double_spacing + 2 * period
    return sorted(kicks), params, stop


def cycle_means(time, value, edges):
    """Mean of a piecewise-linear signal over each cycle between successive edges."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    edges = numpy.asarray(edges, dtype=float)
    if time.size < 2 or time.shape != value.shape or numpy.any(numpy.diff(time) <= 0):
        fail("a cycle mean needs a signal on rising time points")
    if edges.size < 2 or edges[0] < time[0] or edges[-1] > time[-1] or numpy.any(numpy.diff(edges) <= 0):
        fail("a cycle mean needs rising edges inside the signal")
    integral = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(time) * (value[1:] + value[:-1]) / 2)])
    index = numpy.clip(numpy.searchsorted(time, edges, side="right") - 1, 0, time.size - 2)
    step = time[index + 1] - time[index]
    into = edges - time[index]
    rise = (value[index + 1] - value[index]) / step
    at = integral[index] + value[index] * into + rise * into ** 2 / 2
    return numpy.diff(at) / numpy.diff(edges)


def rail_steps(edges, means, kick_times, tau, order=DRIFT_ORDER):
    """Rail step of every kick from the rail's cycle means: a slow polynomial plus one decaying step per kick.

    means[i] is the mean over edges[i] to edges[i + 1]; the cycle that holds a kick is left out. A kick time
    at or before the first edge stands for the preset's own settling. Returns the steps in volts and the rms
    residual.
    """
    edges = numpy.asarray(edges, dtype=float)
    means = numpy.asarray(means, dtype=float)
    kick_times = numpy.asarray(kick_times, dtype=float)
    if edges.size != means.size + 1 or means.size < 2 or not tau > 0:
        fail("rail steps need one cycle mean between each pair of edges and a positive time constant")
    midpoints = (edges[1:] + edges[:-1]) / 2
    keep = numpy.ones(means.size, dtype=bool)
    for kick in kick_times:
        keep &= ~((edges[:-1] <= kick) & (edges[1:] > kick))
    scaled = (midpoints - midpoints[0]) / (midpoints[-1] - midpoints[0])
    basis = [scaled ** power for power in range(order + 1)]
    basis += [numpy.where(midpoints > kick, numpy.exp(-(midpoints - kick) / tau), 0.0) for kick in kick_times]
    rows = numpy.array(basis).T[keep]
    if rows.shape[0] <= rows.shape[1]:
        fail("too few settled cycles for the rail steps")
    solution, _, rank, _ = numpy.linalg.lstsq(rows, means[keep], rcond=None)
    if rank < rows.shape[1]:
        fail("rail fit is singular")
    residual = float(numpy.sqrt(numpy.mean((means[keep] - rows @ solution) ** 2)))
    return solution[order + 1:], residual


def rail_time_constant(edges, means, kick_times, guess):
    """The rail time constant that fits the cycle means best, searched from guess / 3 to 3 guess."""
    def residual(tau):
        return rail_steps(edges, means, kick_times, tau)[1]

    low, high = math.log(guess / 3), math.log(3 * guess)
    trial = numpy.linspace(low, high, 25)
    best = int(numpy.argmin([residual(math.exp(value)) for value in trial]))
    if best in (0, trial.size - 1):
        fail(f"rail time constant lies outside {guess / 3 * 1e9:.2f} to {guess * 3e9:.2f} ns")
    low, high = trial[best - 1], trial[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(30):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if residual(math.exp(left)) < residual(math.exp(right)):
            high = right
        else:
            low = left
    return math.exp((low + high) / 2)


def rail_tails(edges, kick_times, steps, tau, slope):
    """Edge shifts that the rail steps cause as they decay: slope (s of period per V, per s of period) times
    the time integral of each step."""
    edges = numpy.asarray(edges, dtype=float)
    tails = numpy.zeros(edges.size)
    for kick, step in zip(kick_times, steps):
        elapsed = numpy.maximum(edges - kick, 0.0)
        tails += slope * step * tau * (1 - numpy.exp(-elapsed / tau))
    return tails


def edge_shifts(edges, kick_times, recovery, order=DRIFT_ORDER, guard=0.0):
    """Timing step of every kick from one run's edge times.

    Edges are fitted as a slow polynomial in edge count plus one step per kick. Edges from `guard` seconds
    before a kick to `recovery` seconds after it are left out, because the edge just ahead of a kick can
    already move and the ring then settles. Returns the steps (later edges positive), the unkicked edge
    times the fit predicts, and the rms residual.
    """
    edges = numpy.asarray(edges, dtype=float)
    kick_times = numpy.asarray(kick_times, dtype=float)
    if edges.size < 2 or numpy.any(numpy.diff(edges) <= 0) or numpy.any(numpy.diff(kick_times) <= 0):
        fail("edges and kicks must be increasing")
    if kick_times.size and (kick_times[0] <= edges[0] or kick_times[-1] >= edges[-1]):
        fail("every kick must lie between edges")
    count = numpy.arange(edges.size) / edges.size
    keep = numpy.ones(edges.size, dtype=bool)
    for kick in kick_times:
        keep &= ~((edges > kick - guard) & (edges < kick + recovery))
    basis = [count ** power for power in range(order + 1)]
    basis += [(edges > kick).astype(float) for kick in kick_times]
    matrix = numpy.array(basis).T
    for index, kick in enumerate(kick_times):
        after = (edges > kick) & keep
        if not after.any() or (index + 1 < kick_times.size and not (after & (edges < kick_times[index + 1])).any()):
            fail(f"kick {index} at {kick * 1e9:.4f} ns has no settled edge before the next kick")
    rows = matrix[keep]
    if rows.shape[0] <= rows.shape[1]:
        fail("too few settled edges for the kicks")
    solution, _, rank, _ = numpy.linalg.lstsq(rows, edges[keep], rcond=None)
    if rank < rows.shape[1]:
        fail("edge fit is singular")
    residual = edges[keep] - rows @ solution
    clean = numpy.array(basis[:order + 1]).T @ solution[:order + 1]
    return solution[order + 1:], clean, float(numpy.sqrt(numpy.mean(residual ** 2)))


def kick_phases(clean, steps, kick_times):
    """Phase (0 to 1, from the preceding clean edge) at which each kick landed."""
    phases = []
    for index, kick in enumerate(kick_times):
        shifted = clean + sum(step * (clean > earlier) for step, earlier in zip(steps[:index], kick_times[:index]))
        position = numpy.searchsorted(shifted, kick) - 1
        if position < 0 or position + 1 >= shifted.size:
            fail(f"kick at {kick * 1e9:.4f} ns lies outside the edges")
        phases.append((kick - shifted[position]) / (shifted[position + 1] - shifted[position]))
    return numpy.array(phases)


def largest_gap(phases):
    """Widest stretch of the cycle (phases 0 to 1) without a sample."""
    ordered = numpy.sort(numpy.asarray(phases, dtype=float) % 1.0)
    if ordered.size == 0:
        fail("no phases")
    return float(numpy.max(numpy.diff(numpy.concatenate([ordered, [ordered[0] + 1]]))))


def fourier_fit(phases, values, order=FOURIER_ORDER):
    """Least-squares Fourier series of a periodic function sampled at phases 0 to 1; returns a callable.

    The samples must cover the cycle without a gap wider than GAP_LIMIT.
    """
    phases = numpy.asarray(phases, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * order + 2:
        fail(f"a Fourier series of order {order} needs more than {2 * order + 1} samples")
    if largest_gap(phases) > GAP_LIMIT:
        fail(f"the samples leave {largest_gap(phases):.2f} of the cycle uncovered")

    def basis(at):
        at = numpy.asarray(at, dtype=float)
        columns = [numpy.ones_like(at)]
        for n in range(1, order + 1):
            columns += [numpy.cos(2 * math.pi * n * at), numpy.sin(2 * math.pi * n * at)]
        return numpy.array(columns).T

    coefficients, _, rank, _ = numpy.linalg.lstsq(basis(phases), values, rcond=None)
    if rank < 2 * order + 1:
        fail("the phases are too bunched for the Fourier series")
    return lambda at: basis(numpy.atleast_1d(at)) @ coefficients


# combination

def white_period_variance(sensitivity, density, period):
    """Period variance from white noise of one-sided density S(phase): integral of h^2 S / 2 over a cycle.

    sensitivity (s/C) and density (A^2/Hz) are sampled at equally spaced phases over one cycle.
    """
    sensitivity = numpy.asarray(sensitivity, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if sensitivity.shape != density.shape or sensitivity.size == 0 or period <= 0 or numpy.any(density < 0):
        fail("white noise needs equal, non-empty samples, a positive period and no negative density")
    return float(period * numpy.mean(sensitivity ** 2 * density) / 2)


def flicker_weight(sensitivity, coefficient):
    """Mean over one cycle of h sqrt(B), where B/f is the one-sided 1/f density at each phase."""
    sensitivity = numpy.asarray(sensitivity, dtype=float)
    coefficient = numpy.asarray(coefficient, dtype=float)
    if sensitivity.shape != coefficient.shape or sensitivity.size == 0 or numpy.any(coefficient < 0):
        fail("flicker needs equal, non-empty samples and no negative coefficient")
    return float(numpy.mean(sensitivity * numpy.sqrt(coefficient)))


def flicker_phase_noise(weight, frequency, offset):
    """L(f) = f0^2 w^2 / (2 f^3) from a flicker weight w (see flicker_weight), as a ratio."""
    if frequency <= 0 or offset <= 0:
        fail("frequency and offset must be positive")
    return frequency ** 2 * weight ** 2 / (2 * offset ** 3)


def white_phase_noise(variance, frequency, offset):
    """L(f) = f0^3 sigma_T^2 / f^2: per-cycle period jitter accumulates as a random walk."""
    if frequency <= 0 or offset <= 0 or variance < 0:
        fail("frequency and offset must be positive and the variance not negative")
    return frequency ** 3 * variance / offset ** 2


def stationary_period_variance(sensitivity, frequency, psd_at, harmonics=None):
    """Period variance from stationary coloured noise: T times the sum over n != 0 of |H_n|^2 S(|n| f0) / 2.

    sensitivity is sampled at equally spaced phases; H_n are its complex Fourier coefficients and psd_at(f)
    the one-sided density. The dc term is left out, which suits the bank's high-pass noise.
    """
    sensitivity = numpy.asarray(sensitivity, dtype=float)
    harmonics = FOURIER_ORDER if harmonics is None else harmonics
    if sensitivity.size < 2 * harmonics + 1:
        fail(f"{2 * harmonics + 1} or more samples are needed for {harmonics} harmonics")
    coefficients = numpy.fft.rfft(sensitivity) / sensitivity.size
    total = sum(abs(coefficients[n]) ** 2 * psd_at(n * frequency) for n in range(1, harmonics + 1))
    return float(total / frequency)


def decibels(ratio):
    if not ratio > 0:
        fail("phase noise must be positive to be given in dB")
    return 10 * math.log10(ratio)


def integrated_jitter(white_variance, weight, frequency, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """rms jitter of the free-running DCO from its 1/f^2 and 1/f^3 phase noise between low and high."""
    white = frequency ** 3 * white_variance * (1 / low - 1 / high)
    flicker = frequency ** 2 * weight ** 2 / 4 * (1 / low ** 2 - 1 / high ** 2)
    return math.sqrt(2 * (white + flicker)) / (2 * math.pi * frequency)


def shares(parts):
    total = sum(parts.values())
    if not total > 0:
        fail("no noise to share")
    return {key: value / total for key, value in parts.items()}


# shaped frequency noise

def fm_corners():
    return FM_LOWEST_CORNER_HZ * FM_CORNER_RATIO ** numpy.arange(FM_CORNERS)


def lorentzian(frequency, corner):
    """One-sided density (1/Hz) of a first-order process of unit variance with the given corner."""
    frequency = numpy.asarray(frequency, dtype=float)
    return 2 / math.pi * corner / (corner ** 2 + frequency ** 2)


def rail_lowpass(frequency, tau):
    """Power gain of the rail from header current to rail voltage, relative to dc."""
    return 1 / (1 + (2 * math.pi * numpy.asarray(frequency, dtype=float) * tau) ** 2)


def nonnegative_least_squares(matrix, target):
    """x >= 0 that minimises |matrix x - target| (active-set method of Lawson and Hanson)."""
    matrix = numpy.asarray(matrix, dtype=float)
    target = numpy.asarray(target, dtype=float)
    columns = matrix.shape[1]
    solution = numpy.zeros(columns)
    active = numpy.zeros(columns, dtype=bool)
    tolerance = 1e-12 * numpy.abs(matrix).max() * max(numpy.abs(target).max(), 1e-300)
    for _ in range(3 * columns):
        gradient = matrix.T @ (target - matrix @ solution)
        free = ~active & (gradient > tolerance)
        if not free.any():
            return solution
        active[numpy.argmax(numpy.where(free, gradient, -numpy.inf))] = True
        while True:
            trial = numpy.zeros(columns)
            trial[active] = numpy.linalg.lstsq(matrix[:, active], target, rcond=None)[0]
            if numpy.all(trial[active] > 0):
                solution = trial
                break
            falling = active & (trial <= 0)
            step = numpy.min(solution[falling] / (solution[falling] - trial[falling]))
            solution = solution + step * (trial - solution)
            active &= solution > 1e-15 * solution.max(initial=0.0)
            solution[~active] = 0.0
    fail("the non-negative fit did not converge")


def fit_processes(frequency, density, low=BAND_LOW_HZ, high=BAND_HIGH_HZ, corners=None):
    """Variances of first-order processes at the corners whose summed density matches density in low..high.

    Each point is weighted by its own density, so the fit holds in ratio. Returns the variances and the
    worst ratio error (fitted / given - 1, by magnitude, with its sign) over the band.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    corners = fm_corners() if corners is None else numpy.asarray(corners, dtype=float)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if frequency.shape != density.shape or inside.sum() < corners.size:
        fail(f"a fit of {corners.size} processes needs that many spectrum points between {low:.3g} and {high:.3g} Hz")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        fail(f"the spectrum does not cover {low:.3g} to {high:.3g} Hz")
    if numpy.any(density[inside] <= 0):
        fail("the density must be positive over the band")
    basis = numpy.array([lorentzian(frequency[inside], corner) for corner in corners]).T
    weight = 1 / density[inside]
    variances = nonnegative_least_squares(basis * weight[:, None], numpy.ones(inside.sum()))
    ratio = basis @ variances * weight - 1
    worst = float(ratio[numpy.argmax(numpy.abs(ratio))])
    return variances, worst


def processes_density(variances, frequency, corners=None):
    corners = fm_corners() if corners is None else numpy.asarray(corners, dtype=float)
    return sum(variance * lorentzian(frequency, corner) for variance, corner in zip(variances, corners))


def band_variance(frequency, density, carrier, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Squared rms jitter (s^2) between low and high from a fractional frequency density (1/Hz, one-sided).

    The phase density is carrier^2 S(f) / f^2, integrated on the log-log interpolation of the given points.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if carrier <= 0 or frequency.shape != density.shape or numpy.any(density < 0):
        fail("band jitter needs a positive carrier and a density at every frequency")
    grid = numpy.geomspace(low, high, 2001)
    values = numpy.array([spectrum_at(frequency, density, at) for at in grid])
    phase = carrier ** 2 * values / grid ** 2
    integral = float(numpy.sum((phase[1:] + phase[:-1]) / 2 * numpy.diff(grid)))
    return integral / (2 * math.pi * carrier) ** 2


# the estimate

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def rail_runs(sweep, band, fine, guess, capacitance):
    """Pairs of runs with the rail preset either side of a guess, recentred until they bracket the settled rail.

    Their drifts give the settled preset and the rail's time constant, their periods the period's slope
    against the rail, and together these give the timing shift per coulomb put on the rail.
    """
    for attempt in range(1, RAIL_PAIRS + 1):
        points = []
        for sign, name in ((1, "high"), (-1, "low")):
            deck = sweep.deck(band, fine, "nominal", guess + sign * RAIL_OFFSET, 1 / TARGET_HZ,
                              dco.KICK_SETTLE + dco.WINDOW)
            points.append((f"noise_rail_{name}_{attempt}", deck, ["wave.txt"]))
        high, low = [sweep.measure(folder, "nominal", header=True) for folder in sweep.bench.run_points(points)]
        fit = rail_fit(guess + RAIL_OFFSET, high, guess - RAIL_OFFSET, low, capacitance)
        if abs(fit["preset"] - guess) <= RAIL_OFFSET / 2:
            return fit
        guess = fit["preset"]
    fail(f"rail presets did not bracket the settled rail in {RAIL_PAIRS} pairs of runs")


def rail_fit(preset_high, high, preset_low, low, capacitance):
    """Settled point and rail sensitivity from two runs (freq, rail mean, drift, header current each)."""
    span = high["rail"] - low["rail"]
    if not span > 0:
        fail("rail presets did not separate the runs")
    period_slope = (1 / high["freq"] - 1 / low["freq"]) / span
    # drift is the rail's change between the window's halves, whose centres are half the window apart
    relaxation = -(high["drift"] - low["drift"]) / (dco.WINDOW / 2) / span
    if not relaxation > 0:
        fail("rail does not relax towards its settled value")
    weight = low["drift"] / (low["drift"] - high["drift"])
    rail = low["rail"] + weight * span
    period = 1 / low["freq"] + period_slope * (rail - low["rail"])
    conductance = capacitance * relaxation
    return {"preset": preset_low + weight * (preset_high - preset_low), "rail": rail, "period": period,
            "header": low["header"] + weight * (high["header"] - low["header"]),
            "rail_s_per_c": period_slope / conductance / period,
            "rail_period_slope_s_per_v": period_slope, "rail_conductance_s": conductance,
            "rail_time_constant_s": 1 / relaxation, "rail_capacitance_f": capacitance}


def worst_linearity(doubled, single, peak):
    """Ratio of double-kick to single-kick sensitivity farthest from 1, where the sensitivity exceeds 30% of peak."""
    doubled = numpy.asarray(doubled, dtype=float)
    single = numpy.asarray(single, dtype=float)
    if doubled.shape != single.shape or not peak > 0:
        fail("linearity needs one single-kick value per double kick and a positive peak")
    judged = [measured / reference for measured, reference in zip(doubled, single) if abs(reference) > 0.3 * peak]
    if not judged:
        fail("no double kick landed where the sensitivity is large, so linearity was not checked")
    return float(max(judged, key=lambda ratio: abs(ratio - 1)))


def isf_run(bench, sweep, band, fine, rail):
    period = rail["period"]
    codes = dco.code_levels(band, fine)
    kicks, params, stop = kick_schedule(period, LEAD_CYCLES * period)
    params.update({f"{pin}_level": level for pin, level in codes.items()})
    params.update({"stop": f"{stop:.9e}", "max_step": f"{period / STEPS_PER_PERIOD:.4e}"})

    initial = dict(sweep.bias["nominal"])
    guess = dco.dco_state(sweep.dco_nets, codes, bench.vdd, rail["preset"])
    for net in ("xdco.vr", "xdco.n1", "xdco.n2", "xdco.n3"):
        initial[net] = guess.pop(net)
    guess.update({pin: level * bench.vdd for pin, level in codes.items()})
    guess.update({"out": bench.vdd, "load": 0.0})
    presets = [".nodeset " + " ".join(f"v({node})={value:.7g}" for node, value in guess.items()),
               ".ic " + " ".join(f"v({node})={value:.7g}" for node, value in initial.items())]
    deck = filled(bench, "noise_isf.sp", params, presets)
    folder = bench.run_points([("noise_isf", deck, ["wave.txt"])])[0]

    found = bench.measure("edges", folder / "wave.txt", "--signal", "v(out)", "--level", bench.vdd / 2,
                          "--from", dco.KICK_SETTLE)
    edges = numpy.array([found[f"edge_{index}"] for index in range(int(found["count"]))])
    wave = read_columns(folder / "wave.txt")
    times = numpy.array([kick[0] for kick in kicks])
    charges = KICK_CHARGE * numpy.array([kick[2] for kick in kicks])
    recovery = RECOVERY_CYCLES * period

    # The out edge just ahead of a kick can already move, because out lags its ring node by the output stage
    # and the kick's charge starts before its centre. At ss the lag is longest and such edges left 40 fs of
    # residual, so edges from a fifth of a cycle before each kick are left out as well.
    guard = GUARD_CYCLES * period

    # Charge that a kick leaves on the rail decays over the rail's time constant and keeps moving the
    # edges for tens of cycles. It is fitted on the rail's cycle means, together with the preset's own
    # settling from the first edge, and taken off the edges first.
    # The time constant is fitted here as well, because the two short runs read it from 2 ns windows.
    means = cycle_means(wave["time"], wave["v(xdco.vr)"], edges)
    origins = numpy.concatenate([[edges[0]], times])
    tau = rail_time_constant(edges, means, origins, rail["rail_time_constant_s"])
    settling = rail_steps(edges, means, origins, tau)[0]
    tails = rail_tails(edges, origins, settling, tau, rail["rail_period_slope_s_per_v"] / period)
    rail_step = settling[1:]
    steps, clean, residual = edge_shifts(edges - tails, times, recovery, guard=guard)
    # Phases are read against the edges as they ran, with the rail's settling in them. At ss the preset's
    # settling moves the edges by tens of picoseconds over the run, which misplaced kicks by a tenth of a cycle
    # when they were read against the edges with the tails taken off.
    running = clean + tails
    phases = kick_phases(running, steps, times)
    median_step = float(numpy.median(numpy.abs(steps)))
    if residual > FIT_LIMIT * median_step:
        fail(f"edge fit residual {residual * 1e15:.1f} fs is large against the kick steps "
             f"(median {median_step * 1e15:.1f} fs)")
    sensitivity = steps / charges
    fraction = rail_step * rail["rail_capacitance_f"] / charges

    isf, share = {}, {}
    for node in RING_NODES:
        chosen = [index for index, kick in enumerate(kicks) if kick[1] == node and abs(kick[2]) == 1.0]
        isf[node] = fourier_fit(phases[chosen], sensitivity[chosen])
        share[node] = fourier_fit(phases[chosen], fraction[chosen])
    doubles = [index for index, kick in enumerate(kicks) if abs(kick[2]) == 2.0]
    single = isf["n1"](phases[doubles])
    peak = numpy.max(numpy.abs(isf["n1"](numpy.arange(64) / 64)))
    linearity = worst_linearity(sensitivity[doubles], single, peak)

    # node voltages over the last whole cycle before the first kick
    before = numpy.flatnonzero(edges < times[0] - 0.05 * period)
    if before.size < 2:
        fail("no whole cycle before the first kick")
    start, end = edges[before[-2]], edges[before[-1]]
    instants = start + (end - start) * numpy.arange(PHASES) / PHASES
    samples = {name: numpy.interp(instants, wave["time"], wave[f"v(xdco.{name})"]) for name in RING_NODES + ("vr",)}
    node_mean = float(cycle_means(wave["time"], wave["v(xdco.n1)"], [start, end])[0])
    frequency = (clean.size - 1) / (clean[-1] - clean[0])
    return {"freq": frequency, "tau": tau, "isf": isf, "rail_share": share, "residual": residual,
            "median_step": median_step, "linearity": linearity,
            "sample_phases": ((instants - running[before[-2]]) / period) % 1.0, "samples": samples,
            "node_mean": node_mean, "kicks": kicks, "phases": phases, "sensitivity": sensitivity,
            "fraction": fraction}


def dco_noise(bench, band, fine, rail_guess=None):
    """Ring and bank period jitter, ring flicker, the header and bias processes and every group's share, at one code.

    Estimates from the schematic's transistors (see the module's note on the method). fine is rounded to
    a whole code with the dither unit in. rail_guess, a settled rail at the code from another run, centres
    the first pair of rail runs.
    """
    cpu = children_cpu()
    fine = int(round(fine))
    netlist = bench.netlist.read_text()
    codes = dco.code_levels(band, fine)

    sweep = dco.Sweep(bench, prefix="noise_")
    sweep.bias_point(["nominal"])
    guess = sweep.bias["nominal"]["xbias.vb"] - 0.04 if rail_guess is None else rail_guess
    rail = rail_runs(sweep, band, fine, guess, rail_capacitance(netlist, bench.params["cscale"]))
    run = isf_run(bench, sweep, band, fine, rail)
    frequency = run["freq"]
    period = 1 / frequency
    rail["rail_pair_time_constant_s"] = rail["rail_time_constant_s"]
    rail["rail_time_constant_s"] = run["tau"]
    rail["rail_conductance_s"] = rail["rail_capacitance_f"] / run["tau"]
    rail["rail_s_per_c"] = rail["rail_period_slope_s_per_v"] / rail["rail_conductance_s"] / period
    rail_h = rail["rail_s_per_c"]

    # ring devices at the sampled instants
    ring_n_l, ring_n_nfin = device_sizes(netlist, "Nring1n")
    ring_p_l, ring_p_nfin = device_sizes(netlist, "Nring1p")
    points = []
    for index in range(PHASES):
        params = {"ring_n_l": ring_n_l, "ring_n_nfin": ring_n_nfin, "ring_p_l": ring_p_l, "ring_p_nfin": ring_p_nfin}
        params.update({f"v_{name}": f"{run['samples'][name][index]:.6f}" for name in RING_NODES})
        params["v_rail"] = f"{run['samples']['vr'][index]:.6f}"
        outputs = [f"ring_{stage}{kind}.txt" for stage in (1, 2, 3) for kind in "np"]
        points.append((f"noise_ring_{index:02d}", filled(bench, "noise_ring.sp", params), outputs))

    head_l, head_nfin = device_sizes(netlist, "Nhead")
    rail_mean = rail["rail"]
    params = {"head_l": head_l, "head_nfin": head_nfin, "v_rail": f"{rail_mean:.6f}",
              "v_gate": f"{sweep.bias['nominal']['vbp']:.6f}"}
    presets = [".nodeset " + " ".join(f"v({node})={value:.7g}" for node, value in sweep.bias["nominal"].items())]
    points.append(("noise_head", filled(bench, "noise_head.sp", params, presets), ["head_bias.txt", "head_alone.txt"]))

    params = dict(bank_params(netlist), v_node=f"{run['node_mean']:.6f}", v_rail=f"{rail_mean:.6f}")
    points.append(("noise_bank", filled(bench, "noise_bank.sp", params), [f"bank_{kind}.txt" for kind in BANK_KINDS]))
    folders = bench.run_points(points)

    # white and 1/f parts of every ring device at every instant
    white = {f"{stage}{kind}": numpy.zeros(PHASES) for stage in (1, 2, 3) for kind in "np"}
    flicker = {key: numpy.zeros(PHASES) for key in white}
    for index, folder in enumerate(folders[:PHASES]):
        for key in white:
            white[key][index], flicker[key][index] = white_and_flicker(
                *read_spectrum(folder / f"ring_{key}.txt"), WHITE_HZ, FLICKER_HZ)

    # A kick's charge that ends on the rail (fraction r) moves the edges as rail charge does, so a device
    # between a node and vss sees h + r h_rail, and one between the rail and a node h + (r - 1) h_rail.
    grid = numpy.arange(PHASES) / PHASES
    phases = run["sample_phases"]
    variance = {"ring_nmos": 0.0, "ring_pmos": 0.0}
    weight_squared = {"ring_nmos": 0.0, "ring_pmos": 0.0}
    for stage, node in zip((1, 2, 3), RING_NODES):
        total = run["isf"][node](phases) + run["rail_share"][node](phases) * rail_h
        for kind, group, sensitivity in (("n", "ring_nmos", total), ("p", "ring_pmos", total - rail_h)):
            key = f"{stage}{kind}"
            variance[group] += white_period_variance(sensitivity, white[key], period)
            weight_squared[group] += flicker_weight(sensitivity, flicker[key]) ** 2

    # bank elements with their load in, weighted by the harmonics of each node's sensitivity
    bank = {kind: read_spectrum(folders[PHASES + 1] / f"bank_{kind}.txt") for kind in BANK_KINDS}
    variance["bank"] = 0.0
    for node, kinds in present_elements(codes).items():
        if not kinds:
            continue
        total = run["isf"][node](grid) + run["rail_share"][node](grid) * rail_h
        variance["bank"] += stationary_period_variance(
            total, frequency, lambda at: sum(spectrum_at(*bank[kind], at) for kind in kinds))
    weight_squared["bank"] = 0.0

    # header and bias as fractional frequency noise behind the rail's low-pass
    head_frequency, head_total = read_spectrum(folders[PHASES] / "head_bias.txt")
    alone_frequency, head_alone = read_spectrum(folders[PHASES] / "head_alone.txt")
    if head_frequency.shape != alone_frequency.shape or not numpy.allclose(head_frequency, alone_frequency):
        fail("the two header spectra are on different frequencies")
    gain = rail_h ** 2 * rail_lowpass(head_frequency, rail["rail_time_constant_s"])
    shaped = {"header": gain * head_alone, "bias": gain * numpy.maximum(head_total - head_alone, 0.0)}
    header_variances, fit_error = fit_processes(head_frequency, shaped["header"] + shaped["bias"])
    if abs(fit_error) > FM_FIT_LIMIT:
        fail(f"the processes fit the header and bias density to {100 * fit_error:+.1f} % at worst, "
             f"beyond {100 * FM_FIT_LIMIT:.0f} %")

    # every group over the jitter band
    in_band = {}
    for group in ("ring_nmos", "ring_pmos", "bank"):
        in_band[group] = integrated_jitter(variance[group], math.sqrt(weight_squared[group]), frequency) ** 2
    for group, density in shaped.items():
        in_band[group] = band_variance(head_frequency, density, frequency)

    white_variance = sum(variance.values())
    weight = math.sqrt(sum(weight_squared.values()))

    # each device group's white and 1/f parts at the offset
    groups = {group: {"white_l1mhz_dbc": decibels(white_phase_noise(variance[group], frequency, OFFSET_HZ))
                      if variance[group] > 0 else None,
                      "flicker_l1mhz_dbc": decibels(flicker_phase_noise(math.sqrt(weight_squared[group]), frequency,
                                                                        OFFSET_HZ))
                      if weight_squared[group] > 0 else None}
              for group in variance}
    for group, density in shaped.items():
        ratio = frequency ** 2 * spectrum_at(head_frequency, density, OFFSET_HZ) / (2 * OFFSET_HZ ** 2)
        groups[group] = {"total_l1mhz_dbc": decibels(ratio) if ratio > 1e-30 else None}
    flicker_ratio = flicker_phase_noise(weight, frequency, OFFSET_HZ)
    white_ratio = white_phase_noise(white_variance, frequency, OFFSET_HZ)
    header_density = spectrum_at(head_frequency, shaped["header"] + shaped["bias"], OFFSET_HZ)
    header_ratio = frequency ** 2 * header_density / (2 * OFFSET_HZ ** 2)
    corner = weight ** 2 / (2 * frequency * white_variance)

    # normalised with the charge that the header delivers to one node in a cycle
    charge_swing = rail["header"] * period / 3
    scale = 2 * math.pi * charge_swing / period
    isf = {}
    for node in RING_NODES:
        h = run["isf"][node](grid)
        total = h + run["rail_share"][node](grid) * rail_h
        isf[node] = {"rms_s_per_c": float(numpy.sqrt(numpy.mean(h ** 2))), "dc_s_per_c": float(numpy.mean(h)),
                     "total_rms_s_per_c": float(numpy.sqrt(numpy.mean(total ** 2))),
                     "total_dc_s_per_c": float(numpy.mean(total)),
                     "rail_share_mean": float(numpy.mean(run["rail_share"][node](grid))),
                     "gamma_rms": float(scale * numpy.sqrt(numpy.mean(h ** 2))), "gamma_dc": float(scale * numpy.mean(h))}

    result = {
        "freq_hz": frequency, "band": band, "fine": fine,
        "white_jitter_s": math.sqrt(white_variance),
        "flicker_l1mhz_dbc": decibels(flicker_ratio),
        "white_l1mhz_dbc": decibels(white_ratio),
        "header_l1mhz_dbc": decibels(header_ratio),
        "phase_noise_l1mhz_dbc": decibels(white_ratio + flicker_ratio + header_ratio),
        "flicker_corner_hz": corner,
        "flicker_weight": weight,
        "header_fm_variances": header_variances, "header_fit_error": fit_error,
        "free_running_jitter_s": math.sqrt(sum(in_band.values())),
        "band_shares": shares(in_band), "groups": groups,
        "isf": isf, "charge_swing_c": charge_swing, "header_current_a": rail["header"],
        "linearity": run["linearity"], "edge_residual_s": run["residual"], "median_step_s": run["median_step"],
        "cpu_s": children_cpu() - cpu,
    }
    result.update(rail)
    return result


def parse(argv):
    parser = argparse.ArgumentParser(prog="noise")
    parser.add_argument("--band", type=int, help="band code (default: found for 5.0 GHz)")
    parser.add_argument("--fine", type=float, help="fine code (default: found for 5.0 GHz)")
    return parser.parse_args(list(argv))


def main(corner=None, workers=None, argv=()):
    options = parse(argv)
    bench = Bench("noise", CELLS, corner=corner, workers=workers)
    cpu = children_cpu()
    if options.band is None or options.fine is None:
        band, fine, _, _ = dco.loop_preset(bench, TARGET_HZ)
    else:
        band, fine = options.band, options.fine
    result = dco_noise(bench, band, fine)

    note(f"dco noise at {bench.corner}, band {band} fine {result['fine']}, {result['freq_hz'] / 1e9:.4f} GHz "
         f"(estimate from the schematic's transistors, {(children_cpu() - cpu) / 60:.1f} CPU-minutes)")
    note("group       share of the band jitter")
    for group, value in result["band_shares"].items():
        note(f"{group:10s}  {value:.4f}")
    note("node  isf_rms_s_per_c  isf_dc_s_per_c  gamma_rms  gamma_dc  rail_share  with_rail_rms  with_rail_dc")
    for node, values in result["isf"].items():
        note(f"{node:4s}  {values['rms_s_per_c']:15.4g}  {values['dc_s_per_c']:14.4g}  {values['gamma_rms']:9.4f}"
             f"  {values['gamma_dc']:8.4f}  {values['rail_share_mean']:10.3f}  {values['total_rms_s_per_c']:13.4g}"
             f"  {values['total_dc_s_per_c']:12.4g}")
    note(f"rail {result['rail_s_per_c']:.4g} s/C, time constant {result['rail_time_constant_s'] * 1e9:.2f} ns, "
         f"double-kick ratio {result['linearity']:.3f}")
    note(f"edge fit residual {result['edge_residual_s'] * 1e15:.2f} fs against a median kick step of "
         f"{result['median_step_s'] * 1e15:.1f} fs ({100 * result['edge_residual_s'] / result['median_step_s']:.2f} %, "
         f"limit {100 * FIT_LIMIT:.0f} %)")
    note("header and bias processes (corner Hz, variance): " + ", ".join(
        f"{corner:.3g} {value:.3g}" for corner, value in zip(fm_corners(), result["header_fm_variances"])))
    note(f"worst error of the process fit over {BAND_LOW_HZ / 1e3:g} kHz to {BAND_HIGH_HZ / 1e6:g} MHz "
         f"{100 * result['header_fit_error']:+.2f} % (limit {100 * FM_FIT_LIMIT:.0f} %)")

    figure("white_jitter_ps", result["white_jitter_s"] * 1e12)
    figure("flicker_l1mhz_dbc", result["flicker_l1mhz_dbc"])
    figure("white_l1mhz_dbc", result["white_l1mhz_dbc"])
    figure("header_l1mhz_dbc", result["header_l1mhz_dbc"])
    figure("phase_noise_l1mhz_dbc", result["phase_noise_l1mhz_dbc"])
    figure("flicker_corner_mhz", result["flicker_corner_hz"] / 1e6)
    figure("free_running_jitter_ps", result["free_running_jitter_s"] * 1e12)
    for group, value in result["band_shares"].items():
        figure(f"band_share_{group}", value)
    for group, parts in result["groups"].items():
        for name, value in parts.items():
            if value is not None:
                figure(f"{group}_{name}", value)
    figure("header_fit_error_pct", 100 * result["header_fit_error"])
    figure("edge_residual_fs", result["edge_residual_s"] * 1e15)
    figure("kick_linearity", result["linearity"])
