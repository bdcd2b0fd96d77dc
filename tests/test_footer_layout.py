import tomllib
from pathlib import Path

import klayout.db as db
import pytest
from conftest import replaced

from sevit import netlist
from sevit.layout import cell8t, cell8t_array, footer

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/footer.spice"
CELL_NETLIST = ROOT / "build/netlist/cell8t.spice"
SPEC = ROOT / "spec/cell8t.toml"


def resized(name, **values):
    """The footer's netlist with W, L or nf replaced on the line of one device."""
    return replaced(NETLIST.read_text(), f"X{name} ", **values)


def menu(name):
    table = tomllib.loads(SPEC.read_text())["menu"][name]
    return [(w, l) for w in table["widths"] for l in table["lengths"]]


def labels(gds, layer=(69, 5)):
    """The met2 labels of the top cell, each text with the set of its places (x, y) in um."""
    layout = db.Layout()
    layout.read(str(gds))
    found = {}
    for text in layout.top_cell().shapes(layout.layer(*layer)).each():
        spot = text.text.trans.disp
        found.setdefault(text.text_string, set()).add((round(spot.x * layout.dbu, 3), round(spot.y * layout.dbu, 3)))
    return found


@pytest.fixture(scope="module")
def row():
    return cell8t.row_geometry(cell8t.sizes(CELL_NETLIST))


# DRAWN SIZES
def gates(gds):
    """W along y and L along x of every gate, split into the pfets inside the n-well and the nfets."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    region = {key: db.Region(top.begin_shapes_rec(layout.layer(*number)))
              for key, number in (("poly", (66, 20)), ("diff", (65, 20)), ("nwell", (64, 20)))}
    drawn = (region["poly"] & region["diff"]).merged()
    found = {}
    for name, part in (("PARK", drawn & region["nwell"]), ("FOOT", drawn - region["nwell"])):
        found[name] = sorted((round(box.bbox().height() * layout.dbu, 4), round(box.bbox().width() * layout.dbu, 4))
                             for box in part.merged().each())
    return found


@pytest.mark.parametrize("name", footer.DEVICES)
def test_every_menu_size_is_drawn_as_asked(name, tmp_path):
    for w, l in menu(name):
        path = tmp_path / f"{name}_{w}_{l}.spice"
        for nf in range(1, 6):
            path.write_text(resized(name, W=w, L=l, nf=nf))
            try:
                gds = footer.build(path, path.with_suffix(".gds"), CELL_NETLIST)
            except cell8t.DrawError as error:
                assert "does not fit" in str(error), (w, l, nf)
                continue
            break
        else:
            pytest.fail(f"{name} W {w} L {l} fits at no finger count")
        assert footer.sizes(path)[name] == (w, l, nf)
        assert gates(gds)[name] == [pytest.approx((w / nf, l), abs=1e-6)] * nf, (w, l, nf)


# The gate starts on the 5 nm grid and its far edge snaps to one side of 0.1525 um, so it comes
# out at 0.15 or 0.155 um.
def test_length_off_the_grid_is_refused(tmp_path):
    off_grid = tmp_path / "off_grid.spice"
    off_grid.write_text(resized("PARK", W=0.42, L=0.1525, nf=1))
    with pytest.raises(cell8t.DrawError, match=r"PARK is drawn at W 0\.42 L 0\.155? um, not at the asked W 0\.42 "
                                               r"L 0\.1525 um"):
        footer.build(off_grid, tmp_path / "footer.gds", CELL_NETLIST)


@pytest.mark.parametrize("name, band", [("FOOT", "nsdm"), ("PARK", "psdm")])
def test_finger_wider_than_its_band_is_refused(name, band, tmp_path):
    wide = tmp_path / "wide.spice"
    wide.write_text(resized(name, W=1.26, nf=1))
    with pytest.raises(cell8t.DrawError, match=f"a {name} finger of W 1.26 um does not fit .* the {band} band"):
        footer.build(wide, tmp_path / "footer.gds", CELL_NETLIST)


def test_missing_device_or_netlist_fails(tmp_path):
    missing = tmp_path / "missing.spice"
    missing.write_text("\n".join(line for line in NETLIST.read_text().splitlines() if not line.startswith("XPARK")))
    with pytest.raises(netlist.NetlistError, match="no device PARK"):
        footer.build(missing, tmp_path / "footer.gds", CELL_NETLIST)
    with pytest.raises(netlist.NetlistError, match="no such netlist"):
        footer.build(tmp_path / "absent.spice", tmp_path / "footer.gds", CELL_NETLIST)


@pytest.mark.parametrize("name", footer.DEVICES)
def test_a_device_of_no_fingers_fails(name, tmp_path):
    none = tmp_path / "none.spice"
    none.write_text(resized(name, nf=0))
    with pytest.raises(netlist.NetlistError, match=f"{name} has nf 0"):
        footer.sizes(none)
    with pytest.raises(netlist.NetlistError, match=f"{name} has nf 0"):
        footer.build(none, tmp_path / "footer.gds", CELL_NETLIST)


# ROW FIT
def test_footer_continues_the_row_tracks(row, tmp_path):
    gds = footer.build(NETLIST, tmp_path / "footer.gds", CELL_NETLIST)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    boundary = top.bbox_per_layer(layout.layer(235, 4))
    assert round(boundary.height() * layout.dbu, 3) == row["height"]
    half = row["track_width"] / 2
    for port in ("RWL", "VVSS"):
        pins = [box for box in db.Region(top.shapes(layout.layer(69, 16))).each()
                if box.bbox().center().y * layout.dbu == pytest.approx(row["tracks"][port])]
        assert len(pins) == 1, port
        box = pins[0].bbox()
        assert (box.bottom * layout.dbu, box.top * layout.dbu) == pytest.approx(
            (row["tracks"][port] - half, row["tracks"][port] + half))
        assert (box.left, box.right) == (boundary.left, boundary.right)
    assert {y for _, y in labels(gds)["RWL"]} == {row["tracks"]["RWL"]}


def test_array_mirrors_the_footer_of_row_one(row, tmp_path):
    cell_gds = cell8t.build(CELL_NETLIST, tmp_path / "cell8t.gds")
    footer_gds = footer.build(NETLIST, tmp_path / "footer.gds", CELL_NETLIST)
    array = cell8t_array.build(cell_gds, tmp_path / "array.gds", footer_gds=footer_gds)
    end = 2 * row["width"]
    height = row["height"]
    found = labels(array)
    for port, y in (("RWL0", row["tracks"]["RWL"]), ("RWL1", 2 * height - row["tracks"]["RWL"]),
                    ("VVSS1", 2 * height - row["tracks"]["VVSS"])):
        assert {spot_y for spot_x, spot_y in found[port] if spot_x > end} == {round(y, 3)}, port

    layout = db.Layout()
    layout.read(str(array))
    top = layout.top_cell()
    nsdm, psdm = (db.Region(top.begin_shapes_rec(layout.layer(*number))) for number in ((93, 44), (94, 20)))
    assert (nsdm & psdm).is_empty()

    text = cell8t_array.netlist(2, 2, tmp_path / "array.spice", footer=True).read_text()
    assert "Xr1footer RWL1 VVSS1 VDD VSS footer" in text
    assert text.splitlines()[0].split()[1:] == ["cell8t_2x2_footer"] + cell8t_array.ports(2, 2)
