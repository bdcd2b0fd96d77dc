import re
from pathlib import Path

import pytest

from sevit import benches
from sevit.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / benches.ALLZERO.deck
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = ROOT / "build/netlist/cell8t.spice"
FOOTER = ROOT / "build/netlist/footer.spice"


def deck_parameter(name):
    match = re.search(rf"^\.param\b.*\s{name}=(\S+)", DECK.read_text(), re.M)
    assert match, f"no {name} in {DECK}"
    return match[1]


# WEAK COLUMN
def test_a_weaker_stack_reads_slower(tmp_path):
    figures = benches.run_allzero("ss", folder=tmp_path / "run", shift=0.04)
    assert figures["weak_ns"] > figures["nominal_ns"]
    assert figures["weak_mv"] < figures["nominal_mv"]


def test_without_shift_both_columns_agree(tmp_path):
    figures = benches.run_allzero("ss", folder=tmp_path / "run", shift=0)
    assert figures["weak_ns"] == pytest.approx(figures["nominal_ns"], rel=0.02)
    assert figures["weak_mv"] == pytest.approx(figures["nominal_mv"], rel=0.02)
    assert 0 < figures["vvss_mv"] < 1000 * benches.settings("ss")["vdd"]


def test_extracted_weak_column_reads_slower(tmp_path, extracted):
    figures = benches.run_allzero("tt", extracted["cell8t"], extracted["footer"], tmp_path / "run")
    assert figures["weak_ns"] > figures["nominal_ns"]
    assert figures["weak_mv"] < figures["nominal_mv"]


# HAND CHECK
SENSED = """
.subckt sensed_column rwl pre_n vvss q qb rbl vdd vss
xcell vss rwl vdd vdd port vvss q qb vdd vss cell8t
vsense rbl port 0
xline rbl pre_n vdd vss bitline
.ends
"""

MEASURED = """
* HAND CHECK
let middle = ($supply + $level) / 2
set middle = "$&middle"
set rwl_at = "$&rwl_s"
meas tran middle_s when v(rbl1)=$middle td=$rwl_at fall=1
meas tran start_s when v(rbl1)=$supply td=$rwl_at fall=1
set middle_at = "$&middle_s"
meas tran stack_a find i(v.xc1.vsense) at=$middle_at
let stack_ua = 1e6 * stack_a
let start_ns = 1e9 * (start_s - rwl_s)
echo "stack_ua = $&stack_ua"
echo "start_ns = $&start_ns"
"""


def sensed_deck(path):
    """The bench with an ammeter between the cell of column 1 and its bit line."""
    text = DECK.read_text()
    for old, new in (("* ROW\n", SENSED + "\n* ROW\n"),
                     (" rbl1 vdd 0 column\n", " rbl1 vdd 0 sensed_column\n"),
                     ("\n* FIGURES\n", MEASURED + "\n* FIGURES\n")):
        assert text.count(old) == 1, f"{old.strip()} is not once in {DECK}"
        text = text.replace(old, new)
    path.write_text(text)
    return path


def test_time_to_the_swing_by_hand(tmp_path):
    """The fall of column 1 at ss against cbl_total * swing / I, I the stack current halfway down the swing.

    The hand figure covers the fall from VDD only. When PRE_N rises its pfet leaves about 50 mV of
    charge on the bit line, and the stacks draw no current for most of a nanosecond while the
    footer pulls VVSS down from its parked level: the test adds the time the bit line takes to come
    back down to VDD.
    """
    folder = tmp_path / "run"
    folder.mkdir()
    weak = folder / "cell8t_weak.spice"
    weak.write_text(benches.weak_cell(NETLIST.read_text(), 0))
    printed = (*benches.ALLZERO.printed, "stack_ua", "start_ns")
    figures = benches.run_deck(sensed_deck(folder / "allzero.sp"), "ss", NETLIST, folder, printed,
                               others=(weak, FOOTER))

    port_ff = benches.run_deck(CASES / "bit_line_capacitance.sp", "ss", NETLIST, expect=["rbl_ff"])["rbl_ff"]
    cbl_ff = float(deck_parameter("cbl").removesuffix("f"))
    swing = float(deck_parameter("swing"))
    hand_ns = (cbl_ff + port_ff) * swing / figures["stack_ua"]
    assert figures["nominal_ns"] - figures["start_ns"] == pytest.approx(hand_ns, rel=0.30)


def test_the_capacitance_deck_holds_the_bench_precharge():
    precharge = re.search(r"^xpre .*\n\+.*$", DECK.read_text(), re.M)
    assert precharge and precharge[0] in (CASES / "bit_line_capacitance.sp").read_text()
    assert re.search(r"^\.param wpre=2 lpre=0.15$", DECK.read_text(), re.M)


# WEAK CELL
def changed_lines(original, weak):
    """Device lines of the weak copy that differ from the original, continuations joined."""
    def logical(text):
        return [line for line, _ in benches._logical(text.splitlines())]
    before = set(logical(original))
    return [line for line in logical(weak)[1:-1] if line not in before]


