import inspect
from pathlib import Path

import pytest
from conftest import drawn_footer

from sevit import benches, cell, extraction, predictions, size
from sevit.layout import footer

# its module fixture extracts and simulates, so xdist keeps the module in one worker
pytestmark = [pytest.mark.xdist_group("size_confirm"), pytest.mark.long]

ROOT = Path(__file__).resolve().parent.parent
# A footer that differs from the drawn one in PARK, so that a round that extracted or simulated
# the project's footer would show
CHOICE = {"FOOT": (0.84, 0.15), "PARK": (2.52, 0.15)}


def spied(monkeypatch, owner, name, calls):
    """owner.name run as it is, each call's arguments (defaults filled in) and result kept in calls.
    A call that raises keeps None as its result."""
    real = getattr(owner, name)
    signature = inspect.signature(real)

    def spy(*args, **kwargs):
        bound = signature.bind(*args, **kwargs)
        bound.apply_defaults()
        entry = [bound.arguments, None]
        calls.append(entry)
        entry[1] = real(*args, **kwargs)
        return entry[1]

    monkeypatch.setattr(owner, name, spy)


@pytest.fixture(scope="module")
def round_one(tmp_path_factory):
    """One round of size_cell with the search and the write-back stubbed and everything between them
    run: the sized netlists, their extraction, and the confirmation at the parking corner of the
    read_disturb row, the read floor's corner and the all-0 corner."""
    folder = tmp_path_factory.mktemp("size_confirm")
    spec = size.load()
    park = spec.park["corner"]
    rows = tuple(row._replace(corners=(park,)) for row in spec.rows if row.figure == "disturb.excursion_mv")
    spec = spec._replace(rows=rows)
    chosen = size.full(size.trial_of(cell.schematic_sizes(), size.Equations(spec), choice=CHOICE), spec)

    calls = {name: [] for name in ("extract", "run_deck", "run_allzero", "simulate")}
    writes = []
    with pytest.MonkeyPatch.context() as monkeypatch:
        monkeypatch.setattr(size, "load", lambda *args, **kwargs: spec)
        monkeypatch.setattr(size, "search", lambda *args, **kwargs: (chosen, [chosen]))
        monkeypatch.setattr(size, "write_back", lambda *args, **kwargs: writes.append(args))
        monkeypatch.setattr(size, "ROUNDS", 1)
        spied(monkeypatch, extraction, "extract", calls["extract"])
        spied(monkeypatch, benches, "run_deck", calls["run_deck"])
        spied(monkeypatch, benches, "run_allzero", calls["run_allzero"])
        spied(monkeypatch, size, "simulate", calls["simulate"])
        lines = []
        # A round that misses or fails is kept, so that each test below still reads what the round ran
        try:
            size.size_cell(out=folder / "size", echo=lines.append)
            failure = None
        except Exception as error:
            failure = f"{type(error).__name__}: {error}"
    return {"spec": spec, "chosen": chosen, "calls": calls, "writes": writes, "lines": lines, "failure": failure,
            "round": folder / "size/round1"}


def deck_calls(found, deck):
    return [(arguments, result) for arguments, result in found["calls"]["run_deck"] if Path(arguments["deck"]) == deck]


def test_the_round_extracts_its_own_sized_cell_and_footer(round_one):
    chosen, folder = round_one["chosen"], round_one["round"]
    assert chosen.footer["PARK"].nf == 3 and chosen.footer != drawn_footer()
    [(arguments, extracted)] = round_one["calls"]["extract"]
    assert Path(arguments["folder"]) == folder / "extracted"
    assert Path(arguments["cell_netlist"]) == folder / "cell8t.spice"
    assert Path(arguments["footer_netlist"]) == folder / "footer.spice"
    assert cell.schematic_sizes(folder / "cell8t.spice") == chosen.sizes
    assert footer.sizes(folder / "footer.spice") == {name: (device.w, device.l, device.nf)
                                                     for name, device in chosen.footer.items()}
    # one extracted device a finger
    devices = [line for line in extracted["footer"].read_text().splitlines() if line[:1].upper() == "X"]
    assert len(devices) == sum(device.nf for device in chosen.footer.values())


def test_the_disturb_bench_runs_on_the_extracted_cell_and_footer(round_one):
    [(_, extracted)] = round_one["calls"]["extract"]
    [(asked, _)] = deck_calls(round_one, ROOT / benches.BENCHES["disturb"].deck)
    assert asked["corner"] == round_one["spec"].park["corner"] and asked["seed"] is None
    assert Path(asked["netlist"]) == extracted["cell8t"]
    assert [Path(path) for path in asked["others"]] == [extracted["footer"]]


def test_the_all_zero_bench_runs_at_the_sizers_shift_swing_time_and_load(round_one):
    spec, extracted = round_one["spec"], round_one["calls"]["extract"][0][1]
    [(asked, _)] = round_one["calls"]["run_allzero"]
    allzero = spec.allzero
    assert asked["corner"] == allzero["corner"]
    assert (Path(asked["netlist"]), Path(asked["footer"])) == (extracted["cell8t"], extracted["footer"])
    assert asked["shift"] == pytest.approx(allzero["shift_mv"] / 1000, rel=1e-12)
    assert asked["params"] == pytest.approx({"cbl": size.allzero_load(spec), "swing": allzero["swing_mv"] / 1000,
                                             "tsense": allzero["time_ns"] * 1e-9}, rel=1e-12, abs=0)
    # 15 other rows of 1.09 fF and 2 fF of periphery, 40 mV, 100 mV and 3 ns in the spec
    assert (asked["shift"], asked["params"]["cbl"]) == pytest.approx((0.04, 18.35e-15), rel=1e-9, abs=0)


def test_the_read_current_runs_on_the_sized_schematic_netlist(round_one):
    [(asked, _)] = deck_calls(round_one, predictions.DECKS / size.DECKS["read_current"][0])
    assert Path(asked["netlist"]) == round_one["round"] / "cell8t.spice"
    assert asked["corner"] == round_one["spec"].read["corner"]


def test_the_confirmation_judges_what_the_benches_printed(round_one):
    spec = round_one["spec"]
    [(_, results)] = round_one["calls"]["simulate"]
    [(_, disturbed)] = deck_calls(round_one, ROOT / benches.BENCHES["disturb"].deck)
    [(_, allzero)] = round_one["calls"]["run_allzero"]
    park, zero = spec.park["corner"], spec.allzero["corner"]
    assert results[size.Run("disturb", park, None)] is disturbed
    assert results[size.Run("allzero", zero, None)] is allzero
    assert set(results) == set(size.runs_for(spec))

    # The weak column, 40 mV weaker, falls less than the nominal one in the same time.
    assert 0 < allzero["weak_mv"] < allzero["nominal_mv"]
    text = "\n".join(round_one["lines"])
    [excursion] = [entry.figure for entry in size.judge(spec, results)]
    assert excursion == disturbed["excursion_mv"]
    assert any(line.startswith(f"read_disturb      {park}") and f"{excursion:.4g}" in line
               for line in text.splitlines()), text
    assert f"the weak column falls {allzero['weak_mv']:.1f} mV" in text
    vdd = benches.settings(park)["vdd"]
    assert f"is {1000 * (vdd - disturbed['vvss_last_v']):.1f} mV under VDD" in text


def test_a_round_whose_benches_meet_every_row_writes_back_the_chosen_trial(round_one):
    assert round_one["failure"] is None
    assert [args[0] for args in round_one["writes"]] == [round_one["chosen"]]
    assert round_one["lines"][-1].startswith("round 1: every row confirmed")
