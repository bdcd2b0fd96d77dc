import math
import re
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sevit import benches, cell, model, netlist
from sevit.jobs import count as pool_size

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff/pending"
DECKS = ROOT / "tests/cases"
TOLERANCE = 0.2  # a prediction further than this from the bench, relative, is a miss
AGREEMENT = 0.01  # a listed miss must give both numbers of the run to this, relative

Function = namedtuple("Function", "bench figure unit")  # bench and cell function share a name
Case = namedtuple("Case", "sizes function corner")
Comparison = namedtuple("Comparison", "case predicted simulated error unit")

FUNCTIONS = {
    "hold_snm": Function("hold", "snm_mv", "mV"),
    "read_snm": Function("read", "snm_mv", "mV"),
    "write_margin_q1": Function("write", "margin_q1_mv", "mV"),
    "write_margin_q0": Function("write", "margin_q0_mv", "mV"),
    "svnm": Function("ncurve", "svnm_mv", "mV"),
    "sinm": Function("ncurve", "sinm_ua", "uA"),
    "wtv": Function("ncurve", "wtv_mv", "mV"),
    "wti": Function("ncurve", "wti_ua", "uA"),
    "retention": Function("retention", "drv_mv", "mV"),
    "read_current": Function("read_current", "iread_ua", "uA"),
    "leakage_q0": Function("leakage", "leak_q0_pa", "pA"),
    "leakage_q1": Function("leakage", "leak_q1_pa", "pA"),
}

# Decks of tests/cases that stand beside the benches, with the figures they print
CASE_DECKS = {"read_current": ("read_current.sp", ("iread_ua", "rx_mv")),
              "leakage": ("leakage.sp", ("leak_q0_pa", "leak_q1_pa"))}

# SIZE SETS
# "second" moves every device off the starting cell, so an equation that only fits that cell shows.
SECOND = cell.sizes(pu=(1.68, 0.25), pd=(0.84, 0.15), pg=(0.42, 0.15), ra=(0.84, 0.15), rd=(0.84, 0.15))
SIZE_CORNERS = {"cell": ("tt", "ss", "ff", "sf", "fs", "fs_cold"), "second": ("tt", "fs")}


class PredictionError(ValueError):
    pass


def cases():
    return [Case(sizes, function, corner) for sizes, corners in SIZE_CORNERS.items()
            for function in FUNCTIONS for corner in corners]


def key(case):
    return f"sevit:predict:{case.sizes}:{case.function}:{case.corner}"


def size_set(name, schematic=benches.NETLIST):
    if name == "cell":
        return cell.schematic_sizes(schematic)
    if name == "second":
        return dict(SECOND)
    raise PredictionError(f"no size set {name} (cell, second)")


# NETLISTS

def resized(text, sizes):
    """The cell's netlist as xschem wrote it, with the W and L of every device replaced."""
    lines = text.splitlines()
    for name, size in sizes.items():
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [f"X{name}"]]
        if len(found) != 1:
            raise PredictionError(f"the netlist has {len(found)} lines for X{name}")
        line = lines[found[0]]
        line = re.sub(r"\bW=\S+", f"W={size.w:g}", line)
        lines[found[0]] = re.sub(r"\bL=\S+", f"L={size.l:g}", line)
    written = "\n".join(lines) + "\n"
    got = netlist.parse(written, "cell8t").devices
    for name, size in sizes.items():
        if (got[name].w, got[name].l) != (size.w, size.l):
            raise PredictionError(f"X{name} was written as W {got[name].w} L {got[name].l}, not {size.w}/{size.l}")
    return written


def netlist_for(name, folder, schematic=benches.NETLIST):
    if name == "cell":
        return Path(schematic)
    path = Path(folder) / f"cell8t_{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(resized(Path(schematic).read_text(), size_set(name, schematic)))
    return path


# RUNS

