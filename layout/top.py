"""ottis top cell layout"""

import os
import sys
from pathlib import Path

ROOT = Path(os.environ.get("OTTIS_ROOT", Path.cwd()))
sys.path.insert(0, str(ROOT / "layout"))

import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402

import kit  # noqa: E402

GDS = ROOT / "build" / "gds"
OUTPUT = GDS / "ottis.gds"
PICTURE = ROOT / "doc" / "layout_ottis.png"

# nets joined between the drivers and the core, in the order of their straps from the bottom
JOINED = ["VSS", "VDD", "GTX", "GRX", "GSTX", "GSRX"]
RF_PORTS = ["ANT", "TX", "RX"]
DRIVER_PORTS = ["TXEN", "RXEN", "VDDH"]

# spacing (um)
GAP = 4.0                 # drivers' right edge to the core's left edge
CORE_LIFT = 30.0          # core's bottom above the drivers' bottom
STRAP_PITCH = 2.0
STRAP_WIDTH = {"VSS": 1.2, "VDD": 1.2}
GATE_STRAP_WIDTH = 0.6


def read_cell(layout, name):
    """Copy a drawn cell, with its children, from its own GDS into this layout."""
    path = GDS / f"{name}.gds"
    if not path.is_file():
        kit.fail(f"top: {path} is missing; draw {name} first")
    source = db.Layout()
    source.read(str(path))
    if not source.has_cell(name):
        kit.fail(f"top: {path} holds no cell {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def port_labels(cell, metal):
    """Net labels on one metal's text purpose of a cell: name -> point (um)."""
    layout = cell.layout()
    number, _ = kit.LAYERS[metal]
    index = layout.find_layer(number, kit.TEXT_PURPOSE)
    labels = {}
    if index is None:
        return labels
    for shape in cell.shapes(index).each():
        if shape.is_text():
            labels[shape.text.string] = db.DPoint(shape.dtext.x, shape.dtext.y)
    return labels


def core_pins(cell):
    """The core's RF and ground pins on TopMetal2: (name, point in um), VSS once a pin."""
    index = cell.layout().find_layer(kit.LAYERS["TopMetal2"][0], kit.TEXT_PURPOSE)
    pins = []
    if index is not None:
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string in RF_PORTS + ["VSS"]:
                pins.append((shape.text.string, db.DPoint(shape.dtext.x, shape.dtext.y)))
    if sorted({name for name, _ in pins}) != sorted(RF_PORTS + ["VSS"]):
        kit.fail("top: the core lacks an RF or ground pin on TopMetal2")
    return pins


def rail_under(cell, net, point, dx, dy):
    """The Metal3 rail under a net's label, as placed (um).

    Its width is taken across the label and its length along a thin band about
    the label, which keeps out the horizontal wiring that the rail may join.
    """
    layout = cell.layout()
    metal = db.Region(cell.begin_shapes_rec(kit.layer(layout, "Metal3"))).merged()
    pieces = {}
    for name, window in (("across", db.DBox(-1e6, point.y - 0.001, 1e6, point.y + 0.001)),
                         ("along", db.DBox(point.x - 0.001, -1e6, point.x + 0.001, 1e6))):
        for polygon in (metal & db.Region(window.to_itype(layout.dbu))).merged().each():
            box = polygon.to_dtype(layout.dbu).bbox().enlarged(0.002, 0.002)
            if box.contains(point):
                pieces[name] = box
    if len(pieces) != 2:
        kit.fail(f"top: no Metal3 under the {net} label of {cell.name}")
    across, along = pieces["across"], pieces["along"]
    return db.DBox(across.left + 0.002, along.bottom + 0.002, across.right - 0.002, along.top - 0.002).moved(dx, dy)


def join(top, net, left, right, y, width):
    """Run a Metal4 strap between two Metal3 rails, with a Via3 array at each end."""
    kit.rect(top, "Metal4", left.left, y - width / 2, right.right, y + width / 2)
    for rail in (left, right):
        kit.via_array(top, "Via3", rail.left, y - width / 2, rail.right, y + width / 2)


def main():
    layout = kit.new_layout()
    top = layout.create_cell("ottis")

    # place the cells
    drivers = read_cell(layout, "ottis_drv")
    core = read_cell(layout, "ottis_core")
    driver_box = drivers.dbbox()
    core_box = core.dbbox()
    core_x = kit.snap(driver_box.right + GAP - core_box.left)
    core_y = kit.snap(driver_box.bottom + CORE_LIFT - core_box.bottom)
    kit.place(top, drivers, 0.0, 0.0)
    kit.place(top, core, core_x, core_y)
    print(f"top: core placed at ({core_x}, {core_y}) um", flush=True)

    # join the rails
    driver_labels = port_labels(drivers, "Metal3")
    core_labels = port_labels(core, "Metal3")
    rails = {}
    for net in JOINED:
        if net not in driver_labels or net not in core_labels:
            kit.fail(f"top: {net} is not labelled on Metal3 in both cells")
        rails[net] = (rail_under(drivers, net, driver_labels[net], 0.0, 0.0),
                      rail_under(core, net, core_labels[net], core_x, core_y))
    bottom = max(max(left.bottom, right.bottom) for left, right in rails.values())
    top_edge = min(min(left.top, right.top) for left, right in rails.values())
    y = bottom + 2.0
    for net in JOINED:
        width = STRAP_WIDTH.get(net, GATE_STRAP_WIDTH)
        y += width / 2
        if y + width / 2 > top_edge:
            kit.fail("top: the rails do not overlap far enough for every strap")
        left, right = rails[net]
        join(top, net, left, right, y, width)
        if net in ("VDD", "VSS"):
            kit.label(top, "Metal4", net, (left.right + right.left) / 2, y)
        print(f"top: joined {net} at y = {y:.2f} um", flush=True)
        y += width / 2 + STRAP_PITCH - GATE_STRAP_WIDTH

    # label the ports and print the RF and ground pins
    # Each pin's span is the TopMetal2 across its label, where it runs out to
    # the core's right edge, which is the top cell's.
    layout_unit = core.layout().dbu
    metal = db.Region(core.begin_shapes_rec(core.layout().find_layer(*kit.LAYERS["TopMetal2"]))).merged()
    edge = core.dbbox().right + core_x
    for net, point in sorted(core_pins(core), key=lambda pin: -pin[1].y):
        kit.label(top, "TopMetal2", net, point.x + core_x, point.y + core_y)
        x = round(point.x / layout_unit)
        cut = metal & db.Region(db.Box(x - 1, core.bbox().bottom, x + 1, core.bbox().top))
        spans = [piece.bbox() for piece in cut.each() if piece.bbox().bottom <= point.y / layout_unit <= piece.bbox().top]
        if len(spans) != 1:
            kit.fail(f"top: {len(spans)} TopMetal2 spans under the {net} pin label of the core, not one")
        print(f"top: pin {net} on TopMetal2 at the right edge x = {edge:.2f} um, "
              f"y {spans[0].bottom * layout_unit + core_y:.2f} to {spans[0].top * layout_unit + core_y:.2f} um", flush=True)
    for net in DRIVER_PORTS:
        if net not in driver_labels:
            kit.fail(f"top: {net} is not labelled on Metal3 in ottis_drv")
        point = driver_labels[net]
        kit.label(top, "Metal3", net, point.x, point.y)

    layout.write(str(OUTPUT))
    box = top.dbbox()
    print(f"top: wrote {OUTPUT}, {box.width():.1f} x {box.height():.1f} um", flush=True)

    # picture the top cell
    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(str(OUTPUT))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PICTURE), 900, 650)
    print(f"top: wrote {PICTURE}", flush=True)


main()
