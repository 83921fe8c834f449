"""SG13G2 drawing helpers"""

import sys

import klayout.db as db

GRID = 0.005


def fail(message):
    """Stop with a message and a non-zero exit.

    Under klayout -zz a SystemExit that carries text exits with status 0 and
    prints nothing, so a failed drawing would leave a stale GDS behind.
    """
    print(message, file=sys.stderr, flush=True)
    sys.exit(1)

# layer numbers (drawing, pin and text purposes)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "MIM": (36, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
}

# text purpose that the kit's LVS deck reads as a net name
TEXT_PURPOSE = 25

# metal stack from bottom to top, with the via above each metal
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIA_ABOVE = {
    "Metal1": "Via1",
    "Metal2": "Via2",
    "Metal3": "Via3",
    "Metal4": "Via4",
    "Metal5": "TopVia1",
    "TopMetal1": "TopVia2",
}

# via rules: size, space in an array, enclosure by the metal below and above
VIA_RULES = {
    "Cont": (0.16, 0.20, 0.07, 0.05),
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}


def snap(value):
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


def new_layout():
    """Make an empty SG13G2 layout with a 1 nm database unit."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name, purpose=None):
    """Index of a named layer, drawing purpose unless given."""
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def box(x1, y1, x2, y2):
    """Database box of a rectangle in um."""
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def rect(cell, name, x1, y1, x2, y2):
    """Draw one rectangle on a named layer."""
    cell.shapes(layer(cell.layout(), name)).insert(box(x1, y1, x2, y2))


def label(cell, metal, text, x, y):
    """Place a net label on a metal's text purpose."""
    number, _ = LAYERS[metal]
    index = cell.layout().layer(number, TEXT_PURPOSE)
    cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def pcell(layout, name, params):
    """Make one variant of a kit PCell (library SG13_dev); parameters as strings."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} of SG13_dev could not be made; is KLAYOUT_PATH set to the kit?")
    return cell


def place(parent, child, x, y, rotation=0):
    """Place a cell at (x, y) um, turned by rotation degrees (multiple of 90)."""
    trans = db.DCplxTrans(1.0, rotation, False, db.DVector(snap(x), snap(y)))
    return parent.insert(db.DCellInstArray(child.cell_index(), trans))


def shapes_of(cell, name, rotation=0, x=0.0, y=0.0, purpose=None):
    """Merged polygons of one layer of a cell, turned and moved as when placed (um)."""
    layout = cell.layout()
    region = db.Region(cell.begin_shapes_rec(layer(layout, name, purpose)))
    region.merge()
    trans = db.DCplxTrans(1.0, rotation, False, db.DVector(snap(x), snap(y)))
    return [polygon.to_dtype(layout.dbu).transformed(trans) for polygon in region.each()]


def bounds(cell, name, rotation=0, x=0.0, y=0.0):
    """Bounding box (um) of one layer of a cell as placed."""
    shapes = shapes_of(cell, name, rotation, x, y)
    if not shapes:
        raise RuntimeError(f"cell {cell.name} has nothing on {name}")
    result = shapes[0].bbox()
    for shape in shapes[1:]:
        result = result + shape.bbox()
    return result


def via_array(cell, via, x1, y1, x2, y2, below_enclosure=None, above_enclosure=None):
    """Fill a rectangle with as many vias as the rules allow, centred; returns the count."""
    size, space, enclosure_below, enclosure_above = VIA_RULES[via]
    enclosure = max(enclosure_below if below_enclosure is None else below_enclosure,
                    enclosure_above if above_enclosure is None else above_enclosure)
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    columns = int((x2 - x1 - 2 * enclosure + space + 1e-6) // (size + space))
    rows = int((y2 - y1 - 2 * enclosure + space + 1e-6) // (size + space))
    if columns < 1 or rows < 1:
        raise RuntimeError(f"{via}: no room for a via in ({x1}, {y1}; {x2}, {y2})")
    pitch = size + space
    x0 = snap((x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2)
    y0 = snap((y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            rect(cell, via, x, y, x + size, y + size)
    return columns * rows


def via_stack(cell, bottom, top, x1, y1, x2, y2):
    """Draw every metal from bottom to top over a rectangle, joined by via arrays."""
    low = METALS.index(bottom)
    high = METALS.index(top)
    counts = {}
    for index in range(low, high + 1):
        rect(cell, METALS[index], x1, y1, x2, y2)
    for index in range(low, high):
        via = VIA_ABOVE[METALS[index]]
        counts[via] = via_array(cell, via, x1, y1, x2, y2)
    return counts


def tap(cell, kind, x1, y1, x2, y2):
    """Draw a contacted tap: kind 'p' (p+ in a p-well) or 'n' (n+ in an n-well)."""
    rect(cell, "Activ", x1, y1, x2, y2)
    if kind == "p":
        rect(cell, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    contacts = via_array(cell, "Cont", x1, y1, x2, y2)
    rect(cell, "Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)
    return contacts
