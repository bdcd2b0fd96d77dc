from pathlib import Path

from sevit import netlist
from sevit.layout import cell8t
from sevit.layout import primitives as draw
from sevit.layout.cell8t import EDGE, TAP, DrawError
from sevit.layout.rules import rule, snap

DEVICES = {"FOOT": "nfet_01v8_lvt", "PARK": "pfet_01v8"}
CELL_NETLIST = Path(__file__).resolve().parents[2] / "build/netlist/cell8t.spice"
PORTS = ("VSS", "RWL", "VVSS", "VDD")  # the footer leaves out the cell's WWL track


def sizes(path):
    """Total W, L and finger count of each device of the footer."""
    devices = netlist.read(path, "footer").devices
    size = {}
    for name, model in DEVICES.items():
        if name not in devices:
            raise netlist.NetlistError(f"{path}: footer has no device {name}")
        device = devices[name]
        if device.kind != model:
            raise netlist.NetlistError(f"{path}: {name} is a {device.kind}, the layout draws a {model}")
        if device.nf < 1:
            raise netlist.NetlistError(f"{path}: {name} has nf {device.nf}")
        size[name] = (device.w, device.l, device.nf)
    return size


def build(netlist_path, gds_path, cell_netlist=CELL_NETLIST):
    size = sizes(netlist_path)
    row = cell8t.row_geometry(cell8t.sizes(cell_netlist))
    canvas = draw.Canvas("footer")
    geometry = draw_footer(canvas, size, row)
    canvas.box("boundary", 0, 0, geometry["width"], geometry["height"])
    return canvas.write(Path(gds_path))


def draw_footer(canvas, size, row):
    """Draw the footer at the row's height, then measure every finger and hold it to W/nf and L."""
    try:
        geometry, channels = draw_shapes(canvas, size, row)
    except DrawError:
        raise
    except ValueError as error:
        raise DrawError(f"cannot draw the footer: {error}") from error
    drawn = cell8t.measure(canvas, channels)
    asked = {}
    for channel in channels:
        name = channel.split()[0]
        w, l, nf = size[name]
        asked[channel] = (w / nf, l)
    cell8t.check(asked, drawn)
    return {**geometry, "drawn": drawn}


def fingers(canvas, left, bottom, w, l, count):
    """Diffusion along x with count vertical gates and a contact column at each end and between gates."""
    cut = rule("licon.1")
    end = rule("licon.5c") + cut + rule("licon.11")
    gap = cut + 2 * rule("licon.11")
    right = left + 2 * end + count * l + (count - 1) * gap
    canvas.box("diff", left, bottom, right, bottom + w)
    gates = [left + end + index * (l + gap) + l / 2 for index in range(count)]
    columns = [left + rule("licon.5c") + cut / 2]
    columns += [gate + l / 2 + gap / 2 for gate in gates[:-1]]
    columns.append(right - rule("licon.5c") - cut / 2)
    for column in columns:
        draw.diff_contacts(canvas, column, bottom, bottom + w)
    return gates, columns, right