def test_weak_cell_of_the_schematic():
    weak = benches.weak_cell(NETLIST.read_text(), 0.04)
    assert weak.startswith(".subckt cell8t_weak WWL RWL WBL WBLB RBL VVSS Q QB VDD VSS\n")
    changed = changed_lines(NETLIST.read_text(), weak)
    assert [line.split()[:5] for line in changed] == [
        ["XRA", "RBL", "weak_access_gate", "RX", "VSS"], ["XRD", "RX", "weak_driver_gate", "VVSS", "VSS"],
        ["vweak_access", "RWL", "weak_access_gate", "0.04"], ["vweak_driver", "QB", "weak_driver_gate", "0.04"]]


def test_weak_cell_of_the_extracted_netlist(extracted):
    text = extracted["cell8t"].read_text()
    changed = changed_lines(text, benches.weak_cell(text, 0.04))
    access = next(line for line in text.splitlines() if " RWL__" in line and "nfet_01v8_lvt" in line)
    driver = next(line for line in text.splitlines() if re.match(r"X\S* \S+ QB__\S+ .*nfet_01v8_lvt", line))
    assert [line.split()[:5] for line in changed] == [
        [*driver.split()[:2], "weak_driver_gate", *driver.split()[3:5]],
        [*access.split()[:2], "weak_access_gate", *access.split()[3:5]],
        ["vweak_access", access.split()[2], "weak_access_gate", "0.04"],
        ["vweak_driver", driver.split()[2], "weak_driver_gate", "0.04"]]


def test_weak_cell_without_the_subckt():
    with pytest.raises(benches.WeakCellError, match="no .subckt cell8t"):
        benches.weak_cell(FOOTER.read_text(), 0.04)


def test_weak_cell_with_two_read_drivers():
    lines = NETLIST.read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith("XRD "))
    lines[index + 2:index + 2] = ["XRD2" + lines[index][3:], lines[index + 1]]
    with pytest.raises(benches.WeakCellError, match="2 RD devices .*XRD, XRD2"):
        benches.weak_cell("\n".join(lines), 0.04)


@pytest.mark.parametrize("garbled, error", [
    ("XRA RBL RWL RX VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 ad='int((nf+1)/2", "unbalanced"),
    ("XRA RBL RWL L=0.15 RX VSS sky130_fd_pr__nfet_01v8_lvt W=0.42", "RX follows the parameters"),
    ("XRA RBL RWL RX sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42", "3 nets, not 4"),
    ("XRA", "no nets or model"),
])
def test_weak_cell_with_a_garbled_line(garbled, error):
    lines = NETLIST.read_text().splitlines()
    name = garbled.split()[0] + " "
    index = next(index for index, line in enumerate(lines) if line.startswith(name))
    lines[index:index + 2] = [garbled]
    with pytest.raises(benches.WeakCellError, match=error):
        benches.weak_cell("\n".join(lines), 0.04)


@pytest.mark.parametrize("spaced", ["W= 0.42", "W =0.42", "W = 0.42"])
def test_a_parameter_written_with_spaces_is_one_word(spaced):
    line = f"XRA RBL RWL RX VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 {spaced} nf=1"
    assert benches._words(line)[-3:] == ["L=0.15", "W=0.42", "nf=1"]


def test_a_braced_expression_with_a_brace_and_a_space_is_one_word():
    line = "xpre RBL PRE VDD VDD sky130_fd_pr__pfet_01v8 L={lpre} W={ {wpre} * 2} nf=1"
    assert benches._words(line)[-3:] == ["L={lpre}", "W={ {wpre} * 2}", "nf=1"]


def test_weak_cell_of_a_netlist_with_spaced_parameters():
    """RA and RD written with W = 0.42 and L= 0.15 are still found and rewired."""
    lines = []
    for line in NETLIST.read_text().splitlines():
        if line.startswith(("XRA ", "XRD ")):
            line = line.replace(" W=", " W = ").replace(" L=", " L= ")
        lines.append(line)
    text = "\n".join(lines)
    assert text.count(" W = ") >= 2
    changed = changed_lines(text, benches.weak_cell(text, 0.04))
    assert [line.split()[:5] for line in changed] == [
        ["XRA", "RBL", "weak_access_gate", "RX", "VSS"], ["XRD", "RX", "weak_driver_gate", "VVSS", "VSS"],
        ["vweak_access", "RWL", "weak_access_gate", "0.04"], ["vweak_driver", "QB", "weak_driver_gate", "0.04"]]


# FAILURES
def test_a_swing_never_reached_fails(tmp_path):
    with pytest.raises(SimulationError, match="failed!"):
        benches.run_allzero("tt", folder=tmp_path / "run", swing=2.0)
    assert "swing=2 " in (tmp_path / "run/allzero.sp").read_text()


def test_an_unknown_parameter_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="no parameter tstep"):
        benches.run_allzero("tt", folder=tmp_path / "run", tstep="1p")
