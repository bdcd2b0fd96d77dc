import math
import warnings
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import START
from sevit import benches, cell, model, retention, snm

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/cell8t.spice"
CASES = ROOT / "tests/cases"


@pytest.fixture(scope="module")
def sizes():
    return cell.schematic_sizes(NETLIST)


@pytest.fixture(scope="module")
def tt(sizes):
    return cell.Cell("tt", sizes)


# ROOTS

def test_falling_root_against_brentq():
    scale = np.array([0.2, 1.0, 5.0, 40.0])
    offset = np.array([0.001, 0.3, 0.9, 1.199])

    def falling(y):
        return scale * (offset - y) * (1 + y**2)

    got = cell.falling_root(falling, np.zeros(4), np.full(4, 1.2))
    for index in range(len(scale)):
        expected = brentq(lambda y: falling(np.full(4, y))[index], 0.0, 1.2, xtol=1e-12)
        assert got[index] == pytest.approx(expected, abs=1e-7)


def test_falling_root_with_a_root_on_the_bracket_end():
    assert cell.falling_root(lambda y: 1.2 - y, 0.0, 1.2) == pytest.approx(1.2, abs=1e-9)
    assert cell.falling_root(lambda y: -y, 0.0, 1.2) == pytest.approx(0.0, abs=1e-9)


# A function that gives a Python float for a scalar makes its comparison a Python bool, which
# Python 3.12 and later warn about when it is inverted with ~.
def test_falling_root_of_a_function_that_returns_a_float():
    def falling(y):
        value = (0.35 - y) * (1 + y**2)
        return value if np.ndim(y) else float(value)

    with warnings.catch_warnings():
        warnings.simplefilter("error")
        assert cell.falling_root(falling, 0.0, 1.2) == pytest.approx(0.35, abs=1e-7)


# REFUSALS

def test_size_off_the_menu_fails_with_the_models_message(sizes):
    wrong = dict(sizes, PU1=cell.Size("pfet_01v8", 0.43, 0.25))
    with pytest.raises(model.ModelError, match=r"pfet_01v8 W 0.43 L 0.25 um is not on the menu"):
        cell.Cell("tt", wrong)


def test_corner_not_in_the_limits_fails(sizes):
    with pytest.raises(model.ModelError, match=r"corner nocorner is not in"):
        cell.Cell("nocorner", sizes)


def test_missing_device_fails(sizes):
    wrong = {name: size for name, size in sizes.items() if name != "RD"}
    with pytest.raises(cell.CellError, match=r"no size for RD"):
        cell.Cell("tt", wrong)


def netlist_copy(tmp_path, change):
    path = tmp_path / "cell8t.spice"
    path.write_text(change(NETLIST.read_text()))
    return path


def test_netlist_without_a_device_fails(tmp_path):
    def drop(text):
        lines = text.splitlines()
        start = next(index for index, line in enumerate(lines) if line.startswith("XRD "))
        return "\n".join(lines[:start] + lines[start + 2:]) + "\n"

    with pytest.raises(cell.CellError, match=r"cell8t has no RD"):
        cell.schematic_sizes(netlist_copy(tmp_path, drop))


def test_netlist_with_another_device_type_fails(tmp_path):
    def retype(text):
        lines = text.splitlines()
        start = next(index for index, line in enumerate(lines) if line.startswith("XRD "))
        lines[start] = lines[start].replace("nfet_01v8_lvt", "nfet_01v8")
        return "\n".join(lines) + "\n"

    with pytest.raises(cell.CellError, match=r"RD is nfet_01v8, the equations know it as nfet_01v8_lvt"):
        cell.schematic_sizes(netlist_copy(tmp_path, retype))


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(cell.CellError, match=r"make netlist"):
        cell.schematic_sizes(netlist_copy(tmp_path, lambda text: text.replace(".ends", "")))


# A CELL THAT CANNOT HOLD
# At 80 mV the butterfly of the plan's starting cell at tt crosses once, so the SNM is zero, as the
# hold bench's closed-lobe rule gives it. The cell of 11316e8 still holds 0.15 mV there.
def test_cell_that_cannot_hold_has_no_margin():
    figures = cell.Cell("tt", START).hold(supply=0.08)
    assert figures["crossings"] == 1
    assert figures["snm_mv"] == 0.0


# SHORTCUTS
# A symmetric latch solves one half where the bias is symmetric and one write direction. The full
# solve of both halves must give the same figures.
def test_symmetric_shortcuts_agree_with_the_full_solve(sizes):
    short = cell.Cell("sf", sizes)
    full = cell.Cell("sf", sizes)
    full.symmetric = False
    assert short.symmetric
    for function in ("hold", "write", "retention"):
        got, expected = getattr(short, function)(), getattr(full, function)()
        for name, value in expected.items():
            assert got[name] == pytest.approx(value, rel=1e-6, abs=1e-9), (function, name)


# HARDER WRITE
# A wider pull-up on one side holds its node high harder, so the write that pulls that node down
# trips later. The margin follows the harder write, whichever side it is on.
WIDE_PULL_UP = 2.0  # the widest of the menu, about twice the sized cell's


