"""Small isolated-well test cell"""

# Draws one sg13_lv_nmos in an isolbox, its well tied to the substrate through
# an rhigh, with gate, body, well and substrate labelled on Metal1, for the match tests of layout/extract.py. Run it under
# klayout -zz with KLAYOUT_PATH at the kit; OTTIS_VARIANT picks the drawing:
#   good      2 fingers of 1 um, the well's ring contacted on its NWell
#   finger    1 finger of 2 um: the same W, one gate missing
#   ring      the W contact on an NWell patch beside the well, the ring left bare

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))

import kit  # noqa: E402

VARIANT = os.environ.get("OTTIS_VARIANT", "good")
OUTPUT = Path(os.environ.get("OTTIS_OUTPUT", "well_cell.gds"))
FINGERS = {"good": 2, "finger": 1, "ring": 2}
BOX = "9u"                # isolbox sides, as in well_cell.spice
STRIP = 0.25              # finger Metal1 width for Via1 cuts


def main():
    if VARIANT not in FINGERS:
        kit.fail(f"well_cell: unknown variant {VARIANT}")
    layout = kit.new_layout()
    top = layout.create_cell("well_cell")

    # transistor in the middle of the box
    device = kit.pcell(layout, "nmos", {"w": "2u", "l": "0.13u", "ng": str(FINGERS[VARIANT])})
    active = kit.bounds(device, "Activ")
    x = -(active.left + active.right) / 2
    y = -(active.bottom + active.top) / 2
    kit.place(top, device, x, y)
    active = kit.bounds(device, "Activ", 0, x, y)
    gates = kit.bounds(device, "GatPoly", 0, x, y)

    # isolbox centred on the device
    isolbox = kit.pcell(layout, "isolbox", {"w": BOX, "l": BOX})
    well = kit.bounds(isolbox, "NWell")
    x_box = -(well.left + well.right) / 2
    y_box = -(well.bottom + well.top) / 2
    kit.place(top, isolbox, x_box, y_box)
    outer = kit.bounds(isolbox, "NWell", 0, x_box, y_box)

    # label drain, join and label the sources on Metal2
    strips = sorted(kit.shapes_of(device, "Metal1", 0, x, y), key=lambda shape: shape.bbox().center().x)
    centers = [strip.bbox().center().x for strip in strips if strip.bbox().height() > 0.5]
    if len(centers) != FINGERS[VARIANT] + 1:
        kit.fail(f"well_cell: {len(centers)} finger strips")
    middle = (active.bottom + active.top) / 2
    for index, center in enumerate(centers):
        kit.rect(top, "Metal1", center - STRIP / 2, active.bottom, center + STRIP / 2, active.top)
        if index % 2 == 0:
            kit.rect(top, "Via1", center - 0.095, middle - 0.095, center + 0.095, middle + 0.095)
    kit.rect(top, "Metal2", centers[0] - 0.15, middle - 0.15, centers[-1 if len(centers) % 2 else -2] + 0.15,
             middle + 0.15)
    kit.label(top, "Metal1", "S", centers[0], middle)
    kit.label(top, "Metal1", "D", centers[1], active.bottom + 0.2)

    # gate bar below the active, contacted at its left end
    bar_left = active.left - 0.55
    kit.rect(top, "GatPoly", bar_left, active.bottom - 0.55, gates.right, active.bottom - 0.18)
    gate_y = active.bottom - 0.365
    kit.rect(top, "Cont", bar_left + 0.07, gate_y - 0.08, bar_left + 0.23, gate_y + 0.08)
    kit.rect(top, "Metal1", bar_left + 0.02, gate_y - 0.13, bar_left + 0.28, gate_y + 0.13)
    kit.label(top, "Metal1", "G", bar_left + 0.15, gate_y)

    # body tap above the active, clear of the gates by 0.3 um (pSD.f)
    kit.tap(top, "p", active.left, active.top + 0.35, active.right, active.top + 0.65)
    kit.label(top, "Metal1", "B", (active.left + active.right) / 2, active.top + 0.5)

    # well resistor left of the box, body along x; the deck keeps a net only where a device sits on it
    resistor = kit.pcell(layout, "rhigh", {"w": "0.5u", "l": "2u", "b": "0"})
    body = kit.bounds(resistor, "GatPoly", 90)
    x_resistor = outer.left - 2.0 - body.right
    y_resistor = -(body.bottom + body.top) / 2
    kit.place(top, resistor, x_resistor, y_resistor, 90)
    pads = sorted(kit.shapes_of(resistor, "Metal1", 90, x_resistor, y_resistor), key=lambda shape: shape.bbox().left)
    left_pad, right_pad = pads[0].bbox(), pads[-1].bbox()

    # well contact: on the ring, or beside the well on an NWell of its own
    ring_x = outer.left + 0.525
    if VARIANT != "ring":
        for index in range(3):
            contact_y = -0.44 + index * 0.36
            kit.rect(top, "Cont", ring_x - 0.08, contact_y, ring_x + 0.08, contact_y + 0.16)
        kit.rect(top, "Metal1", ring_x - 0.13, -0.49, ring_x + 0.13, 0.49)
        kit.rect(top, "Metal1", right_pad.left + 0.05, -0.13, ring_x, 0.13)
        kit.label(top, "Metal1", "W", ring_x, 0.0)
    else:
        patch_x = (right_pad.left + right_pad.right) / 2
        kit.rect(top, "NWell", patch_x - 1.5, 3.0, patch_x + 1.5, 6.0)
        kit.tap(top, "n", patch_x - 0.5, 4.0, patch_x + 0.5, 5.0)
        kit.rect(top, "Metal1", patch_x - 0.13, 0.0, patch_x + 0.13, 4.5)
        kit.label(top, "Metal1", "W", patch_x, 4.5)

    # substrate tie left of the resistor, wired to its far head
    tie_right = left_pad.left - 1.0
    kit.tap(top, "p", tie_right - 1.0, -0.5, tie_right, 0.5)
    kit.rect(top, "Metal1", tie_right - 0.5, -0.13, left_pad.right - 0.05, 0.13)
    kit.label(top, "Metal1", "VSS", tie_right - 0.5, 0.0)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"well_cell: wrote {OUTPUT} ({VARIANT})", flush=True)


main()
