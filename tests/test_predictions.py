import math
import re
from pathlib import Path

import pytest

from sevit import cell, netlist, predictions

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/cell8t.spice"
CASE = predictions.Case("cell", "hold_snm", "sf")
KEY = "sevit:predict:cell:hold_snm:sf"


def comparison(predicted, simulated, case=CASE):
    unit = predictions.FUNCTIONS[case.function].unit
    return predictions.Comparison(case, predicted, simulated, predicted / simulated - 1, unit)


# THE 20 % RULE

@pytest.mark.parametrize("predicted, misses", [(120.1, True), (119.9, False), (79.9, True), (80.1, False)])
def test_a_miss_starts_just_past_20_percent(predicted, misses):
    assert predictions.missed(comparison(predicted, 100.0)) is misses


@pytest.mark.parametrize("predicted, misses", [(105.1, True), (104.9, False), (94.9, True), (95.1, False)])
def test_a_miss_starts_just_past_a_given_tolerance(predicted, misses):
    assert predictions.missed(comparison(predicted, 100.0), 0.05) is misses
    problems = predictions.audit([comparison(predicted, 100.0)], {}, 0.05)
    assert bool(problems) is misses


def test_a_prediction_with_no_figure_misses():
    assert predictions.missed(comparison(math.nan, 100.0))


# PENDING ROWS

def test_a_miss_without_a_row_fails():
    problems = predictions.audit([comparison(130.0, 100.0)], {})
    assert problems == [f"{KEY} misses and has no row in signoff/pending: predicted 130 mV, simulated 100 mV (+30.0%)"]


def test_a_listed_miss_with_both_numbers_passes():
    found = comparison(130.0, 100.0)
    assert predictions.audit([found], {KEY: predictions.row(found, "cause")[len(KEY):].strip()}) == []


@pytest.mark.parametrize("text, named", [
    ("predicted 132.7 mV, simulated 100 mV (+33%): cause", r"the row gives"),
    ("predicted 130 mV, simulated 98 mV (+33%): cause", r"the row gives"),
    ("predicted 130 uA, simulated 100 uA (+30%): cause", r"the row is in uA and uA"),
    ("130 against 100: cause", r"the row does not give"),
    ("predicted 1.3.0 mV, simulated 100 mV: cause", r"are not numbers"),
])
def test_a_listed_miss_with_other_numbers_fails(text, named):
    problems = predictions.audit([comparison(130.0, 100.0)], {KEY: text})
    assert len(problems) == 1 and re.search(named, problems[0])


def test_a_listed_row_that_no_longer_misses_fails():
    problems = predictions.audit([comparison(110.0, 100.0)], {KEY: "predicted 130 mV, simulated 100 mV: cause"})
    assert problems == [f"{KEY} is listed but no longer misses: predicted 110 mV, simulated 100 mV (+10.0%)"]


def test_a_row_for_a_prediction_that_is_not_tested_fails():
    other = "sevit:predict:cell:hold_snm:nocorner"
    problems = predictions.audit([comparison(110.0, 100.0)], {other: "predicted 1 mV, simulated 2 mV: cause"})
    assert problems == [f"{other} is listed, but no such prediction is tested"]


def test_rows_are_read_from_the_pending_list(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"sevit:cell:sa      not drawn\n{KEY}   predicted 130 mV, simulated 100 mV (+30%): cause\n")
    assert predictions.listed(path) == {KEY: "predicted 130 mV, simulated 100 mV (+30%): cause"}


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(predictions.PredictionError, match=r"cannot be read"):
        predictions.listed(tmp_path / "pending")


# CASES AND NETLISTS

def test_cases_cover_what_the_equations_must_be_held_to():
    chosen = {(case.sizes, case.function, case.corner) for case in predictions.cases()}
    for function in predictions.FUNCTIONS:
        for corner in ("tt", "ss", "sf"):
            assert ("cell", function, corner) in chosen
        for corner in ("tt", "fs"):
            assert ("second", function, corner) in chosen
    for corner in ("fs", "fs_cold"):
        assert ("cell", "write_margin_q1", corner) in chosen and ("cell", "write_margin_q0", corner) in chosen
    for corner in ("ff", "fs"):
        assert ("cell", "leakage_q0", corner) in chosen and ("cell", "leakage_q1", corner) in chosen


def test_the_second_set_moves_every_device():
    schematic = cell.schematic_sizes(NETLIST)
    assert all(predictions.SECOND[name] != schematic[name] for name in cell.DEVICES)


def test_resized_netlist_holds_the_new_sizes():
    text = predictions.resized(NETLIST.read_text(), predictions.SECOND)
    devices = netlist.parse(text, "cell8t").devices
    for name, size in predictions.SECOND.items():
        assert (devices[name].kind, devices[name].w, devices[name].l) == tuple(size)


def test_resizing_a_netlist_without_the_device_fails():
    text = "\n".join(line for line in NETLIST.read_text().splitlines() if not line.startswith("XRA "))
    with pytest.raises(predictions.PredictionError, match=r"0 lines for XRA"):
        predictions.resized(text, predictions.SECOND)


# ERROR SENSE
# The error is the equations' figure over the bench's, less one. Swapping the two gives -18 % for
# +22 %, which is no miss.
@pytest.mark.parametrize("bench_mv, equations_mv, error, misses", [(100.0, 122.0, 0.22, True),
                                                                   (122.0, 100.0, 100 / 122 - 1, False)])
def test_the_error_is_the_equations_against_the_bench(bench_mv, equations_mv, error, misses):
    simulated = {("cell", "hold", "sf"): ({"snm_mv": bench_mv}, 0.0)}
    predicted = {("cell", "sf"): {"hold": {"snm_mv": equations_mv}}}
    (found,) = predictions.compare([CASE], simulated, predicted)
    assert (found.predicted, found.simulated) == (equations_mv, bench_mv)
    assert found.error == pytest.approx(error, abs=1e-9)
    assert predictions.missed(found) is misses


# WRITE MARGIN OF EACH DIRECTION
# The bench prints the two trips, and each margin is the corner's supply less its own trip.
def test_each_write_margin_takes_its_own_trip(monkeypatch, tmp_path):
    def bench(name, corner, netlist, folder):
        assert name == "write"
        return {"trip_q1_mv": 700.0, "trip_q0_mv": 650.0, "trip_mv": 700.0, "margin_mv": 0.0}

    monkeypatch.setattr(predictions.benches, "run", bench)
    chosen = [predictions.Case("cell", function, corner) for function in ("write_margin_q1", "write_margin_q0")
              for corner in ("tt", "ss")]
    found = predictions.simulate(chosen, tmp_path, jobs=1, schematic=NETLIST)
    assert set(found) == {("cell", "write", "tt"), ("cell", "write", "ss")}
    tt, ss = found[("cell", "write", "tt")][0], found[("cell", "write", "ss")][0]
    assert (tt["margin_q1_mv"], tt["margin_q0_mv"]) == pytest.approx((500.0, 550.0))
    assert (ss["margin_q1_mv"], ss["margin_q0_mv"]) == pytest.approx((380.0, 430.0))


# NEGATIVE FIGURES
# A listed miss of a figure below zero agrees with its row by the size of the figure.
def test_a_listed_miss_of_a_negative_figure_passes():
    found = comparison(-130.0, -100.0)
    assert predictions.missed(found)
    assert predictions.audit([found], {KEY: "predicted -130 mV, simulated -100 mV (+30%): cause"}) == []
    problems = predictions.audit([found], {KEY: "predicted -132 mV, simulated -100 mV (+32%): cause"})
    assert len(problems) == 1 and "the row gives" in problems[0]
