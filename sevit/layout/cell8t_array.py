from pathlib import Path

import klayout.db as db

from sevit.layout.rules import LAYERS, kit

ROW_PORTS = ("WWL", "RWL", "VVSS")
COLUMN_PORTS = ("WBL", "WBLB", "RBL")
SHARED_PORTS = ("VDD", "VSS")


def name(rows, columns, footer=False):
    return f"cell8t_{rows}x{columns}" + ("_footer" if footer else "")


def ports(rows, columns):
    listed = [f"{port}{row}" for row in range(rows) for port in ROW_PORTS]
    listed += [f"{port}{column}" for column in range(columns) for port in COLUMN_PORTS]
    return listed + list(SHARED_PORTS)


def netlist(rows, columns, path, footer=False):
    """The array as a SPICE netlist of cell8t instances, and a footer for each row when asked."""
    lines = [f".subckt {name(rows, columns, footer)} {' '.join(ports(rows, columns))}"]
    for row in range(rows):
        for column in range(columns):
            place = f"r{row}c{column}"
            lines.append(f"X{place} WWL{row} RWL{row} WBL{column} WBLB{column} RBL{column} VVSS{row} "
                         f"Q_{place} QB_{place} VDD VSS cell8t")
    if footer:
        for row in range(rows):
            lines.append(f"Xr{row}footer RWL{row} VVSS{row} VDD VSS footer")
    lines.append(".ends")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def placement(row, column, width, height):
    """Odd rows are mirrored about the shared row edge and odd columns about the shared column edge."""
    flip_x, flip_y = column % 2, row % 2
    x = (column + flip_x) * width
    y = (row + flip_y) * height
    rotation = {(0, 0): db.Trans.R0, (1, 0): db.Trans.M90, (0, 1): db.Trans.M0, (1, 1): db.Trans.R180}
    return db.Trans(rotation[flip_x, flip_y], x, y)


def footer_placement(row, columns, width, height):
    """The footer of a row abuts the x = 0 side of the row's last cell, mirrored in y as the row is."""
    if columns % 2:
        raise ValueError("a footer abuts the x = 0 side of a mirrored cell, so its row needs an even number of cells")
    return db.Trans(columns * width, 0) * placement(row, 0, width, height)


def port_name(port, row, column):
    if port in ROW_PORTS:
        return f"{port}{row}"
    if port in COLUMN_PORTS:
        return f"{port}{column}"
    if port in SHARED_PORTS:
        return port
    return None


def read_cell(layout, gds, cell_name):
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{gds} holds no {cell_name}")
    boundary = cell.bbox_per_layer(layout.layer(*LAYERS["boundary"]))
    if boundary.empty():
        raise ValueError(f"{gds}: {cell_name} has no boundary")
    return cell, boundary.width(), boundary.height()


def label_ports(layout, top, cell, places, labelled):
    """Label each port of the cell again at every place, named after its row or column."""
    for metal in ("met1", "met2"):
        label_layer = layout.layer(*LAYERS[f"{metal}_label"])
        for text in cell.shapes(label_layer).each():
            for row, column, trans in places:
                new = port_name(text.text_string, row, column)
                if new is None:
                    continue
                spot = trans * text.text.trans
                key = (new, spot.disp.x, spot.disp.y)
                if key not in labelled:
                    labelled.add(key)
                    top.shapes(label_layer).insert(db.Text(new, db.Trans(spot.disp)))


def build(cell_gds, gds_path, rows=2, columns=2, footer_gds=None):
    kit()
    layout = db.Layout()
    cell, width, height = read_cell(layout, cell_gds, "cell8t")
    footer = None
    if footer_gds is not None:
        footer, footer_width, footer_height = read_cell(layout, footer_gds, "footer")
        if footer_height != height:
            raise ValueError(f"{footer_gds}: the footer is {footer_height} dbu high, the cell {height}")

    # CELLS
    top = layout.create_cell(name(rows, columns, footer is not None))
    places = [(row, column, placement(row, column, width, height)) for row in range(rows) for column in range(columns)]
    for _, _, trans in places:
        top.insert(db.CellInstArray(cell.cell_index(), trans))
    labelled = set()
    label_ports(layout, top, cell, places, labelled)
    array_width = columns * width

    # FOOTERS
    if footer is not None:
        ends = [(row, None, footer_placement(row, columns, width, height)) for row in range(rows)]
        for _, _, trans in ends:
            top.insert(db.CellInstArray(footer.cell_index(), trans))
        label_ports(layout, top, footer, ends, labelled)
        array_width += footer_width
    top.shapes(layout.layer(*LAYERS["boundary"])).insert(db.Box(0, 0, array_width, rows * height))

    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path), db.SaveLayoutOptions())
    return gds_path
