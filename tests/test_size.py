import math
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from conftest import drawn_footer

from sevit import benches, cell, disturb, predictions, size
from sevit.layout import cell8t, footer

ROOT = Path(__file__).resolve().parent.parent
SPEC_TEXT = size.SPEC.read_text()


def spec_copy(tmp_path, old=None, new=None, name="cell8t.toml"):
    text = SPEC_TEXT
    if old is not None:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def spec():
    return size.load()


# SPEC FILE

def test_the_spec_reads_bounds_and_corners_from_the_limits_file(spec):
    rows = {row.name: row for row in spec.rows}
    assert list(rows) == ["hold_snm", "hold_snm_mc", "write_margin", "write_margin_mc", "leakage", "read_disturb"]
    assert (rows["hold_snm"].bound, rows["hold_snm"].sense, len(rows["hold_snm"].corners)) == (150, "min", 6)
    assert (rows["hold_snm_mc"].corners, rows["hold_snm_mc"].samples) == (("tt", "sf"), 40)
    assert (rows["write_margin_mc"].corners, rows["write_margin_mc"].samples) == (("fs_cold",), 40)
    assert (rows["leakage"].bound, rows["leakage"].sense, rows["leakage"].corners) == (2, "max", ("tt", "ss", "ff"))


@pytest.mark.parametrize("old, new, message", [
    (None, None, "cannot be read"),
    ('name = "hold_snm"\n', 'name = "hold_snm\n', "not valid TOML"),
    ('name = "leakage"', 'name = "noise_margin"', "'noise_margin' is not a row of sram8t.limits.toml"),
    ('name = "leakage"', 'name = "cell_area"', "stretch row"),
    ("widths = [0.42, 0.47, 0.53, 0.59, 0.67, 0.75, 0.84, 0.94, 1.06, 1.18, 1.34, 1.50, 1.68, 1.88, 2.00]\n"
     "lengths = [0.15, 0.18, 0.25, 0.35, 0.50]",
     "widths = [0.42, 0.45]\nlengths = [0.15, 0.18, 0.25, 0.35, 0.50]", "width 0.45 um is not on the menu of pfet_01v8"),
    ("model = 10.0", "model = -0.1", "the model guard is -0.1, below 0.0"),
    ("mismatch = 61.0", "mismatch = -5.0", "the mismatch guard is -5.0, below 0.0"),
    ("mismatch = 61.0", 'mismatch = "wide"', "the mismatch guard is 'wide', not a number"),
    ('tie_break = "gate_area_um2"', 'tie_break = "leakage"', "the tie broken by gate area"),
    ("trials = 600", "trials = 0", "trials must be a count"),
    ("first_seed = 30001", "first_seed = 1.5", "first_seed must be a positive integer"),
    ("step = 5.0", "step = 5.0\nsigma = 3.0", "[confirm]: unknown key sigma"),
])
def test_a_bad_spec_fails_with_a_message(tmp_path, old, new, message):
    path = tmp_path / "missing.toml" if old is None else spec_copy(tmp_path, old, new)
    with pytest.raises(size.SizeError, match=message.replace("(", r"\(").replace("[", r"\[")):
        size.load(path)


def test_a_growth_that_is_garbled_or_negative_fails(tmp_path):
    path = spec_copy(tmp_path, "grown = []", "grown = [{round = 1, shortfall = -2.0, step = 5.0}]")
    with pytest.raises(size.SizeError, match="growth shortfall is -2.0, below 0.0"):
        size.load(path)
    path = spec_copy(tmp_path, "grown = []", "grown = [{round = 1, step = 5.0}]")
    with pytest.raises(size.SizeError, match="each growth has round, shortfall and step"):
        size.load(path)


def test_the_read_floor_is_the_bit_line_charge_over_the_time():
    # 16 x 0.94 fF + 2 fF = 17.04 fF, 100 mV in 1 ns: 1.704 uA
    read = {"rows": 16, "cell_ff": 0.94, "periphery_ff": 2.0, "swing_mv": 100.0, "time_ns": 1.0}
    assert size.read_floor(read) == pytest.approx(1.704, rel=1e-9)
    assert size.read_floor(read | {"time_ns": 2.0}) == pytest.approx(0.852, rel=1e-9)


