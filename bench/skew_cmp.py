import math
import threading
from pathlib import Path

from common import Bench, fail, figure, note
from fit import DECKS, SEEDS, SIGMA_VT, ThreadResult, bench_deck, children_cpu, draw, hooks, share_workers

CELL = Path(__file__).resolve().parents[1] / "spice" / "skew_cmp.sp"

# The trunk ends run at 2 GHz here, the spine's lowest rate, so that a move gate fits between early's
# settling and b's next edge (see GATE_DELAY). The logic samples early through a synchroniser on ref_clk,
# so in the product early may move after the next edge at the higher rates.
PERIOD = 500e-12
A_DELAY = 200e-12
# against 0.5 ps, a 2 ps limit on the time step moved the nominal offsets by 0.003 ps (tt)
MAX_STEP = 2e-12

# One run finds the toggle point in one swap state: from the second cycle on, b's lead on a moves once a
# cycle towards the toggle point by a step that halves from FIRST_STEP down to DITHER_STEP, and then
# dithers about it. The move is made between GATE_DELAY and GATE_DELAY + GATE_WIDTH after a's source
# edge, after early has settled and before b's next edge; at ss early settled up to 0.81 of a period
# after a's source edge, inside the first window tried (from 0.77), and halved a step. Swap 1 starts
# from the mirror of swap 0's toggle point with GUESS_STEP, because chopping leaves far less residual
# than that. A run whose last decisions do not cross runs again from its last lead with RETRY_STEP.
FIRST_STEP = 6e-12
GUESS_STEP = 0.5e-12
RETRY_STEP = 2e-12
DITHER_STEP = 0.05e-12
DITHER_CYCLES = 3
# the toggle point is read on the cycles from the step of TAIL_STEP on
TAIL_STEP = 0.25e-12
# With every wire load doubled at ss, a and b cross mid-rail 67 ps after their source edges, and early
# moves up to 104 ps after the clock input's fall crosses mid-rail: 348 to 371 ps after a's source edge at
# a 400 ps period, in or after the gate's 336 to 368 ps, so moves came out short or wrong and runs never
# crossed, and up to 421.5 ps at 500 ps (seed 3). The gate now opens at 450 ps and closes at 480 ps, before
# b's next source edge for any lead of b below 20 ps. Every move of early is checked against the gate's
# opening and every lead of b against its close.
GATE_DELAY = 0.90 * PERIOD
GATE_WIDTH = 0.06 * PERIOD


# early is read late in each cycle, after the retiming flop's edge on the clock fall
SAMPLE = 0.875
MOVE_AFTER = 0.4
MOVE_BEFORE = 0.75


# reading a run

def moves_in_gate(times, a_delay=A_DELAY, period=PERIOD, gate_delay=GATE_DELAY):
    """The moves of early that come at or after the gate's opening in their cycle of a's source.

    A move counts in the cycle of a's source edge at a_delay + k * period before it; one at a phase of
    gate_delay or later (up to the next source edge) came too late for the gate to read it.
    """
    if not period > 0 or not 0 < gate_delay < period:
        fail("gate: needs a positive period and a gate inside it")
    late = []
    for time in times:
        if not math.isfinite(time):
            fail("gate: a move time is not a number")
        phase = (time - a_delay) % period
        if phase >= gate_delay:
            late.append(time)
    return late


