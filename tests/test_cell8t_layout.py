from pathlib import Path

import klayout.db as db
import pytest

from sevit import netlist
from sevit.layout import cell8t, cell8t_array

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/cell8t.spice"


def pull_up_diffusion(gds):
    """Width along y and length along x of the diffusion inside the n-well, in um."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    diffusion = db.Region(top.begin_shapes_rec(layout.layer(65, 20)))
    well = db.Region(top.begin_shapes_rec(layout.layer(64, 20)))
    box = (diffusion & well).bbox()
    return round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3)


def test_pull_up_width_reaches_the_layout(tmp_path):
    wide = tmp_path / "wide.spice"
    wide.write_text(NETLIST.read_text().replace("L=0.25 W=0.42", "L=0.25 W=1.68"))
    assert wide.read_text().count("L=0.25 W=1.68") == 2
    narrow_width, narrow_length = pull_up_diffusion(cell8t.build(NETLIST, tmp_path / "narrow.gds"))
    wide_width, wide_length = pull_up_diffusion(cell8t.build(wide, tmp_path / "wide.gds"))
    assert (narrow_width, wide_width) == (0.42, 1.68)
    assert wide_length == narrow_length


def test_unequal_latch_halves_fail(tmp_path):
    lopsided = tmp_path / "lopsided.spice"
    text = NETLIST.read_text()
    start = text.index("XPU2")
    lopsided.write_text(text[:start] + text[start:].replace("W=0.42", "W=0.84", 1))
    with pytest.raises(netlist.NetlistError, match="PU1 and PU2 differ"):
        cell8t.build(lopsided, tmp_path / "cell8t.gds")


def test_missing_device_fails(tmp_path):
    missing = tmp_path / "missing.spice"
    missing.write_text("\n".join(line for line in NETLIST.read_text().splitlines() if not line.startswith("XRA")))
    with pytest.raises(netlist.NetlistError, match="no device RA"):
        cell8t.build(missing, tmp_path / "cell8t.gds")


# ARRAY
def test_array_mirrors_each_neighbour():
    width, height = 1000, 2000
    corner = db.Point(100, 300)
    assert cell8t_array.placement(0, 0, width, height) * corner == db.Point(100, 300)
    assert cell8t_array.placement(0, 1, width, height) * corner == db.Point(1900, 300)
    assert cell8t_array.placement(1, 0, width, height) * corner == db.Point(100, 3700)
    assert cell8t_array.placement(1, 1, width, height) * corner == db.Point(1900, 3700)


def test_array_netlist_shares_rows_and_columns(tmp_path):
    text = cell8t_array.netlist(2, 2, tmp_path / "array.spice").read_text()
    assert "Xr1c0 WWL1 RWL1 WBL0 WBLB0 RBL0 VVSS1 Q_r1c0 QB_r1c0 VDD VSS cell8t" in text
    assert text.splitlines()[0].split()[2:] == cell8t_array.ports(2, 2)


def test_array_without_cell_fails(tmp_path):
    empty = db.Layout()
    empty.create_cell("other")
    empty.write(str(tmp_path / "other.gds"))
    with pytest.raises(ValueError, match="no cell8t"):
        cell8t_array.build(tmp_path / "other.gds", tmp_path / "array.gds")
