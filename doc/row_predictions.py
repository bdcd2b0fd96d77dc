import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import test_disturb_predictions as cases  # noqa: E402
from datasheet_blocks import commit, table, write_block  # noqa: E402
from sevit import extraction, predictions  # noqa: E402

DOCUMENT = ROOT / "doc/fit.md"
RUNS = ROOT / "build/row_predictions"
SOURCES = ("benches", "sevit", "spec", "xschem", "tests/test_disturb_predictions.py")


def main():
    stamp = commit(ROOT, SOURCES)
    started = time.perf_counter()
    found = cases.simulate(extraction.made(), RUNS)
    wall = time.perf_counter() - started
    listed = predictions.listed()

    rows, worst = [], None
    for case in cases.CASES:
        comparison, where = cases.compare(case, found[case.corner])
        name = predictions.key(case)
        apart = comparison.predicted - comparison.simulated
        if case.function in cases.ABSOLUTE:
            error = f"{apart:+.2f} {comparison.unit}"
            missed = abs(apart) > cases.APART_MV
        else:
            error = f"{100 * comparison.error:+.1f} %"
            missed = predictions.missed(comparison)
            if worst is None or abs(comparison.error) > abs(worst[1].error):
                worst = (name, comparison)
        state = "listed miss" if name in listed else "miss" if missed else ""
        rows.append([case.function, case.corner, f"{comparison.predicted:.4g} {comparison.unit}",
                     f"{comparison.simulated:.4g} {comparison.unit}", error, where, state])

    lines = [f"The row equations on the sizer's path against the benches on the extracted row, {len(rows)} cases:",
             ""]
    lines += table(["figure", "corner", "predicted", "simulated", "error", "worst read", "state"], rows)
    lines += ["", f"The largest relative error is {100 * worst[1].error:+.1f} % ({worst[0]}), and"
              f" {sum(row[-1] != '' for row in rows)} cases miss. The benches took {wall:.0f} s."]
    write_block(DOCUMENT, "doc/row_predictions.py", lines, f"commit {stamp}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
