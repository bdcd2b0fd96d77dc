import pytest

from sevit.netlist import NetlistError, parse, read

CELL = """\
.subckt inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 nf=1
+ mult=1 m=1
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
.ends
"""


def test_reads_sizes_and_pins():
    cell = parse(CELL)
    assert cell.name == "inv"
    assert cell.ports == ("A", "Y", "VDD", "VSS")
    pull_up, pull_down = cell.devices["P"], cell.devices["N"]
    assert (pull_up.drain, pull_up.gate, pull_up.source, pull_up.body) == ("Y", "A", "VDD", "VDD")
    assert pull_up.kind == "pfet_01v8"
    assert (pull_up.w, pull_up.l) == (0.42, 0.25)
    assert (pull_down.w, pull_down.l) == (0.84, 0.15)


def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        read(tmp_path / "absent.spice")


def test_garbled_device_line():
    with pytest.raises(NetlistError):
        parse(CELL.replace("XN Y A VSS VSS", "XN Y A VSS"))


def test_device_without_width():
    with pytest.raises(NetlistError, match="no W"):
        parse(CELL.replace(" W=0.84", ""))


def test_device_without_length():
    with pytest.raises(NetlistError, match="no L"):
        parse(CELL.replace(" L=0.25", ""))


def test_garbled_number():
    with pytest.raises(NetlistError, match="not a number"):
        parse(CELL.replace("W=0.42", "W=0.4x2"))


def test_unknown_subcircuit():
    with pytest.raises(NetlistError, match="no subcircuit"):
        parse(CELL, "cell8t")
