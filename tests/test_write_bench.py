import re
from pathlib import Path

import pytest

from sevit import ngspice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/cell8t.spice"
CASES = Path(__file__).resolve().parent / "cases"
FIGURES = ["trip_q1_mv", "trip_q0_mv", "trip_mv", "margin_mv"]


def test_write_trip_against_ramp():
    swept = ngspice.bench(ROOT / "benches/write.sp", netlists=[NETLIST], expect=FIGURES)
    ramped = ngspice.bench(CASES / "write_ramp.sp", netlists=[NETLIST],
                           expect=["start_one", "start_zero", "ramp_q1_mv", "ramp_q0_mv"])
    assert ramped["start_one"] > 1.1 and ramped["start_zero"] < 0.1

    assert swept["trip_q1_mv"] == pytest.approx(ramped["ramp_q1_mv"], rel=0.05)
    assert swept["trip_q0_mv"] == pytest.approx(ramped["ramp_q0_mv"], rel=0.05)
    assert swept["trip_mv"] == max(swept["trip_q1_mv"], swept["trip_q0_mv"])
    assert swept["margin_mv"] == pytest.approx(1200 - swept["trip_mv"], abs=0.01)


def test_wrong_starting_state_voids_run(tmp_path):
    deck = (ROOT / "benches/write.sp").read_text()
    nodeset = ".nodeset v(q)={vdd * qstart} v(qb)={vdd * (1 - qstart)}"
    assert nodeset in deck
    flipped = tmp_path / "write.sp"
    flipped.write_text(deck.replace(nodeset, ".nodeset v(q)={vdd * (1 - qstart)} v(qb)={vdd * qstart}"))

    with pytest.raises(ngspice.SimulationError):
        ngspice.bench(flipped, folder=tmp_path / "run", netlists=[NETLIST])
    log = (tmp_path / "run/run.log").read_text()
    assert "Q is not 1 before the write of 0" in log
    assert "margin_mv" not in log


def widened(netlist, device, path):
    """cell8t with one pull-up twice as wide, so that one write direction is harder."""
    lines = []
    for line in netlist.read_text().splitlines():
        if line.split()[:1] == [device]:
            width = re.search(r" W=(\S+) ", line)[1]
            line = line.replace(f" W={width} ", f" W={2 * float(width):g} ")
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("device, harder", [("XPU1", "trip_q1_mv"), ("XPU2", "trip_q0_mv")])
def test_margin_taken_from_harder_write(tmp_path, device, harder):
    cell = widened(NETLIST, device, tmp_path / "cell8t.spice")
    assert cell.read_text() != NETLIST.read_text()
    figures = ngspice.bench(ROOT / "benches/write.sp", folder=tmp_path / "run", netlists=[cell], expect=FIGURES)
    easier = ({"trip_q1_mv", "trip_q0_mv"} - {harder}).pop()

    assert figures[harder] > figures[easier] + 20
    assert figures["trip_mv"] == figures[harder]
    assert figures["margin_mv"] == pytest.approx(1200 - figures[harder], abs=0.01)


def test_sample_checked_across_reset(tmp_path):
    figures = ngspice.bench(ROOT / "benches/write.sp", folder=tmp_path / "same", netlists=[NETLIST],
                            section="tt_mm", seed=7, expect=FIGURES)
    assert figures["trip_q1_mv"] != figures["trip_q0_mv"]

    # The last reset is given a new mismatch draw, as if ngspice drew one at every reset.
    deck = (ROOT / "benches/write.sp").read_text()
    last = "alterparam qstart=1\nreset"
    assert deck.count(last) == 1
    redrawn = tmp_path / "write.sp"
    redrawn.write_text(deck.replace(last, "alterparam qstart=1\nalterparam mismatch_factor=0\nreset"))
    with pytest.raises(ngspice.SimulationError):
        ngspice.bench(redrawn, folder=tmp_path / "redrawn", netlists=[NETLIST], section="tt_mm", seed=7)
    assert "the cell changed across reset" in (tmp_path / "redrawn/run.log").read_text()
