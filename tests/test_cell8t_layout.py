import tomllib
from pathlib import Path

import klayout.db as db
import pytest
from conftest import replaced

from sevit import netlist
from sevit.layout import cell8t, cell8t_array
from sevit.layout import primitives as draw

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/cell8t.spice"
MENU = ROOT / "spec/sizes.toml"
NO_RWL_ROOM = "no room for the RWL contact under the read stack"

# devices moved together, their model in the menu, and how many of its sizes the generator draws
GROUPS = {
    "pull-up": (("PU1", "PU2"), "pfet_01v8", 75),
    "pull-down": (("PD1", "PD2"), "nfet_01v8", 75),
    "pass gate": (("PG1", "PG2"), "nfet_01v8", 75),
    # Beside the cell of 11316e8, W of 0.67 to 0.94 um puts the RWL track on the WWL track, and 1.06 um
    # and over leaves no room for RWL
    "read stack": (("RA", "RD"), "nfet_01v8_lvt", 20),
}


def pull_up_diffusion(gds):
    """Width along y and length along x of the diffusion inside the n-well, in um."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    diffusion = db.Region(top.begin_shapes_rec(layout.layer(65, 20)))
    well = db.Region(top.begin_shapes_rec(layout.layer(64, 20)))
    box = (diffusion & well).bbox()
    return round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3)


def resized(prefixes, **values):
    """The cell's netlist with W or L replaced on the device lines that start with the prefixes."""
    return replaced(NETLIST.read_text(), prefixes, **values)


def test_pull_up_width_reaches_the_layout(tmp_path):
    wide = tmp_path / "wide.spice"
    wide.write_text(resized(("XPU1", "XPU2"), W=1.68))
    assert cell8t.sizes(wide)["PU1"][0] == cell8t.sizes(wide)["PU2"][0] == 1.68
    narrow_width, narrow_length = pull_up_diffusion(cell8t.build(NETLIST, tmp_path / "narrow.gds"))
    wide_width, wide_length = pull_up_diffusion(cell8t.build(wide, tmp_path / "wide.gds"))
    assert (narrow_width, wide_width) == (cell8t.sizes(NETLIST)["PU1"][0], 1.68)
    assert wide_length == narrow_length


def test_unequal_latch_halves_fail(tmp_path):
    lopsided = tmp_path / "lopsided.spice"
    text = NETLIST.read_text()
    start = text.index("XPU2")
    width = cell8t.sizes(NETLIST)["PU2"][0]
    lopsided.write_text(text[:start] + text[start:].replace(f"W={width:g}", f"W={2 * width:g}", 1))
    with pytest.raises(netlist.NetlistError, match="PU1 and PU2 differ"):
        cell8t.build(lopsided, tmp_path / "cell8t.gds")


def test_missing_device_fails(tmp_path):
    missing = tmp_path / "missing.spice"
    missing.write_text("\n".join(line for line in NETLIST.read_text().splitlines() if not line.startswith("XRA")))
    with pytest.raises(netlist.NetlistError, match="no device RA"):
        cell8t.build(missing, tmp_path / "cell8t.gds")


# DRAWN SIZES
def menu(model):
    assert MENU.is_file(), f"{MENU} is missing"
    table = tomllib.loads(MENU.read_text()).get(model, {})
    assert table.get("widths") and table.get("lengths"), f"{MENU} has no widths and lengths for {model}"
    return [(w, l) for w in table["widths"] for l in table["lengths"]]


def boundary(gds):
    layout = db.Layout()
    layout.read(str(gds))
    box = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(235, 4))).bbox()
    assert not box.empty(), f"{gds} has no boundary"
    return round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3)


@pytest.mark.parametrize("group", GROUPS)
def test_every_menu_size_is_drawn_as_asked_or_refused(group):
    names, model, count = GROUPS[group]
    start = cell8t.sizes(NETLIST)
    drawable, refused = [], set()
    for w, l in menu(model):
        size = {**start, **{name: (w, l) for name in names}}
        try:
            geometry = cell8t.draw_cell(draw.Canvas("cell8t"), size)
        except cell8t.DrawError as error:
            refused.add(str(error))
            continue
        for name in cell8t.DEVICES:
            assert geometry["drawn"][name] == pytest.approx(size[name], abs=1e-6), (name, size[name])
        drawable.append((w, l))
    assert start[names[0]] in drawable, f"the schematic's {names[0]} {start[names[0]]} is not drawn"
    assert len(drawable) == count
    assert refused <= {NO_RWL_ROOM, cell8t.NO_RWL_TRACK}


