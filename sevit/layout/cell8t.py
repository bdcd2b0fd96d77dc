from pathlib import Path

import klayout.db as db

from sevit import netlist
from sevit.layout import primitives as draw
from sevit.layout.rules import rule, snap

DEVICES = ("PU1", "PU2", "PD1", "PD2", "PG1", "PG2", "RA", "RD")
PAIRS = (("PU1", "PU2"), ("PD1", "PD2"), ("PG1", "PG2"))
EDGE = snap(rule("difftap.3") / 2 + 0.0025)  # diff to the cell edge, so that mirrored cells keep difftap.3
TAP = 0.26  # tap strip width on the shared edges
TOLERANCE = 1e-4  # um between an asked and a drawn size, a tenth of the database unit
NO_RWL_TRACK = "no room for the RWL track above the WWL track"


class DrawError(ValueError):
    """The generator cannot draw these sizes, or drew another W or L than the one asked."""


def mismatch(size):
    """Why the layout cannot take these sizes as a pair, or None."""
    for left, right in PAIRS:
        if tuple(size[left]) != tuple(size[right]):
            return f"{left} and {right} differ, the layout draws a symmetric latch"
    if size["RA"][0] != size["RD"][0]:
        return "RA and RD differ in W, the read stack is one diffusion"
    return None


def sizes(path):
    """W and L of each device of cell8t, with the two halves of the latch required to match."""
    devices = netlist.read(path, "cell8t").devices
    for name in DEVICES:
        if name not in devices:
            raise netlist.NetlistError(f"{path}: cell8t has no device {name}")
    size = {name: (device.w, device.l) for name, device in devices.items()}
    reason = mismatch(size)
    if reason:
        raise netlist.NetlistError(f"{path}: {reason}")
    return size


def build(netlist_path, gds_path):
    size = sizes(netlist_path)
    canvas = draw.Canvas("cell8t")
    geometry = draw_cell(canvas, size)
    canvas.box("boundary", 0, 0, geometry["width"], geometry["height"])
    return canvas.write(Path(gds_path))


def footprint(size):
    """Width and height of the cell boundary in um, for a dict of device name to (W, L) in um.

    The cell is drawn in memory and checked as build() checks it, so a size that the layout cannot
    take, or would draw at another W or L, raises DrawError.
    """
    geometry = row_geometry(size)
    return geometry["width"], geometry["height"]


def row_geometry(size):
    """Size, met2 track centres and implant bands of the cell, which a cell abutting a row must share.

    The cell is drawn in memory and checked, as for footprint().
    """
    missing = [name for name in DEVICES if name not in size]
    if missing:
        raise DrawError(f"no size for {', '.join(missing)}")
    reason = mismatch(size)
    if reason:
        raise DrawError(reason)
    geometry = draw_cell(draw.Canvas("cell8t"), size)
    return {key: value for key, value in geometry.items() if key != "drawn"}


def draw_cell(canvas, size):
    """Draw cell8t on the canvas, then measure every gate and hold it to the asked W and L."""
    try:
        geometry, channels = draw_shapes(canvas, size)
    except DrawError:
        raise
    except ValueError as error:
        raise DrawError(f"cannot draw cell8t: {error}") from error
    drawn = measure(canvas, channels)
    check(size, drawn)
    return {**geometry, "drawn": drawn}


def measure(canvas, channels):
    """W along y and L along x of the gate through each channel point, in um."""
    dbu = canvas.layout.dbu
    poly = db.Region(canvas.cell.shapes(canvas.layers["poly"]))
    diff = db.Region(canvas.cell.shapes(canvas.layers["diff"]))
    gates = list((poly & diff).merged().each())
    drawn = {}
    for name, (x, y) in channels.items():
        point = db.Point(round(x / dbu), round(y / dbu))
        found = [gate for gate in gates if gate.inside(point)]
        if not found:
            raise DrawError(f"{name}: no gate drawn at its channel ({x:.4f}, {y:.4f}) um")
        if len(found) > 1 or not found[0].is_box():
            raise DrawError(f"{name}: the gate drawn at ({x:.4f}, {y:.4f}) um is not one rectangle")
        box = found[0].bbox()
        drawn[name] = (round(box.height() * dbu, 4), round(box.width() * dbu, 4))
    return drawn


def check(size, drawn):
    for name, (w, l) in drawn.items():
        asked_w, asked_l = size[name]
        if abs(w - asked_w) > TOLERANCE or abs(l - asked_l) > TOLERANCE:
            raise DrawError(f"{name} is drawn at W {w:g} L {l:g} um, not at the asked W {asked_w:g} "
                            f"L {asked_l:g} um")