# CHOICE

def trial(area, gates, feasible=True):
    return size.Trial({}, area, gates, {}, {}, feasible)


@pytest.mark.parametrize("order", [0, 1])
def test_the_smaller_area_wins(order):
    small, large = trial(13.0, 0.9), trial(13.5, 0.5)
    pair = [small, large] if order == 0 else [large, small]
    assert size.choose(pair) is small


@pytest.mark.parametrize("order", [0, 1])
def test_equal_areas_go_to_the_smaller_gate_area(order):
    small, large = trial(13.167, 0.628), trial(13.167, 0.714)
    pair = [small, large] if order == 0 else [large, small]
    assert size.choose(pair) is small


def test_infeasible_and_unpredicted_trials_are_never_chosen():
    assert size.choose([trial(1.0, 0.1, False), trial(1.0, 0.1, None)]) is None
    kept = trial(13.5, 0.9)
    assert size.choose([trial(1.0, 0.1, False), kept, trial(1.0, 0.1, None)]) is kept


class Stub:
    """Cell functions that return fixed figures, so the feasibility rule is tested alone."""

    def __init__(self, hold, margin, leakage_pa, read_ua, swapped):
        leakage = {"leak_q0_pa": leakage_pa, "leak_q1_pa": 1.0}
        if swapped:
            leakage = {"leak_q0_pa": 1.0, "leak_q1_pa": leakage_pa}
        self.figures = {"hold": {"snm_mv": hold}, "write": {"margin_mv": margin}, "leakage": leakage,
                        "read_current": {"iread_ua": read_ua}}

    def functions(self):
        return {name: (lambda where, name=name: self.figures[name]) for name in self.figures}


class StubRow:
    """A disturb row that clears its rows, so that the cell's rows are judged alone."""

    def __init__(self, corner):
        self.vdd = float(size.model.corners()[corner]["vdd"])

    def disturb(self):
        return {"excursion_mv": 20.0, "vvss_last_v": self.vdd - 0.001}, {}

    def all_zero(self, *args):
        return {"weak_mv": 300.0}


def judged(monkeypatch, spec, hold=400.0, margin=300.0, leakage_pa=10.0, read_ua=10.0, swapped=False):
    monkeypatch.setattr(size.Equations, "FUNCTIONS", Stub(hold, margin, leakage_pa, read_ua, swapped).functions())
    monkeypatch.setattr(size.Equations, "row", lambda self, corner, *args: StubRow(corner))
    return size.Equations(spec).evaluate(cell.schematic_sizes(), stop_early=False)


def test_a_figure_just_under_its_bound_and_guard_is_rejected(monkeypatch, spec):
    rows = {row.name: row for row in spec.rows}
    line = rows["write_margin_mc"].bound + size.guard(rows["write_margin_mc"])
    results, feasible = judged(monkeypatch, spec, margin=line - 0.1)
    assert not feasible
    assert results[("write_margin_mc", "fs_cold")][1] == pytest.approx(-0.1)
    results, feasible = judged(monkeypatch, spec, margin=line + 0.1)
    assert feasible
    assert results[("write_margin_mc", "fs_cold")][1] == pytest.approx(0.1)


@pytest.mark.parametrize("swapped", [False, True])
def test_a_leakage_just_over_its_bound_less_guard_is_rejected(monkeypatch, spec, swapped):
    leakage = {row.name: row for row in spec.rows}["leakage"]
    line = (leakage.bound - size.guard(leakage)) * 1000
    assert not judged(monkeypatch, spec, leakage_pa=line + 0.1, swapped=swapped)[1]
    assert judged(monkeypatch, spec, leakage_pa=line - 0.1, swapped=swapped)[1]


