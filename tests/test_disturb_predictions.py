import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from conftest import drawn_footer

from sevit import benches, cell, disturb, jobs, predictions, size

# its module fixture simulates, so xdist keeps the module in one worker
pytestmark = [pytest.mark.xdist_group("disturb_predictions"), pytest.mark.long]

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/disturb.sp"
CORNERS = ("tt", "ss", "ff", "sf", "fs", "fs_cold")
READS = 32
WATCHED = {1: "qb15", 3: "qb0", 4: "qb0"}  # QB of a cell storing 0 in each word read
UNIT = "mV"

# At ss the bench runs without the shift and times a 30 mV swing, which the weak column reaches
# within the read even with FOOT at 0.42/0.5 um and PARK at 0.42/0.15 um.
ALLZERO = {"tt": {"shift": 0.04, "swing": 0.1}, "ss": {"shift": 0.0, "swing": 0.03}}
SENSE = 3e-9

# By 3 ns the bit lines at tt have fallen by about 1 V, where the level they start from above VDD
# hardly shows, so the times to the swing are compared too.
ALLZERO_FIGURES = {"allzero_nominal": ("nominal_mv", "mV"), "allzero_weak": ("weak_mv", "mV"),
                   "allzero_vvss": ("vvss_mv", "mV"), "allzero_nominal_time": ("nominal_ns", "ns"),
                   "allzero_weak_time": ("weak_ns", "ns")}

# VDD less VVSS is 0 before the first read, where a relative error means nothing, so the model's
# VVSS misses when it is more than 20 mV from the bench's.
APART_MV = 20
ABSOLUTE = {"vvss"}

# Every case works the row out as `sevit size cell` does, through size.Equations with the wiring
# that the spec fits to the drawn cell and footer. The all-0 read is also judged as the sizer
# judges it: the corner, shift, swing, time and bit-line load of spec/cell8t.toml, as
# size.Equations and size.simulate run it.
SIZER = size.load()
SIZER_ALLZERO = {"corner": SIZER.allzero["corner"], "shift": SIZER.allzero["shift_mv"] / 1000,
                 "swing": SIZER.allzero["swing_mv"] / 1000, "sense": SIZER.allzero["time_ns"] * 1e-9,
                 "load": size.allzero_load(SIZER)}

CASES = ([predictions.Case("row", function, corner)
          for function in ("excursion", "dip", "lift", "read_dip", "read_lift", "vvss") for corner in CORNERS]
         + [predictions.Case("row", function, corner) for function in ALLZERO_FIGURES for corner in ALLZERO]
         + [predictions.Case("row", f"sizer_{function}", SIZER_ALLZERO["corner"]) for function in ALLZERO_FIGURES])

# DECK
# At the bench's 100 ps step ngspice reads the dip of QB up to 3 mV (a tenth) short, because the
# dip comes as RD's drain collapses 0.2 to 0.7 ns after RWL rises, between the edges that cut the
# step. The corners of an unloaded source in that part of every cycle hold the step short there,
# which brings every read within 0.7 mV of a 10 ps step for a third more run time.
GRID = (1.1e-9, 2.0e-9, 50e-12)  # first and last corner in each cycle and their spacing, s
CYCLE_PARAMETERS = ("tcycle=10n", "tfirst=1n")

# The run ends 0.5 ns before a 33rd read, as the bench's does, which cuts the last window short.
CONTROL = """.control
@WORDS@

op
@TIMES@
let tstop = tfirst + 32 * tcycle - 0.5e-9
set tstop = "$&tstop"

foreach word @READ@
  @PICK@
  let cell = 0
  foreach bit $bits
    set name = "b$&cell"
    alterparam $name = $bit
    let cell = cell + 1
  end
  reset
  @TRAN@

  * Each tran makes a new plot, so the times are set again. No meas result may take the name
  * of a node, or it replaces that node's vector in the plot.
  @TIMES@
  let tstop = $tstop
  let before = tfirst - 0.3e-9
  set before = "$&before"
  meas tran start_v find v($node) at=$before
  echo word{$word}_start_v = $&start_v

  let read = 1
  while read <= 32
    let from = before + (read - 1) * tcycle
    let to = from + tcycle
    if read = 32
      let to = tstop
    end
    set from = "$&from"
    set to = "$&to"
    meas tran rail_v find v(vvss) at=$from
    meas tran low_v min v($node) from=$from to=$to
    meas tran high_v max v($node) from=$from to=$to
    let dip = 1000 * (start_v - low_v)
    let lift = 1000 * (high_v - start_v)
    echo word{$word}_vvss_v_$&read = $&rail_v
    echo word{$word}_dip_mv_$&read = $&dip
    echo word{$word}_lift_mv_$&read = $&lift
    let read = read + 1
  end
end
.endc
.end
"""


