import resource

from common import Bench, BenchError, clock_drive, fail, figure, highest_passing, note, picoseconds

LADDER_GHZ = (3.0, 5.0, 8.0, 9.5, 11.0, 12.0, 14.0, 16.0, 18.0)
POWER_GHZ = 5.0
SETTLE_CYCLES = 12
RUN_CYCLES = 44
MIN_PERIODS = 6

# node voltages at t = 0 as fractions of vdd; the clock starts low
STARTS = {
    "q00": {"o1": 0, "o2": 0, "s1": 0, "s2": 1, "fb": 1, "y1": 1, "y2": 1, "a1": 1, "a2": 1, "q": 0, "qb": 1},
    "q01": {"o1": 0, "o2": 1, "s1": 1, "s2": 1, "fb": 0, "y1": 1, "y2": 1, "a1": 1, "a2": 1, "q": 1, "qb": 0},
    "q10": {"o1": 1, "o2": 0, "s1": 0, "s2": 0, "fb": 1, "y1": 1, "y2": 1, "a1": 1, "a2": 1, "q": 0, "qb": 1},
    "q11": {"o1": 1, "o2": 1, "s1": 1, "s2": 0, "fb": 0, "y1": 1, "y2": 1, "a1": 1, "a2": 1, "q": 1, "qb": 0},
    # inconsistent dynamic nodes: fb fighting o2, stage-two nodes low while the clock is low
    "clash": {"o1": 1, "o2": 1, "s1": 0, "s2": 0, "fb": 1, "y1": 0, "y2": 0, "a1": 0, "a2": 0, "q": 0, "qb": 0},
    "half": {node: 0.5 for node in ("o1", "o2", "s1", "s2", "fb", "y1", "y2", "a1", "a2", "b1", "b2", "c1", "c2", "q", "qb")},
}
PORTS = ("q", "qb")


def deck(bench, frequency_ghz, start):
    period = round(1e-9 / frequency_ghz, 15)
    step = min(1e-12, period / 100)
    vdd = bench.vdd
    conditions = " ".join(f"v({node if node in PORTS else 'xdut.' + node})={fraction * vdd:g}"
                          for node, fraction in STARTS[start].items())
    body = f"""
Vdd vdd 0 {{vdd}}
Vdut vdut 0 {{vdd}}

* clock source and the dco output buffer
{clock_drive(period)}

Xdut vdut 0 ck 0 q qb prescaler

* counter clock input (nine pmos and twelve nmos gate fins), and the logic's clock buffers
Nlc1 lc q vdd vdd pmos_lvt l=20n nfin=9
Nlc2 lc q 0 0 nmos_lvt l=20n nfin=12
Nlq1 lq q vdd vdd pmos_lvt l=20n nfin=2
Nlq2 lq q 0 0 nmos_lvt l=20n nfin=2
Nlb1 lb qb vdd vdd pmos_lvt l=20n nfin=2
Nlb2 lb qb 0 0 nmos_lvt l=20n nfin=2

* the default charge tolerance (1e-14 C) exceeds every node charge here, and at ff
* ngspice then stopped on a time step too small after a clock edge
.option chgtol=1e-18
.ic v(x)={vdd:g} v(ck)=0 {conditions}
.tran {picoseconds(step)} {picoseconds(RUN_CYCLES * period)} uic
.control
run
wrdata wave.txt v(ck) v(q) v(qb) i(vdut)
.endc
"""
    return bench.deck(f"prescaler at {frequency_ghz:g} GHz from {start}", body)


def counts_by_four(bench, folder, frequency_ghz):
    """True when q divides the buffered clock by exactly 4 over the checked window."""
    wave = folder / "wave.txt"
    level = bench.vdd / 2
    settle = SETTLE_CYCLES / (frequency_ghz * 1e9)

    clock = bench.measure("freq", wave, "--signal", "v(ck)", "--level", level, "--from", settle)
    if abs(clock["freq_hz"] / (frequency_ghz * 1e9) - 1) > 0.01:
        fail(f"{folder.name}: clock runs at {clock['freq_hz'] / 1e9:.3f} GHz")
    try:
        ratio = bench.measure("ratio", wave, "--fast", "v(ck)", "--slow", "v(q)", "--level", level, "--from", settle)
    except BenchError:
        return False
    return ratio["periods"] >= MIN_PERIODS and ratio["ratio_min"] == 4 and ratio["ratio_max"] == 4


def main(corner=None, workers=None, argv=()):
    bench = Bench("prescaler", cells=["prescaler"], corner=corner, workers=workers)
    points = [(f"f{frequency:g}_{start}", deck(bench, frequency, start), ["wave.txt"])
              for frequency in LADDER_GHZ for start in STARTS]
    folders = dict(zip((name for name, _, _ in points), bench.run_points(points)))

    passing = {}
    for frequency in LADDER_GHZ:
        failed = [start for start in STARTS
                  if not counts_by_four(bench, folders[f"f{frequency:g}_{start}"], frequency)]
        passing[frequency] = not failed
        note(f"{frequency:6.2f} GHz  {'ok' if not failed else 'wrong count from ' + ' '.join(failed)}")

    fmax = highest_passing(LADDER_GHZ, passing)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    note(f"{len(points)} runs, ngspice cpu {cpu.ru_utime + cpu.ru_stime:.0f} s at {bench.corner}")
    figure("fmax_ghz", fmax)
    figure("fmin_ghz_ok", 1.0 if passing[LADDER_GHZ[0]] else 0.0)

    folder = folders[f"f{POWER_GHZ:g}_q00"]
    current = bench.measure("average", folder / "wave.txt", "--signal", "i(vdut)", "--clock", "v(q)",
                            "--level", bench.vdd / 2, "--from", SETTLE_CYCLES / (POWER_GHZ * 1e9))
    figure("power_uw", -current["mean"] * bench.vdd * 1e6)