def test_a_read_current_just_under_its_floor_is_rejected(monkeypatch, spec):
    floor = size.read_floor(spec.read)
    results, feasible = judged(monkeypatch, spec, read_ua=floor - 0.01)
    assert not feasible and results[("read_current", "ss")][1] == pytest.approx(-0.01)
    assert judged(monkeypatch, spec, read_ua=floor + 0.01)[1]


def test_a_nan_figure_is_never_feasible(monkeypatch, spec):
    assert not judged(monkeypatch, spec, margin=math.nan)[1]


# GENERATOR CHECK IN THE SEARCH

def test_a_size_that_the_generator_draws_otherwise_is_infeasible(spec):
    choice = dict(spec.start)
    choice["PU"] = (0.42, 0.205)
    found = size.trial_of(size.device_sizes(choice), size.Equations(spec))
    assert found.feasible is False and math.isinf(found.area) and found.figures == {}
    assert size.violation(found, spec) == 1.0


def test_a_read_stack_without_room_is_infeasible(spec):
    choice = dict(spec.start)
    choice["RA"] = choice["RD"] = (0.84, 0.15)
    assert size.trial_of(size.device_sizes(choice), size.Equations(spec)).feasible is False


# WRITE-BACK

def assert_applies(folder, patch):
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-d", str(folder), "-i", "-"], input=patch,
                          capture_output=True, text=True)
    assert done.returncode == 0 and "fuzz" not in done.stdout, done.stdout + done.stderr


def test_the_patch_keeps_a_first_line_that_says_it_is_a_test_bug():
    with pytest.raises(size.SizeError, match="deliberate test bug"):
        size.fault_patch(size.SCHEMATIC.read_text(), "A patch\n--- a/x\n")


def test_a_schematic_without_the_device_fails():
    text = size.SCHEMATIC.read_text().replace("{name=PG2", "{name=PGX")
    with pytest.raises(size.SizeError, match="0 attribute blocks named PG2"):
        size.resized_schematic(text, cell.schematic_sizes())


@pytest.mark.parametrize("first, second", [(0.42, 0.84), (0.84, 0.42)])
def test_pull_ups_of_two_widths_fail_the_patch(first, second):
    drawn = cell.schematic_sizes()
    text = size.resized_schematic(size.SCHEMATIC.read_text(), {"PU1": drawn["PU1"]._replace(w=first),
                                                               "PU2": drawn["PU2"]._replace(w=second)})
    with pytest.raises(size.SizeError, match="PU1 and PU2 differ"):
        size.fault_patch(text, size.FAULT.read_text())


def test_the_write_back_writes_the_schematic_the_patch_and_the_spec(tmp_path, spec):
    assert shutil.which("patch"), "patch is not installed"
    before = {path: path.read_text() for path in (size.SCHEMATIC, size.FAULT, size.SPEC)}
    (tmp_path / "xschem").mkdir()
    schematic = tmp_path / "xschem/cell8t.sch"
    schematic.write_text(before[size.SCHEMATIC])
    fault = tmp_path / "pullup_4x.patch"
    fault.write_text(before[size.FAULT])
    spec_path = spec_copy(tmp_path)
    wider = size.grown(spec._replace(path=spec_path), size.judge(spec, confirmation(spec, (260.0, 160.0))), 1)
    assert any(row.grown for row in wider.rows)
    sizes = cell.sizes(pu=(0.59, 0.35), pd=(0.94, 0.18), pg=(1.06, 0.25), ra=(0.53, 0.18), rd=(0.53, 0.15))

    size.write_back(size.Trial(sizes, 13.0, 0.7, {}, {}, True), wider, schematic, fault)

    # schematic, only its W and L lines changed
    old, new = before[size.SCHEMATIC], schematic.read_text()
    assert new == size.resized_schematic(old, sizes)
    changed = [(line, written) for line, written in zip(old.split("\n"), new.split("\n")) if line != written]
    assert len(old.split("\n")) == len(new.split("\n"))
    assert changed and all(line[:2] == written[:2] and line[:2] in ("W=", "L=") for line, written in changed)
    assert "W=0.59" in new and "L=0.35" in new and "W=1.06" in new
    assert size.schematic_width(new, "PU1") == size.schematic_width(new, "PU2") == 0.59

    # fault patch
    patch = fault.read_text()
    assert patch.split("\n")[0] == before[size.FAULT].split("\n")[0]
    assert "from W=0.59 to W=2.36" in patch
    assert_applies(tmp_path, patch)

    # spec copy
    assert [row.grown for row in size.load(spec_path).rows] == [row.grown for row in wider.rows]
    assert {path: path.read_text() for path in before} == before


