import os
from pathlib import Path

KIT = "sky130A"
GRID = 0.005  # um, the kit's manufacturing grid

# LAYERS
# (GDS layer, datatype) as the kit's KLayout technology names them
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}

# PERIPHERY RULES
# um, each under the name the kit's rule deck gives it
RULES = {
    "difftap.1": 0.15,   # diff and tap width
    "difftap.3": 0.27,   # diff and tap spacing
    "difftap.8": 0.18,   # n-well enclosure of p-diff
    "difftap.9": 0.34,   # n-diff to n-well spacing
    "difftap.10": 0.18,  # n-well enclosure of n-tap
    "poly.1a": 0.15,     # poly width
    "poly.2": 0.21,      # poly spacing
    "poly.4": 0.075,     # poly to diff spacing
    "poly.7": 0.25,      # diff extension past a gate
    "poly.8": 0.13,      # poly extension past diff
    "licon.1": 0.17,     # licon size
    "licon.2": 0.17,     # licon spacing
    "licon.5a": 0.04,    # diff enclosure of licon
    "licon.5c": 0.06,    # diff enclosure of licon on two opposite sides
    "licon.7": 0.12,     # tap enclosure of licon on two opposite sides
    "licon.8": 0.05,     # poly enclosure of licon
    "licon.8a": 0.08,    # poly enclosure of licon on two opposite sides
    "licon.11": 0.055,   # licon on diff to gate spacing
    "licon.14": 0.19,    # licon on poly to diff spacing
    "licon.9": 0.235,    # licon on poly to p-diff and p-tap spacing, with psdm.5a
    "licon.15": 0.10,    # npc enclosure of licon on poly
    "li.1": 0.17,        # li width
    "li.3": 0.17,        # li spacing
    "li.5": 0.08,        # li enclosure of licon on two opposite sides
    "li.6": 0.0561,      # li area, um2
    "ct.1": 0.17,        # mcon size
    "ct.2": 0.19,        # mcon spacing
    "m1.1": 0.14,        # met1 width
    "m1.2": 0.14,        # met1 spacing
    "m1.4": 0.03,        # met1 enclosure of mcon
    "m1.5": 0.06,        # met1 enclosure of mcon on two opposite sides
    "m1.6": 0.083,       # met1 area, um2
    "via.1a": 0.15,      # via size
    "via.2": 0.17,       # via spacing
    "via.4a": 0.055,     # met1 enclosure of via
    "via.5a": 0.085,     # met1 enclosure of via on two opposite sides
    "m2.1": 0.14,        # met2 width
    "m2.2": 0.14,        # met2 spacing
    "m2.4": 0.055,       # met2 enclosure of via
    "m2.5": 0.085,       # met2 enclosure of via on two opposite sides
    "nsd.5a": 0.125,     # implant enclosure of diff and tap
    "nsd.1": 0.38,       # implant width and spacing
    "nwell.1": 0.84,     # n-well width
    "nwell.2a": 1.27,    # n-well spacing
    "lvtn.1a": 0.38,     # lvtn width
    "lvtn.4b": 0.18,     # lvtn enclosure of a gate
}


class KitError(RuntimeError):
    pass


def kit(name=None, root=None):
    """Folder of the process kit whose rules these are; any other kit is refused."""
    name = name or os.environ.get("PDK", KIT)
    if name != KIT:
        raise KitError(f"the layout rules are written for {KIT}, not {name}")
    folder = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk")) / name
    if not (folder / "libs.tech").is_dir():
        raise KitError(f"no {name} kit at {folder}")
    return folder


def rule(name):
    return RULES[name]


def snap(value):
    return round(round(value / GRID) * GRID, 3)