def decisions(a_rises, b_rises, early_rises, early_falls, period, preset=None):
    """(a minus b, early) for every cycle of a, with early read late in the cycle.

    early must change only between the retiming edge and the sampling instant of some cycle; its level
    before the first change is the opposite of that change. An early that never changes reads preset, and
    without a preset that is a failure.
    """
    for value in (*a_rises, *b_rises, *early_rises, *early_falls, period):
        if not math.isfinite(value):
            fail("decisions: an edge time is not a number")
    if not a_rises:
        fail("decisions: no edges at a")
    moves = sorted([(time, 1) for time in early_rises] + [(time, 0) for time in early_falls])
    if not moves and preset not in (0, 1):
        fail("decisions: early never moved, so the flip lies outside the run")
    for (_, first), (_, second) in zip(moves, moves[1:]):
        if first == second:
            fail("decisions: early rose or fell twice in a row")
    for time, _ in moves:
        if not any(MOVE_AFTER * period < time - rise < MOVE_BEFORE * period for rise in a_rises):
            fail(f"decisions: early moved at {time * 1e9:.4f} ns, outside the retiming window")

    pairs = []
    for rise in a_rises:
        near = [time for time in b_rises if abs(time - rise) < period / 4]
        if len(near) != 1:
            fail(f"decisions: {len(near)} edges at b near the edge at a at {rise * 1e9:.4f} ns")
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
        fail("decisions: swap must be 0 or 1")
    pairs = list(pairs)
    for pair in pairs:
        if len(pair) != 2 or pair[1] not in (0, 1) or not math.isfinite(pair[0]):
            fail(f"decisions: pair {pair!r} is not (skew, early)")
    # early reads a first with swap low and b first with swap high
    a_first = [skew for skew, early in pairs if early != swap]
    b_first = [skew for skew, early in pairs if early == swap]
    if not a_first or not b_first:
        fail("decisions: the decisions never changed, so the flip lies outside the probes")
    ordered = sorted(pairs)
    if ordered[0][1] == swap or ordered[-1][1] != swap:
        fail(f"decisions: with swap {swap} early read {ordered[0][1]} where a led most "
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


def crossed(pairs):
    """Whether the decisions of a run took both values."""
    return len({early for _, early in pairs}) == 2


# runs

def halvings(first_step, dither_step=DITHER_STEP):
    """Cycles whose step is above the dither step when the step halves every cycle from first_step."""
    if not first_step > 0 or not dither_step > 0:
        fail("tracking: needs positive steps")
    count = 0
    while first_step * 0.5 ** count > dither_step:
        count += 1
    return count


def tail_cycles(first_step, dither_step=DITHER_STEP, tail_step=TAIL_STEP, dither_cycles=DITHER_CYCLES):
    """Decisions at the end of a tracking run from which its toggle point is read: those taken before a
    step of tail_step or less, and the dither."""
    return halvings(first_step, dither_step) - halvings(first_step, tail_step) + dither_cycles


def params(offsets, swap, first_step, vdd):
    """Deck parameters of one tracking run; the step is in ps, as is b's lead."""
    cycles = 1 + halvings(first_step) + DITHER_CYCLES
    values = {"period": f"{PERIOD:.6e}", "a_delay": f"{A_DELAY:.6e}", "half_period": f"{PERIOD / 2:.6e}",
              "b_from": f"{A_DELAY - PERIOD / 4:.6e}", "gate_from": f"{A_DELAY + PERIOD + GATE_DELAY:.6e}",
              "gate_width": f"{GATE_WIDTH:.6e}", "step_from": f"{A_DELAY + 1.5 * PERIOD:.6e}",
              "first_step": f"{first_step * 1e12:.6g}", "dither_step": f"{DITHER_STEP * 1e12:.6g}",
              "half_vdd": f"{vdd / 2:.6g}", "track_gain": f"{(1 - 2 * swap) * 1e-12 / (GATE_WIDTH + 5e-12):.6e}",
              "swap": swap, "stop": f"{A_DELAY + (cycles + 1) * PERIOD:.6e}", "max_step": f"{MAX_STEP:.3e}"}
    values.update({hook: f"{value:.6e}" for hook, value in offsets.items()})
    return values


def presets(bench, lead):
    # latch and retiming flop in a known state and b's first lead in ps; every other node starts at 0 V
    # and settles before a rises
    vdd = bench.vdd
    return [f".ic v(xcmp.q)=0 v(xcmp.qb)={vdd:g} v(xcmp.m)={vdd:g} v(xcmp.s)={vdd:g} v(early)=0 "
            f"v(track)={lead * 1e12:.6g}"]


class Comparator:
    """Offset of the chopped comparator in each swap state, found by b's lead tracking the toggle point."""

    def __init__(self, bench):
        self.bench = bench
        self.level = bench.vdd / 2
        self.devices = hooks(CELL.read_text())
        self.stopped = threading.Event()
        self.first_error = None
        share_workers(bench)

    def track(self, name, offsets, swap, lead, first_step):
        """Wave, a's rises and (a minus b, early) pairs of the tail of one tracking run."""
        if self.stopped.is_set():
            fail(f"{name}: not run after an earlier failure")
        deck = bench_deck(self.bench, "skew_cmp", params(offsets, swap, first_step, self.bench.vdd),
                          presets(self.bench, lead))
        folder = self.bench.run_points([(name, deck, ["wave.txt"])])[0]
        wave = folder / "wave.txt"
        edges = self.bench.edge_times
        rises = edges(wave, "v(a)", "rise", self.level)
        early_rises, early_falls = edges(wave, "v(early)", "rise", self.level), edges(wave, "v(early)", "fall", self.level)
        late = moves_in_gate(early_rises + early_falls)
        if late:
            fail(f"{name}: early moved at {min(late) * 1e9:.4f} ns, after the tracking gate had opened")
        pairs = decisions(rises, edges(wave, "v(b)", "rise", self.level), early_rises, early_falls, PERIOD, preset=0)
        if max(abs(skew) for skew, _ in pairs) >= PERIOD - GATE_DELAY - GATE_WIDTH:
            fail(f"{name}: b's lead reached the tracking gate's close")
        tail = tail_cycles(first_step)
        if len(pairs) < 1 + halvings(first_step) + DITHER_CYCLES:
            fail(f"{name}: {len(pairs)} decisions")
        return wave, rises[-tail:], pairs[-tail:]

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

    def _state(self, label, seed, swap, guess):
        offsets = draw(self.devices, seed)
        prefix = f"{label}_swap{swap}"
        found = None
        if guess is not None:
            found = self.track(f"{prefix}_guess", offsets, swap, guess, GUESS_STEP)
            if not crossed(found[2]):
                found = None
        if found is None:
            found = self.track(f"{prefix}_track", offsets, swap, 0.0, FIRST_STEP)
            if not crossed(found[2]):
                found = self.track(f"{prefix}_retry", offsets, swap, found[2][-1][0], RETRY_STEP)
        offset, overlap, bracket = flip(found[2], swap)
        return {"offset": offset, "overlap": overlap, "bracket": bracket, "resolve": self.resolve(*found, swap)}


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
    result = {"step": DITHER_STEP, "sigma_vt": SIGMA_VT, "seeds": tuple(seeds), "states": states,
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
    note(f"dither step {found['step'] * 1e12:g} ps; {children_cpu():.0f} s of ngspice CPU")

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