# CONFIRMATION

def confirmation(spec, margins, holds=(400.0,)):
    """Bench figures as simulate() returns them, every hold at holds and writes at margins by seed."""
    results = {}
    for run in size.runs_for(spec):
        if run.bench == "write":
            results[run] = {"margin_mv": margins[(run.seed or 0) % len(margins)]}
        elif run.bench == "hold":
            results[run] = {"snm_mv": holds[(run.seed or 0) % len(holds)]}
        elif run.bench == "leakage":
            results[run] = {"leak_q0_pa": 10.0, "leak_q1_pa": 20.0}
        elif run.bench == "disturb":
            results[run] = {"excursion_mv": 30.0, "vvss_last_v": float(size.model.corners()[run.corner]["vdd"]) - 0.001}
        elif run.bench == "allzero":
            results[run] = {"weak_mv": 300.0}
        else:
            results[run] = {"iread_ua": 17.0}
    return results


def test_a_mismatch_row_takes_the_worse_of_its_least_sample_and_mean_less_sigmas(spec):
    # seeds 30001 to 30040 alternate between 260 and 160 mV: mean 210, sigma 50.6, least 160
    found = {(entry.row.name, entry.corner): entry for entry in size.judge(spec, confirmation(spec, (260.0, 160.0)))}
    write = found[("write_margin_mc", "fs_cold")]
    assert (write.least, write.mean) == (160.0, 210.0)
    assert write.sigma == pytest.approx(50.64, abs=0.01)
    assert write.figure == pytest.approx(210.0 - 3 * 50.64, abs=0.05)
    assert write.shortfall == pytest.approx(150 - write.figure)
    assert found[("write_margin", "fs_cold")].shortfall == 0.0
    assert found[("leakage", "ff")].figure == pytest.approx(0.02)


@pytest.mark.parametrize("margins", [(170.0, 149.0), (149.0, 170.0)])
def test_the_least_sample_misses_in_either_order(spec, margins):
    found = {(entry.row.name, entry.corner): entry for entry in
             size.judge(spec._replace(sigmas=0.0), confirmation(spec, margins))}
    assert found[("write_margin_mc", "fs_cold")].figure == 149.0
    assert found[("write_margin_mc", "fs_cold")].shortfall == pytest.approx(1.0)


@pytest.mark.parametrize("worse", ["fs", "fs_cold"])
def test_a_growth_takes_the_worst_corner_of_a_row(spec, worse):
    results = confirmation(spec, (300.0,))
    for corner, value in (("fs", 140.0), ("fs_cold", 145.0)):
        results[size.Run("write", corner, None)] = {"margin_mv": 130.0 if corner == worse else value}
    row = {row.name: row for row in size.grown(spec, size.judge(spec, results), 2).rows}["write_margin"]
    assert row.grown == ({"round": 2, "shortfall": 20.0, "step": spec.step},)


def test_a_missing_or_nan_bench_figure_fails(spec):
    results = confirmation(spec, (300.0,))
    broken = dict(results)
    broken[size.Run("write", "fs", None)] = {"trip_mv": 800.0}
    with pytest.raises(size.SizeError, match="printed no margin_mv"):
        size.judge(spec, broken)
    broken[size.Run("write", "fs", None)] = {"margin_mv": math.nan}
    with pytest.raises(size.SizeError, match="no finite figure"):
        size.judge(spec, broken)
    del broken[size.Run("write", "fs", None)]
    with pytest.raises(size.SizeError, match="no write run at fs"):
        size.judge(spec, broken)


