"""Shared machinery of the bench script: corner header, block netlist, parallel ngspice points, measurements."""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "build" / "bin" / "measure"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
PROCESS_FILE = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# log lines that void a run even when ngspice exits 0
FATAL = re.compile(r"(?im)^.*\b(error|aborted|timestep too small|singular matrix|"
                   r"simulation interrupted|no such vector|could not find|cannot open|failed)\b.*$")
BENIGN = re.compile(r"(?i)(model issue on line|warning:)")


class BenchError(RuntimeError):
    pass


def fail(message):
    raise BenchError(message)


class Bench:
    """One bench at one corner, run by signoff or by hand."""

    def __init__(self, name, cells, corner=None, workers=None, extra=None):
        self.name = name
        self.cells = list(cells)
        self.extra = dict(extra or {})
        self.workers = int(workers or os.environ.get("BENCH_WORKERS", 2))
        if os.environ.get("SIGNOFF_HEADER") and corner is None:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.process = os.environ.get("SIGNOFF_PROCESS", self.corner)
            self.params = {key: float(os.environ[f"SIGNOFF_{key.upper()}"]) for key in ("rscale", "cscale", "wscale")}
        else:
            self._standalone(corner or "tt")
        self.params.update(self.extra.pop("params", {}))
        self.dir.mkdir(parents=True, exist_ok=True)
        self.point_cpu = {}

    def _standalone(self, corner):
        limits = tomllib.loads((ROOT / "signoff" / "dart_spine.limits.toml").read_text())
        crossings = tomllib.loads((ROOT / "bench" / "crossings.toml").read_text()).get("corner", [])
        table = {entry["name"]: entry for entry in limits["corner"] + crossings}
        if corner not in table:
            fail(f"unknown corner '{corner}' (known: {', '.join(table)})")
        entry = table[corner]
        self.corner, self.process = corner, entry["process"]
        self.vdd, self.temp = float(entry["vdd"]), float(entry["temp"])
        self.params = {key: float(value) for key, value in entry.get("params", {}).items()}
        # make wires reruns a bench with every wire load doubled
        if os.environ.get("BENCH_WSCALE"):
            self.params["wscale"] = float(os.environ["BENCH_WSCALE"])
        self.dir = Path(os.environ.get("BENCH_FOLDER", ROOT / "build" / "bench" / self.name / corner))
        if self.dir.exists():
            shutil.rmtree(self.dir)
        self.dir.mkdir(parents=True)
        self.header = self.dir / "header.spice"
        self.netlist = self.dir / "cells.spice"
        self.header.write_text(self.header_text())
        self.netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() + "\n" for cell in self.cells))

    def header_text(self, vdd=None, temp=None, process=None):
        """A corner header with the supply, temperature or process changed."""
        lines = [f"* {self.name} at {self.corner}",
                 f".include {MODELS / 'ngspice' / PROCESS_FILE[process or self.process]}",
                 ".option seed=1",
                 f".temp {self.temp if temp is None else temp:g}",
                 f".param vdd={self.vdd if vdd is None else vdd:g}"]
        lines += [f".param {key}={value:g}" for key, value in self.params.items()]
        return "\n".join(lines) + "\n"

    def deck(self, title, body, vdd=None, temp=None):
        """A plain ngspice deck: title line, corner header, block netlist, then the body."""
        if vdd is None and temp is None:
            header = f".include {self.header}\n"
        else:
            header = self.header_text(vdd, temp)
        return f"{title}\n{header}.include {self.netlist}\n{body}\n.end\n"

    def run_point(self, point, deck, outputs=()):
        """Run one deck in its own folder; return the folder. Raises BenchError on any failure."""
        folder = self.dir / "points" / point
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(
            "set num_threads=1\n"
            f"osdi {MODELS / 'osdi' / 'bsimcmg.osdi'}\n"
            "set wr_singlescale\nset wr_vecnames\nset numdgt=12\n")
        (folder / "deck.sp").write_text(deck)
        with open(folder / "run.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            # reaped here for the run's own CPU, which a bench with runs side by side cannot tell apart
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = code = os.waitstatus_to_exitcode(status)
        self.point_cpu[point] = usage.ru_utime + usage.ru_stime
        text = (folder / "run.log").read_text(errors="replace")
        if code != 0:
            fail(f"{point}: ngspice exit code {code}; see {folder / 'run.log'}")
        for match in FATAL.finditer(text):
            if not BENIGN.search(match.group(0)):
                fail(f"{point}: '{match.group(0).strip()}' in {folder / 'run.log'}")
        for output in outputs:
            path = folder / output
            if not path.is_file() or path.stat().st_size == 0:
                fail(f"{point}: missing output {output}; see {folder / 'run.log'}")
        return folder

    def run_points(self, points):
        """points: (name, deck, outputs) tuples, run side by side on the bench's workers, in order."""
        with ThreadPoolExecutor(self.workers) as pool:
            futures = [pool.submit(self.run_point, *point) for point in points]
        return [future.result() for future in futures]

    def edge_times(self, wave, signal, edge="rise", level=None):
        """Crossing times of a signal in a wave file, in order; an empty list when it never crosses."""
        arguments = [wave, "--signal", signal, "--level", self.vdd / 2 if level is None else level, "--edge", edge]
        if not self.measure("count", *arguments)["count"]:
            return []
        found = self.measure("edges", *arguments)
        return [found[f"edge_{index}"] for index in range(int(found["count"]))]

    def measure(self, *arguments):
        """Run the C++ measure tool; return its 'name = number' lines as a dict."""
        if not MEASURE.is_file():
            fail(f"{MEASURE} is missing: build it with 'make tools'")
        result = subprocess.run([str(MEASURE), *map(str, arguments)], capture_output=True, text=True)
        if result.returncode != 0:
            fail(f"measure {' '.join(map(str, arguments))}: {result.stderr.strip() or result.stdout.strip()}")
        return parse_figures(result.stdout)

    @staticmethod
    def meas_value(log_path, name):
        """A .meas result from an ngspice log; a failed or missing measure is an error."""
        text = Path(log_path).read_text(errors="replace")
        if re.search(rf"(?im)^\s*{re.escape(name)}\s*[:=]?\s*failed", text):
            fail(f"measure {name} failed in {log_path}")
        match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            fail(f"measure {name} missing from {log_path}")
        return float(match.group(1))


def picoseconds(value):
    return f"{value * 1e12:.3f}p"


def clock_drive(period, output="ck"):
    """A clock with 15 ps edges behind its source impedance, buffered by two inverters of the DCO's output
    size onto output."""
    return f"""Vclk src 0 PULSE(0 {{vdd}} 20p 15p 15p {picoseconds(period / 2 - 15e-12)} {picoseconds(period)})
Rclk src in {{500*rscale}}
Cclk in 0 {{1f*cscale}}
Nbuf1 x in vdd vdd pmos_lvt l=20n nfin=2
Nbuf2 x in 0 0 nmos_lvt l=20n nfin=2
Nbuf3 {output} x vdd vdd pmos_lvt l=20n nfin=4
Nbuf4 {output} x 0 0 nmos_lvt l=20n nfin=4"""


def highest_passing(ladder, passing):
    """The highest rung of an ascending ladder below which every rung passed, or 0 when the first failed."""
    if list(ladder) != sorted(ladder) or set(ladder) != set(passing):
        fail("the ladder must ascend and every rung must have a result")
    highest = 0.0
    for rung in ladder:
        if not passing[rung]:
            break
        highest = rung
    return highest


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eEinfa]+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"garbled figure line '{line.strip()}'")
    return figures


def run_figures(command, wanted, log=None, cwd=None):
    """Run a command and return the figures it printed, which must include every wanted name.

    With log, the command line and its whole output go to that file; without, its stderr is passed on.
    """
    command = [str(word) for word in command]
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if log is not None:
        Path(log).write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    elif result.stderr.strip():
        note(result.stderr.rstrip())
    if result.returncode != 0:
        fail(f"{' '.join(command)}: exit code {result.returncode}: {result.stderr.strip()[-400:]}")
    figures = parse_figures(result.stdout)
    missing = [name for name in wanted if name not in figures]
    if missing:
        fail(f"{' '.join(command)} printed no {', '.join(missing)}" + (f"; see {log}" if log else ""))
    return figures


def figure(name, value, digits=6):
    """Print one figure for signoff, in the form 'name = number'."""
    if value is None or value != value:
        fail(f"figure {name} has no value")
    print(f"{name} = {value:.{digits}g}", flush=True)


def note(message):
    """Progress and tables go to stderr, so that only figures reach signoff's parser on stdout."""
    print(message, file=sys.stderr, flush=True)