def draw_shapes(canvas, size, row):
    (w_foot, l_foot, nf_foot), (w_park, l_park, nf_park) = size["FOOT"], size["PARK"]
    finger_n, finger_p = w_foot / nf_foot, w_park / nf_park
    height, tracks = row["height"], row["tracks"]
    cut = rule("licon.1")
    half = cut / 2
    implant = rule("nsd.5a")
    pad_x = cut + 2 * rule("licon.8a")
    pad_y = cut + 2 * rule("licon.8")
    clear = rule("licon.14") + half
    clear_p = rule("licon.9") + half
    tap_top = TAP / 2

    # ROWS
    # The devices keep to the cell's implant bands, and the gate contact sits in the gap between them.
    n_low = max(row["nsdm"][0] + implant, tap_top + rule("difftap.3"))
    n_high = min(row["nsdm"][1] - implant, row["well_bottom"] - rule("difftap.9"))
    p_bottom = snap(max(row["psdm"][0] + implant, row["well_bottom"] + rule("difftap.8")))
    p_high = min(row["psdm"][1] - implant, height - tap_top - rule("difftap.3"))
    y_gate = snap(p_bottom - clear_p)
    n_top = snap(min(n_high, y_gate - clear))
    n_bottom = n_top - finger_n
    p_top = p_bottom + finger_p
    if n_bottom < n_low - 1e-9:
        raise DrawError(f"a FOOT finger of W {finger_n:g} um does not fit the {n_top - n_low:.3f} um of "
                        "diffusion that the nsdm band leaves")
    if p_top > p_high + 1e-9:
        raise DrawError(f"a PARK finger of W {finger_p:g} um does not fit the {p_high - p_bottom:.3f} um of "
                        "diffusion that the psdm band leaves")
    y_rwl, y_vvss = tracks["RWL"], tracks["VVSS"]

    # COLUMNS
    # RWL rises in li from its via to the gate contact. A long pull-down gate leaves room for that li
    # between its contact columns. A short one moves the riser beside it on the x = 0 side, held in
    # far enough to clear the li of the abutting cell.
    over_gate = l_foot / 2 + rule("licon.11") - half >= rule("li.3") - 1e-9
    if over_gate:
        n_left = EDGE
    else:
        x_riser = snap(rule("li.3") - EDGE + pad_x / 2)
        n_left = snap(x_riser + half + rule("li.3") - rule("licon.5c"))

    # DEVICES
    # The pfet keeps the n-well enclosure at both ends, because the footer must pass DRC on its own.
    n_gates, n_columns, n_right = fingers(canvas, n_left, n_bottom, finger_n, l_foot, nf_foot)
    p_gates, p_columns, p_right = fingers(canvas, rule("difftap.8"), p_bottom, finger_p, l_park, nf_park)
    if over_gate:
        x_riser = snap(n_gates[0])
    width = snap(max(n_right + EDGE, p_right + rule("difftap.8")))
    lvt = rule("lvtn.4b")
    canvas.box("lvtn", n_gates[0] - l_foot / 2 - lvt, n_bottom - lvt, n_gates[-1] + l_foot / 2 + lvt, n_top + lvt)

    # IMPLANTS AND WELL
    canvas.box("nsdm", 0, row["nsdm"][0], width, row["nsdm"][1])
    canvas.box("psdm", 0, row["psdm"][0], width, row["psdm"][1])
    canvas.box("psdm", 0, -tap_top - implant, width, tap_top + implant)
    canvas.box("nsdm", 0, height - tap_top - implant, width, height + tap_top + implant)
    canvas.box("nwell", 0, row["well_bottom"], width, height + tap_top + rule("difftap.10"))

    # TAPS
    draw.tap(canvas, "ptap", EDGE, -tap_top, width - EDGE, tap_top)
    draw.tap(canvas, "ntap", EDGE + rule("difftap.10"), height - tap_top, width - EDGE - rule("difftap.10"),
             height + tap_top)
    draw.li_to_met2(canvas, n_columns[0], 0)
    draw.li_to_met2(canvas, p_columns[0], height)

    # GATES
    for gate in n_gates:
        canvas.box("poly", gate - l_foot / 2, n_bottom - rule("poly.8"), gate + l_foot / 2, y_gate)
    for gate in p_gates:
        canvas.box("poly", gate - l_park / 2, y_gate, gate + l_park / 2, p_top + rule("poly.8"))
    bar_left = min(n_gates[0] - l_foot / 2, p_gates[0] - l_park / 2, x_riser - pad_x / 2)
    bar_right = max(n_gates[-1] + l_foot / 2, p_gates[-1] + l_park / 2, x_riser + pad_x / 2)
    canvas.box("poly", bar_left, y_gate - pad_y / 2, bar_right, y_gate + pad_y / 2)
    draw.poly_contact(canvas, x_riser, y_gate)
    canvas.box("li", x_riser - half, y_rwl, x_riser + half, y_gate)
    draw.li_to_met2(canvas, x_riser, y_rwl)

    # SOURCES AND DRAINS
    # Even columns are sources and odd ones drains, so the outer columns of an even finger count
    # are both sources.
    drains = []
    for index, x in enumerate(n_columns):
        if index % 2 == 0:
            canvas.box("li", x - half, -half, x + half, n_top)
        else:
            canvas.box("li", x - half, min(n_bottom, y_vvss - half), x + half, max(n_top, y_vvss + half))
            draw.mcon(canvas, x, y_vvss)
            drains.append(x)
    p_middle = (p_bottom + p_top) / 2
    pad = rule("via.1a") / 2 + rule("via.5a")
    rise = rule("ct.1") / 2 + rule("m1.5")
    for index, x in enumerate(p_columns):
        if index % 2 == 0:
            canvas.box("li", x - half, p_bottom, x + half, height + half)
        else:
            draw.mcon(canvas, x, p_middle)
            canvas.box("met1", x - pad, y_vvss - rise, x + pad, p_middle + rise)
            drains.append(x)

    # VVSS BAR
    # Every drain joins one met1 bar on the VVSS track, so a via that would crowd its neighbour
    # is left out.
    canvas.box("met1", min(drains) - pad, y_vvss - rise, max(drains) + pad, y_vvss + rise)
    placed = []
    for x in sorted(drains):
        if not placed or x - placed[-1] >= rule("via.1a") + rule("via.2") - 1e-9:
            draw.via(canvas, x, y_vvss)
            placed.append(x)

    # PORTS
    track = row["track_width"] / 2
    for name in PORTS:
        y = tracks[name]
        canvas.box("met2", 0, y - track, width, y + track)
        draw.pin(canvas, "met2", name, 0, y - track, width, y + track)

    # CHANNELS
    channels = {}
    for name, gates, middle in (("FOOT", n_gates, (n_bottom + n_top) / 2), ("PARK", p_gates, p_middle)):
        for index, gate in enumerate(gates):
            channels[name if len(gates) == 1 else f"{name} finger {index + 1}"] = (gate, middle)
    geometry = {
        "width": width,
        "height": height,
        "tracks": {name: tracks[name] for name in PORTS},
    }
    return geometry, channels
