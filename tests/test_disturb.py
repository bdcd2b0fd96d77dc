import re
from pathlib import Path

import pytest
from conftest import replaced

from sevit import benches
from sevit.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/disturb.sp"
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = ROOT / "build/netlist/cell8t.spice"
FOOTER = ROOT / "build/netlist/footer.spice"
ALL_ONES = " ".join(["1"] * 16)


def deck(tmp_path, words, **replaced):
    """A copy of the bench that reads only the given words, with any word's bits replaced."""
    text = DECK.read_text()
    text, count = re.subn(r"^set words = \(.*\)$", f"set words = ( {' '.join(map(str, words))} )", text, flags=re.M)
    assert count == 1
    for name, bits in replaced.items():
        text, count = re.subn(rf"^set {name} = \(.*\)$", f"set {name} = ( {bits} )", text, flags=re.M)
        assert count == 1, f"no {name} in {DECK}"
    path = tmp_path / "disturb.sp"
    path.write_text(text)
    return path


def run(path, corner, folder, netlist=NETLIST, footer=FOOTER):
    return benches.run_deck(path, corner, netlist, folder, benches.BENCHES["disturb"].printed, others=(footer,))


def capacitors(path):
    """The nets of each capacitor of an extracted netlist, pieces taken as their net, and its value in fF."""
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C"):
            yield {net.split("__")[0].upper() for net in words[1:3]}, float(words[3]) * 1e15


def load_ff():
    match = re.search(r"^\.param cbl=([\d.]+)f\b", DECK.read_text(), re.M)
    assert match, f"no cbl in {DECK}"
    return float(match[1])


# BIT-LINE LOAD
def test_bit_line_load_is_fifteen_extracted_read_ports(extracted):
    cell = extracted["cell8t"]
    port_ff = benches.run_deck(CASES / "rbl_capacitance.sp", "tt", cell, expect=["rbl_ff"])["rbl_ff"]
    assert load_ff() == pytest.approx(15 * port_ff, rel=0.10)


def test_read_port_is_its_wiring_and_its_device(extracted):
    """The ac figure of the extracted port against the sum of its wiring capacitors and the device part."""
    cell = extracted["cell8t"]
    wiring_ff = sum(value for nets, value in capacitors(cell) if "RBL" in nets)
    device_ff = benches.run_deck(CASES / "rbl_capacitance.sp", "tt", NETLIST, expect=["rbl_ff"])["rbl_ff"]
    port_ff = benches.run_deck(CASES / "rbl_capacitance.sp", "tt", cell, expect=["rbl_ff"])["rbl_ff"]
    assert 0.4 < wiring_ff < 1.5
    assert port_ff == pytest.approx(wiring_ff + device_ff, rel=0.05)


def coupling_ff(path, first, second):
    """Capacitance between the pieces of two nets of an extracted netlist."""
    return sum(value for nets, value in capacitors(path) if nets == {first, second})


def test_shield_keeps_rwl_off_vvss(extracted):
    """Side by side on met2 the two held 0.389 fF a cell, and the shield track brings that to about 0.01 fF."""
    cell = extracted["cell8t"]
    assert coupling_ff(cell, "RWL", "RBL") > 0.01
    assert coupling_ff(cell, "RWL", "VVSS") < 0.05


# WORDS
def test_a_word_of_ones_disturbs_far_less_than_one_zero(tmp_path):
    figures = run(deck(tmp_path, [1, 2], word2=ALL_ONES), "tt", tmp_path / "run")
    assert figures["word1_mv"] > 20
    assert figures["word2_mv"] < 0.25 * figures["word1_mv"]
    assert figures["worst_word"] == 1 and figures["excursion_mv"] == figures["word1_mv"]


@pytest.mark.parametrize("words, worst, cell", [([1, 3], 1, 15), ([3, 1], 1, 15), ([2, 3], 2, 0), ([3, 2], 2, 0)])
def test_worst_word_and_cell_in_either_order(tmp_path, words, worst, cell):
    figures = run(deck(tmp_path, words), "sf", tmp_path / "run")
    assert figures["worst_word"] == worst
    assert figures["worst_cell"] == cell
    assert figures["worst_qb"] == 1
    assert figures["excursion_mv"] == figures[f"word{worst}_mv"] > figures["word3_mv"]


@pytest.mark.long
@pytest.mark.parametrize("corner, larger", [("sf", "dip_mv"), ("fs", "lift_mv")])
def test_excursion_is_the_larger_direction(tmp_path, corner, larger):
    """At sf the dip of QB is the worst, at fs its lift."""
    figures = run(DECK, corner, tmp_path / "run")
    smaller = "lift_mv" if larger == "dip_mv" else "dip_mv"
    assert figures["excursion_mv"] == figures[larger] > figures[smaller]
    assert figures["excursion_mv"] == max(figures[f"word{word}_mv"] for word in range(1, 5))


def test_every_read_is_watched(tmp_path):
    """With the plan's 0.42/0.15 um parking device VVSS does not return to VDD at sf, so the first read
    of the all-0 word dips QB the most, and a bench that skipped it would read less."""
    weak = tmp_path / "footer.spice"
    weak.write_text(replaced(FOOTER.read_text(), ("XPARK",), W=0.42, L=0.15, nf=1))
    single = deck(tmp_path, [3]).read_text()
    for old, new in (("let last = before + 31 * tcycle", "let last = before"),
                     ("let tstop = tfirst + 32 * tcycle - 0.5e-9", "let tstop = tfirst + tcycle - 0.5e-9")):
        assert old in single
        single = single.replace(old, new)
    (tmp_path / "single.sp").write_text(single)
    first = run(tmp_path / "single.sp", "sf", tmp_path / "first", footer=weak)
    every = run(deck(tmp_path, [3]), "sf", tmp_path / "every", footer=weak)
    assert every["vvss_last_v"] < 0.8 * every["vvss_first_v"]
    assert every["word3_mv"] >= first["word3_mv"] - 0.01


def test_a_short_word_fails(tmp_path):
    with pytest.raises(SimulationError, match="word 1 holds 15 bits, not 16"):
        run(deck(tmp_path, [1], word1=" ".join(["1"] * 15)), "tt", tmp_path / "run")


def test_a_missing_footer_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="no netlist"):
        run(DECK, "tt", tmp_path / "run", footer=tmp_path / "footer.spice")


# EXTRACTED ROW
def test_extracted_row_prints_vvss_before_the_first_and_last_read(tmp_path, extracted):
    figures = run(deck(tmp_path, [1]), "sf", tmp_path / "run", extracted["cell8t"], extracted["footer"])
    assert figures["vvss_first_v"] == pytest.approx(1.08, abs=0.005)
    assert 0 < figures["vvss_last_v"] < figures["vvss_first_v"]
    assert figures["word1_vvss_last_v"] == figures["vvss_last_v"]
