"""Shared parts of the report scripts behind make jitter, make ripple and make sweep."""

import math
import re
import shlex
import sys
from pathlib import Path

from common import ROOT, fail, note, run_figures

CORNERS = ("tt", "ss", "ff")
DIVIDES = (16, 20, 24)
REFERENCE_HZ = 250e6
MODEL = ROOT / "build" / "bin" / "dart_model"
DEFAULT_RUN = ROOT / "build" / "signoff" / "dart_spine" / "spec"
WORK = ROOT / "build" / "reports"


def command_line(argv=None, dropped=("--run", "--run-name")):
    """The command that made a page, as typed, less the options that name the run, which the page gives
    by name, so that no folder of the machine that ran it reaches the page."""
    words, skip = [], False
    for word in sys.argv if argv is None else argv:
        if skip:
            skip = False
            continue
        option = word.split("=", 1)[0]
        if option in dropped:
            skip = "=" not in word
            continue
        words.append(word)
    return " ".join(shlex.quote(word) for word in ["python3", *words])


def run_name(text):
    """The run as a page names it, for example "clean-clone CI run of b3fce04"."""
    if not text or not text.strip():
        fail("name the run with --run-name, for example --run-name \"clean-clone CI run of abc1234\"")
    return text.strip()


def run_folder(path=None):
    """The run folder whose model parameters feed a report; fails plainly when it is missing."""
    folder = Path(path) if path else DEFAULT_RUN
    if not folder.is_dir():
        fail(f"run folder {folder} is missing; run make signoff first or name another run with RUN=")
    return folder.resolve()


def parameter_file(run, corner):
    path = Path(run) / "model" / corner / "model_parameters.txt"
    if not path.is_file():
        fail(f"{path} is missing: the run fitted no model at {corner}")
    return path


def period_table(text, origin="parameter file"):
    """{(band, fine): seconds} from the period lines of a model parameter file; every code must be there."""
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words or words[0] != "period":
            continue
        try:
            band, fine, seconds = int(words[1]), int(words[2]), float(words[3])
        except (IndexError, ValueError):
            fail(f"{origin} line {number}: cannot read '{line}'")
        if len(words) != 4 or not (0 <= band < 32 and 0 <= fine < 64) or not (math.isfinite(seconds) and seconds > 0):
            fail(f"{origin} line {number}: cannot read '{line}'")
        if (band, fine) in table:
            fail(f"{origin} line {number}: band {band} fine {fine} given twice")
        table[(band, fine)] = seconds
    if len(table) != 32 * 64:
        fail(f"{origin}: {len(table)} of {32 * 64} periods")
    return table


def spine_ends(text, step=0.01):
    """Low and high insertion delays in ps of every spine end, from the 'end I: D ps at S %/%' lines of a
    model ripple log; delay and sensitivity give the delays at vdd (1 - step) and (1 + step)."""
    ends = {}
    for line in text.splitlines():
        match = re.match(r"end (\d+): (\S+) ps at (\S+) %/%", line.strip())
        if not match:
            continue
        try:
            delay, sensitivity = float(match.group(2)), float(match.group(3))
        except ValueError:
            fail(f"cannot read the spine end in '{line.strip()}'")
        if not (math.isfinite(delay) and delay > 0 and math.isfinite(sensitivity)):
            fail(f"cannot read the spine end in '{line.strip()}'")
        index = int(match.group(1))
        if index in ends:
            fail(f"spine end {index} given twice")
        ends[index] = (delay * (1 - sensitivity * step), delay * (1 + sensitivity * step))
    if not ends or sorted(ends) != list(range(len(ends))):
        fail("the ripple log names no spine ends, or not every end from 0")
    return [ends[index] for index in sorted(ends)]


def worst(values, key=abs):
    """(name, value) of the largest key among {name: value}; fails on an empty or non-numeric set."""
    if not values:
        fail("no values to pick the worst from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(f"{name}: {value!r} is not a number")
    name = max(values, key=lambda item: key(values[item]))
    return name, values[name]


def model(arguments, wanted, log):
    """One run of the loop model; the figures it printed, every wanted one among them."""
    if not MODEL.is_file():
        fail(f"{MODEL} is missing: build it with make all")
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    return run_figures([MODEL, *arguments], wanted, log=log)


def number(value, digits=3):
    if value is None:
        return "none"
    if isinstance(value, float) and not math.isfinite(value):
        return str(value)
    return f"{value:.{digits}f}"


def table(header, rows):
    """A reStructuredText simple table."""
    cells = [[str(cell) for cell in row] for row in [header, *rows]]
    if any(len(row) != len(header) for row in cells):
        fail("a table row has the wrong number of cells")
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def heading(text, mark):
    return f"{text}\n{mark * len(text)}"


def write_page(path, title, blocks):
    """A generated page: title, a line on how it was made, then the blocks separated by blank lines."""
    text = "\n\n".join([heading(title, "="), *blocks]) + "\n"
    Path(path).write_text(text)
    note(f"page {path}")


def origin(name, command, target):
    return (f"This page is generated by its script, ``{command}`` (``make {target}``), from the model parameter "
            f"files of the {name}. Edits are lost when the script runs again.")
