import resource

from common import Bench, fail, figure, note

PERIOD = 4e-9
EDGE = 15e-12
FIRST_RISE = 1e-9
FAR = 20e-12
SEARCH_RUNS = 12
RESOLVE_STEP = 1e-12
CHECK_STEP = 5e-12

# every run opens with a far-early and a far-late cycle, so the falling edge of
# early in the second cycle fixes the level that the later cycles are read from
OPENING = (-FAR, FAR)


def pwl(points):
    return " ".join(f"{time:.6e} {value}" for time, value in points)


def stimulus(offsets):
    rise = [(0, 0)]
    fall = [(0, "{vdd}")]
    for cycle, offset in enumerate(offsets):
        start = FIRST_RISE + cycle * PERIOD + offset - EDGE / 2
        for time, high in ((start, False), (start + EDGE, True),
                           (start + PERIOD / 2, True), (start + PERIOD / 2 + EDGE, False)):
            rise.append((time, "{vdd}" if high else 0))
            fall.append((time, 0 if high else "{vdd}"))
    stop = FIRST_RISE + len(offsets) * PERIOD
    return f"""
vsupply vdd 0 {{vdd}}

* reference and divider through the source impedance of their drivers
vref ref_source 0 pulse(0 {{vdd}} {FIRST_RISE - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
rref ref_source ref {{500*rscale}}
vdiv div_source 0 pwl({pwl(rise)})
rdiv div_source div {{500*rscale}}
vdivb div_b_source 0 pwl({pwl(fall)})
rdivb div_b_source div_b {{500*rscale}}

xpd vdd 0 ref div div_b early bbpd

* logic input and its wire on early
Nloadn early_load early 0 0 nmos_lvt l=20n nfin=2
Nloadp early_load early vdd vdd pmos_lvt l=20n nfin=2
cwire early 0 {{1f*cscale}}
cload early_load 0 {{0.15f*wscale}}

* without a starting state for the latches the operating point fails at ss and -40 C
.nodeset v(xpd.q)=0 v(xpd.qb)={{vdd}} v(xpd.m)={{vdd}} v(xpd.s)={{vdd}}

.tran 0.1p {stop:.6e} 0 1p
.control
* ngspice steps down to 1e-21 s after a breakpoint, which twelve printed digits lose
set numdgt=16
run
wrdata wave.txt v(ref) v(div) v(div_b) v(xpd.q) v(xpd.qb) v(early)
.endc
"""


class Detector:
    def __init__(self, bench):
        self.bench = bench
        self.level = bench.vdd / 2
        self.count = 0

    def points(self, runs):
        entries = []
        for label, offsets in runs:
            self.count += 1
            name = f"{self.count:02d}_{label}"
            deck = self.bench.deck(f"bbpd {label}", stimulus(offsets))
            entries.append((name, deck, ["wave.txt"]))
        return [folder / "wave.txt" for folder in self.bench.run_points(entries)]

    def edge_times(self, wave, signal, edge):
        found = self.bench.measure("edges", wave, "--signal", signal, "--level", self.level, "--edge", edge)
        return [found[f"edge_{index}"] for index in range(int(found["count"]))]

    def decisions(self, wave, offsets):
        """early after the retiming edge of every cycle; fails when early moves elsewhere."""
        falls = self.edge_times(wave, "ref", "fall")
        if len(falls) != len(offsets):
            fail(f"{wave}: {len(falls)} falling ref edges for {len(offsets)} cycles")
        rises = self.edge_times(wave, "early", "rise")
        drops = self.edge_times(wave, "early", "fall")

        # every move of early must follow a falling ref edge by less than a quarter period
        moves = sorted([(time, 1) for time in rises] + [(time, 0) for time in drops])
        for time, _ in moves:
            if not any(0 < time - fall < PERIOD / 4 for fall in falls):
                fail(f"{wave}: early moved at {time * 1e9:.4f} ns, away from the ref falling edge")

        changes = []
        for fall in falls:
            inside = [level for time, level in moves if 0 < time - fall < PERIOD / 4]
            if len(inside) > 1:
                fail(f"{wave}: early toggled {len(inside)} times after the ref fall at {fall * 1e9:.4f} ns")
            changes.append(inside[0] if inside else None)

        # early starts from an unknown level, so a first cycle without an edge
        # takes the level that the edge of the second cycle leaves
        levels = [changes[0]]
        if levels[0] is None and changes[1] is not None:
            levels[0] = 1 - changes[1]
        for change in changes[1:]:
            levels.append(levels[-1] if change is None else change)

        if levels[:2] != [1, 0]:
            fail(f"{wave}: early read {levels[:2]} for dt = -{FAR * 1e12:g} and +{FAR * 1e12:g} ps, expected [1, 0]")
        return levels

    def resolve_time(self, wave, cycle, early):
        """From the ref rise to the later of the two latch outputs crossing mid-rail."""
        start = FIRST_RISE + cycle * PERIOD - PERIOD / 4
        delays = []
        for output, edge in (("xpd.q", "rise" if early else "fall"), ("xpd.qb", "fall" if early else "rise")):
            found = self.bench.measure("delay", wave, "--trig", "ref", "--trig-level", self.level,
                                       "--trig-edge", "rise", "--from", start,
                                       "--targ", output, "--targ-level", self.level, "--targ-edge", edge)
            delays.append(found["delay_s"])
        if not 0 < max(delays) < PERIOD / 4:
            fail(f"{wave}: latch did not settle in cycle {cycle} ({max(delays) * 1e12:.1f} ps)")
        return max(delays)


