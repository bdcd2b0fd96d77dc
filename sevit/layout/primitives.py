import math

import klayout.db as db

from sevit.layout.rules import LAYERS, kit, rule, snap

IMPLANT = {"nfet": "nsdm", "pfet": "psdm", "ptap": "psdm", "ntap": "nsdm"}


class Canvas:
    """One cell of a layout, drawn in um."""

    def __init__(self, name, pdk=None):
        kit(pdk)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box at {x1}, {y1}")
        self.cell.shapes(self.layers[layer]).insert(db.DBox(left, bottom, right, top))
        return left, bottom, right, top

    def centred(self, layer, x, y, width, height):
        return self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layers[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


# CUTS
def cuts(canvas, layer, size, space, x1, y1, x2, y2):
    """As many square cuts as fit in the box, centred in it along both axes."""
    pitch = size + space
    columns = max(1, math.floor((x2 - x1 - size) / pitch + 1e-9) + 1)
    rows = max(1, math.floor((y2 - y1 - size) / pitch + 1e-9) + 1)
    if x2 - x1 < size - 1e-9 or y2 - y1 < size - 1e-9:
        raise ValueError(f"no room for a {layer} cut in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    left = (x1 + x2 - (columns - 1) * pitch) / 2
    bottom = (y1 + y2 - (rows - 1) * pitch) / 2
    placed = []
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            canvas.centred(layer, x, y, size, size)
            placed.append((snap(x), snap(y)))
    return placed


def diff_contacts(canvas, x, y1, y2):
    """A column of licons on diff between y1 and y2, with li over them."""
    size = rule("licon.1")
    inset = rule("licon.5c")
    placed = cuts(canvas, "licon", size, rule("licon.2"), x - size / 2, y1 + inset, x + size / 2, y2 - inset)
    low = min(y for _, y in placed) - size / 2 - rule("li.5")
    high = max(y for _, y in placed) + size / 2 + rule("li.5")
    canvas.box("li", x - size / 2, low, x + size / 2, high)
    return placed


def poly_contact(canvas, x, y, npc=True):
    """Poly pad with one licon and li over it, wide along x so that li can leave sideways."""
    size = rule("licon.1")
    canvas.centred("licon", x, y, size, size)
    canvas.centred("poly", x, y, size + 2 * rule("licon.8a"), size + 2 * rule("licon.8"))
    canvas.centred("li", x, y, size + 2 * rule("li.5"), size)
    if npc:
        canvas.centred("npc", x, y, size + 2 * rule("licon.15"), size + 2 * rule("licon.15"))


def mcon(canvas, x, y):
    size = rule("ct.1")
    canvas.centred("mcon", x, y, size, size)
    canvas.centred("li", x, y, size, size)
    canvas.centred("met1", x, y, size + 2 * rule("m1.4"), size + 2 * rule("m1.5"))


def via(canvas, x, y):
    size = rule("via.1a")
    canvas.centred("via", x, y, size, size)
    canvas.centred("met1", x, y, size + 2 * rule("via.5a"), size + 2 * rule("via.4a"))
    canvas.centred("met2", x, y, size + 2 * rule("m2.5"), size + 2 * rule("m2.4"))


def li_to_met2(canvas, x, y):
    """mcon and via stacked on one met1 pad of at least the minimum area."""
    mcon(canvas, x, y)
    via(canvas, x, y)
    side = math.sqrt(rule("m1.6"))
    canvas.centred("met1", x, y, max(side, 0.32), max(side, 0.29))


# DEVICES
def mos(canvas, kind, x, y, w, l, fingers=1, gap=None):
    """A MOS of the given W and L per finger with diffusion along x and vertical gates.

    x, y is the lower-left corner of the diffusion. Source and drain regions between the gates
    are contacted. Returns the x of each gate centre and of each contact column.
    """
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"unknown device kind {kind}")
    if w < rule("difftap.1") or l < rule("poly.1a"):
        raise ValueError(f"{kind} of W {w} and L {l} is under the minimum size")
    gap = gap or rule("licon.1") + 2 * rule("licon.11")
    end = rule("licon.5c") + rule("licon.1") + rule("licon.11")
    length = 2 * end + fingers * l + (fingers - 1) * gap
    canvas.box("diff", x, y, x + length, y + w)
    implant(canvas, IMPLANT[kind], x, y, x + length, y + w)

    gates, contacts = [], [x + rule("licon.5c") + rule("licon.1") / 2]
    left = x + end
    for finger in range(fingers):
        canvas.box("poly", left, y - rule("poly.8"), left + l, y + w + rule("poly.8"))
        gates.append(snap(left + l / 2))
        left += l + gap
        contacts.append(snap(left - gap / 2 if finger < fingers - 1 else x + length - rule("licon.5c") - rule("licon.1") / 2))
    for column in contacts:
        diff_contacts(canvas, column, y, y + w)
    if kind == "pfet":
        well(canvas, x, y, x + length, y + w)
    return {"gates": gates, "contacts": contacts, "length": snap(length)}


def implant(canvas, layer, x1, y1, x2, y2):
    margin = rule("nsd.5a")
    canvas.box(layer, x1 - margin, y1 - margin, x2 + margin, y2 + margin)


def well(canvas, x1, y1, x2, y2):
    margin = rule("difftap.8")
    canvas.box("nwell", x1 - margin, y1 - margin, x2 + margin, y2 + margin)


def tap(canvas, kind, x1, y1, x2, y2):
    """A tap strip along x with licons along its middle and li over them."""
    canvas.box("tap", x1, y1, x2, y2)
    implant(canvas, IMPLANT[kind], x1, y1, x2, y2)
    size = rule("licon.1")
    middle = (y1 + y2) / 2
    placed = cuts(canvas, "licon", size, rule("licon.2"), x1 + rule("licon.7"), middle - size / 2,
                  x2 - rule("licon.7"), middle + size / 2)
    canvas.box("li", x1, middle - size / 2, x2, middle + size / 2)
    return placed


# PORTS
def pin(canvas, metal, name, x1, y1, x2, y2):
    """A port: pin shape and label on a metal that carries it in the top cell."""
    canvas.box(f"{metal}_pin", x1, y1, x2, y2)
    canvas.label(f"{metal}_label", name, (x1 + x2) / 2, (y1 + y2) / 2)
