"""ottis_drv layout"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(os.environ.get("OTTIS_ROOT", Path.cwd()))
sys.path.insert(0, str(ROOT / "layout"))

import kit  # noqa: E402

NETLISTS = ["ottis_drv", "ottis_ctrl", "ottis_ls", "ottis_sense", "ottis_vgh"]
OUTPUT = ROOT / "build" / "gds" / "ottis_drv.gds"
TOP = "ottis_drv"

# ports: the right edge (to the core), then the bottom edge
RIGHT_PORTS = ["GSRX", "GSTX", "GRX", "GTX", "VDD", "VSS"]
BOTTOM_PORTS = ["TXEN", "RXEN", "VDDH"]

# rows from bottom to top: (name, model, well net or None)
ROWS = [
    ("lv_n", "sg13_lv_nmos", None),
    ("lv_p", "sg13_lv_pmos", "VDD"),
    ("res", "rhigh", None),
    ("hv_n", "sg13_hv_nmos", None),
    ("hv_p", "sg13_hv_pmos", "VGH"),
    ("hv_pv", "sg13_hv_pmos", "VDDH"),
    ("hv_pd", "sg13_hv_pmos", "VDD"),
]
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}

# level shifter order in its rows; each pair's second device is the mirror image
# of its first about the axis between them
SHIFTER_ORDER = ["XMK", "XMX3", "XMX4", "XMD", "XMCA", "XMN1", "XMN2", "XMCB", "XMI1N", "XMI2N",
                 "XMX1", "XMX2", "XMPA1", "XMP1", "XMP2", "XMPA2", "XMI1P", "XMI2P"]
MIRRORED = {"XMCB", "XMN2", "XMP2", "XMPA2"}

# pitches and margins (um)
TRACK_PITCH = 0.8         # Metal2 tracks and Metal3 spines, 0.3 um wide
TRACK_WIDTH = 0.3
PAD = 0.29                # Metal1 landing of a Via1 (0.19 + 2 x 0.05)
DEVICE_GAP = 1.2          # between the Activ and poly of neighbouring devices
TAP_GAP = 1.0             # between a tap and a device
TAP_EVERY = 10.0          # most device width between taps (LU.a and LU.b ask for 20 um)
LONG = 5.0                # channel length of a device that gets taps on both sides
CHANNEL_MARGIN = 0.8      # between a channel's outer track and the devices
ROW_GAP = 2.5             # between one row's gate channel and the next row's tracks
WELL_MARGIN = 0.7         # NWell beyond a PMOS or tap Activ
HV_MARGIN = 0.9           # ThickGateOx beyond the hv rows
CAP_STRAP = 2.5           # TopMetal1 strap beyond a MIM's Metal5 plate to its TopVia1
CAP_GAP = 3.2             # between a strap and the next MIM's TopMetal1 (TM1.b 1.64 um)
GATE_RISE = 0.45          # poly from a finger's top to its contact bar
BAR = 0.36                # poly contact bar height and least width


def microns(text):
    """Value of a SPICE length such as 2u or 500n, in um."""
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unp]?)", text.strip().lower())
    if not match:
        kit.fail(f"drivers: cannot read the size '{text}'")
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "": 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def read_subcircuits():
    """Ports and element lines of each subcircuit in the netlists."""
    subcircuits = {}
    for name in NETLISTS:
        current = None
        for line in (ROOT / "ip" / f"{name}.spice").read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                subcircuits[current] = {"ports": words[2:], "elements": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current:
                subcircuits[current]["elements"].append(words)
    return subcircuits


def flatten(subcircuits, name, nets, prefix, devices):
    """Flat devices of a subcircuit: (name, model, nets, parameters); internal nets get the path."""
    local = dict(zip(subcircuits[name]["ports"], nets))
    for words in subcircuits[name]["elements"]:
        positional = [word for word in words if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        model = positional[-1]
        pins = [local.get(net, f"{prefix}{net}") for net in positional[1:-1]]
        if model in subcircuits:
            flatten(subcircuits, model, pins, f"{prefix}{positional[0]}/", devices)
        elif model == "cparasitic":
            kit.fail(f"drivers: {prefix}{positional[0]} is an estimated wire load; a drawn cell has none")
        else:
            devices.append((f"{prefix}{positional[0]}", model, pins, parameters))
    return devices


class Drivers:
    """The drawing, its channels and spines."""

    def __init__(self, offsets=None):
        # x offset of each row (and of the capacitors, key "caps") that lines up its right end
        self.offsets = offsets or {}
        self.track_ends = {}
        self.layout = kit.new_layout()
        self.top = self.layout.create_cell(TOP)
        subcircuits = read_subcircuits()
        ports = subcircuits[TOP]["ports"]
        self.devices = flatten(subcircuits, TOP, ports, "", [])
        self.ports = ports
        # channel taps: (channel key, x, net); channel key -> track y by net
        self.terminals = []
        self.channels = {}
        self.cap_links = []
        print(f"drivers: {len(self.devices)} devices from {', '.join(NETLISTS)}")

    # rows

    def row_members(self, row, model, well):
        """Devices of one row: each block in netlist order, a level shifter's pairs side by side."""
        members = []
        for name, kind, pins, parameters in self.devices:
            if kind != model:
                continue
            if kind == "sg13_hv_pmos" and pins[3] != well:
                continue
            members.append((name, kind, pins, parameters))
        block = [name.split("/")[0] for name, _, _, _ in self.devices]
        rank = {name: index for index, name in enumerate(SHIFTER_ORDER)}
        return sorted(members, key=lambda member: (block.index(member[0].split("/")[0]),
                                                   rank.get(member[0].split("/")[-1], -1)))

    def draw(self):
        y = 0.0
        self.row_spans = {}
        self.row_bases = {}
        for row, model, well in ROWS:
            members = self.row_members(row, model, well)
            if members:
                self.row_bases[row] = y
                y = self.draw_row(row, model, well, members, y) + ROW_GAP
        # the capacitors fill the room left of the shorter lv rows, or lie below the rows
        lv_rows = [row for row in self.row_spans if not self.row_spans[row][4].startswith("sg13_hv")]
        void_right = min(self.row_spans[row][0] for row in lv_rows) - 2.0
        void_top = min(self.row_bases[row] for row in self.row_spans if row not in lv_rows) - 1.0
        self.draw_capacitors(void_right, void_top)
        self.draw_spines()
        self.draw_wells()

    def place_device(self, name, model, pins, parameters, x, y):
        """Place one MOS at x (left of its Activ) with its Activ bottom at y; returns its right edge."""
        fingers = int(parameters.get("ng", "1"))
        cell = kit.pcell(self.layout, PCELLS[model], {"w": parameters["w"], "l": parameters["l"], "ng": str(fingers)})
        activ = kit.bounds(cell, "Activ")
        dx, dy = x - activ.left, y - activ.bottom
        mirrored = name.split("/")[-1] in MIRRORED
        if mirrored:
            # turn by 180 degrees and flip about x: a mirror image about the vertical axis
            dx = x + activ.right
            trans = kit.db.DCplxTrans(1.0, 180, True, kit.db.DVector(kit.snap(dx), kit.snap(dy)))
            self.top.insert(kit.db.DCellInstArray(cell.cell_index(), trans))
        else:
            kit.place(self.top, cell, dx, dy)
        drain, gate, source, _ = pins

        def placed(layer_name):
            """Boxes of one of the PCell's layers, as placed."""
            layer_index = kit.layer(self.layout, layer_name)
            region = kit.db.Region(cell.begin_shapes_rec(layer_index))
            region.merge()
            if mirrored:
                return [polygon.bbox().to_dtype(self.layout.dbu).transformed(trans) for polygon in region.each()]
            return [polygon.bbox().to_dtype(self.layout.dbu).moved(kit.snap(dx), kit.snap(dy))
                    for polygon in region.each()]

        activ = placed("Activ")[0]
        for extra in placed("Activ")[1:]:
            activ = activ + extra

        # sources and drains: Metal1 strips from the outside in, source first
        strips = sorted(placed("Metal1"), key=lambda box: box.left, reverse=mirrored)
        if len(strips) != fingers + 1:
            kit.fail(f"drivers: {name} has {len(strips)} strips for {fingers} fingers")
        for index, strip in enumerate(strips):
            net = source if index % 2 == 0 else drain
            self.terminals.append(("below", (strip.left + strip.right) / 2, net, strip.bottom, 0.16))

        # gates: raise every finger to one contact bar
        polys = sorted(placed("GatPoly"), key=lambda box: box.left)
        finger_top = max(poly.top for poly in polys)
        bar_bottom = activ.top + GATE_RISE
        left, right = polys[0].left, polys[-1].right
        middle = (left + right) / 2
        left, right = min(left, middle - BAR / 2), max(right, middle + BAR / 2)
        for poly in polys:
            kit.rect(self.top, "GatPoly", poly.left, finger_top - 0.05, poly.right, bar_bottom + 0.01)
        kit.rect(self.top, "GatPoly", left, bar_bottom, right, bar_bottom + BAR)
        centre_y = bar_bottom + BAR / 2
        kit.rect(self.top, "Cont", middle - 0.08, centre_y - 0.08, middle + 0.08, centre_y + 0.08)
        kit.rect(self.top, "Metal1", middle - 0.13, centre_y - 0.13, middle + 0.13, centre_y + 0.13)
        self.terminals.append(("above", middle, gate, centre_y, 0.26))
        return max(activ.right, right)

    def place_resistor(self, name, pins, parameters, x, y):
        """Place an rhigh lying along x, its body's left end at x and its bottom at y."""
        cell = kit.pcell(self.layout, "rhigh", {"w": parameters["w"], "l": parameters["l"], "b": parameters.get("b", "0")})
        body = kit.bounds(cell, "GatPoly", 90)
        dx, dy = x - body.left + 0.8, y - body.bottom
        kit.place(self.top, cell, dx, dy, 90)
        pads = sorted((box.bbox() for box in kit.shapes_of(cell, "Metal1", 90, dx, dy)), key=lambda box: box.left)
        if len(pads) != 2:
            kit.fail(f"drivers: {name} has {len(pads)} contact pads, not two")
        # rotated by 90 degrees the PCell's first pad (its bottom end) lies on the right
        for pad, net in ((pads[1], pins[0]), (pads[0], pins[1])):
            self.terminals.append(("below", (pad.left + pad.right) / 2, net, pad.bottom, pad.width()))
        return max(pad.right for pad in pads) + 0.8

    def place_tap(self, kind, net, x, y):
        """Place a 1 um ptap1 or ntap1 at x with its Activ bottom at y; returns its right edge."""
        cell = kit.pcell(self.layout, "ptap1" if kind == "p" else "ntap1", {"w": "1u", "l": "1u"})
        activ = kit.bounds(cell, "Activ")
        dx, dy = x - activ.left, y - activ.bottom
        kit.place(self.top, cell, dx, dy)
        self.terminals.append(("below", x + 0.5, net, y + 0.08, 0.5))
        return x + 1.0

    def draw_row(self, row, model, well, members, y):
        """Draw one row with its two channels; returns the top of its gate channel."""
        below = sorted({pins[2] for _, _, pins, _ in members} | {pins[0] for _, _, pins, _ in members} |
                       {pins[1] for _, _, pins, _ in members if model == "rhigh"})
        tap_net = well if well else "VSS"
        below = sorted(set(below) | {tap_net})
        above = sorted({pins[1] for _, _, pins, _ in members}) if model != "rhigh" else []
        below_tracks = {net: y + CHANNEL_MARGIN / 2 + index * TRACK_PITCH for index, net in enumerate(below)}
        device_y = y + len(below) * TRACK_PITCH + CHANNEL_MARGIN
        self.channels[(row, "below")] = below_tracks
        start = len(self.terminals)

        # devices left to right, a tap first and after every TAP_EVERY um
        x = self.offsets.get(row, 0.0)
        tap_kind = "n" if well else "p"
        x = self.place_tap(tap_kind, tap_net, x, device_y) + TAP_GAP
        since_tap = 0.0
        top = device_y
        spans = []
        for name, kind, pins, parameters in members:
            # a long device gets a tap on each side, so both its ends stay near one (LU.a, LU.b)
            if since_tap > 0 and microns(parameters["l"]) > LONG and name.split("/")[-1] not in MIRRORED:
                x = self.place_tap(tap_kind, tap_net, x - DEVICE_GAP + TAP_GAP, device_y) + TAP_GAP
                since_tap = 0.0
            if model == "rhigh":
                right = self.place_resistor(name, pins, parameters, x, device_y)
            else:
                right = self.place_device(name, kind, pins, parameters, x, device_y)
            spans.append((x, right))
            since_tap += right - x
            x = right + DEVICE_GAP
            pair_next = name.split("/")[-1] in {"XMCA", "XMN1", "XMPA1", "XMP1"}
            if (since_tap > TAP_EVERY or microns(parameters["l"]) > LONG) and not pair_next:
                x = self.place_tap(tap_kind, tap_net, x - DEVICE_GAP + TAP_GAP, device_y) + TAP_GAP
                since_tap = 0.0
        # close the row with a tap, unless the last device already got one: two taps
        # side by side leave a notch in nBuLay under NBL.b
        if since_tap > 0:
            self.place_tap(tap_kind, tap_net, x - DEVICE_GAP + TAP_GAP, device_y)
            right_edge = x - DEVICE_GAP + TAP_GAP + 1.0
        else:
            right_edge = x - TAP_GAP
        for kind_, tx, net, ty, width in self.terminals[start:]:
            if kind_ == "above":
                top = max(top, ty + 0.13)
            else:
                top = max(top, ty)
        activ_top = device_y + max(max((microns(p["w"]) / int(p.get("ng", "1")) if model != "rhigh" else microns(p["w"]))
                                       for _, _, _, p in members), 1.0)
        top = max(top, activ_top + 0.2)
        above_tracks = {net: top + CHANNEL_MARGIN + index * TRACK_PITCH for index, net in enumerate(above)}
        self.channels[(row, "above")] = above_tracks
        self.row_spans[row] = (self.offsets.get(row, 0.0), right_edge, device_y, top, model, well, spans, activ_top)

        # stubs from each terminal to its track
        for side, tx, net, ty, width in self.terminals[start:]:
            track = (below_tracks if side == "below" else above_tracks)[net]
            self.stub(tx, ty, track, width)
            self.track_ends.setdefault((row, side, net), []).append(tx)
        end = max(above_tracks.values(), default=top) + CHANNEL_MARGIN
        print(f"drivers: row {row}: {len(members)} devices, {right_edge:.1f} um long, "
              f"{len(below)} + {len(above)} tracks")
        return end

    def stub(self, x, y, track, width):
        """Metal1 from a terminal to its track, and a Via1 onto the track."""
        half = max(width, 0.16) / 2
        kit.rect(self.top, "Metal1", x - half, min(y, track), x + half, max(y, track))
        kit.rect(self.top, "Metal1", x - PAD / 2, track - PAD / 2, x + PAD / 2, track + PAD / 2)
        kit.rect(self.top, "Via1", x - 0.095, track - 0.095, x + 0.095, track + 0.095)

    # capacitors

    def draw_capacitors(self, void_right, void_top):
        """Place the MIMs on shelves from x = 0, inside the room given where they fit."""
        caps = []
        for name, model, pins, parameters in self.devices:
            if model == "cap_cmim":
                cell = kit.pcell(self.layout, "cmim", {"w": parameters["w"], "l": parameters["l"]})
                caps.append((name, pins, cell, kit.bounds(cell, "Metal5")))
        caps.sort(key=lambda cap: -cap[3].width())

        # shelves: each capacitor takes its plate, the strap to its top plate's via and a gap
        shelves, shelf, used = [], [], 0.0
        for cap in caps:
            width = cap[3].width() + CAP_STRAP + CAP_GAP
            if shelf and used + width > void_right:
                shelves.append((shelf, used))
                shelf, used = [], 0.0
            shelf.append(cap)
            used += width
        shelves.append((shelf, used))

        # stack the shelves up from y = 0 while they fit, the rest down from below the rows
        up, down = 0.0, -ROW_GAP
        self.caps_right = 0.0
        for shelf, used in shelves:
            links = 2 * len(shelf) * TRACK_PITCH
            height = 1.0 + links + 1.2 + max(cap[3].height() for cap in shelf) + 1.0
            if up + height <= void_top and used <= void_right:
                base, up = up, up + height + 1.0
            else:
                down -= height + 1.0
                base = down
            x = 0.0
            for index, cap in enumerate(shelf):
                x = self.draw_capacitor(cap, x, base + 1.0 + 2 * index * TRACK_PITCH, base + 1.0 + links + 1.2)
            self.caps_right = max(self.caps_right, x)
        print(f"drivers: {len(caps)} capacitors on {len(shelves)} shelves, lowest at {min(0.0, down):.1f} um")

    def draw_capacitor(self, cap, x, link_y, plate_y):
        """Place one MIM with its plate's left at x and bottom at plate_y; returns the next x."""
        name, pins, cell, plate = cap
        dx, dy = x - plate.left, plate_y - plate.bottom
        kit.place(self.top, cell, dx, dy)
        mim = kit.bounds(cell, "MIM", 0, dx, dy)
        plate = kit.bounds(cell, "Metal5", 0, dx, dy)
        top_net, bottom_net = pins[0], pins[1]

        # bottom plate: a Metal5 tab down to a Via4 onto its Metal4 link
        tab_x = plate.left + 0.5
        kit.rect(self.top, "Metal5", tab_x - 0.3, link_y - 0.3, tab_x + 0.3, plate.bottom + 0.1)
        kit.rect(self.top, "Via4", tab_x - 0.095, link_y - 0.095, tab_x + 0.095, link_y + 0.095)
        self.cap_links.append((bottom_net, tab_x, link_y))

        # top plate: TopMetal1 over the MIM with 0.65 um to spare (MIM.e), out to the right of the
        # Metal5 plate, down a TopVia1 to a Metal5 island and a Via4 onto its link
        top_link = link_y + TRACK_PITCH
        island_x = plate.right + 1.5
        strap = mim.bottom - 0.65
        kit.rect(self.top, "TopMetal1", mim.left - 0.65, strap, mim.right + 0.65, mim.top + 0.65)
        kit.rect(self.top, "TopMetal1", mim.right, strap, island_x + 1.0, strap + 1.8)
        kit.rect(self.top, "TopVia1", island_x - 0.21, strap + 0.69, island_x + 0.21, strap + 1.11)
        kit.rect(self.top, "Metal5", island_x - 0.4, top_link - 0.3, island_x + 0.4, strap + 1.3)
        kit.rect(self.top, "Via4", island_x - 0.095, top_link - 0.095, island_x + 0.095, top_link + 0.095)
        self.cap_links.append((top_net, island_x, top_link))
        return plate.right + CAP_STRAP + CAP_GAP

    # spines

    def draw_spines(self):
        """Join each net's tracks and capacitor links by a Metal3 spine right of the rows."""
        nets = {}
        for (row, side, net), xs in self.track_ends.items():
            nets.setdefault(net, []).append((row, side, min(xs), max(xs)))
        for net, x, link_y in self.cap_links:
            nets.setdefault(net, [])

        # a net that stays in one channel takes a track between its own terminals only
        linked = {net for net, _, _ in self.cap_links}
        for net in [net for net, reaches in nets.items() if len(reaches) == 1 and net not in linked
                    and net not in RIGHT_PORTS + BOTTOM_PORTS]:
            row, side, low, high = nets.pop(net)[0]
            ty = self.channels[(row, side)][net]
            kit.rect(self.top, "Metal2", low - PAD / 2, ty - TRACK_WIDTH / 2, high + PAD / 2, ty + TRACK_WIDTH / 2)
        missing = [net for net in RIGHT_PORTS + BOTTOM_PORTS if net not in nets]
        if missing:
            kit.fail(f"drivers: ports {missing} reach no device")

        # a block's own net gets its spine just right of its last terminal, clear of the other spines
        spine_x = {}
        placed = []
        for net in sorted((net for net in nets if "/" in net), key=lambda net: max(r[3] for r in nets[net])):
            ys = [self.channels[(row, side)][net] for row, side, _, _ in nets[net]]
            ys += [ly for link_net, _, ly in self.cap_links if link_net == net]
            low_y, high_y = min(ys) - 1.0, max(ys) + 1.0
            x = max(high for _, _, _, high in nets[net]) + 0.6
            while any(abs(x - other) < TRACK_PITCH and low_y < top and high_y > bottom for other, bottom, top in placed):
                x += TRACK_PITCH
            placed.append((x, low_y, high_y))
            spine_x[net] = x

        # the shared nets and ports take the column right of the rows
        order = sorted(net for net in nets if net not in RIGHT_PORTS and net not in spine_x)
        order += [net for net in RIGHT_PORTS if net in nets]
        rows_right = max(span[1] for span in self.row_spans.values())
        caps_right = max((x for _, x, _ in self.cap_links), default=0.0) + 1.0
        first = max([rows_right, caps_right] + [x for x, _, _ in placed]) + 2.0
        spine_x.update({net: first + index * TRACK_PITCH for index, net in enumerate(order)})
        bottom_edge = min([0.0] + [link_y for _, _, link_y in self.cap_links]) - 1.0
        top_edge = max(max(channel.values(), default=0.0) for channel in self.channels.values()) + 1.0
        for net, reaches in nets.items():
            sx = spine_x[net]
            ys = []
            for row, side, low, high in reaches:
                ty = self.channels[(row, side)][net]
                kit.rect(self.top, "Metal2", low - PAD / 2, ty - TRACK_WIDTH / 2, sx + 0.2, ty + TRACK_WIDTH / 2)
                ys.append(ty)
            for link_net, lx, ly in self.cap_links:
                if link_net == net:
                    kit.rect(self.top, "Metal4", lx - 0.3, ly - TRACK_WIDTH / 2, sx + 0.2, ly + TRACK_WIDTH / 2)
                    kit.rect(self.top, "Via3", sx - 0.095, ly - 0.095, sx + 0.095, ly + 0.095)
                    ys.append(ly)
            if net in BOTTOM_PORTS:
                ys.append(bottom_edge)
            if net in RIGHT_PORTS:
                ys += [bottom_edge, top_edge]
            kit.rect(self.top, "Metal3", sx - TRACK_WIDTH / 2, min(ys) - 0.2, sx + TRACK_WIDTH / 2, max(ys) + 0.2)
            for row, side, low, high in reaches:
                ty = self.channels[(row, side)][net]
                kit.rect(self.top, "Via2", sx - 0.095, ty - 0.095, sx + 0.095, ty + 0.095)
            if net in RIGHT_PORTS:
                kit.label(self.top, "Metal3", net, sx, top_edge - 0.5)
            if net in BOTTOM_PORTS:
                kit.label(self.top, "Metal3", net, sx, bottom_edge + 0.5)
        self.right_edge = first + len(order) * TRACK_PITCH
        print(f"drivers: {len(placed)} block spines, {len(order)} shared spines, cell {self.right_edge:.1f} um wide")

    # wells and implants

    def draw_wells(self):
        """Cover each PMOS row and its taps with one NWell, and the hv rows with ThickGateOx."""
        hv = []
        for row, (left, right, device_y, top, model, well, spans, activ_top) in self.row_spans.items():
            if well:
                kit.rect(self.top, "NWell", left - WELL_MARGIN, device_y - WELL_MARGIN,
                         right + WELL_MARGIN, activ_top + WELL_MARGIN)
            if model.startswith("sg13_hv"):
                hv.append((left, right, device_y, top))
        if hv:
            # ThickGateOx is not among the shared helpers' layers
            thick = self.layout.layer(44, 0)
            self.top.shapes(thick).insert(kit.box(min(h[0] for h in hv) - HV_MARGIN, min(h[2] for h in hv) - HV_MARGIN,
                                                  max(h[1] for h in hv) + HV_MARGIN, max(h[3] for h in hv) + HV_MARGIN))

    def write(self):
        OUTPUT.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(OUTPUT))
        box = self.top.dbbox()
        print(f"drivers: wrote {OUTPUT} ({box.width():.1f} x {box.height():.1f} um)")


# draw once to measure the rows, then again with their right ends lined up at the
# spines, which keeps the Metal2 tracks short
print("drivers: measuring the rows")
first = Drivers()
first.draw()
longest = max(span[1] for span in first.row_spans.values())
offsets = {row: longest - span[1] for row, span in first.row_spans.items()}
print("drivers: drawing")
drivers = Drivers(offsets)
drivers.draw()
drivers.write()