def simulate(chosen, folder, jobs=None, schematic=benches.NETLIST):
    """Bench figures for the cases, {(sizes, bench, corner): (figures, seconds)}, one run folder a run."""
    runs = sorted({(case.sizes, FUNCTIONS[case.function].bench, case.corner) for case in chosen})
    netlists = {name: netlist_for(name, Path(folder) / "netlists", schematic) for name in {run[0] for run in runs}}
    corners = model.corners()

    def one(run):
        sizes, bench, corner = run
        where = Path(folder) / sizes / bench / corner
        started = time.perf_counter()
        if bench in CASE_DECKS:
            deck, printed = CASE_DECKS[bench]
            figures = benches.run_deck(DECKS / deck, corner, netlists[sizes], where, printed)
        else:
            figures = benches.run(bench, corner, netlists[sizes], where)
        if bench == "write":
            vdd = 1000 * corners[corner]["vdd"]
            figures.update(margin_q1_mv=vdd - figures["trip_q1_mv"], margin_q0_mv=vdd - figures["trip_q0_mv"])
        return figures, time.perf_counter() - started

    with ThreadPoolExecutor(max_workers=pool_size(jobs, len(runs))) as pool:
        done = {run: pool.submit(one, run) for run in runs}
        return {run: future.result() for run, future in done.items()}


def predict(chosen, schematic=benches.NETLIST):
    """Cell figures for the cases, {(sizes, corner): figures by function}."""
    wanted = sorted({(case.sizes, case.corner) for case in chosen})
    return {(sizes, corner): cell.Cell(corner, size_set(sizes, schematic)).predict() for sizes, corner in wanted}


def compare(chosen, simulated, predicted):
    found = []
    for case in chosen:
        function = FUNCTIONS[case.function]
        bench = simulated[(case.sizes, function.bench, case.corner)][0][function.figure]
        equations = predicted[(case.sizes, case.corner)][function.bench][function.figure]
        error = equations / bench - 1 if bench else math.inf
        found.append(Comparison(case, equations, bench, error, function.unit))
    return found


def missed(comparison, tolerance=TOLERANCE):
    return not abs(comparison.error) <= tolerance


# PENDING ROWS

ROW = re.compile(r"^(sevit:predict:\S+)\s+(.*)$")
NUMBERS = re.compile(r"predicted (\S+) (\w+), simulated (\S+) (\w+)")


def listed(path=PENDING):
    """The prediction rows of the pending list, {key: reason}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PredictionError(f"{path}: cannot be read ({error.strerror})") from None
    rows = {}
    for line in text.splitlines():
        match = ROW.match(line)
        if match:
            rows[match[1]] = match[2]
    return rows


def row(comparison, reason):
    return (f"{key(comparison.case):<48} predicted {comparison.predicted:.4g} {comparison.unit},"
            f" simulated {comparison.simulated:.4g} {comparison.unit} ({comparison.error:+.0%}): {reason}")


def audit(comparisons, rows, tolerance=TOLERANCE):
    """What is wrong between the comparisons and the prediction rows of the pending list, where a
    comparison further apart than tolerance, relative, is a miss."""
    problems = []
    known = {key(comparison.case) for comparison in comparisons}
    for comparison in comparisons:
        name = key(comparison.case)
        shown = (f"predicted {comparison.predicted:.4g} {comparison.unit}, simulated"
                 f" {comparison.simulated:.4g} {comparison.unit} ({comparison.error:+.1%})")
        if not missed(comparison, tolerance):
            if name in rows:
                problems.append(f"{name} is listed but no longer misses: {shown}")
            continue
        if name not in rows:
            problems.append(f"{name} misses and has no row in signoff/pending: {shown}")
            continue
        match = NUMBERS.search(rows[name])
        if not match:
            problems.append(f"{name}: the row does not give 'predicted X {comparison.unit}, simulated Y"
                            f" {comparison.unit}': {rows[name]!r}")
            continue
        try:
            numbers = float(match[1]), float(match[3])
        except ValueError:
            problems.append(f"{name}: the row's numbers are not numbers: {match[0]!r}")
            continue
        units = match[2], match[4]
        if units != (comparison.unit, comparison.unit):
            problems.append(f"{name}: the row is in {units[0]} and {units[1]}, the figure in {comparison.unit}")
        elif not all(_agrees(listed_value, value)
                     for listed_value, value in zip(numbers, (comparison.predicted, comparison.simulated))):
            problems.append(f"{name}: the row gives {match[0]!r}, the run {shown}")
    for name in sorted(set(rows) - known):
        problems.append(f"{name} is listed, but no such prediction is tested")
    return problems


def _agrees(listed_value, value):
    if math.isnan(value):
        return math.isnan(listed_value)
    return abs(listed_value - value) <= AGREEMENT * abs(value)