def draw_shapes(canvas, size):
    (w_pu, l_pu), (w_pd, l_pd), (w_pg, l_pg) = size["PU1"], size["PD1"], size["PG1"]
    (w_read, l_ra), l_rd = size["RA"], size["RD"][1]
    cut = rule("licon.1")
    half = cut / 2
    end = rule("licon.5c") + cut + rule("licon.11")  # diff end to the first gate
    pad_x = cut + 2 * rule("licon.8a")
    pad_y = cut + 2 * rule("licon.8")
    clear = rule("licon.14") + half  # poly contact centre to n-diffusion
    clear_p = rule("licon.9") + half  # poly contact centre to p-diffusion and p-tap

    # LATCH COLUMNS
    x_wbl = EDGE + rule("licon.5c") + half
    pg_left = EDGE + end
    pg_right = pg_left + l_pg
    jog = pg_right + rule("poly.7")
    x_qn = pg_right + rule("licon.11") + half
    g1 = max(jog + rule("poly.4") + l_pd / 2, x_qn + half + rule("licon.11") + l_pd / 2)
    x_qp = g1 - l_pu / 2 - rule("licon.11") - half
    spread = max(l_pd + 2 * rule("poly.2") + pad_x, l_pd + cut + 2 * rule("licon.11"),
                 l_pu + cut + 2 * rule("licon.11"))
    middle = snap(g1 + spread / 2)
    g2 = 2 * middle - g1

    def mirror(x):
        return 2 * middle - x

    # ROWS
    tap_top = TAP / 2
    y_wwl = tap_top + clear_p
    n_bottom = snap(y_wwl + clear)
    n_top = n_bottom + w_pd
    pg_top = n_bottom + w_pg
    y_q = snap(n_top + clear)
    # The QB line runs over the WBLB contacts of PG2 to RD's gate, so it clears their li as well.
    y_qb = snap(max(y_q + pad_y + rule("poly.2"),
                    pg_top - rule("licon.5c") + rule("li.5") + rule("li.3") + half))
    corner_x = g2 - l_pu / 2 - (middle + pad_x / 2)
    corner_y = max(0.0, rule("poly.2") ** 2 - corner_x ** 2) ** 0.5 if corner_x < rule("poly.2") else 0.0
    p_bottom = snap(max(y_qb + clear_p, pg_top + rule("difftap.9") + rule("difftap.8"),
                        y_qb + pad_y / 2 + corner_y + rule("poly.8") + 0.005,
                        y_qb + rule("poly.1a") / 2 + rule("poly.2") + rule("poly.8")))
    p_top = p_bottom + w_pu
    height = snap(p_top + rule("difftap.3") + TAP / 2)
    well_bottom = p_bottom - rule("difftap.8")

    # READ STACK COLUMNS
    read_left = mirror(EDGE) + rule("difftap.3")
    x_rbl = read_left + rule("licon.5c") + half
    ra_left = read_left + end
    rd_left = ra_left + l_ra + rule("poly.2")
    x_vvss = rd_left + l_rd + rule("licon.11") + half
    read_right = x_vvss + half + rule("licon.5c")
    width = snap(read_right + EDGE)
    read_top = snap(min(well_bottom - rule("difftap.9"), y_qb - clear))
    read_bottom = read_top - w_read

    # DIFFUSION
    canvas.box("diff", EDGE, n_bottom, jog, pg_top)
    canvas.box("diff", jog, n_bottom, mirror(jog), n_top)
    canvas.box("diff", mirror(jog), n_bottom, mirror(EDGE), pg_top)
    canvas.box("diff", x_qp - half - rule("licon.5c"), p_bottom, mirror(x_qp - half - rule("licon.5c")), p_top)
    canvas.box("diff", read_left, read_bottom, read_right, read_top)

    # IMPLANTS AND WELL
    implant = rule("nsd.5a")
    canvas.box("nsdm", 0, min(n_bottom, read_bottom) - implant, width, max(pg_top, read_top) + implant)
    canvas.box("psdm", 0, p_bottom - implant, width, p_top + implant)
    canvas.box("nwell", 0, well_bottom, width, height + TAP / 2 + rule("difftap.10"))
    lvt = rule("lvtn.4b")
    canvas.box("lvtn", ra_left - lvt, read_bottom - lvt, rd_left + l_rd + lvt, read_top + lvt)

    # TAPS
    draw.tap(canvas, "ptap", EDGE, -TAP / 2, width - EDGE, TAP / 2)
    draw.tap(canvas, "ntap", EDGE + rule("difftap.10"), height - TAP / 2, width - EDGE - rule("difftap.10"),
             height + TAP / 2)
    canvas.box("psdm", 0, -TAP / 2 - implant, width, TAP / 2 + implant)
    canvas.box("nsdm", 0, height - TAP / 2 - implant, width, height + TAP / 2 + implant)

    # GATES
    endcap = rule("poly.8")
    for centre, sign in ((pg_left + l_pg / 2, 1), (mirror(pg_left + l_pg / 2), -1)):
        canvas.box("poly", centre - l_pg / 2, y_wwl, centre + l_pg / 2, pg_top + endcap)
        draw.poly_contact(canvas, centre, y_wwl)
    for centre in (g1, g2):
        canvas.box("poly", centre - l_pd / 2, n_bottom - endcap, centre + l_pd / 2, p_bottom - endcap)
        canvas.box("poly", centre - l_pu / 2, p_bottom - endcap, centre + l_pu / 2, p_top + endcap)
    canvas.box("poly", g1 - l_pd / 2, y_qb - rule("poly.1a") / 2, middle, y_qb + rule("poly.1a") / 2)
    canvas.box("poly", middle, y_q - rule("poly.1a") / 2, g2 + l_pd / 2, y_q + rule("poly.1a") / 2)
    draw.poly_contact(canvas, middle, y_q, npc=False)
    draw.poly_contact(canvas, middle, y_qb, npc=False)
    canvas.box("npc", middle - half - rule("licon.15"), y_q - half - rule("licon.15"),
               middle + half + rule("licon.15"), y_qb + half + rule("licon.15"))

    # READ GATES
    # RA takes RWL from a pad below the strip, moved right so that its met1 clears the RBL line,
    # and RD takes QB from a pad above the strip, moved right to clear the end of RA.
    x_ra = ra_left + l_ra / 2
    x_rd = rd_left + l_rd / 2
    rwl_pad = snap(x_rbl + 0.23 + 0.14 + 0.16 - 0.115)
    y_ra = snap(min(read_bottom - endcap - rule("poly.2") - pad_y / 2, read_bottom - clear))
    if y_ra < tap_top + clear_p:
        raise DrawError("no room for the RWL contact under the read stack")
    canvas.box("poly", ra_left, y_ra, ra_left + l_ra, read_top + endcap)
    canvas.box("poly", ra_left, y_ra - pad_y / 2, rwl_pad, y_ra + pad_y / 2)
    draw.poly_contact(canvas, rwl_pad, y_ra)
    qb_pad = snap(rd_left + pad_x / 2)
    canvas.box("poly", rd_left, read_bottom - endcap, rd_left + l_rd, y_qb)
    canvas.box("poly", rd_left, y_qb - pad_y / 2, qb_pad, y_qb + pad_y / 2)
    draw.poly_contact(canvas, qb_pad, y_qb)

    # DIFFUSION CONTACTS
    draw.diff_contacts(canvas, x_wbl, n_bottom, pg_top)
    draw.diff_contacts(canvas, mirror(x_wbl), n_bottom, pg_top)
    for x in (x_qn, middle, mirror(x_qn)):
        draw.diff_contacts(canvas, x, n_bottom, n_top)
    for x in (x_qp, middle, mirror(x_qp)):
        draw.diff_contacts(canvas, x, p_bottom, p_top)
    for x in (x_rbl, x_vvss):
        draw.diff_contacts(canvas, x, read_bottom, read_top)

    # LOCAL INTERCONNECT
    q_low, q_high = min(x_qn, x_qp) - half, max(x_qn, x_qp) + half
    stub = rule("li.5") + half
    canvas.box("li", q_low, n_bottom + rule("licon.5c") - rule("li.5"), q_high, p_top - rule("licon.5c") + rule("li.5"))
    canvas.box("li", mirror(q_high), n_bottom + rule("licon.5c") - rule("li.5"), mirror(q_low),
               p_top - rule("licon.5c") + rule("li.5"))
    canvas.box("li", q_low, y_q - half, middle + stub, y_q + half)
    canvas.box("li", middle - stub, y_qb - half, qb_pad + stub, y_qb + half)
    canvas.box("li", middle - half, 0, middle + half, n_top - rule("licon.5c"))
    canvas.box("li", middle - half, p_bottom + rule("licon.5c"), middle + half, height)
    x_wwl = snap(x_wbl + 0.07 + 0.14 + 0.16)
    for pad, drop in ((pg_left + l_pg / 2, x_wwl), (mirror(pg_left + l_pg / 2), mirror(x_wwl))):
        canvas.box("li", min(pad, drop) - stub, y_wwl - half, max(pad, drop) + half, y_wwl + half)

    # METAL STACKS
    track = 0.13
    y_rwl = snap(y_ra + 0.165)
    y_vvss = snap((read_bottom + read_top) / 2)
    if y_rwl - y_wwl < 2 * track + rule("m2.2"):
        raise DrawError(NO_RWL_TRACK)
    for x in (x_wwl, mirror(x_wwl)):
        draw.li_to_met2(canvas, x, y_wwl)
    draw.mcon(canvas, rwl_pad, y_ra)
    draw.via(canvas, rwl_pad, y_rwl)
    canvas.box("met1", rwl_pad - 0.16, y_ra - 0.145, rwl_pad + 0.16, y_rwl + 0.145)
    # VVSS SHIELD
    # A VSS track between RWL and VVSS takes the RWL edges off VVSS. It is tied to the VSS rail
    # by a met1 strap in the middle column, and VVSS moves up above it.
    y_diff_vvss = y_vvss
    y_shield = snap(y_rwl + track + rule("m2.2") + track)
    y_vvss = snap(y_shield + track + rule("m2.2") + track)
    draw.mcon(canvas, x_vvss, y_diff_vvss)
    draw.via(canvas, x_vvss, y_vvss)
    canvas.box("met1", x_vvss - 0.16, y_diff_vvss - 0.145, x_vvss + 0.16, y_vvss + 0.145)
    draw.via(canvas, middle, y_shield)
    canvas.box("met1", middle - 0.16, 0, middle + 0.16, y_shield + 0.145)
    canvas.box("met2", 0, y_shield - track, width, y_shield + track)
    draw.li_to_met2(canvas, middle, 0)
    draw.li_to_met2(canvas, middle, height)
    y_node = snap((y_q + y_qb) / 2)
    x_node = snap((q_low + q_high) / 2)
    for x in (x_node, mirror(x_node)):
        draw.mcon(canvas, x, y_node)
        canvas.centred("met1", x, y_node, 0.29, 0.29)
    for x, low, high in ((x_wbl, n_bottom, pg_top), (mirror(x_wbl), n_bottom, pg_top), (x_rbl, read_bottom, read_top)):
        draw.cuts(canvas, "mcon", rule("ct.1"), rule("ct.2"), x - half, low + rule("licon.5c"), x + half,
                  high - rule("licon.5c"))
        canvas.box("met1", x - half - rule("m1.4"), low + rule("licon.5c") - rule("m1.5"),
                   x + half + rule("m1.4"), high - rule("licon.5c") + rule("m1.5"))

    # PORTS
    line = rule("m1.1") / 2
    for name, x in (("WBL", x_wbl), ("WBLB", mirror(x_wbl)), ("RBL", x_rbl)):
        canvas.box("met1", x - line, 0, x + line, height)
        draw.pin(canvas, "met1", name, x - line, 0, x + line, height)
    for name, y in (("VSS", 0), ("WWL", y_wwl), ("RWL", y_rwl), ("VVSS", y_vvss), ("VDD", height)):
        canvas.box("met2", 0, y - track, width, y + track)
        draw.pin(canvas, "met2", name, 0, y - track, width, y + track)
    for name, x in (("Q", x_node), ("QB", mirror(x_node))):
        draw.pin(canvas, "met1", name, x - 0.145, y_node - 0.145, x + 0.145, y_node + 0.145)

    # CHANNELS
    channels = {
        "PG1": (pg_left + l_pg / 2, (n_bottom + pg_top) / 2),
        "PG2": (mirror(pg_left + l_pg / 2), (n_bottom + pg_top) / 2),
        "PD1": (g1, (n_bottom + n_top) / 2),
        "PD2": (g2, (n_bottom + n_top) / 2),
        "PU1": (g1, (p_bottom + p_top) / 2),
        "PU2": (g2, (p_bottom + p_top) / 2),
        "RA": (x_ra, (read_bottom + read_top) / 2),
        "RD": (x_rd, (read_bottom + read_top) / 2),
    }
    geometry = {
        "width": width,
        "height": height,
        "tracks": {"VSS": 0.0, "WWL": y_wwl, "RWL": y_rwl, "SHIELD": y_shield, "VVSS": y_vvss, "VDD": height},
        "track_width": 2 * track,
        "nsdm": (snap(min(n_bottom, read_bottom) - implant), snap(max(pg_top, read_top) + implant)),
        "psdm": (snap(p_bottom - implant), snap(p_top + implant)),
        "well_bottom": snap(well_bottom),
    }
    return geometry, channels