def test_a_growth_is_the_worst_shortfall_and_the_step(spec):
    confirmed = size.judge(spec, confirmation(spec, (260.0, 160.0)))
    wider = size.grown(spec, confirmed, 1)
    row = {row.name: row for row in wider.rows}["write_margin_mc"]
    shortfall = round(150 - (210.0 - 3 * 50.64), 1)
    assert row.grown == ({"round": 1, "shortfall": pytest.approx(shortfall, abs=0.1), "step": spec.step},)
    before = {row.name: row for row in spec.rows}["write_margin_mc"]
    assert size.guard(row) == pytest.approx(size.guard(before) + row.grown[0]["shortfall"] + spec.step)
    assert [row.grown for row in wider.rows if row.name != "write_margin_mc"] == [()] * 5


def test_a_growth_keeps_the_shortfall_to_a_tenth_of_a_millivolt(spec):
    results = confirmation(spec, (300.0,))
    results[size.Run("write", "fs", None)] = {"margin_mv": 129.7}
    row = {row.name: row for row in size.grown(spec, size.judge(spec, results), 1).rows}["write_margin"]
    assert row.grown == ({"round": 1, "shortfall": 20.3, "step": spec.step},)


@pytest.mark.parametrize("key", ["leak_q0_pa", "leak_q1_pa"])
@pytest.mark.parametrize("high_seed", ["first", "last"])
def test_a_sampled_leakage_row_takes_its_mean_plus_sigmas(spec, key, high_seed):
    # Samples of 1.0, 1.0, 1.0 and 1.8 nA have a mean of 1.2 nA and a sigma of 0.4 nA, so three sigmas
    # put the figure at 2.4 nA against the bound of 2 nA.
    row = {row.name: row for row in spec.rows}["leakage"]._replace(samples=4, corners=("ff",))
    sampled = spec._replace(rows=(row,))
    values = [1800.0, 1000.0, 1000.0, 1000.0] if high_seed == "first" else [1000.0, 1000.0, 1000.0, 1800.0]
    other = "leak_q1_pa" if key == "leak_q0_pa" else "leak_q0_pa"
    results = {size.Run("leakage", "ff", seed): {key: value, other: 500.0}
               for seed, value in zip(size.seeds(sampled, row), values)}
    [entry] = size.judge(sampled, results)
    assert (entry.least, entry.mean, entry.sigma) == (pytest.approx(1.8), pytest.approx(1.2), pytest.approx(0.4))
    assert entry.figure == pytest.approx(2.4)
    assert entry.shortfall == pytest.approx(0.4)


def test_our_mismatch_seeds_are_apart_from_those_of_signoff(spec):
    runs = size.runs_for(spec)
    for row in (row for row in spec.rows if row.samples):
        for corner in row.corners:
            found = [run.seed for run in runs if (run.bench, run.corner) == (size.FIGURES[row.figure].bench, corner)
                     and run.seed is not None]
            assert found == list(range(30001, 30041)), (row.name, corner)

    # signoff draws its mismatch samples with seeds 1 to 40
    assert {run.seed for run in runs}.isdisjoint(range(1, 41))


# SEARCH

def start_line():
    """The spec's start line with the sizes of today's schematics, which clear every row."""
    sizes = cell.schematic_sizes()
    drawn = footer.sizes(ROOT / "build/netlist/footer.spice")
    pairs = {"PU": sizes["PU1"], "PD": sizes["PD1"], "PG": sizes["PG1"], "RA": sizes["RA"], "RD": sizes["RD"]}
    found = [f"{group} = [{size.w:g}, {size.l:g}]" for group, size in pairs.items()]
    found += [f"{name} = [{drawn[name][0]:g}, {drawn[name][1]:g}]" for name in ("FOOT", "PARK")]
    return "start = {" + ", ".join(found) + "}"


def spec_from_today(tmp_path, trials):
    text = size.SPEC.read_text()
    old = next(line for line in text.splitlines() if line.startswith("start = "))
    path = spec_copy(tmp_path, old, start_line())
    text = path.read_text().replace("trials = 600", f"trials = {trials}")
    path.write_text(text)
    return path