# A short cell with a wide read stack brings the RWL contact, and so its met2 track, down to WWL.
# With PD 0.47/0.18 um the tracks would overlap (RWL at 0.695 um), and with PD 0.67/0.18 um they
# are 0.445 um apart, 0.045 um more than two half tracks and the met2 spacing.
@pytest.mark.parametrize("pull_down, drawn", [((0.47, 0.18), False), ((0.67, 0.18), True)])
def test_rwl_track_keeps_clear_of_wwl(pull_down, drawn):
    size = {"PU1": (0.42, 0.25), "PU2": (0.42, 0.25), "PD1": pull_down, "PD2": pull_down, "PG1": (0.84, 0.15),
            "PG2": (0.84, 0.15), "RA": (0.67, 0.18), "RD": (0.67, 0.18)}
    if not drawn:
        with pytest.raises(cell8t.DrawError, match=cell8t.NO_RWL_TRACK):
            cell8t.row_geometry(size)
        return
    tracks = cell8t.row_geometry(size)["tracks"]
    assert tracks["RWL"] - tracks["WWL"] == pytest.approx(0.445, abs=1e-9)


# The pull-up gate is centred on the pull-down gate, so a length whose difference from the pull-down's
# is 5 nm off the 10 nm grid puts its edges on half grid points. Which way each edge snaps is down to
# rounding, so either of the pair may come out at another length. The pull-down is 0.18 um long.
def test_off_grid_length_is_refused(tmp_path):
    off_grid = tmp_path / "off_grid.spice"
    off_grid.write_text(resized(("XPU1", "XPU2"), W=0.42, L=0.205))
    assert cell8t.sizes(off_grid)["PU1"] == cell8t.sizes(off_grid)["PU2"] == (0.42, 0.205)
    with pytest.raises(cell8t.DrawError, match=r"PU[12] is drawn at W 0\.42 L 0\.2[01]? um, not at the asked W 0\.42 "
                                               r"L 0\.205 um"):
        cell8t.build(off_grid, tmp_path / "cell8t.gds")


def test_wide_read_stack_has_no_room_for_rwl(tmp_path):
    wide = tmp_path / "wide_read.spice"
    wide.write_text(resized(("XRA", "XRD"), W=1.06))
    assert cell8t.sizes(wide)["RA"][0] == cell8t.sizes(wide)["RD"][0] == 1.06
    with pytest.raises(cell8t.DrawError, match=NO_RWL_ROOM):
        cell8t.build(wide, tmp_path / "cell8t.gds")


def test_footprint_is_the_built_boundary(tmp_path):
    start = cell8t.sizes(NETLIST)
    assert cell8t.footprint(start) == boundary(cell8t.build(NETLIST, tmp_path / "cell8t.gds")) == (4.2, 3.825)


@pytest.mark.parametrize("change, reason", [
    ({"PU2": (0.47, 0.25)}, "PU1 and PU2 differ"),
    ({"RD": (0.47, 0.15)}, "RA and RD differ in W"),
    ({"RA": (1.06, 0.15), "RD": (1.06, 0.15)}, NO_RWL_ROOM),
    ({"PD1": (0.0, 0.15), "PD2": (0.0, 0.15)}, "cannot draw cell8t: empty diff box"),
])
def test_footprint_refuses_what_the_layout_cannot_take(change, reason):
    with pytest.raises(cell8t.DrawError, match=reason):
        cell8t.footprint({**cell8t.sizes(NETLIST), **change})


def test_footprint_needs_every_device():
    size = cell8t.sizes(NETLIST)
    del size["RD"]
    with pytest.raises(cell8t.DrawError, match="no size for RD"):
        cell8t.footprint(size)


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