def grid():
    corners = np.arange(GRID[0], GRID[1] + GRID[2] / 2, GRID[2])
    points = ["0 0"] + [f"{1e9 * time:.4f}n {index % 2}" for index, time in enumerate(corners)] + ["10n 0"]
    return f"vgrid grid 0 pwl({' '.join(points)}) r=0\nrgrid grid 0 1k\n"


def reads_deck(path):
    """The disturb bench with a control block that follows one QB storing 0 through each read."""
    circuit, found, control = DECK.read_text().partition("\n.control\n")
    assert found, f"no control block in {DECK}"
    words = [re.search(rf"^set word{word} = \(.*\)$", control, re.M) for word in WATCHED]
    times = [re.search(rf"^let {name} = \S+$", control, re.M) for name in ("tfirst", "tcycle")]
    tran = re.search(r"^ *tran \S+ \$tstop$", control, re.M)
    cycle = re.search(r"^\.param tcycle=.*$", circuit, re.M)
    assert all(words) and all(times) and tran, f"{DECK} no longer sets the words and times as this deck reads them"
    assert cycle and set(CYCLE_PARAMETERS) <= set(cycle[0].split()), f"the grid no longer fits the cycle of {DECK}"

    pick = "\n  ".join(f"if $word = {word}\n    set bits = ( $word{word} )\n    set node = {node}\n  end"
                       for word, node in WATCHED.items())
    text = (CONTROL.replace("@WORDS@", "\n".join(match[0] for match in words))
            .replace("  @TIMES@", "".join(f"  {match[0]}\n" for match in times).rstrip("\n"))
            .replace("@TIMES@", "\n".join(match[0] for match in times)).replace("@TRAN@", tran[0].strip())
            .replace("@READ@", " ".join(map(str, WATCHED))).replace("@PICK@", pick))
    path.write_text(f"{circuit}\n\n* TIME GRID\n{grid()}\n{text}")
    return path


def printed():
    return [f"word{word}_{name}_{read}" for word in WATCHED for name in ("vvss_v", "dip_mv", "lift_mv")
            for read in range(1, READS + 1)]


def per_word(figures):
    return {word: {name: [figures[f"word{word}_{name}_{read}"] for read in range(1, READS + 1)]
                   for name in ("vvss_v", "dip_mv", "lift_mv")} | {"start_v": figures[f"word{word}_start_v"]}
            for word in WATCHED}


# RUNS

def bench_load(path):
    """The bit-line load and the precharge pfet of a bench, as Row takes them."""
    text = Path(path).read_text()
    found = [re.search(rf"^\.param\b.*\s{name}=([\d.]+)(f?)\s", text + "\n", re.M) for name in ("cbl", "wpre", "lpre")]
    assert all(found) and found[0][2] == "f", f"no cbl, wpre and lpre in {path}"
    load, width, length = (float(match[1]) for match in found)
    return {"bitline": load * 1e-15, "precharge": (width, length)}


def row_at(corner, extracted, **settings):
    """The row on the wiring of the extracted cell and footer, for the hand check."""
    return disturb.Row(corner, cell.schematic_sizes(), drawn_footer(),
                       disturb.wiring(extracted["cell8t"], extracted["footer"]), **settings)


def sizer_row(corner, deck):
    """The row as `sevit size cell` works it out, with the wiring that the spec fits to the drawn
    cell and footer, on the bit line of a bench."""
    load = bench_load(deck)
    assert load["precharge"] == tuple(SIZER.disturb["precharge"]), f"{deck} has another precharge pfet than the spec"
    return size.Equations(SIZER).row(corner, cell.schematic_sizes(), drawn_footer(), load["bitline"])


