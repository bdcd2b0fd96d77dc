from pathlib import Path

import pytest

from sevit import benches, ngspice

# its module fixture simulates, so xdist keeps the module in one worker
pytestmark = [pytest.mark.xdist_group("retention_bench"), pytest.mark.long]

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
HELD = ["q0_low", "qb0_low", "q1_low", "qb1_low", "q0_end", "q1_end"]


@pytest.fixture(scope="module")
def retention(tmp_path_factory, start_netlist):
    return benches.run("retention", "tt", start_netlist, tmp_path_factory.mktemp("retention"))


def held_at(low_mv, folder, netlist):
    deck = (CASES / "retention_transient.sp").read_text().replace(".param low=0.5", f".param low={low_mv / 1000}")
    assert f".param low={low_mv / 1000}" in deck
    (folder / "deck").mkdir()
    (folder / "deck/retention_transient.sp").write_text(deck)
    return ngspice.bench(folder / "deck/retention_transient.sp", folder=folder / "run", netlists=[netlist],
                         expect=HELD)


# STARTING CELL AT TT
# The lobes are 3.09 mV at 0.11 V and 0.09 mV at 0.10 V, and the curves cross once at 0.09 V.
def test_retention_at_tt(retention):
    assert retention["drv_mv"] == pytest.approx(110, abs=1e-6)
    assert retention["steps"] == 116
    assert retention["drv_snm_low_mv"] == pytest.approx(retention["drv_snm_high_mv"], rel=0.02)


# TRANSIENT
@pytest.mark.parametrize("offset_mv", [20, 0])
def test_state_kept_at_and_above_retention(retention, tmp_path, start_netlist, offset_mv):
    nodes = held_at(retention["drv_mv"] + offset_mv, tmp_path, start_netlist)
    assert nodes["qb0_low"] - nodes["q0_low"] > 0.01
    assert nodes["q1_low"] - nodes["qb1_low"] > 0.01
    assert nodes["q0_end"] < 0.1 * 1.2
    assert nodes["q1_end"] > 0.9 * 1.2


def test_state_lost_below_retention(retention, tmp_path, start_netlist):
    nodes = held_at(retention["drv_mv"] - 20, tmp_path, start_netlist)
    assert abs(nodes["qb0_low"] - nodes["q0_low"]) < 0.003
    assert abs(nodes["q1_low"] - nodes["qb1_low"]) < 0.003
