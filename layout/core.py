"""ottis_core layout"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(os.environ.get("OTTIS_ROOT", Path.cwd()))
sys.path.insert(0, str(ROOT / "layout"))

import kit  # noqa: E402

SCHEMATIC = ROOT / "ip" / "ottis_core.spice"
OUTPUT = ROOT / "build" / "gds" / "ottis_core.gds"

# column from bottom to top: (switch, net of its lower bus, net of its upper bus)
COLUMN = [
    ("M_STX2", "VSS", "mid_stx"),
    ("M_STX1", "mid_stx", "TX"),
    ("M_TX", "TX", "ANT"),
    ("M_RX1", "ANT", "mid_rx"),
    ("M_RX2", "mid_rx", "RX"),
    ("M_SRX", "RX", "VSS"),
]
SUFFIX = {"M_STX2": "STX2", "M_STX1": "STX1", "M_TX": "TX", "M_RX1": "RX1", "M_RX2": "RX2", "M_SRX": "SRX"}

# balance capacitors: name, the switch they sit beside
CAPACITORS = [("CB_STX2", "M_STX2"), ("CB_STX1", "M_STX1"), ("CB_RX", "M_RX1")]

# bias resistors of the RF nodes, by bus net
BIAS = {"ANT": "RD_ANT", "TX": "RD_TX", "RX": "RD_RX", "mid_rx": "RD_MIDRX", "mid_stx": "RD_MIDSTX"}

# rails on the left edge, from the inside out
RAILS = ["VSS", "VDD", "GTX", "GRX", "GSTX", "GSRX"]
RF_PORTS = ["ANT", "TX", "RX"]

# pitches and margins (um)
ROW_PITCH = 12.0          # isolbox of 9 um plus 3 um between boxes (NBL.b 1.5 um)
ISOLBOX_BELOW_HV = 2.0    # isolbox edge below an hv active
ISOLBOX_BELOW_LV = 1.64   # isolbox edge below an lv active (nmosi.b 1.24 + 0.4)
RING_CONTACT_PITCH = 9.0  # well ring contacts, within 6 um of every ring point (LU.d)
BUS_GAP = 0.5             # bus edge to the active of the other net
RESISTOR_GAP = 2.0        # isolbox edge to the resistor heads
RAIL_WIDTH = 1.0
RAIL_PITCH = 2.0
LINE = 0.26               # Metal1 line width of the bias wiring
STRIP = 0.25              # finger Metal1 and Metal2 strip width
END_VIAS = 3              # Via1 cuts at the bus end of each finger
END_LENGTH = 0.1 + END_VIAS * 0.41 + 0.05  # Metal2 over the active at that end
STRAP = 1.8               # height of a capacitor strap into its bus
PORT_SPACE = 5.0          # TopMetal2 space between pins (TM2.bR for lines over 5 um wide)
GROUND_WIDTH = 6.0        # inner ground pin, as wide as a signal pin
SIGNAL_JOG = 6.0          # width of a signal's jog at the fan
SPINE_WIDTH = 4.0         # TopMetal1 spine joining the grounds, 60 mA at 15 mA/um
PIN_LENGTH = 4.0          # pin length right of the spine


def read_schematic(path):
    """Instances of the ottis_core subcircuit: name -> (nets, model, parameters)."""
    if not path.is_file():
        kit.fail(f"core: schematic {path} is missing")
    devices = {}
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "ottis_core":
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X"):
            continue
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0][1:].upper()] = (plain[:-1], plain[-1], parameters)
    if not devices:
        kit.fail(f"core: no devices found in {path}")
    return devices


def microns(text):
    """Value of a size such as '5.1u' in um."""
    match = re.fullmatch(r"([0-9.eE+-]+)u", text)
    if not match:
        kit.fail(f"core: size {text} is not in um")
    return float(match.group(1))


class Core:
    """Drawing state of the core cell."""

    def __init__(self):
        self.schematic = read_schematic(SCHEMATIC)
        self.layout = kit.new_layout()
        self.top = self.layout.create_cell("ottis_core")
        self.row_y = {}
        self.bus_band = {}
        self.iso_half = max(microns(self.schematic["D_" + SUFFIX[name]][2]["w"]) / 2 for name, _, _ in COLUMN)
        self.resistor_right = -self.iso_half - RESISTOR_GAP
        self.rail_x = {}
        longest = max(microns(parameters["l"]) for nets, model, parameters in self.schematic.values()
                      if model == "rhigh")
        first_rail = self.resistor_right - 0.45 - longest - 0.45 - 1.5
        for index, rail in enumerate(RAILS):
            right = first_rail - index * RAIL_PITCH
            self.rail_x[rail] = (right - RAIL_WIDTH, right)

    def draw_resistor(self, name, y, right_end):
        """Place an rhigh PCell along x with its body ending at right_end; returns its head pads."""
        nets, model, parameters = self.schematic[name]
        length = microns(parameters["l"])
        cell = kit.pcell(self.layout, "rhigh", {"w": parameters["w"], "l": parameters["l"], "b": "0"})
        body = kit.bounds(cell, "GatPoly", 90)
        # turned by 90 degrees the body runs along x
        x = right_end - body.right
        y_place = y - (body.bottom + body.top) / 2
        kit.place(self.top, cell, x, y_place, 90)
        pads = sorted(kit.shapes_of(cell, "Metal1", 90, x, y_place), key=lambda shape: shape.bbox().left)
        left, right = pads[0].bbox(), pads[-1].bbox()
        if len(pads) != 2 or right.left - left.right < length - 0.01:
            kit.fail(f"core: {name} heads are not where expected")
        return left, right

    def draw_switch(self, name, y0):
        """Draw one switch in its isolbox with its gate, body and well wiring; returns finger strips."""
        suffix = SUFFIX[name]
        nets, model, parameters = self.schematic[name]
        high_voltage = model == "sg13_hv_nmos"
        pcell_name = "nmosHV" if high_voltage else "nmos"
        cell = kit.pcell(self.layout, pcell_name,
                         {"w": parameters["w"], "l": parameters["l"], "ng": parameters["ng"]})
        active = kit.bounds(cell, "Activ")
        x = -(active.left + active.right) / 2
        y = y0 - active.bottom
        kit.place(self.top, cell, x, y)
        active = kit.bounds(cell, "Activ", 0, x, y)
        gates = kit.bounds(cell, "GatPoly", 0, x, y)

        # isolbox around the device
        isolbox_parameters = self.schematic["D_" + suffix][2]
        box_width = microns(isolbox_parameters["w"])
        box_height = microns(isolbox_parameters["l"])
        isolbox = kit.pcell(self.layout, "isolbox", {"w": isolbox_parameters["w"], "l": isolbox_parameters["l"]})
        well = kit.bounds(isolbox, "NWell", 90)
        below = ISOLBOX_BELOW_HV if high_voltage else ISOLBOX_BELOW_LV
        x_box = -box_width / 2 - well.left
        y_box = y0 - below - well.bottom
        kit.place(self.top, isolbox, x_box, y_box, 90)
        outer = kit.bounds(isolbox, "NWell", 90, x_box, y_box)
        if abs(outer.width() - box_width) > 0.01 or abs(outer.height() - box_height) > 0.01:
            kit.fail(f"core: isolbox of {name} is {outer.width()} x {outer.height()} um")
        hole_left = outer.left + 1.05

        # widen the finger Metal1 for its Via1 cuts
        strips = sorted(kit.shapes_of(cell, "Metal1", 0, x, y), key=lambda shape: shape.bbox().center().x)
        finger = microns(parameters["w"]) / int(parameters["ng"])
        centers = [strip.bbox().center().x for strip in strips if strip.bbox().height() > 0.8 * finger]
        if len(centers) != int(parameters["ng"]) + 1:
            kit.fail(f"core: {name} has {len(centers)} finger strips")
        # Each finger rises to Metal2 only at the end that faces its bus, so source and drain
        # strips on Metal2 never run side by side over the active (their coupling bypassed the off stacks).
        for index, center in enumerate(centers):
            kit.rect(self.top, "Metal1", center - STRIP / 2, active.bottom, center + STRIP / 2, active.top)
            for via in range(max(1, min(END_VIAS, int((finger - 0.2 + 0.22) // 0.41)))):
                if index % 2 == 0:
                    via_y = active.top - 0.1 - 0.19 - via * 0.41
                else:
                    via_y = active.bottom + 0.1 + via * 0.41
                kit.rect(self.top, "Via1", center - 0.095, via_y, center + 0.095, via_y + 0.19)

        # join the gates below the active and contact them at the left end
        gate_reach = 0.85 if high_voltage else 0.55
        bar_left = active.left - gate_reach
        kit.rect(self.top, "GatPoly", bar_left, active.bottom - 0.55, gates.right, active.bottom - 0.18)
        gate_y = active.bottom - 0.365
        kit.rect(self.top, "Cont", bar_left + 0.07, gate_y - 0.08, bar_left + 0.23, gate_y + 0.08)
        kit.rect(self.top, "Metal1", bar_left + 0.02, gate_y - 0.13, bar_left + 0.28, gate_y + 0.13)

        # body taps: at both ends of an hv device; above an lv device, whose isolbox
        # leaves too little room at the ends for nBuLay's 1.24 um enclosure (nmosi.b)
        if high_voltage:
            for side in (-1, 1):
                edge = active.left - 0.55 if side < 0 else active.right + 0.55
                kit.tap(self.top, "p", edge - 0.36 if side < 0 else edge, active.bottom + 1.0,
                        edge if side < 0 else edge + 0.36, active.top - 1.0)
            body_y = active.bottom + 2.5
            body_start = active.left - 0.57
            well_y = active.bottom + 4.4
        else:
            # the tap keeps 0.3 um of pSD from the gates (pSD.f)
            kit.tap(self.top, "p", active.left, active.top + 0.35, active.right, active.top + 0.65)
            body_y = active.top + 0.5
            body_start = active.left + 0.3
            well_y = active.bottom + 1.5

        # well contacts on the ring: one pad on the left side, pairs along the top and bottom
        ring_x = hole_left - 0.525
        for index in range(3):
            contact_y = well_y - 0.44 + index * 0.36
            kit.rect(self.top, "Cont", ring_x - 0.08, contact_y, ring_x + 0.08, contact_y + 0.16)
        kit.rect(self.top, "Metal1", ring_x - 0.13, well_y - 0.49, ring_x + 0.13, well_y + 0.49)
        count = int((outer.width() - 2.0) // RING_CONTACT_PITCH) + 2
        step = (outer.width() - 2.0) / (count - 1)
        for index in range(count):
            x_contact = outer.left + 1.0 + index * step
            for y_ring in (outer.bottom + 0.525, outer.top - 0.525):
                for offset in (-0.25, 0.09):
                    kit.rect(self.top, "Cont", x_contact + offset, y_ring - 0.08, x_contact + offset + 0.16,
                             y_ring + 0.08)
                kit.rect(self.top, "Metal1", x_contact - 0.3, y_ring - 0.13, x_contact + 0.3, y_ring + 0.13)

        # gate, body and well resistors on the left, wired to the rails
        for kind, y_line, start in (("RG", gate_y, bar_left + 0.28), ("RB", body_y, body_start),
                                    ("RW", well_y, ring_x + 0.13)):
            resistor = f"{kind}_{suffix}"
            left, right = self.draw_resistor(resistor, y_line, self.resistor_right - 0.45)
            kit.rect(self.top, "Metal1", right.left + 0.05, y_line - LINE / 2, start, y_line + LINE / 2)
            rail = [net for net in self.schematic[resistor][0][:2] if net in RAILS][0]
            self.wire_to_rail(left, y_line, rail)

        self.row_y[name] = (active.left, active.right, active.bottom, active.top)
        return centers

    def wire_to_rail(self, pad, y_line, rail, vias=True):
        """Run a Metal1 line from a resistor head to a left rail and drop vias there."""
        x1, x2 = self.rail_x[rail]
        center = (x1 + x2) / 2
        kit.rect(self.top, "Metal1", center - 0.2, y_line - LINE / 2, pad.right - 0.05, y_line + LINE / 2)
        if not vias:
            return
        kit.rect(self.top, "Via1", center - 0.095, y_line - 0.095, center + 0.095, y_line + 0.095)
        kit.rect(self.top, "Metal2", center - 0.3, y_line - 0.3, center + 0.3, y_line + 0.3)
        kit.rect(self.top, "Via2", center - 0.095, y_line - 0.095, center + 0.095, y_line + 0.095)

    def draw(self):
        """Draw the whole core."""
        strips = {}
        for index, (name, lower, upper) in enumerate(COLUMN):
            strips[name] = self.draw_switch(name, index * ROW_PITCH)

        # buses between the rows: lower net of row 0, then each row's upper net
        buses = [(COLUMN[0][1], None, COLUMN[0][0])]
        for index, (name, lower, upper) in enumerate(COLUMN):
            following = COLUMN[index + 1][0] if index + 1 < len(COLUMN) else None
            buses.append((upper, name, following))
        self.bus_right = {}
        for net, below, above in buses:
            self.draw_bus(net, below, above, strips)
        self.draw_capacitors()
        self.draw_rails()
        self.draw_ports()

    def draw_bus(self, net, below, above, strips):
        """Draw one RF bus with the finger strips of the devices below and above it."""
        if below is not None:
            bottom = self.row_y[below][3] + BUS_GAP
        else:
            bottom = self.row_y[above][2] - ROW_PITCH + ROW_PITCH / 2 - 1.0
        if above is not None:
            top = self.row_y[above][2] - BUS_GAP
        else:
            top = bottom + ROW_PITCH / 2
        lefts = [self.row_y[name][0] for name in (below, above) if name]
        rights = [self.row_y[name][1] for name in (below, above) if name]
        left, right = min(lefts) - 0.3, max(rights) + 0.3
        kit.via_stack(self.top, "Metal2", "TopMetal2", left, bottom, right, top)
        self.bus_band[net if net != "VSS" else f"VSS_{'low' if below is None else 'high'}"] = (left, bottom, right, top)

        # source fingers of the device below rise into the bus; drain fingers of the device above drop
        if below is not None:
            for center in strips[below][0::2]:
                kit.rect(self.top, "Metal2", center - STRIP / 2, self.row_y[below][3] - END_LENGTH,
                         center + STRIP / 2, bottom + 0.1)
        if above is not None:
            for center in strips[above][1::2]:
                kit.rect(self.top, "Metal2", center - STRIP / 2, top - 0.1, center + STRIP / 2,
                         self.row_y[above][2] + END_LENGTH)

        # bias resistor of the RF node on the left, or the VSS bus out to its rail
        middle = (bottom + top) / 2
        if net in BIAS:
            resistor = BIAS[net]
            left_pad, right_pad = self.draw_resistor(resistor, middle, self.resistor_right - 0.45)
            kit.rect(self.top, "Metal2", right_pad.left, middle - 0.3, left, middle + 0.3)
            center = (right_pad.left + right_pad.right) / 2
            kit.rect(self.top, "Via1", center - 0.095, middle - 0.095, center + 0.095, middle + 0.095)
            # the substrate tie under the rail at this level carries the vias
            self.wire_to_rail(left_pad, middle, "VSS", vias=False)
        elif net == "VSS":
            x1, x2 = self.rail_x["VSS"]
            kit.rect(self.top, "Metal3", x1, middle - 1.5, left + 1.0, middle + 1.5)

    def draw_capacitors(self):
        """Place the balance capacitors right of their switches and strap their plates."""
        mim_left = self.iso_half + 2.5
        self.right_edge = mim_left
        for name, switch in CAPACITORS:
            nets, model, parameters = self.schematic[name]
            top_net, bottom_net = nets[0], nets[1]
            size = microns(parameters["w"])
            cell = kit.pcell(self.layout, "cmim", {"w": parameters["w"], "l": parameters["l"]})
            left, right, bottom, top = self.row_y[switch]
            center_y = (bottom + top) / 2
            mim = kit.bounds(cell, "MIM")
            x = mim_left - mim.left
            y = center_y - size / 2 - mim.bottom
            kit.place(self.top, cell, x, y)
            mim = kit.bounds(cell, "MIM", 0, x, y)
            plate = kit.bounds(cell, "Metal5", 0, x, y)
            self.right_edge = max(self.right_edge, plate.right + 2.0)
            lower, upper = self.neighbour_buses(switch)
            for net, layer in ((top_net, "TopMetal1"), (bottom_net, "Metal5")):
                key = lower if self.band_net(lower) == net else upper
                if self.band_net(key) != net:
                    kit.fail(f"core: {name} plate {net} has no neighbouring bus")
                x1, y1, x2, y2 = self.bus_band[key]
                # strap only the near 2 um of the bus, so straps of neighbouring caps stay apart
                if key == upper:
                    stripe = (y1, y1 + STRAP)
                else:
                    stripe = (y2 - STRAP, y2)
                if layer == "Metal5":
                    kit.rect(self.top, "Metal5", x2 - 0.5, stripe[0], plate.right, stripe[1])
                else:
                    # cover the MIM with 0.65 um to spare, as TopMetal1 keeps 0.6 um from a MIM edge (MIM.e)
                    kit.rect(self.top, "TopMetal1", x2 - 0.5, stripe[0], mim.left, stripe[1])
                    kit.rect(self.top, "TopMetal1", mim.left - 0.65, min(stripe[0], mim.bottom - 0.65),
                             mim.right + 0.65, max(stripe[1], mim.top + 0.65))

    def neighbour_buses(self, switch):
        """Band keys of the buses below and above a switch."""
        index = [name for name, _, _ in COLUMN].index(switch)
        lower = COLUMN[index][1]
        upper = COLUMN[index][2]
        lower_key = "VSS_low" if lower == "VSS" else lower
        upper_key = "VSS_high" if upper == "VSS" else upper
        return lower_key, upper_key

    @staticmethod
    def band_net(key):
        """Net of a bus band key."""
        return "VSS" if key.startswith("VSS") else key

    def draw_rails(self):
        """Draw the left rails, the substrate ties under VSS and the port labels."""
        low = self.bus_band["VSS_low"]
        high = self.bus_band["VSS_high"]
        for rail, (x1, x2) in self.rail_x.items():
            kit.rect(self.top, "Metal3", x1, low[1], x2, high[3])
            kit.label(self.top, "Metal3", rail, (x1 + x2) / 2, high[3] - 0.5)
        # substrate ties under the VSS rail, level with each bus
        x1, x2 = self.rail_x["VSS"]
        for key, (left, bottom, right, top) in self.bus_band.items():
            middle = (bottom + top) / 2
            kit.tap(self.top, "p", x1 + 0.1, middle - 0.65, x2 - 0.1, middle + 0.65)
            kit.via_stack(self.top, "Metal1", "Metal3", x1 + 0.1, middle - 0.63, x2 - 0.1, middle + 0.63)

    def draw_ports(self):
        """Fan ANT, TX and RX out to the right edge between ground pins on TopMetal2 and label them.

        From the bottom the pins read ground, TX, ground, ANT, ground, RX, ground. The outer
        grounds are the VSS buses that the shunts' sources rise into, run straight out on
        TopMetal2; the inner grounds join them through a TopMetal1 spine under the pins.
        """
        fan = self.right_edge
        spine_left = fan + SIGNAL_JOG + PORT_SPACE + 1.0
        edge = spine_left + SPINE_WIDTH + PIN_LENGTH
        low = self.bus_band["VSS_low"]
        high = self.bus_band["VSS_high"]

        # place the signal pins from the top down, each below the one above
        pins = {}
        ceiling = high[1] - PORT_SPACE
        for net in sorted(RF_PORTS, key=lambda name: -self.bus_band[name][1]):
            x1, y1, x2, y2 = self.bus_band[net]
            top = min(y2, ceiling)
            pins[net] = (top - (y2 - y1), top)
            ceiling = top - (y2 - y1) - 2 * PORT_SPACE - GROUND_WIDTH
        lowest = min(pins.values())
        if lowest[0] - low[3] < PORT_SPACE:
            kit.fail("core: the port pins do not fit between the VSS buses")

        # run each signal out, with a jog at the fan where its pin moved
        for net, (pin_bottom, pin_top) in pins.items():
            x1, y1, x2, y2 = self.bus_band[net]
            if abs(pin_bottom - y1) < 0.001:
                kit.rect(self.top, "TopMetal2", x2 - 0.5, y1, edge, y2)
            else:
                kit.rect(self.top, "TopMetal2", x2 - 0.5, y1, fan + SIGNAL_JOG, y2)
                kit.rect(self.top, "TopMetal2", fan, min(y1, pin_bottom), fan + SIGNAL_JOG, max(y2, pin_top))
                kit.rect(self.top, "TopMetal2", fan, pin_bottom, edge, pin_top)
            kit.label(self.top, "TopMetal2", net, edge - 1.0, (pin_bottom + pin_top) / 2)
            print(f"core: pin {net} at y {pin_bottom:.2f} to {pin_top:.2f} um", flush=True)

        # outer grounds: the VSS buses straight out
        grounds = []
        for x1, y1, x2, y2 in (low, high):
            kit.rect(self.top, "TopMetal2", x2 - 0.5, y1, edge, y2)
            grounds.append((y1, y2))
        # inner grounds: centred in the gaps between signal pins
        ordered = sorted(pins.values())
        for (below_bottom, below_top), (above_bottom, above_top) in zip(ordered, ordered[1:]):
            gap = above_bottom - below_top
            if gap - 2 * PORT_SPACE < GROUND_WIDTH - 0.001:
                kit.fail("core: no room for a ground pin between two signal pins")
            kit.rect(self.top, "TopMetal2", spine_left - 1.0, below_top + PORT_SPACE, edge, above_bottom - PORT_SPACE)
            grounds.append((below_top + PORT_SPACE, above_bottom - PORT_SPACE))

        # spine on TopMetal1 under every ground pin
        kit.rect(self.top, "TopMetal1", spine_left, low[1], spine_left + SPINE_WIDTH, high[3])
        for y1, y2 in grounds:
            kit.via_array(self.top, "TopVia2", spine_left, y1, spine_left + SPINE_WIDTH, y2)
            kit.label(self.top, "TopMetal2", "VSS", edge - 1.0, (y1 + y2) / 2)
        print(f"core: {len(grounds)} ground pins, right edge at x = {edge:.2f} um", flush=True)

    def write(self):
        """Write the GDS."""
        OUTPUT.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(OUTPUT))
        box = self.top.dbbox()
        print(f"core: wrote {OUTPUT} ({box.width():.1f} x {box.height():.1f} um)")


core = Core()
core.draw()
core.write()
