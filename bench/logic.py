"""Logic bench: the Icarus reset test and the self-checking cases around the C++ model (no corner)."""

import subprocess

from common import ROOT, fail, figure, note, parse_figures

MODEL = ROOT / "build" / "bin" / "dart_model"
CASES = ROOT / "tests" / "cases" / "logic"


def run(command, wanted):
    """Run a command from the project root; return its figures, which must include every wanted name."""
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.stderr.strip():
        note(result.stderr.rstrip())
    if result.returncode != 0:
        fail(f"{' '.join(map(str, command))} exited with {result.returncode}")
    figures = parse_figures(result.stdout)
    missing = [name for name in wanted if name not in figures]
    if missing:
        fail(f"{' '.join(map(str, command))} printed no {', '.join(missing)}")
    return figures


def main(corner=None, workers=None, argv=()):
    if argv:
        fail(f"the logic bench takes no options, got {' '.join(argv)}")
    if corner is not None:
        note(f"the logic bench has no corner; {corner} is ignored")
    if not MODEL.is_file():
        fail(f"{MODEL} is missing: build it with 'make model'")

    reset = run(["make", "-s", "reset-test"], ["unknown_bits"])
    bench = run([str(MODEL), "logic", "--cases", str(CASES)], ["failures", "cases"])

    figure("unknown_bits", reset["unknown_bits"])
    figure("failures", bench["failures"])
    figure("cases", bench["cases"])
    if "misses" in bench:
        figure("misses", bench["misses"])
