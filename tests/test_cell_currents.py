from pathlib import Path

import pytest
from scipy.optimize import brentq

from sevit import benches, model, netlist, ngspice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/cell8t.spice"
CASES = Path(__file__).resolve().parent / "cases"
OFF = {0: ("PU1", "PD2", "PG1"), 1: ("PU2", "PD1", "PG2")}  # devices off with the full supply across them, by stored Q
IDLE = {0: ("PG2", "RA", "RD"), 1: ("PG1", "RA", "RD")}  # n-channel devices with both diffusions at VDD, by stored Q


def run_case(deck, corner, expect):
    return benches.run_deck(deck, corner, NETLIST, expect=expect)


def devices():
    return netlist.read(NETLIST, "cell8t").devices


def off_current(table, device, vdd):
    return table.current(device.kind, device.w, device.l, 0.0, vdd, 0.0)


def junction(table, device, vdd):
    """Leakage of one diffusion at VDD to the body, read at VDS = 0 with the source raised to VDD."""
    return table.current(device.kind, device.w, device.l, -vdd, 0.0, vdd)


# READ CURRENT
# RA and RD both have the full supply on their gates. Taken as two saturated devices that add
# like conductances in series, the stack carries I_RA I_RD / (I_RA + I_RD), half of either
# current for equal sizes. RD then runs in its linear region and RA with its source raised,
# and the simulation gives 2 % more than this at tt and 10 % less at ss.
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_read_current_against_saturation_currents(corner):
    figures = run_case(CASES / "read_current.sp", corner, ["iread_ua", "rx_mv"])
    table, vdd = model.table(corner), model.corners()[corner]["vdd"]
    cell = devices()
    ra = table.current(cell["RA"].kind, cell["RA"].w, cell["RA"].l, vdd, vdd, 0.0)
    rd = table.current(cell["RD"].kind, cell["RD"].w, cell["RD"].l, vdd, vdd, 0.0)

    assert figures["iread_ua"] == pytest.approx(1e6 * ra * rd / (ra + rd), rel=0.2)


# RA runs from RBL to RX with its source raised by RX, and RD from RX to VVSS, both with the
# full supply on their gates. RX settles where the two currents are equal, which the fit tables
# place at 196.9 mV at tt and 149.7 mV at ss.
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_rx_against_current_balance(corner):
    figures = run_case(CASES / "read_current.sp", corner, ["iread_ua", "rx_mv"])
    table, vdd = model.table(corner), model.corners()[corner]["vdd"]
    ra, rd = devices()["RA"], devices()["RD"]

    def access(rx):
        return table.current(ra.kind, ra.w, ra.l, vdd - rx, vdd - rx, rx)

    def driver(rx):
        return table.current(rd.kind, rd.w, rd.l, vdd, rx, 0.0)

    rx = brentq(lambda node: access(node) - driver(node), 0.001, vdd / 2, xtol=1e-6)
    assert figures["rx_mv"] == pytest.approx(1000 * rx, rel=0.05)
    assert figures["iread_ua"] == pytest.approx(1e6 * driver(rx), rel=0.05)


def test_read_current_refuses_wrong_state(tmp_path):
    deck = (CASES / "read_current.sp").read_text()
    stored = ".nodeset v(q)=0 v(qb)={vdd}"
    assert stored in deck
    flipped = tmp_path / "read_current.sp"
    flipped.write_text(deck.replace(stored, ".nodeset v(q)={vdd} v(qb)=0"))
    with pytest.raises(ngspice.SimulationError, match="QB is not high"):
        run_case(flipped, "tt", ["iread_ua"])


# LEAKAGE
# With VVSS parked at VDD the read stack has no voltage across it, so a cell leaks through the
# three latch and write devices that hold the full supply with their gates off, and through the
# junctions of the diffusions that sit at VDD with no voltage across their device: both of the
# idle pass gate and of RA and RD. The deck lowers gmin as the fit does. At the sizes of 11316e8
# the junctions are a fifth of the leakage at fs, and the off currents alone came 22 % short there.
@pytest.mark.parametrize("corner", ["tt", "ff", "fs"])
def test_leakage_against_off_currents(corner):
    figures = run_case(CASES / "leakage.sp", corner, ["leak_q0_pa", "leak_q1_pa"])
    table, vdd = model.table(corner), model.corners()[corner]["vdd"]
    cell = devices()
    for stored in (0, 1):
        expected = (sum(off_current(table, cell[name], vdd) for name in OFF[stored])
                    + sum(2 * junction(table, cell[name], vdd) for name in IDLE[stored]))
        assert figures[f"leak_q{stored}_pa"] == pytest.approx(1e12 * expected, rel=0.25)