@pytest.mark.long
def test_the_same_seed_gives_the_same_sizes(tmp_path):
    spec = size.load(spec_from_today(tmp_path, 30))
    first, _ = size.search(spec)
    second, _ = size.search(spec)
    assert first is not None
    assert first.sizes == second.sizes and first.footer == second.footer and size.rank(first) == size.rank(second)


@pytest.mark.long
def test_a_run_with_grown_guards_is_repeated_from_the_written_spec(tmp_path):
    """The guard bands that a round grew are written back, and a search on the file chooses the same."""
    path = spec_from_today(tmp_path, 20)
    spec = size.load(path)
    results = confirmation(spec, (300.0,))
    results[size.Run("hold", "sf", None)] = {"snm_mv": 140.0}
    wider = size.grown(spec, size.judge(spec, results), 1)
    chosen, _ = size.search(wider)
    size.write_spec(path, wider)
    again = size.load(path)
    assert [row.grown for row in again.rows] == [row.grown for row in wider.rows]
    repeated, _ = size.search(again)
    assert chosen is not None and repeated.sizes == chosen.sizes and repeated.footer == chosen.footer
    before = {row.name: row for row in spec.rows}["hold_snm"]
    assert size.guard({row.name: row for row in again.rows}["hold_snm"]) == pytest.approx(
        size.guard(before) + 10.0 + spec.step)


@pytest.mark.long
def test_the_schematic_holds_the_sizes_that_the_spec_chooses(spec):
    chosen, judged_trials = size.search(spec)
    assert len(judged_trials) >= spec.trials
    assert {name: (found.w, found.l) for name, found in chosen.sizes.items()} == {
        name: (found.w, found.l) for name, found in cell.schematic_sizes().items()}
    drawn = footer.sizes(ROOT / "build/netlist/footer.spice")
    assert {name: (device.w, device.l, device.nf) for name, device in chosen.footer.items()} == drawn