@pytest.mark.parametrize("wide", ["PU1", "PU2"])
def test_margin_follows_the_harder_write(sizes, wide):
    wider = dict(sizes, **{wide: cell.Size("pfet_01v8", WIDE_PULL_UP, sizes[wide].l)})
    figures = cell.Cell("fs", wider).write()
    harder, easier = ("trip_q1_mv", "trip_q0_mv") if wide == "PU1" else ("trip_q0_mv", "trip_q1_mv")
    assert figures[harder] > figures[easier] + 10
    assert figures["trip_mv"] == figures[harder]
    assert figures["margin_mv"] == pytest.approx(1080 - figures[harder])


def test_mirrored_cells_swap_their_trips(sizes):
    left = cell.Cell("fs", dict(sizes, PU1=cell.Size("pfet_01v8", WIDE_PULL_UP, sizes["PU1"].l))).write()
    right = cell.Cell("fs", dict(sizes, PU2=cell.Size("pfet_01v8", WIDE_PULL_UP, sizes["PU2"].l))).write()
    assert left["trip_q1_mv"] == pytest.approx(right["trip_q0_mv"], abs=0.5)
    assert left["trip_q0_mv"] == pytest.approx(right["trip_q1_mv"], abs=0.5)


# SEARCHES AGAINST SCANS

def scanned_retention_mv(one):
    """Lowest supply of the unbroken run of holding steps from the top, every step tried."""
    count = math.floor((one.vdd - retention.FLOOR) / retention.STEP + 0.5)
    levels = np.round(one.vdd - retention.STEP * np.arange(count + 1), 9)
    butterflies = one.butterflies(levels, 0.0, levels, levels, cell.SEARCH_POINTS)
    held = [retention.holds(snm.measure(*halves)) for halves in butterflies]
    assert held[0] and not held[-1]
    return 1000 * levels[held.index(False) - 1]


def test_retention_search_matches_every_step(tt):
    assert tt.retention()["drv_mv"] == pytest.approx(scanned_retention_mv(tt))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "sf", "fs", "fs_cold"])
def test_retention_search_matches_every_step_at_the_starting_sizes(corner):
    start = cell.Cell(corner, START)
    assert start.retention()["drv_mv"] == pytest.approx(scanned_retention_mv(start))


# The floor sits 10 mV under the retention voltage of the starting cell at tt, 110 mV, and
# (1.15 - 0.10) / 0.01 is 104.99999999999999 in floating point, so a count of steps that is cut
# rather than rounded stops one step short of the floor.
def test_retention_reaches_a_floor_just_under_a_whole_step(monkeypatch):
    start = cell.Cell("tt", START)
    start.vdd = 1.15
    monkeypatch.setattr(retention, "FLOOR", 0.10)
    assert (start.vdd - retention.FLOOR) / retention.STEP < 105
    assert start.retention()["drv_mv"] == pytest.approx(110)


def test_write_trip_matches_a_scan(tt):
    trip = tt.write()["trip_q1_mv"] / 1000
    scan = trip + np.arange(-20, 21) * 1e-3
    halves = tt.butterflies(tt.vdd, scan, 0.0, tt.vdd, cell.SEARCH_POINTS)
    kept = np.array([snm.measure(*pair).crossings >= 3 for pair in halves])
    assert kept[:20].all() and not kept[21:].any()


# Three search rounds leave the trip up to 1.2 mV from the edge, which the starting cell shows at
# tt, sf and fs. At ff the coarser trip lands within 0.5 mV by chance.
@pytest.mark.parametrize("corner", ["tt", "ff", "sf", "fs"])
def test_write_trip_within_half_a_millivolt(corner):
    start = cell.Cell(corner, START)
    figures = start.write()
    for trip, wbl, wblb in ((figures["trip_q1_mv"], 0.0, start.vdd), (figures["trip_q0_mv"], start.vdd, 0.0)):
        wwl = trip / 1000 + np.array([-0.5e-3, 0.5e-3])
        halves = start.butterflies(start.vdd, wwl, wbl, wblb, cell.SEARCH_POINTS)
        assert [snm.measure(*pair).crossings >= 3 for pair in halves] == [True, False]


# LEAKAGE
# At the starting sizes the equations came within 0.08 % of this deck for both stored values at
# all six corners.
@pytest.mark.parametrize("corner", ["ss", "sf"])
def test_leakage_against_the_bench(corner, start_netlist, tmp_path):
    names = ("leak_q0_pa", "leak_q1_pa")
    simulated = benches.run_deck(CASES / "leakage.sp", corner, start_netlist, tmp_path, names)
    figures = cell.Cell(corner, START).leakage()
    for name in names:
        assert figures[name] == pytest.approx(simulated[name], rel=0.01), name


# With QB high RD is on and RX sits at VVSS, which is parked at VDD, so both junctions of RX hold
# the full supply. At the starting sizes the equations gave 0.01429 pA against 0.01257 pA at sf
# and 0.01159 pA against 0.01000 pA at fs_cold.
@pytest.mark.parametrize("corner", ["sf", "fs_cold"])
def test_read_stack_leaks_more_with_qb_high(corner):
    figures = cell.Cell(corner, START).leakage()
    assert figures["leak_q0_pa"] > 1.1 * figures["leak_q1_pa"]
