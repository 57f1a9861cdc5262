import math
import re
import threading
from pathlib import Path

import numpy

from common import Bench, fail, figure, note
from fit import DECKS, ThreadResult, bench_deck, children_cpu, share_workers

CELL = Path(__file__).resolve().parents[1] / "spice" / "skew_cmp.sp"

PERIOD = 400e-12
A_DELAY = 200e-12
# against 0.5 ps, a 2 ps limit on the time step moved the nominal offsets by 0.003 ps (tt)
MAX_STEP = 2e-12

# A coarse run brackets the flip, a falling run crosses the bracket and a rising run crosses the falling
# run's flip back. Swap 1 starts from the mirror of swap 0's offset, because chopping leaves far less
# than GUESS_SPAN of residual, and runs the whole search only when no flip lies there.
COARSE_STEP = 2e-12
COARSE_SPAN = 12e-12
MIDDLE_STEP = 0.2e-12
FINE_STEP = 0.1e-12
MIDDLE_MARGIN = 0.3e-12
FINE_MARGIN = 0.2e-12
GUESS_SPAN = 0.6e-12
# a rising run that misses is run again over this span either side
WIDE_SPAN = 0.8e-12

# mismatch: sigma of the threshold offset per device, 30 mV / sqrt(nfin * nf),
# drawn with numpy's default generator from each of these fixed seeds
SIGMA_VT = 30e-3
SEEDS = tuple(range(1, 11))

# early is read late in each cycle, after the retiming flop's edge on the clock fall
SAMPLE = 0.875
MOVE_AFTER = 0.4
MOVE_BEFORE = 0.75


# mismatch hooks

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


# reading a vernier run

def decisions(a_rises, b_rises, early_rises, early_falls, period, preset=None):
    """(a minus b, early) for every cycle of a, with early read late in the cycle.

    early must change only between the retiming edge and the sampling instant of some cycle; its level
    before the first change is the opposite of that change. An early that never changes reads preset, and
    without a preset that is a failure.
    """
    for value in (*a_rises, *b_rises, *early_rises, *early_falls, period):
        if not math.isfinite(value):
            fail("vernier: an edge time is not a number")
    if not a_rises:
        fail("vernier: no edges at a")
    moves = sorted([(time, 1) for time in early_rises] + [(time, 0) for time in early_falls])
    if not moves and preset not in (0, 1):
        fail("vernier: early never moved, so the flip lies outside the run")
    for (_, first), (_, second) in zip(moves, moves[1:]):
        if first == second:
            fail("vernier: early rose or fell twice in a row")
    for time, _ in moves:
        if not any(MOVE_AFTER * period < time - rise < MOVE_BEFORE * period for rise in a_rises):
            fail(f"vernier: early moved at {time * 1e9:.4f} ns, outside the retiming window")

    pairs = []
    for rise in a_rises:
        near = [time for time in b_rises if abs(time - rise) < period / 4]
        if len(near) != 1:
            fail(f"vernier: {len(near)} edges at b near the edge at a at {rise * 1e9:.4f} ns")
        sample = rise + SAMPLE * period
        level = 1 - moves[0][1] if moves else preset
        for time, value in moves:
            if time > sample:
                break
            level = value
        pairs.append((rise - near[0], level))
    return pairs


def flip(pairs, swap):
    """Flip point, overlap of the two decisions and bracket of a clean flip, from (a minus b, early) pairs.

    With swap low early must win where a leads most and lose where b leads most; with swap high the other
    way round, or the decision sign is wrong.
    """
    if swap not in (0, 1):
        fail("vernier: swap must be 0 or 1")
    pairs = list(pairs)
    for pair in pairs:
        if len(pair) != 2 or pair[1] not in (0, 1) or not math.isfinite(pair[0]):
            fail(f"vernier: pair {pair!r} is not (skew, early)")
    # early reads a first with swap low and b first with swap high
    a_first = [skew for skew, early in pairs if early != swap]
    b_first = [skew for skew, early in pairs if early == swap]
    if not a_first or not b_first:
        fail("vernier: the decisions never changed, so the flip lies outside the probes")
    ordered = sorted(pairs)
    if ordered[0][1] == swap or ordered[-1][1] != swap:
        fail(f"vernier: with swap {swap} early read {ordered[0][1]} where a led most "
             f"and {ordered[-1][1]} where b led most")
    highest, lowest = max(a_first), min(b_first)
    offset = (highest + lowest) / 2
    overlap = max(0.0, highest - lowest)
    bracket = max(0.0, lowest - highest)
    return offset, overlap, bracket


def spread(values):
    """Mean, sample sigma and the value of largest magnitude."""
    values = [float(value) for value in values]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        fail("spread: needs at least two finite values")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(values, key=abs)
    return mean, sigma, worst


