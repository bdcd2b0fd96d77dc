import klayout.db as db
import pytest

from sevit.layout import primitives as draw
from sevit.layout.rules import LAYERS, KitError, kit


def boxes(canvas, layer):
    region = db.Region(canvas.cell.begin_shapes_rec(canvas.layers[layer])).merged()
    return sorted((round(box.left * 1e-3, 3), round(box.bottom * 1e-3, 3), round(box.right * 1e-3, 3),
                   round(box.top * 1e-3, 3)) for box in (polygon.bbox() for polygon in region.each()))


# Two fingers of W 0.84 and L 0.15: each end holds licon.5c + licon + licon.11 = 0.285 um and the
# shared drain licon + 2 licon.11 = 0.28 um, so the diffusion is 2 x 0.285 + 2 x 0.15 + 0.28 = 1.15 um
# long and 0.84 um wide. Each gate is 0.15 um wide and overhangs by poly.8 = 0.13 um, 1.10 um in all.
def test_mos_draws_its_width_and_length():
    canvas = draw.Canvas("mos")
    device = draw.mos(canvas, "nfet", 0, 0, 0.84, 0.15, fingers=2)
    assert boxes(canvas, "diff") == [(0.0, 0.0, 1.15, 0.84)]
    assert boxes(canvas, "poly") == [(0.285, -0.13, 0.435, 0.97), (0.715, -0.13, 0.865, 0.97)]
    assert device["gates"] == [0.36, 0.79]
    assert len(device["contacts"]) == 3
    assert boxes(canvas, "nsdm") == [(-0.125, -0.125, 1.275, 0.965)]


# One finger of L 0.25 is 2 x 0.285 + 0.25 = 0.82 um long, and the well encloses it by difftap.8 = 0.18 um.
def test_pfet_sits_in_a_well():
    canvas = draw.Canvas("mos")
    draw.mos(canvas, "pfet", 0, 0, 0.42, 0.25)
    assert boxes(canvas, "diff") == [(0.0, 0.0, 0.82, 0.42)]
    assert boxes(canvas, "nwell") == [(-0.18, -0.18, 1.0, 0.6)]
    assert boxes(canvas, "psdm") and not boxes(canvas, "nsdm")


def test_mos_under_minimum_size_fails():
    with pytest.raises(ValueError, match="under the minimum"):
        draw.mos(draw.Canvas("mos"), "nfet", 0, 0, 0.10, 0.15)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="not nokit"):
        draw.Canvas("cell", pdk="nokit")


def test_missing_kit_folder_fails(tmp_path):
    with pytest.raises(KitError, match="no sky130A kit"):
        kit(root=tmp_path)


def test_pin_has_label_on_its_metal():
    canvas = draw.Canvas("pins")
    canvas.box("met2", 0, 0, 1, 0.26)
    draw.pin(canvas, "met2", "WWL", 0, 0, 1, 0.26)
    texts = list(canvas.cell.shapes(canvas.layers["met2_label"]).each())
    assert [text.text_string for text in texts] == ["WWL"]
    assert LAYERS["met2_label"] == (69, 5)