def main(corner=None, workers=None, argv=()):
    bench = Bench("bbpd", cells=["bbpd"], corner=corner, workers=workers)
    detector = Detector(bench)
    note(f"bbpd at {bench.corner}: vdd {bench.vdd:g} V, {bench.temp:g} C")

    # sign check beside the first search run
    check = OPENING + (-CHECK_STEP, CHECK_STEP)
    low, high = -FAR, FAR
    search = OPENING + (0.0, -FAR, 0.0)
    check_wave, search_wave = detector.points([("check", check), ("search00", search)])
    levels = detector.decisions(check_wave, check)
    early_ok = int(levels[2:] == [1, 0])
    note(f"dt = -5 ps: early {levels[2]}, dt = +5 ps: early {levels[3]}")

    # flip point by bisection
    # each probe is read after a late and after an early cycle, and counts as
    # early only when both readings agree, so a memory of the last decision
    # shows up in the notes instead of steering the search
    for run in range(SEARCH_RUNS):
        probe = (low + high) / 2
        if run:
            search = OPENING + (probe, -FAR, probe)
            search_wave, = detector.points([(f"search{run:02d}", search)])
        levels = detector.decisions(search_wave, search)
        if levels[3] != 1:
            fail(f"{search_wave}: early read {levels[3]} for dt = -{FAR * 1e12:g} ps")
        after_late, after_early = levels[2], levels[4]
        note(f"dt = {probe * 1e12:+.4f} ps: early {after_late} after a late cycle, {after_early} after an early one")
        if after_late and after_early:
            low = probe
        else:
            high = probe
    offset = (low + high) / 2

    # latch settling 1 ps either side of the flip point, each decision a change of q
    resolve = OPENING + (offset - RESOLVE_STEP, offset + RESOLVE_STEP)
    resolve_wave, = detector.points([("resolve", resolve)])
    levels = detector.decisions(resolve_wave, resolve)
    if levels[2:] != [1, 0]:
        fail(f"{resolve_wave}: early read {levels[2:]} 1 ps either side of the flip point")
    settle_early = detector.resolve_time(resolve_wave, 2, early=True)
    settle_late = detector.resolve_time(resolve_wave, 3, early=False)
    note(f"latch settles {settle_early * 1e12:.2f} ps (div 1 ps early), {settle_late * 1e12:.2f} ps (1 ps late)")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    note(f"{detector.count} ngspice runs, {usage.ru_utime + usage.ru_stime:.0f} s of CPU")

    figure("offset_ps", offset * 1e12)
    figure("resolve_ps", max(settle_early, settle_late) * 1e12)
    figure("early_ok", early_ok)
