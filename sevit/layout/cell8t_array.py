from pathlib import Path

import klayout.db as db

from sevit.layout.rules import LAYERS, kit

ROW_PORTS = ("WWL", "RWL", "VVSS")
COLUMN_PORTS = ("WBL", "WBLB", "RBL")
SHARED_PORTS = ("VDD", "VSS")


def name(rows, columns):
    return f"cell8t_{rows}x{columns}"


def ports(rows, columns):
    listed = [f"{port}{row}" for row in range(rows) for port in ROW_PORTS]
    listed += [f"{port}{column}" for column in range(columns) for port in COLUMN_PORTS]
    return listed + list(SHARED_PORTS)


def netlist(rows, columns, path):
    """The array as a SPICE netlist of cell8t instances, written apart from its layout."""
    lines = [f".subckt {name(rows, columns)} {' '.join(ports(rows, columns))}"]
    for row in range(rows):
        for column in range(columns):
            place = f"r{row}c{column}"
            lines.append(f"X{place} WWL{row} RWL{row} WBL{column} WBLB{column} RBL{column} VVSS{row} "
                         f"Q_{place} QB_{place} VDD VSS cell8t")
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


def build(cell_gds, gds_path, rows=2, columns=2):
    kit()
    layout = db.Layout()
    layout.read(str(cell_gds))
    cell = layout.cell("cell8t")
    if cell is None:
        raise ValueError(f"{cell_gds} holds no cell8t")
    boundary = cell.bbox_per_layer(layout.layer(*LAYERS["boundary"]))
    if boundary.empty():
        raise ValueError(f"{cell_gds}: cell8t has no boundary")
    width, height = boundary.width(), boundary.height()

    top = layout.create_cell(name(rows, columns))
    for row in range(rows):
        for column in range(columns):
            top.insert(db.CellInstArray(cell.cell_index(), placement(row, column, width, height)))

    # PORTS
    # Each port of the cells is labelled again in the array, named after its row or column.
    labelled = set()
    for metal in ("met1", "met2"):
        label_layer = layout.layer(*LAYERS[f"{metal}_label"])
        for text in cell.shapes(label_layer).each():
            port = text.text_string
            for row in range(rows):
                for column in range(columns):
                    if port in ROW_PORTS:
                        new = f"{port}{row}"
                    elif port in COLUMN_PORTS:
                        new = f"{port}{column}"
                    elif port in SHARED_PORTS:
                        new = port
                    else:
                        continue
                    spot = placement(row, column, width, height) * text.text.trans
                    key = (new, spot.disp.x, spot.disp.y)
                    if key not in labelled:
                        labelled.add(key)
                        top.shapes(label_layer).insert(db.Text(new, db.Trans(spot.disp)))
    top.shapes(layout.layer(*LAYERS["boundary"])).insert(db.Box(0, 0, columns * width, rows * height))

    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path), db.SaveLayoutOptions())
    return gds_path
