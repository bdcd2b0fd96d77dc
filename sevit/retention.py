import re
import sys
from pathlib import Path

from sevit import snm
from sevit.wrdata import CurveError, post, read_columns

STEP = 0.01  # supply step of benches/retention.sp, V
FLOOR = 0.05  # last supply of the bench, V
SETTLED = 1e-6  # supply values of a step agree to this, V

# A closed lobe counts as holding a state only if it holds a square of 1 mV. Solver tolerances
# from reltol 1e-3 to 1e-6 and four times the sweep points moved the schematic's lobes at tt and
# 0.10 to 0.12 V by less than 1 uV, so numerical noise cannot make or open a lobe of this size.
LOBE = 1e-3

FILE = re.compile(r"step(\d+)_(q|qb)\.txt$")


def read_step(folder, index):
    """Supply and the two butterfly halves of one supply step.

    A half whose read node ends no lower than it starts is None. Its inverter has no gain at that
    supply, so the step holds no state. At 50 mV, sf and -40 C the extracted cell's read node
    falls by about 2 mV over the sweep, and solver noise of 3 mV at the first points can make it
    end higher than it starts.
    """
    halves, supplies = {}, []
    for forced in ("q", "qb"):
        path = Path(folder) / f"step{index}_{forced}.txt"
        columns = read_columns(path, ["v(q)", "v(qb)", "v(vdd)"], snm.MINIMUM_POINTS)
        supply = columns["v(vdd)"]
        if max(supply) - min(supply) > SETTLED:
            raise CurveError(f"{path}: v(vdd) moves during the sweep")
        try:
            halves[forced] = snm.read_curve(path, forced, least_fall=0.0, columns=columns)
        except snm.NoFall:
            halves[forced] = None
        supplies.append(supply[0])
    if abs(supplies[0] - supplies[1]) > SETTLED:
        raise CurveError(f"step {index}: the two halves were swept at {supplies[0]} V and {supplies[1]} V")
    return supplies[0], halves["q"], halves["qb"]


def series(folder):
    """(supply, Butterfly) of every step, from the corner's supply down to the floor.

    The Butterfly is None for a step with a half that does not fall.
    """
    found = {}
    for path in Path(folder).glob("step*.txt"):
        match = FILE.match(path.name)
        if not match:
            raise CurveError(f"{path}: not a file of the retention bench")
        found.setdefault(int(match[1]), set()).add(match[2])
    if not found:
        raise CurveError(f"{folder}: no step files of the retention bench")
    missing = [index for index in range(max(found) + 1) if found.get(index) != {"q", "qb"}]
    if missing:
        raise CurveError(f"{folder}: step {missing[0]} is missing or has only one half")

    steps = []
    for index in range(len(found)):
        supply, forced_q, forced_qb = read_step(folder, index)
        if steps and abs(steps[0][0] - STEP * index - supply) > SETTLED:
            raise CurveError(f"step {index}: the supply is {supply} V, not {STEP * 1000:.0f} mV under step {index - 1}")
        flat = forced_q is None or forced_qb is None
        steps.append((supply, None if flat else snm.measure(forced_q, forced_qb)))
    if abs(steps[-1][0] - FLOOR) > SETTLED:
        raise CurveError(f"{folder}: the last step is at {steps[-1][0]} V, the bench ends at {FLOOR} V")
    return steps


def holds(butterfly):
    return butterfly is not None and butterfly.crossings >= 3 and min(butterfly.low, butterfly.high) >= LOBE


def figures(folder):
    """The retention voltage is the lowest supply of the unbroken run of holding steps from the top."""
    steps = series(folder)
    if not holds(steps[0][1]):
        raise CurveError(f"{folder}: at the top supply, {steps[0][0]} V, the cell holds no two lobes of "
                         f"{LOBE * 1000:.0f} mV, so it has no retention voltage")
    held = 0
    while held + 1 < len(steps) and holds(steps[held + 1][1]):
        held += 1
    if held + 1 == len(steps):
        raise CurveError(f"{folder}: the cell still holds at the floor, {FLOOR} V, so the retention voltage lies below it")
    supply, butterfly = steps[held]
    return {"drv_mv": 1000 * supply, "drv_snm_low_mv": 1000 * butterfly.low,
            "drv_snm_high_mv": 1000 * butterfly.high, "steps": len(steps)}


def main(argv=None):
    return post("sevit.retention", figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    raise SystemExit(main())