@pytest.fixture(scope="module")
def runs(extracted, tmp_path_factory):
    return simulate(extracted, tmp_path_factory.mktemp("disturb_predictions"))


def simulate(extracted, folder):
    """Per-word figures of the bench and the model at every corner, and the all-0 reads at tt and ss."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    deck = reads_deck(Path(folder) / "disturb_reads.sp")
    cell_netlist, footer_netlist = extracted["cell8t"], extracted["footer"]

    # The benches run side by side while the model works the corners out here.
    with ThreadPoolExecutor(max_workers=jobs.count(None, len(CORNERS) + len(ALLZERO) + 1)) as pool:
        decks = {corner: pool.submit(benches.run_deck, deck, corner, cell_netlist, folder / "disturb" / corner,
                                     printed(), others=(footer_netlist,))
                 for corner in CORNERS}
        reads = {corner: pool.submit(benches.run_allzero, corner, cell_netlist, footer_netlist,
                                     folder / "allzero" / corner, settings["shift"], swing=settings["swing"])
                 for corner, settings in ALLZERO.items()}
        judged = SIZER_ALLZERO
        sizer_read = pool.submit(benches.run_allzero, judged["corner"], cell_netlist, footer_netlist,
                                 folder / "allzero_sizer", judged["shift"], cbl=judged["load"], swing=judged["swing"],
                                 tsense=judged["sense"])
        found = {}
        for corner in CORNERS:
            row = sizer_row(corner, DECK)
            found[corner] = {"model": row.disturb()[1], "vdd": row.vdd}
            if corner in ALLZERO:
                row = sizer_row(corner, ROOT / benches.ALLZERO.deck)
                found[corner]["allzero_model"] = row.all_zero(ALLZERO[corner]["shift"], ALLZERO[corner]["swing"],
                                                              SENSE)
        row = size.Equations(SIZER).row(judged["corner"], cell.schematic_sizes(), drawn_footer(), judged["load"])
        found[judged["corner"]]["sizer_allzero_model"] = row.all_zero(judged["shift"], judged["swing"], judged["sense"])
        for corner in CORNERS:
            found[corner]["bench"] = per_word(decks[corner].result())
            if corner in ALLZERO:
                found[corner]["allzero_bench"] = reads[corner].result()
        found[judged["corner"]]["sizer_allzero_bench"] = sizer_read.result()
    return found


# COMPARISONS

def comparison(case, predicted, simulated, unit=UNIT):
    error = predicted / simulated - 1 if simulated else math.inf
    return predictions.Comparison(case, predicted, simulated, error, unit)


def worst_read(case, pairs):
    """The read whose prediction is furthest from the bench, with where it is."""
    def distance(item):
        found = comparison(case, *item[1])
        return abs(found.predicted - found.simulated) if case.function in ABSOLUTE else abs(found.error)

    where, pair = max(pairs.items(), key=distance)
    return comparison(case, *pair), f"word {where[0]}, read {where[1]}"


def compare(case, found):
    for prefix in ("allzero", "sizer_allzero"):
        if case.function.startswith(prefix):
            figure, unit = ALLZERO_FIGURES[case.function.removeprefix("sizer_")]
            return comparison(case, found[f"{prefix}_model"][figure], found[f"{prefix}_bench"][figure], unit), ""

    vdd = 1000 * found["vdd"]
    sides = ({word: found["model"][disturb.WORDS[word]] for word in WATCHED}, found["bench"])
    if case.function in ("excursion", "dip", "lift"):
        names = ("dip_mv", "lift_mv") if case.function == "excursion" else (case.function + "_mv",)
        largest = [max(max(side[word][name]) for word in WATCHED for name in names) for side in sides]
        return comparison(case, *largest), ""

    pairs = {}
    for word in WATCHED:
        for read in range(READS):
            if case.function == "vvss":
                pair = [vdd - 1000 * side[word]["vvss_v"][read] for side in sides]
            else:
                pair = [side[word][case.function.removeprefix("read_") + "_mv"][read] for side in sides]
            pairs[(word, read + 1)] = pair
    return worst_read(case, pairs)


def problems(found, rows):
    """predictions.audit of one comparison, with VVSS held to APART_MV instead of 20 %."""
    name = predictions.key(found.case)
    listed = {name: rows[name]} if name in rows else {}
    if found.case.function not in ABSOLUTE:
        return predictions.audit([found], listed)

    apart = found.predicted - found.simulated
    shown = f"predicted {found.predicted:.4g} {UNIT}, simulated {found.simulated:.4g} {UNIT} ({apart:+.1f} {UNIT})"
    if abs(apart) <= APART_MV:
        return [f"{name} is listed but no longer misses: {shown}"] if listed else []
    if not listed:
        return [f"{name} misses by more than {APART_MV} {UNIT} and has no row in signoff/pending: {shown}"]
    match = predictions.NUMBERS.search(listed[name])
    numbers = [float(match[1]), float(match[3])] if match else []
    if numbers != pytest.approx([found.predicted, found.simulated], rel=predictions.AGREEMENT):
        return [f"{name}: the row gives {listed[name]!r}, the run {shown}"]
    return []


def row(found, where):
    """The pending row that a miss needs, with the read it was found at in place of its reason."""
    if found.case.function not in ABSOLUTE:
        return predictions.row(found, where or "REASON")
    apart = found.predicted - found.simulated
    return (f"{predictions.key(found.case):<48} predicted {found.predicted:.4g} {UNIT}, simulated"
            f" {found.simulated:.4g} {UNIT} ({apart:+.1f} {UNIT}, more than {APART_MV} {UNIT} apart): {where}")


@pytest.fixture(scope="module")
def rows():
    return predictions.listed()


# PREDICTIONS AGAINST THE BENCH

def test_every_watched_node_is_a_stored_0(runs):
    for corner, found in runs.items():
        for word, bench in found["bench"].items():
            assert bench["start_v"] == pytest.approx(found["vdd"], abs=0.01), f"word {word} at {corner}"


@pytest.mark.parametrize("case", CASES, ids=predictions.key)
def test_row_prediction_against_the_bench(runs, rows, case):
    found, where = compare(case, runs[case.corner])
    assert problems(found, rows) == [], row(found, where)


def test_every_listed_row_prediction_is_tested(rows):
    tested = {predictions.key(case) for case in CASES}
    assert sorted(name for name in rows if name.startswith("sevit:predict:row:") and name not in tested) == []


# HAND CHECK
# Once RWL has fallen at sf, FOOT is off and PARK alone charges VVSS of the single 0 from a few
# tens of mV below VSS. The row is run with a cycle cut off at the end of the falling edge and VVSS
# sampled 50 or 150 ps into the next cycle, which gives the rate. The current is read from the
# device table rather than from the row's footer, so that the row's own footer current is checked.
def test_park_charges_vvss_at_its_current_over_the_row_load(extracted):
    early, late = 50e-12, 150e-12
    edge_end = disturb.CYCLE.first + disturb.CYCLE.high + 2 * disturb.CYCLE.edge
    timings = [disturb.CYCLE._replace(cycle=edge_end, before=disturb.CYCLE.first - after) for after in (early, late)]
    samples = [row_at("sf", extracted, timing=timing) for timing in timings]
    levels = [row.disturb(reads=2)[1][disturb.WORDS[1]]["vvss_v"][1] for row in samples]
    rate = (levels[1] - levels[0]) / (late - early)
    assert -0.1 < levels[0] < 0.0

    row = samples[0]
    park = row.footer["PARK"]
    current = park.nf * row.table.channel_current(park.kind, park.w / park.nf, park.l, row.vdd, row.vdd, 0.0)
    load = ((disturb.CELLS - 1) * np.interp(0.0, row.vvss_axis, row.vvss_one)
            + np.interp(0.0, row.vvss_axis, row.vvss_zero) + np.interp(0.0, row.vvss_axis, row.footer_low))
    assert rate == pytest.approx(float(current) / load, rel=0.1)