def test_predict_only_prints_the_choice_and_writes_nothing(tmp_path):
    # The whole search runs in the test above, so this one searches a copy with fewer trials.
    before = {path: path.read_text() for path in (size.SCHEMATIC, size.FOOTER_SCHEMATIC, size.FAULT, size.SPEC)}
    path = spec_from_today(tmp_path, 2)
    done = subprocess.run([sys.executable, "-W", "ignore", "-m", "sevit", "size", "cell", "--predict-only",
                           "--spec", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    assert "chosen: area" in done.stdout and "every figure of the equations" in done.stdout
    assert {path: path.read_text() for path in before} == before


def test_size_without_a_spec_fails_and_writes_nothing(tmp_path):
    before = size.SCHEMATIC.read_text()
    done = subprocess.run([sys.executable, "-m", "sevit", "size", "cell", "--spec", str(tmp_path / "none.toml")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "cannot be read" in done.stderr
    assert size.SCHEMATIC.read_text() == before


# THE CALL

def stubbed(monkeypatch, spec, margins=(300.0,), read_ua=17.0, devices=None):
    """size_cell with the equations, the search, the extraction, the benches and the write-back
    stubbed. The chosen footer is today's where devices is None.

    Returns the trial that every round chooses and the specs searched, netlists extracted and
    write-backs made.
    """
    keys = [(row.name, corner) for row in spec.rows for corner in row.corners] + [("read_current", spec.read["corner"])]
    devices = drawn_footer() if devices is None else devices
    chosen = size.Trial(cell.schematic_sizes(), 13.0, 0.7, dict.fromkeys(keys, 1.0), dict.fromkeys(keys, 1.0), True,
                        devices)
    results = confirmation(spec, margins)
    results[size.Run("read_current", spec.read["corner"], None)] = {"iread_ua": read_ua}
    calls = {"search": [], "extract": [], "write_back": []}
    monkeypatch.setattr(size, "trial_of", lambda *args, **kwargs: chosen)
    monkeypatch.setattr(size, "full", lambda *args, **kwargs: chosen)
    monkeypatch.setattr(size, "search", lambda searched, *args, **kwargs:
                        calls["search"].append(searched) or (chosen, [chosen]))
    monkeypatch.setattr(size, "simulate", lambda *args, **kwargs: results)
    monkeypatch.setattr(size.extraction, "extract", lambda folder, *args: calls["extract"].append((folder, *args))
                        or {"cell8t": folder / "cell8t.spice", "footer": folder / "footer.spice"})
    monkeypatch.setattr(size, "write_back", lambda *args, **kwargs: calls["write_back"].append(args))
    return chosen, calls


def run_size_cell(tmp_path, lines):
    return size.size_cell(out=tmp_path / "size", schematic=tmp_path / "cell8t.sch", fault=tmp_path / "pullup_4x.patch",
                          echo=lines.append)


@pytest.mark.parametrize("margins", [(300.0,), (150.0,)])
def test_a_round_that_meets_every_row_writes_back_once(monkeypatch, tmp_path, spec, margins):
    chosen, calls = stubbed(monkeypatch, spec, margins)
    lines = []
    assert run_size_cell(tmp_path, lines) is chosen
    assert len(calls["search"]) == 1 and len(calls["write_back"]) == 1
    assert calls["write_back"][0][0] is chosen
    assert lines[-1].startswith("round 1: every row confirmed")


@pytest.mark.parametrize("margins", [(140.0,), (149.9,)])
def test_a_row_short_in_every_round_fails_after_the_third_and_writes_nothing(monkeypatch, tmp_path, spec, margins):
    _, calls = stubbed(monkeypatch, spec, margins)
    lines = []
    with pytest.raises(size.SizeError, match="round 3: write_margin at tt by .* after the last round"):
        run_size_cell(tmp_path, lines)
    assert calls["write_back"] == []
    assert len(calls["search"]) == 3
    grown = {row.name: row for row in calls["search"][2].rows}["write_margin"].grown
    assert [growth["round"] for growth in grown] == [1, 2]


def test_a_round_extracts_the_cell_and_footer_that_it_sized(monkeypatch, tmp_path, spec):
    devices = disturb.footer_sizes((1.26, 0.25, 3), (2.94, 0.18, 7))
    chosen, calls = stubbed(monkeypatch, spec, devices=devices)
    run_size_cell(tmp_path, [])
    folder = tmp_path / "size/round1"
    [(extracted, cell_netlist, footer_netlist)] = calls["extract"]
    assert (extracted, cell_netlist, footer_netlist) == (folder / "extracted", folder / "cell8t.spice",
                                                         folder / "footer.spice")
    assert cell.schematic_sizes(cell_netlist) == chosen.sizes
    assert footer.sizes(footer_netlist) == {name: (device.w, device.l, device.nf) for name, device in devices.items()}


@pytest.mark.parametrize("read_ua", [17.0, 1.954])
def test_a_read_current_over_the_floor_writes_back(monkeypatch, tmp_path, spec, read_ua):
    assert size.read_floor(spec.read) == pytest.approx(1.944)
    chosen, calls = stubbed(monkeypatch, spec, read_ua=read_ua)
    assert run_size_cell(tmp_path, []) is chosen
    assert len(calls["write_back"]) == 1


@pytest.mark.parametrize("read_ua", [1.0, 1.934])
def test_a_read_current_under_the_floor_fails_and_writes_nothing(monkeypatch, tmp_path, spec, read_ua):
    assert size.read_floor(spec.read) == pytest.approx(1.944)
    _, calls = stubbed(monkeypatch, spec, read_ua=read_ua)
    with pytest.raises(size.SizeError, match="round 1: the read stack gives .* under the floor of 1.94 uA"):
        run_size_cell(tmp_path, [])
    assert calls["write_back"] == [] and len(calls["search"]) == 1


# ROW CHECKS AND THE LOCAL PASS

def test_the_all_zero_load_is_the_other_rows_and_the_periphery(spec):
    # 15 rows of 1.09 fF and 2 fF of periphery
    assert 1e15 * size.allzero_load(spec) == pytest.approx(18.35, rel=1e-9)


def boundary_area(gds):
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().bbox_per_layer(layout.layer(235, 4))
    return box.width() * box.height() * layout.dbu**2


def test_the_area_is_the_cell_and_a_sixteenth_of_its_footer(tmp_path, spec):
    """Against the boundaries that the two generators draw from the resized netlists."""
    sizes = size.device_sizes(spec.start)
    choice = {name: spec.start[name] for name in size.FOOTER_GROUPS}
    trial = size.trial_of(sizes, size.Equations(spec), best=size.Trial({}, 0.0, 0.0, {}, {}, True), choice=choice)
    devices = trial.footer
    assert {name: (device.w, device.l) for name, device in devices.items()} == choice

    cell_netlist, footer_netlist = tmp_path / "cell8t.spice", tmp_path / "footer.spice"
    cell_netlist.write_text(predictions.resized(benches.NETLIST.read_text(), sizes))
    footer_netlist.write_text(size.resized_footer(benches.FOOTER.read_text(), devices))
    drawn_cell = cell8t.build(cell_netlist, tmp_path / "cell8t.gds")
    drawn_footer = footer.build(footer_netlist, tmp_path / "footer.gds", cell_netlist)
    assert trial.area == pytest.approx(boundary_area(drawn_cell) + boundary_area(drawn_footer) / 16, abs=1e-6)
    assert trial.gate_area == pytest.approx(size.gate_area(sizes) + sum(d.w * d.l for d in devices.values()) / 16)


def test_the_local_pass_moves_every_size_one_step_each_way(spec):
    choice = dict(spec.start)
    moves = size.neighbours(spec, choice)
    changed = [(group, axis, step) for moved in moves for group in choice for axis in (0, 1)
               for step in (-1, 1) if moved[group][axis] != choice[group][axis]
               and (size.menu_of(spec, group)[axis].index(moved[group][axis])
                    - size.menu_of(spec, group)[axis].index(choice[group][axis])) == step]
    assert all(moved["RA"][0] == moved["RD"][0] for moved in moves)
    for group in size.GROUPS + size.FOOTER_GROUPS:
        for axis in (0, 1):
            values = size.menu_of(spec, group)[axis]
            index = values.index(choice[group][axis])
            for step in (-1, 1):
                if 0 <= index + step < len(values):
                    assert (group, axis, step) in changed, (group, axis, step)
    assert moves[0] != moves[-1] and all(sum(moved[group] != choice[group] for group in choice) <= 2
                                          for moved in moves)


def test_the_local_pass_walks_on_until_no_neighbour_ranks_better(monkeypatch, spec):
    """The search of the start alone, under equations that clear every choice no more than one menu
    step under the start, moves more than one size down, and leaves no better neighbour that clears."""
    def steps(choice):
        """Least number of menu steps that a size of the choice stands above the floor."""
        return min(size.menu_of(spec, group)[axis].index(choice[group][axis])
                   - max(0, size.menu_of(spec, group)[axis].index(spec.start[group][axis]) - 1)
                   for group in size.GROUPS + size.FOOTER_GROUPS for axis in (0, 1))

    def evaluate(equations, sizes, stop_early=True, footer=None):
        choice = size.choice_of(size.Trial(sizes, 0.0, 0.0, {}, {}, True, footer))
        found = steps(choice)
        return {("hold_snm", "tt"): (float(found), float(found))}, found >= 0

    monkeypatch.setattr(size.Equations, "evaluate", evaluate)
    chosen, _ = size.search(spec, trials=1)
    walked = size.choice_of(chosen)
    moved = [(group, axis) for group in walked for axis in (0, 1) if walked[group][axis] != spec.start[group][axis]]
    assert len(moved) > 1, moved

    equations = size.Equations(spec)
    for choice in size.neighbours(spec, walked):
        neighbour = size.trial_of(size.device_sizes(choice), equations, choice=choice)
        assert not (neighbour.feasible and size.rank(neighbour) < size.rank(chosen)), choice
