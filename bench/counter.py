import resource

from common import Bench, BenchError, clock_drive, fail, figure, highest_passing, note, picoseconds

LADDER_GHZ = (1.0, 2.8, 4.0, 5.6, 8.0, 11.0)
CHECK_GHZ = (1.0, 2.8)
SELECT = {4: (0, 0), 5: (0, 1), 6: (1, 0)}
LOCK_GHZ, LOCK_N = 1.25, 5
MIN_PERIODS = 4

# oa, ob, oc at t = 0; oa is the complement of a, so "110" and "001" are the 010 and 101 lock-up
# states of a plain three-flop johnson counter, and "zero" starts every node of the block at 0 V
STARTS = ("110", "001", "111", "zero")
FLOP_NODES = ("a", "s", "y", "b", "c")
LOCAL_NODES = ("da", "dc", "k", "h", "m45", "f", "g", "e", "t", "u")


def settle_cycles(ratio):
    return 2 * ratio


def run_cycles(ratio):
    return 7 * ratio + 1


def initial_conditions(bench, start):
    if start == "zero":
        nodes = [f"x{flop}.{node}" for flop in "abc" for node in FLOP_NODES]
        nodes += ["oa", "ob", "oc"] + list(LOCAL_NODES)
        return " ".join(f"v(xdut.{node})=0" for node in nodes) + " v(div)=0 v(div_b)=0"
    return " ".join(f"v(xdut.{node})={int(bit) * bench.vdd:g}" for node, bit in zip(("oa", "ob", "oc"), start))


def deck(bench, frequency_ghz, ratio, start):
    period = round(1e-9 / frequency_ghz, 15)
    step = min(1e-12, period / 100)
    select1, select0 = SELECT[ratio]
    body = f"""
Vdd vdd 0 {{vdd}}
Vdut vdut 0 {{vdd}}

* clock source and the prescaler output stage
{clock_drive(period)}

* ratio select held by the logic
Vsel1 sel1_src 0 {select1 * bench.vdd:g}
Vsel0 sel0_src 0 {select0 * bench.vdd:g}
Rsel1 sel1_src sel1 {{500*rscale}}
Rsel0 sel0_src sel0 {{500*rscale}}

Xdut vdut 0 ck sel1 sel0 div div_b counter

* detector input buffers
Nld1 ld div vdd vdd pmos_lvt l=20n nfin=2
Nld2 ld div 0 0 nmos_lvt l=20n nfin=2
Nlb1 lb div_b vdd vdd pmos_lvt l=20n nfin=2
Nlb2 lb div_b 0 0 nmos_lvt l=20n nfin=2

* the default charge tolerance (1e-14 C) exceeds every node charge here, and at ff
* ngspice then stopped on a time step too small after a clock edge
.option chgtol=1e-18
.ic v(x)={bench.vdd:g} v(ck)=0 v(sel1)={select1 * bench.vdd:g} v(sel0)={select0 * bench.vdd:g} {initial_conditions(bench, start)}
.tran {picoseconds(step)} {picoseconds(run_cycles(ratio) * period)} uic
.control
run
wrdata wave.txt v(ck) v(div) v(div_b) i(vdut)
.endc
"""
    return bench.deck(f"counter /{ratio} at {frequency_ghz:g} GHz from {start}", body)


def divides(bench, folder, frequency_ghz, ratio):
    """True when div divides the clock by exactly ratio over the checked window."""
    wave = folder / "wave.txt"
    level = bench.vdd / 2
    settle = settle_cycles(ratio) / (frequency_ghz * 1e9)

    clock = bench.measure("freq", wave, "--signal", "v(ck)", "--level", level, "--from", settle)
    if abs(clock["freq_hz"] / (frequency_ghz * 1e9) - 1) > 0.01:
        fail(f"{folder.name}: clock runs at {clock['freq_hz'] / 1e9:.3f} GHz")
    try:
        result = bench.measure("ratio", wave, "--fast", "v(ck)", "--slow", "v(div)", "--level", level,
                               "--from", settle)
    except BenchError:
        return False
    return result["periods"] >= MIN_PERIODS and result["ratio_min"] == ratio and result["ratio_max"] == ratio


def edge_times(bench, wave, signal, edge, start):
    found = bench.measure("edges", wave, "--signal", signal, "--level", bench.vdd / 2, "--edge", edge,
                          "--from", start)
    return [found[f"edge_{index}"] for index in range(int(found["count"]))]


def crossing_skew(bench, folder, frequency_ghz, ratio):
    """Mean time from each rising div crossing to the nearest falling div_b crossing, in seconds."""
    wave = folder / "wave.txt"
    start = settle_cycles(ratio) / (frequency_ghz * 1e9)
    rises = edge_times(bench, wave, "v(div)", "rise", start)
    falls = edge_times(bench, wave, "v(div_b)", "fall", start)
    half_cycle = 0.5 / (frequency_ghz * 1e9)
    skews = []
    for rise in rises:
        nearest = min(falls, key=lambda fall: abs(fall - rise))
        if abs(nearest - rise) < half_cycle:
            skews.append(nearest - rise)
    if len(skews) < MIN_PERIODS:
        fail(f"{folder.name}: {len(skews)} div/div_b crossing pairs")
    return sum(skews) / len(skews)


def main(corner=None, workers=None, argv=()):
    bench = Bench("counter", cells=["counter"], corner=corner, workers=workers)
    points = [(f"f{frequency:g}_n{ratio}_{start}", deck(bench, frequency, ratio, start), ["wave.txt"])
              for frequency in LADDER_GHZ for ratio in SELECT for start in STARTS]
    points.append(("lock", deck(bench, LOCK_GHZ, LOCK_N, "zero"), ["wave.txt"]))
    folders = dict(zip((name for name, _, _ in points), bench.run_points(points)))

    passing = {}
    for frequency in LADDER_GHZ:
        failed = [f"/{ratio} from {start}" for ratio in SELECT for start in STARTS
                  if not divides(bench, folders[f"f{frequency:g}_n{ratio}_{start}"], frequency, ratio)]
        passing[frequency] = not failed
        note(f"{frequency:6.2f} GHz  {'ok' if not failed else 'wrong count: ' + ', '.join(failed)}")

    fmax = highest_passing(LADDER_GHZ, passing)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    note(f"{len(points)} runs, ngspice cpu {cpu.ru_utime + cpu.ru_stime:.0f} s at {bench.corner}")
    figure("fmax_ghz", fmax)
    figure("ratio_ok", 1.0 if all(passing[frequency] for frequency in CHECK_GHZ) else 0.0)

    lock = folders["lock"]
    if not divides(bench, lock, LOCK_GHZ, LOCK_N):
        fail(f"no /{LOCK_N} at {LOCK_GHZ:g} GHz, so no skew or power in lock")
    skew = crossing_skew(bench, lock, LOCK_GHZ, LOCK_N)
    current = bench.measure("average", lock / "wave.txt", "--signal", "i(vdut)", "--clock", "v(div)",
                            "--level", bench.vdd / 2, "--from", settle_cycles(LOCK_N) / (LOCK_GHZ * 1e9))
    figure("cross_skew_ps", skew * 1e12)
    figure("power_uw", -current["mean"] * bench.vdd * 1e6)
