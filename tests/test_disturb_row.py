import numpy as np
import pytest
from conftest import drawn_footer

from sevit import benches, cell, disturb, ngspice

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


# RX AND THE READ GATES

def test_rx_holds_its_half_of_each_device_diffusion_and_its_wire():
    bare = row()
    sizes, table = bare.cell.sizes, bare.table
    junctions = sum(float(table.drain_capacitance(sizes[name].kind, sizes[name].w, sizes[name].l, 0.5))
                    for name in ("RA", "RD"))
    assert np.interp(0.5, bare.rx_axis, bare.rx_load) == pytest.approx(disturb.SHARED * junctions, rel=1e-6, abs=0)
    wired = row(wire=disturb.NO_WIRING._replace(rx=0.014e-15))
    assert wired.rx_load - bare.rx_load == pytest.approx(np.full_like(bare.rx_load, 0.014e-15), rel=1e-9, abs=0)


def test_a_pinched_off_drain_holds_no_channel():
    """With the gate at VDD over the source and at 0 over the drain, the source holds two thirds of
    the channel and the drain only its overlap. With both ends alike each holds half."""
    sample = row()
    vdd = sample.vdd
    for name in ("RD", "RA"):
        least, channel, _ = sample.gates[name]
        full = float(np.interp(vdd, sample.gate_axis, channel))
        source, drain = sample._split(np.array(vdd), np.array(0.0), name)
        assert (source, drain) == pytest.approx((least * disturb.OVERLAP + 2 / 3 * full, least * disturb.OVERLAP),
                                                rel=1e-6, abs=0)
        drain, source = sample._split(np.array(0.0), np.array(vdd), name)
        assert (source, drain) == pytest.approx((least * disturb.OVERLAP + 2 / 3 * full, least * disturb.OVERLAP),
                                                rel=1e-6, abs=0)
        both = sample._split(np.array(vdd), np.array(vdd), name)
        assert both == pytest.approx((least * disturb.OVERLAP + full / 2,) * 2, rel=1e-6, abs=0)


def test_a_gate_capacitance_that_dips_gives_no_negative_channel():
    sample = row("fs_cold")
    axis = sample.gate_axis
    dipped = 1e-15 * (0.4 - 0.1 * np.exp(-((axis - 0.2) / 0.1) ** 2) + 0.3 / (1 + np.exp(-(axis - 0.6) / 0.05)))
    least, channel, charge = sample._gate_charge(dipped)
    assert least == pytest.approx(dipped.min(), rel=1e-12, abs=0)
    assert np.all(channel >= 0) and np.all(np.diff(charge) >= 0)
    assert np.all(channel[axis < 0.2] == 0)
    for name in ("RD", "RA"):
        grid = np.linspace(-0.2, sample.vdd, 23)
        vgs, vgd = np.meshgrid(grid, grid)
        source, drain = sample._split(vgs, vgd, name)
        floor = sample.gates[name][0] * disturb.OVERLAP
        assert source.min() >= floor * (1 - 1e-9) and drain.min() >= floor * (1 - 1e-9), name


@pytest.mark.parametrize("corner, temp", [("fs_cold", -40), ("fs", 85), ("sf", -40)])
def test_each_corner_reads_the_table_of_its_temperature(corner, temp):
    assert row(corner).table.temp == temp


def test_ra_conducts_as_its_gate_at_each_rwl_level():
    sample = row()
    middle = disturb.RWL_POINTS // 2
    level = sample.rwl_axis[middle]
    found = sample._column(sample.stack(), level, np.array([sample.vdd]), np.array([0.3]), np.array([0.2]))
    size = sample.cell.sizes["RA"]
    direct = float(sample.table.channel_current(size.kind, size.w, size.l, level, sample.vdd, 0.3))
    assert float(found["access"][0]) == pytest.approx(direct, rel=0.02)
    full = float(sample.table.channel_current(size.kind, size.w, size.l, sample.vdd, sample.vdd, 0.3))
    assert direct < 0.5 * full * level / sample.vdd


