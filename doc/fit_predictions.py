"""Write the prediction table and the timing of the cell equations into doc/fit.md.

Run `make netlist fit` first, then `python doc/fit_predictions.py` from the project folder with the
venv's Python. The benches run on the schematic netlist, one ngspice process and run folder a run
under build/predictions/. The table replaces the block between the two markers in doc/fit.md.
"""
import argparse
import statistics
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from datasheet_blocks import commit, table, write_block  # noqa: E402
from sevit import cell, model, predictions  # noqa: E402
from sevit.jobs import cores  # noqa: E402

DOCUMENT = ROOT / "doc/fit.md"
RUNS = ROOT / "build/predictions"
SOURCES = ("benches", "sevit", "spec", "tests/cases", "xschem", "signoff")  # what the figures depend on
REPEATS = 5  # timed evaluations of every figure at every corner


def timing(sizes):
    """Seconds for one evaluation of every figure at every corner, first and repeated."""
    corners = list(model.corners())
    for corner in corners:
        model.table(corner)
    times = []
    for _ in range(REPEATS + 1):
        started = time.perf_counter()
        for corner in corners:
            cell.Cell(corner, sizes).predict()
        times.append(time.perf_counter() - started)
    return times[0], statistics.median(times[1:])


def rows(comparisons, listed):
    found = []
    for comparison in comparisons:
        case = comparison.case
        value = "{:.4g}".format
        state = "listed miss" if predictions.key(case) in listed else "miss" if predictions.missed(comparison) else ""
        found.append([case.sizes, case.function, case.corner, f"{value(comparison.predicted)} {comparison.unit}",
                      f"{value(comparison.simulated)} {comparison.unit}", f"{100 * comparison.error:+.2f} %", state])
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=cores(), help="ngspice processes at once")
    args = parser.parse_args()

    stamp = commit(ROOT, SOURCES)
    chosen = predictions.cases()
    started = time.perf_counter()
    simulated = predictions.simulate(chosen, RUNS, args.jobs)
    wall = time.perf_counter() - started
    comparisons = predictions.compare(chosen, simulated, predictions.predict(chosen))
    listed = predictions.listed()
    worst = max(comparisons, key=lambda comparison: abs(comparison.error))

    first, repeated = timing(predictions.size_set("cell"))
    standing = [seconds for (sizes, _, _), (_, seconds) in simulated.items() if sizes == "cell"]
    benched = {bench for (sizes, bench, _) in simulated if sizes == "cell"}

    lines = [f"Predictions against the benches on the schematic netlist, {len(comparisons)} cases:", ""]
    lines += table(["sizes", "function", "corner", "predicted", "simulated", "error", "state"],
                   rows(comparisons, listed))
    lines += ["", f"The largest error is {100 * worst.error:+.2f} % ({predictions.key(worst.case)}), and"
              f" {sum(predictions.missed(comparison) for comparison in comparisons)} cases miss by more than"
              f" {100 * predictions.TOLERANCE:.0f} %. The {len(simulated)} bench runs took {wall:.0f} s on"
              f" {args.jobs} processes.", "",
              "Time of one evaluation of every figure at the six corners:", ""]
    lines += table(["item", "seconds"], [
        ["cell equations, first evaluation after loading the tables", f"{first:.2f}"],
        [f"cell equations, median of the next {REPEATS}", f"{repeated:.2f}"],
        [f"the {len(standing)} ngspice runs that it stands for ({len(benched)} benches at 6 corners),"
         " summed one process each", f"{sum(standing):.0f}"],
        ["ratio of the ngspice runs to one evaluation", f"{sum(standing) / repeated:.0f}"],
    ])
    write_block(DOCUMENT, "doc/fit_predictions.py", lines, f"commit {stamp}")
    print(f"wrote {DOCUMENT.relative_to(ROOT)} ({len(comparisons)} cases, worst {100 * worst.error:+.2f} %,"
          f" {repeated:.2f} s an evaluation)")


if __name__ == "__main__":
    main()