def sweep(first, last, step):
    """(start, step, cycles) of a vernier run whose decisions go from first to last a minus b in steps of
    step, reaching or passing last; the run's own first cycle, which is discarded, lies one step before."""
    if not step > 0 or not all(math.isfinite(value) for value in (first, last, step)) or first == last:
        fail("sweep: needs two different ends and a positive step")
    cycles = math.ceil(abs(first - last) / step - 1e-6) + 1
    signed = step if first > last else -step
    return first + signed, signed, cycles


def crossed(pairs):
    """Whether the decisions of a run took both values."""
    return len({early for _, early in pairs}) == 2


def flip_window(pairs, swap):
    """(low, high) a minus b between which the flip of these pairs lies."""
    offset, overlap, bracket = flip(pairs, swap)
    half = max(overlap, bracket) / 2
    return offset - half, offset + half


# runs

def params(offsets, swap, start, step, cycles):
    """Deck parameters of one vernier run: a minus b goes from start down by step each cycle."""
    values = {"period": f"{PERIOD:.6e}", "a_delay": f"{A_DELAY:.6e}", "b_delay": f"{A_DELAY - start:.6e}",
              "b_period": f"{PERIOD + step:.9e}", "swap": swap,
              "stop": f"{A_DELAY + (cycles + 1) * PERIOD:.6e}", "max_step": f"{MAX_STEP:.3e}"}
    values.update({hook: f"{value:.6e}" for hook, value in offsets.items()})
    return values


def presets(bench):
    # latch and retiming flop in a known state; every other node starts at 0 V and settles before a rises
    vdd = bench.vdd
    return [f".ic v(xcmp.q)=0 v(xcmp.qb)={vdd:g} v(xcmp.m)={vdd:g} v(xcmp.s)={vdd:g} v(early)=0"]


class Comparator:
    """Offset of the chopped comparator in each swap state, found by a vernier of b against a."""

    def __init__(self, bench):
        self.bench = bench
        self.level = bench.vdd / 2
        self.devices = hooks(CELL.read_text())
        self.stopped = threading.Event()
        self.first_error = None
        share_workers(bench)

    def vernier(self, name, offsets, swap, start, step, cycles):
        if self.stopped.is_set():
            fail(f"{name}: not run after an earlier failure")
        deck = bench_deck(self.bench, "skew_cmp", params(offsets, swap, start, step, cycles),
                          presets(self.bench))
        folder = self.bench.run_points([(name, deck, ["wave.txt"])])[0]
        wave = folder / "wave.txt"
        edges = self.bench.edge_times
        rises = edges(wave, "v(a)", "rise", self.level)
        pairs = decisions(rises, edges(wave, "v(b)", "rise", self.level), edges(wave, "v(early)", "rise", self.level),
                          edges(wave, "v(early)", "fall", self.level), PERIOD, preset=0)
        # the first cycle starts from the preset latch, not from a decision
        return wave, rises[1:], pairs[1:]

    def resolve(self, wave, rises, pairs, swap):
        """Clock pin rise to the later of q and qb crossing mid-rail, in the cycle where early changed."""
        clock = "v(a)" if swap else "v(b)"
        for index in range(1, len(pairs)):
            if pairs[index][1] != pairs[index - 1][1]:
                early = pairs[index][1] == 1
                delays = []
                for output, edge in (("v(xcmp.q)", "rise" if early else "fall"),
                                     ("v(xcmp.qb)", "fall" if early else "rise")):
                    found = self.bench.measure("delay", wave, "--trig", clock, "--trig-level", self.level,
                                               "--trig-edge", "rise", "--from", rises[index] - PERIOD / 4,
                                               "--targ", output, "--targ-level", self.level, "--targ-edge", edge)
                    delays.append(found["delay_s"])
                if not 0 < max(delays) < PERIOD / 2:
                    fail(f"{wave}: latch did not settle after early changed ({max(delays) * 1e12:.1f} ps)")
                return max(delays)
        fail(f"{wave}: early never changed")

    def state(self, label, seed, swap, guess=None):
        """Offset, overlap, bracket and resolve time in one swap state for one seed (None: nominal), searched
        first near guess when one is given."""
        try:
            return self._state(label, seed, swap, guess)
        except BaseException as error:
            if not self.stopped.is_set():
                self.first_error = error
                self.stopped.set()
            raise

    def run(self, name, offsets, swap, first, last, step):
        start, signed, cycles = sweep(first, last, step)
        return self.vernier(name, offsets, swap, start, signed, cycles)

    def _state(self, label, seed, swap, guess):
        offsets = draw(self.devices, seed)
        prefix = f"{label}_swap{swap}"
        falling = None
        if guess is not None:
            falling = self.run(f"{prefix}_guess", offsets, swap, guess + GUESS_SPAN, guess - GUESS_SPAN, MIDDLE_STEP)
            if not crossed(falling[2]):
                falling = None
        if falling is None:
            _, _, pairs = self.run(f"{prefix}_coarse", offsets, swap, COARSE_SPAN, -COARSE_SPAN, COARSE_STEP)
            low, high = flip_window(pairs, swap)
            falling = self.run(f"{prefix}_falling", offsets, swap, high + MIDDLE_MARGIN, low - MIDDLE_MARGIN,
                               MIDDLE_STEP)

        low, high = flip_window(falling[2], swap)
        rising = self.run(f"{prefix}_rising", offsets, swap, low - FINE_MARGIN, high + FINE_MARGIN, FINE_STEP)
        if not crossed(rising[2]):
            middle = (low + high) / 2
            rising = self.run(f"{prefix}_rising_wide", offsets, swap, middle - WIDE_SPAN, middle + WIDE_SPAN,
                              FINE_STEP)

        offset, overlap, bracket = flip(falling[2] + rising[2], swap)
        resolve = max(self.resolve(*run, swap) for run in (falling, rising))
        return {"offset": offset, "overlap": overlap, "bracket": bracket, "resolve": resolve}