def test_a_node_between_two_steps_is_interpolated():
    trace = [(0.0, {"v": np.array([1.0])}), (40e-12, {"v": np.array([0.6])}), (90e-12, {"v": np.array([0.1])})]
    assert row()._at(trace, 30e-12)["v"][0] == pytest.approx(0.7, abs=1e-12)
    assert row()._at(trace, 40e-12)["v"][0] == 0.6
    with pytest.raises(disturb.DisturbError, match="no step"):
        row()._at(trace, 100e-12)


# RX AGAINST THE EXTRACTED CELL
# A cell storing 0 on its own, with VVSS, QB, RBL and VDD held by sources at sf. RX rests where
# gmin and the junctions balance RD, and the rising RWL lifts it through RA. Both are held against
# ngspice on the extracted cell.
EDGE = 50e-12
SOLO = """vsupply vdd 0 {vdd}
vq q 0 0
vqb qb 0 {vdd}
vrail vvss 0 {vdd}
vbit rbl 0 {vdd}
vword rwl 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd})
xcell 0 rwl vdd vdd rbl vvss q qb vdd 0 cell8t
@IC@
.control
op
let rest = v(xcell.rx)
echo rest_v = $&rest
tran 1p 1.2n
meas tran low find v(xcell.rx) at=0.99n
meas tran high find v(xcell.rx) at=1.05n
let rise = high - low
echo rise_v = $&rise
.endc
.end
"""


def solo(extracted, folder, start=None):
    settings = benches.settings("sf")
    initial = f".ic v(xcell.rx)={start}" if start is not None else ""
    body = SOLO.replace("{vdd}", f"{settings['vdd']:g}").replace("@IC@", initial)
    return ngspice.run(body, folder=folder, netlists=[extracted["cell8t"]], expect=("rest_v", "rise_v"),
                       section=settings["process"], vdd=settings["vdd"], temp=settings["temp"])


def model_rise(sample, start):
    """RX over the RWL edge with VVSS, QB and RBL held at VDD."""
    vdd, steps = sample.vdd, 500
    dt, rise = EDGE / steps, vdd / EDGE
    tables, rx = sample.stack(), np.array([start])
    held = np.array([vdd])
    for step in range(steps):
        level = vdd * (step + 0.5) / steps
        column = sample._column(tables, level, held, rx, held)
        access = sample._split(level - rx, level - held, "RA")[0] + sample.wire.rx_rwl
        drain = sample._split(held - held, held - rx)[1]
        rx = rx + dt * (column["into"] + access * rise) / (column["load"] + drain + access)
    return float(rx[0]) - start


def test_rx_rests_and_rises_as_on_the_extracted_cell(extracted, tmp_path):
    sample = disturb.Row("sf", cell.schematic_sizes(), FOOTER, disturb.wiring(extracted["cell8t"], extracted["footer"]))
    bench = solo(extracted, tmp_path / "rest")
    rest = sample._rest(1, [1])["rx"][0]
    assert rest == pytest.approx(bench["rest_v"], abs=0.01)

    # Started where RX comes back to between reads at sf
    bench = solo(extracted, tmp_path / "rise", start=0.63)
    assert model_rise(sample, 0.63) == pytest.approx(bench["rise_v"], rel=0.1)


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
C7 rx__a_683_291t0 RWL__label7xt0 3.4e-18
C8 rx QB__label4xn1 6.0e-19
C9 rx rx__a_683_291t0 1.0e-18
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
    expected = disturb.Wiring(qb=0.08e-15 + 0.058e-15 + 1.1e-15 + 0.6e-18, qb_vvss=0.08e-15, qb_rwl=0.058e-15,
                              vvss=0.08e-15 + 0.011e-15 + 0.96e-15, rwl_vvss=0.011e-15,
                              footer_vvss=0.215e-15 + 0.32e-15, footer_rwl_vvss=0.215e-15, rx=3.4e-18 + 0.6e-18,
                              rx_rwl=3.4e-18)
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
