import numpy as np
import pytest
from conftest import drawn_footer

from sevit import benches, cell, disturb

FOOTER = drawn_footer()
COUNTS = sorted(set(disturb.WORDS.values()))  # the cells storing 0 in each simulated word: 1, 8 and 16


def row(corner="sf", wire=disturb.NO_WIRING, devices=FOOTER):
    return disturb.Row(corner, cell.schematic_sizes(), devices, wire)


# THE KICK OF RWL ON VVSS

def test_the_kick_is_half_the_footer_gates_and_every_cell_wire():
    """Half the gate capacitance of every finger of FOOT and PARK from the fit table, the RWL to VVSS
    wire of each of the 16 cells of the row and that of the footer."""
    bare = row()
    table, vdd = bare.table, bare.vdd
    gates = sum(device.nf * float(table.gate_capacitance(device.kind, device.w / device.nf, device.l, 0.0, vdd)) / 2
                for device in FOOTER.values())
    assert bare.kick == pytest.approx(gates, rel=1e-9, abs=0)

    wired = row(wire=disturb.NO_WIRING._replace(rwl_vvss=0.011e-15, footer_rwl_vvss=0.215e-15))
    assert wired.kick - bare.kick == pytest.approx(16 * 0.011e-15 + 0.215e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("nf", [0, -1])
def test_a_footer_device_of_no_fingers_fails(nf):
    devices = dict(FOOTER, PARK=FOOTER["PARK"]._replace(nf=nf))
    with pytest.raises(disturb.DisturbError, match=f"PARK has {nf} fingers"):
        row(devices=devices)


# FIGURES FROM THE READS

def cycles(reads):
    """Cycles of the three simulated words as Row._run returns them, from each read's (VVSS in V,
    dip in mV, lift in mV) of each word. QB starts at 1 V, and VVSS is taken at the bench's point."""
    before = disturb.CYCLE.first - disturb.CYCLE.before
    found = []
    for read in reads:
        vvss = np.array([word[0] for word in read])
        state = {"v": vvss, "qb": np.ones(len(read))}
        trace = [(0.0, state), (before, state), (disturb.CYCLE.cycle, state)]
        low = 1 - np.array([word[1] for word in read]) / 1000
        high = 1 + np.array([word[2] for word in read]) / 1000
        found.append((trace, low, high))
    return found


def figures(reads):
    bare = disturb.Row.__new__(disturb.Row)
    bare.timing = disturb.CYCLE
    return bare._figures(COUNTS, cycles(reads))


# Three reads of the words of 1, 8 and 16 zeros: (VVSS, dip, lift). The largest dip of the single 0
# comes in the middle read, and the largest lift of 16 zeros in the last. VVSS is lowest for 16
# zeros in the first read and for the single 0 in the last.
READS = [
    [(1.08, 5.0, 2.0), (1.07, 9.0, 1.0), (1.06, 4.0, 3.0)],
    [(1.02, 31.0, 1.0), (1.01, 8.0, 2.0), (1.00, 6.0, 7.0)],
    [(1.03, 3.0, 4.0), (1.04, 2.0, 1.0), (1.05, 5.0, 27.0)],
]


@pytest.mark.parametrize("order", ["as read", "reversed"])
def test_each_word_takes_its_largest_dip_or_lift_of_every_read(order):
    reads = READS if order == "as read" else READS[::-1]
    found, per_word = figures(reads)
    assert [per_word[count]["excursion_mv"] for count in COUNTS] == pytest.approx([31.0, 9.0, 27.0])
    assert per_word[1]["dip_mv"] == pytest.approx([dip for _, dip, _ in (read[0] for read in reads)])
    assert [found[f"word{word}_mv"] for word in (1, 2, 3, 4)] == pytest.approx([31.0, 31.0, 27.0, 9.0])
    assert (found["excursion_mv"], found["dip_mv"], found["lift_mv"]) == pytest.approx((31.0, 31.0, 27.0))


@pytest.mark.parametrize("largest, worst", [(1, 1), (8, 4), (16, 3)])
def test_the_worst_word_is_the_one_of_the_largest_excursion(largest, worst):
    """Words 1 and 2 both hold a single 0, and the lower number names a tie."""
    reads = [[(1.0, 40.0 if count == largest else 10.0 + index, 0.0) for index, count in enumerate(COUNTS)]]
    found, _ = figures(reads)
    assert found["worst_word"] == worst
    assert found["excursion_mv"] == pytest.approx(40.0)


@pytest.mark.parametrize("order", ["as read", "reversed"])
def test_vvss_is_the_lowest_word_before_the_first_and_before_the_last_read(order):
    reads = READS if order == "as read" else READS[::-1]
    found, per_word = figures(reads)
    first = [vvss for vvss, _, _ in reads[0]]
    last = [vvss for vvss, _, _ in reads[-1]]
    assert found["vvss_first_v"] == pytest.approx(min(first))
    assert found["vvss_last_v"] == pytest.approx(min(last))
    assert found["vvss_first_v"] != pytest.approx(found["vvss_last_v"])
    for index, count in enumerate(COUNTS):
        assert per_word[count]["vvss_v"] == pytest.approx([read[index][0] for read in reads])


def test_the_figures_are_those_that_the_bench_prints():
    found, _ = row().disturb(reads=2)
    assert set(found) - {"worst_word"} == {f"word{word}_mv" for word in disturb.WORDS} | {
        name for name in benches.BENCHES["disturb"].printed if name.endswith(("_mv", "_v"))}


# THE ALL-0 READ

def all_zero(monkeypatch, corner="ss", shift=0.04, swing=0.1, sense=3e-9):
    """Row.all_zero on a run whose bit lines fall from RWL at half VDD, the weak one at 0.2 V/ns and
    the nominal one at 0.3 V/ns, and whose VVSS rises 0.05 V/ns. Returns the figures and the state
    and shift that the run was asked with."""
    sample = row(corner)
    half = disturb.CYCLE.first + disturb.CYCLE.edge / 2
    asked = []

    def run(state, shift=0.0):
        asked.append((state, shift))
        trace = []
        for t in np.arange(0, 10e-9, 5e-12):
            after = max(0.0, t - half) * 1e9
            lines = {"rbl": sample.vdd - 0.3 * after, "rbl_weak": sample.vdd - 0.2 * after, "v": 0.05 * after}
            trace.append((t, {name: np.array([level]) for name, level in lines.items()}))
        return trace, None, None

    monkeypatch.setattr(sample, "_run", run)
    return sample.all_zero(shift, swing, sense), asked


def test_the_all_zero_times_run_from_rwl_at_half_vdd(monkeypatch):
    found, _ = all_zero(monkeypatch)
    assert found["weak_ns"] == pytest.approx(0.5, abs=1e-4)
    assert found["nominal_ns"] == pytest.approx(0.1 / 0.3, abs=1e-4)
    assert (found["weak_mv"], found["nominal_mv"], found["vvss_mv"]) == pytest.approx((600.0, 900.0, 150.0), abs=0.05)


def test_the_all_zero_row_stores_0_in_all_16_cells_with_one_weak_column(monkeypatch):
    _, asked = all_zero(monkeypatch, shift=0.04)
    [(state, shift)] = asked
    assert shift == 0.04
    assert list(state["zeros"]) == [16] and list(state["weak"]) == [1]


def test_an_all_zero_swing_never_reached_is_nan(monkeypatch):
    found, _ = all_zero(monkeypatch, swing=5.0)
    assert np.isnan(found["weak_ns"]) and np.isnan(found["nominal_ns"])


# WIRING OF THE EXTRACTED NETLISTS

CELL_CAPACITORS = """\
.subckt cell8t WWL RWL WBL WBLB RBL VVSS Q QB VDD VSS
C0 QB__label4xt3 QB__1 5.0e-16
C1 QB VVSS__3 8.0e-17
C2 QBxn12 RWL 5.8e-17
C3 QB VSS 1.1e-15
C4 RWL__2 VVSS 1.1e-17
C5 VVSS VSS 9.6e-16
C6 RBL VSS 7.0e-16
.ends
"""
FOOTER_CAPACITORS = """\
.subckt footer RWL VVSS VDD VSS
C0 VVSS__1 VVSS__2 3.0e-16
C1 VVSS RWL 2.15e-16
C2 VVSS VSS 3.2e-16
.ends
"""


def wiring(tmp_path, cell_text=CELL_CAPACITORS, footer_text=FOOTER_CAPACITORS):
    paths = tmp_path / "cell8t.spice", tmp_path / "footer.spice"
    for path, text in zip(paths, (cell_text, footer_text)):
        path.write_text(text)
    return disturb.wiring(*paths)


def test_the_wiring_sums_each_net_and_leaves_out_a_net_to_itself(tmp_path):
    found = wiring(tmp_path)
    expected = disturb.Wiring(qb=0.08e-15 + 0.058e-15 + 1.1e-15, qb_vvss=0.08e-15, qb_rwl=0.058e-15,
                              vvss=0.08e-15 + 0.011e-15 + 0.96e-15, rwl_vvss=0.011e-15,
                              footer_vvss=0.215e-15 + 0.32e-15, footer_rwl_vvss=0.215e-15)
    assert found == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("line, message", [("C7 QB", "cannot read the capacitor line"),
                                           ("C7 QB VSS small", "cannot read the capacitor line")])
def test_a_garbled_capacitor_line_fails(tmp_path, line, message):
    with pytest.raises(disturb.DisturbError, match=message):
        wiring(tmp_path, CELL_CAPACITORS.replace(".ends", f"{line}\n.ends"))


def test_a_netlist_without_capacitors_fails(tmp_path):
    bare = "\n".join(line for line in FOOTER_CAPACITORS.splitlines() if not line.startswith("C"))
    with pytest.raises(disturb.DisturbError, match="footer.spice holds no wiring capacitor"):
        wiring(tmp_path, footer_text=bare)
