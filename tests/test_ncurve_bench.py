from pathlib import Path

import numpy as np
import pytest

from sevit import benches, model, netlist, snm
from sevit.wrdata import read_columns

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/cell8t.spice"
CASES = Path(__file__).resolve().parent / "cases"
CLOSED = 1e-3  # residue in V below which the end of the sweep is a meeting point, unless one lies in the last step


def meetings(forced_q, forced_qb):
    """Q at each point where the two halves of a butterfly meet.

    The forced-Q half gives QB = f(Q) and the forced-QB half gives Q = g(QB). The cell rests
    where g(f(Q)) = Q, and the residue g(f(Q)) - Q changes sign there.
    """
    driven_qb = np.array([qb for _, qb in forced_qb])
    read_q = np.array([q for q, _ in forced_qb])
    q = np.array([q for q, _ in forced_q])
    residue = np.interp([qb for _, qb in forced_q], driven_qb, read_q) - q
    found = [q[index] - residue[index] * (q[index + 1] - q[index]) / (residue[index + 1] - residue[index])
             for index in range(len(q) - 1) if residue[index] * residue[index + 1] < 0]
    if abs(residue[-1]) < CLOSED and not (found and found[-1] > q[-2]):
        found.append(q[-1])
    return found


# sf at -40 C gives five crossings on the schematic, tt gives three (design review R-5).
@pytest.mark.parametrize("corner, count", [("tt", 3), ("sf", 5)])
def test_crossings_against_butterfly(tmp_path, corner, count):
    figures = benches.run("ncurve", corner, NETLIST, tmp_path / "ncurve")
    assert figures["crossings"] == count

    benches.run_deck(CASES / "write_port_butterfly.sp", corner, NETLIST, tmp_path / "butterfly")
    found = meetings(snm.read_curve(tmp_path / "butterfly/forced_q.txt", "q"),
                     snm.read_curve(tmp_path / "butterfly/forced_qb.txt", "qb"))
    assert len(found) == count

    assert figures["a_mv"] == pytest.approx(1000 * found[0], abs=5)
    assert figures["b_mv"] == pytest.approx(1000 * found[1], abs=5)
    assert figures["c_mv"] == pytest.approx(1000 * found[-1], abs=5)
    assert figures["svnm_mv"] == pytest.approx(figures["b_mv"] - figures["a_mv"], abs=0.02)
    assert figures["wtv_mv"] == pytest.approx(figures["c_mv"] - figures["b_mv"], abs=0.02)


# At A the cell pulls Q back down, so the current pushed into Q is positive above A and B lies
# above A. A sweep source with its sense swapped would give falling first crossings.
def test_signs_at_tt(tmp_path):
    figures = benches.run("ncurve", "tt", NETLIST, tmp_path)
    assert 0 < figures["a_mv"] < figures["b_mv"] < figures["c_mv"] <= 1200
    assert figures["sinm_ua"] > 0 > figures["wti_ua"]


# The current into Q is what PD1 draws from Q less what PG1 (from WBL at VDD) and PU1 feed into
# it. At the SINM peak and at the WTI trough the fit tables give it from the bench's own Q and
# QB, device by device, and the sizes come from the netlist.
@pytest.mark.parametrize("corner", ["tt", "sf"])
def test_peak_currents_against_tables(tmp_path, corner):
    figures = benches.run("ncurve", corner, NETLIST, tmp_path)
    curve = read_columns(tmp_path / "ncurve.txt", ["v(q)", "iq", "v(qb)"], 20)
    points = list(zip(curve["v(q)"], curve["iq"], curve["v(qb)"]))
    a, b, c = (figures[name] / 1000 for name in ("a_mv", "b_mv", "c_mv"))
    peak = max((point for point in points if a <= point[0] <= b), key=lambda point: point[1])
    trough = min((point for point in points if b <= point[0] <= c), key=lambda point: point[1])

    table, vdd = model.table(corner), model.corners()[corner]["vdd"]
    cell = netlist.read(NETLIST, "cell8t").devices
    pd, pg, pu = cell["PD1"], cell["PG1"], cell["PU1"]

    def into_q(q, qb):
        return (table.channel_current(pd.kind, pd.w, pd.l, qb, q, 0.0)
                - table.channel_current(pg.kind, pg.w, pg.l, vdd, vdd, q)
                - table.current(pu.kind, pu.w, pu.l, vdd - qb, vdd - q, 0.0))

    assert figures["sinm_ua"] == pytest.approx(1e6 * peak[1], abs=1e-3)
    assert figures["wti_ua"] == pytest.approx(1e6 * trough[1], abs=1e-3)
    assert peak[1] == pytest.approx(into_q(peak[0], peak[2]), rel=0.05)
    assert trough[1] == pytest.approx(into_q(trough[0], trough[2]), rel=0.05)