def offsets(bench, seeds=SEEDS):
    """Per swap state the offset (a minus b at the flip) without mismatch and for every seed, the resolve
    time, and per seed the residual after chopping, the mean of the two states. Times in s."""
    comparator = Comparator(bench)
    labels = [("nominal", None)] + [(f"seed{seed:02d}", seed) for seed in seeds]

    def both(label, seed):
        first = comparator.state(label, seed, 0)
        return first, comparator.state(label, seed, 1, -first["offset"])

    threads = {label: ThreadResult(both, label, seed) for label, seed in labels}
    states = {}
    for label, thread in threads.items():
        try:
            states[(label, 0)], states[(label, 1)] = thread.result()
        except BaseException:
            # report the failure that stopped the others, not a run that was skipped after it
            raise comparator.first_error
    result = {"step": FINE_STEP, "sigma_vt": SIGMA_VT, "seeds": tuple(seeds), "states": states,
              "resolve": max(state["resolve"] for state in states.values()),
              "residual": {label: (states[(label, 0)]["offset"] + states[(label, 1)]["offset"]) / 2
                           for label, _ in labels}}
    return result


def main(corner=None, workers=None, argv=()):
    bench = Bench("skew_cmp", cells=["skew_cmp"], corner=corner, workers=workers)
    seeds = () if "--nominal" in argv else SEEDS
    note(f"skew_cmp at {bench.corner}: vdd {bench.vdd:g} V, {bench.temp:g} C, "
         f"sigma dVt {SIGMA_VT * 1e3:g} mV / sqrt(nfin), seeds {', '.join(map(str, seeds)) or 'none'}")
    found = offsets(bench, seeds)

    states = found["states"]
    note("run         offset swap 0   offset swap 1   residual   overlap 0/1   (ps, transistors)")
    for label in found["residual"]:
        zero, one = states[(label, 0)], states[(label, 1)]
        note(f"{label:10s}  {zero['offset'] * 1e12:+13.2f}   {one['offset'] * 1e12:+13.2f}   "
             f"{found['residual'][label] * 1e12:+8.2f}   {zero['overlap'] * 1e12:.2f}/{one['overlap'] * 1e12:.2f}")
    note(f"vernier step {found['step'] * 1e12:g} ps; {children_cpu():.0f} s of ngspice CPU")

    figure("offset0_ps", states[("nominal", 0)]["offset"] * 1e12)
    figure("offset1_ps", states[("nominal", 1)]["offset"] * 1e12)
    figure("residual_ps", found["residual"]["nominal"] * 1e12)
    figure("resolve_ps", found["resolve"] * 1e12)
    figure("step_ps", found["step"] * 1e12)
    if seeds:
        for swap in (0, 1):
            mean, sigma, worst = spread(states[(f"seed{seed:02d}", swap)]["offset"] for seed in seeds)
            figure(f"offset{swap}_mean_ps", mean * 1e12)
            figure(f"offset{swap}_sigma_ps", sigma * 1e12)
            figure(f"offset{swap}_worst_ps", worst * 1e12)
        mean, sigma, worst = spread(found["residual"][f"seed{seed:02d}"] for seed in seeds)
        figure("residual_mean_ps", mean * 1e12)
        figure("residual_sigma_ps", sigma * 1e12)
        figure("residual_worst_ps", worst * 1e12)
