"""Logic bench: the Icarus reset test and the self-checking cases around the C++ model (no corner)."""

from common import ROOT, fail, figure, note, run_figures

MODEL = ROOT / "build" / "bin" / "dart_model"
CASES = ROOT / "tests" / "cases" / "logic"


def main(corner=None, workers=None, argv=()):
    if argv:
        fail(f"the logic bench takes no options, got {' '.join(argv)}")
    if corner is not None:
        note(f"the logic bench has no corner; {corner} is ignored")
    if not MODEL.is_file():
        fail(f"{MODEL} is missing: build it with 'make model'")

    reset = run_figures(["make", "-s", "reset-test"], ["unknown_bits", "state_errors"], cwd=ROOT)
    bench = run_figures([MODEL, "logic", "--cases", CASES], ["failures", "cases"], cwd=ROOT)

    figure("unknown_bits", reset["unknown_bits"])
    figure("state_errors", reset["state_errors"])
    figure("failures", bench["failures"])
    figure("cases", bench["cases"])
    if "misses" in bench:
        figure("misses", bench["misses"])
    # a start that never reaches SEARCH is a PLL that never starts
    if reset["state_errors"] != 0:
        fail(f"the reset test's normal start did not enter SEARCH ({reset['state_errors']:g} state errors)")
