"""Own extraction of a drawn cell"""

import argparse
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
LVS_SCRIPT = KIT / "klayout" / "tech" / "lvs" / "run_lvs.py"
MAGIC_RC = KIT / "magic" / "ihp-sg13g2.magicrc"

sys.path.insert(0, str(ROOT / "layout"))
import kit  # noqa: E402

# GDS layers read for the RF path (drawing purpose), and the metals' net labels
GDS_LAYERS = {name: kit.LAYERS[name] for name in
              ("Activ", "GatPoly", "Cont", "NWell", "nBuLay", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
               "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")}
LABEL_LAYERS = {metal: (kit.LAYERS[metal][0], kit.TEXT_PURPOSE) for metal in kit.METALS}


class ExtractionError(Exception):
    """The extraction cannot give a trustworthy netlist."""


def log(text):
    print(f"extract: {text}", flush=True)


def check_gds(path, cell):
    """Fail unless path is a readable GDS holding the cell."""
    if not path.is_file():
        raise ExtractionError(f"GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ExtractionError(f"GDS {path} cannot be read: {error}") from error
    if not layout.has_cell(cell):
        raise ExtractionError(f"GDS {path} holds no cell {cell}")
    return layout


def run_kit_lvs(gds, schematic, cell, folder):
    """Run the kit's KLayout LVS deck in compare mode; returns the lvsdb path."""
    if shutil.which("klayout") is None:
        raise ExtractionError("klayout is not installed")
    if not LVS_SCRIPT.is_file():
        raise ExtractionError(f"the kit's LVS script {LVS_SCRIPT} is missing")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [sys.executable, str(LVS_SCRIPT), f"--layout={gds}", f"--netlist={schematic}",
               f"--run_dir={folder}", f"--topcell={cell}"]
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT / "klayout"))
    result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=900)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    lvsdb = folder / f"{gds.stem}.lvsdb"
    if not lvsdb.is_file():
        raise ExtractionError(f"the kit's LVS deck wrote no {lvsdb.name}; see {folder / 'run.log'}")
    return lvsdb


def join_rings(lvs, circuit, regions):
    """Join each isolbox's floating nBuLay terminal to the net that contacts the NWell ring on it.

    The ring is the drawn NWell that overlaps the isolbox's nBuLay; its contacts are the
    Cont cuts on Activ inside that NWell. The deck leaves a pad that no wire leaves out of
    its nets, so a contact counts where the deck's Metal1 holds a net; at least one must,
    and all that do must reach the same net.
    """
    dbu = lvs.internal_layout().dbu
    metal1 = deck_layers(lvs, regions, ("Metal1",))["Metal1"]
    isolboxes = [device for device in circuit.each_device() if device.device_class().name.lower() == "isolbox"]
    ring_contacts = regions["Cont"] & regions["Activ"]
    for device in isolboxes:
        well_net = device.net_for_terminal(device.device_class().terminal_id("I"))
        buried = regions["nBuLay"].interacting(region_of_net(lvs, well_net))
        where = buried.bbox().to_dtype(dbu)
        place = f"isolbox at ({where.left:.2f}, {where.bottom:.2f}) um"
        if buried.is_empty():
            raise ExtractionError(f"the {place} has no drawn nBuLay")
        rings = regions["NWell"].interacting(buried)
        if rings.is_empty():
            raise ExtractionError(f"no NWell ring lies on the nBuLay of the {place}")
        contacts = ring_contacts & rings
        nets = {}
        for cut in contacts.each():
            net = lvs.probe_net(metal1, cut.bbox().center())
            if net is not None and net.cluster_id != well_net.cluster_id:
                nets[net.cluster_id] = net
        if len(nets) != 1:
            raise ExtractionError(f"the NWell ring on the nBuLay of the {place} reaches {len(nets)} nets "
                                  f"through its {contacts.count()} contacts, not one")
        contact_net = circuit.net_by_cluster_id(next(iter(nets)))
        circuit.join_nets(contact_net, well_net)
        log(f"joined the nBuLay of the {place} to its ring ({contacts.count()} contacts)")
    return len(isolboxes)


def region_of_net(lvs, net):
    """All shapes of a net on every layer of the deck, merged (database units)."""
    total = db.Region()
    for name in lvs.layer_names():
        total += lvs.shapes_of_net(net, lvs.layer_by_name(name), True)
    return total.merged()


def gate_count(device):
    """Gates of a transistor as drawn: the deck makes one device a gate and merges parallel ones."""
    return 1 + len(list(device.each_combined_abstract()))


def short_taps(circuit):
    """Join the two nets of every ptap1 and ntap1 and drop the tap, since the schematic draws no taps."""
    taps = [device for device in circuit.each_device() if device.device_class().name.lower() in ("ptap1", "ntap1")]
    for device in taps:
        first, second = [device.net_for_terminal(terminal.id())
                         for terminal in device.device_class().terminal_definitions()]
        circuit.remove_device(device)
        if first is not None and second is not None and first.expanded_name() != second.expanded_name():
            circuit.join_nets(first, second)
    if taps:
        log(f"took {len(taps)} substrate and well taps as wires")


class SchematicReader(db.NetlistSpiceReaderDelegate):
    """Reads the kit's devices, called as subcircuits in the schematic, as devices of the deck's classes."""

    def __init__(self, classes):
        super().__init__()
        self.classes = classes
        self.made = {}

    def wants_subcircuit(self, name):
        return name.lower() in self.classes

    def element(self, circuit, element, name, model, value, nets, parameters):
        if element != "X" or model.lower() not in self.classes:
            return super().element(circuit, element, name, model, value, nets, parameters)
        template = self.classes[model.lower()]
        # one class per model, kept here as the netlist is still being read
        device_class = self.made.get(template.name)
        if device_class is None:
            device_class = make_class(template)
            circuit.netlist().add(device_class)
            self.made[template.name] = device_class
        terminals = [terminal.name for terminal in device_class.terminal_definitions()]
        if len(nets) != len(terminals):
            self.error(f"{name}: {len(nets)} nets for the {len(terminals)} terminals of {model}")
        device = circuit.create_device(device_class, name)
        order = {"D": 0, "G": 1, "S": 2, "B": 3} if len(terminals) == 4 else None
        for index, terminal in enumerate(terminals):
            device.connect_terminal(terminal, nets[order[terminal]] if order else nets[index])
        size = {key.lower(): number * 1e6 for key, number in parameters.items()}
        kind = template.name
        if len(terminals) == 4:
            device.set_parameter("W", size["w"])
            device.set_parameter("L", size["l"])
        elif kind == "isolbox":
            device.set_parameter("a", size["w"] * size["l"])
            device.set_parameter("p", 2 * (size["w"] + size["l"]))
        elif kind == "cap_cmim":
            device.set_parameter("w", size["w"])
            device.set_parameter("l", size["l"])
            device.set_parameter("A", size["w"] * size["l"])
            device.set_parameter("P", 2 * (size["w"] + size["l"]))
        else:
            device.set_parameter("w", size["w"])
            device.set_parameter("l", size["l"])
            device.set_parameter("b", parameters.get("B", parameters.get("b", 0.0)))
        return True


def make_class(template):
    """A copy of one of the deck's device classes, with its terminals, swaps and parameters."""
    device_class = template.dup()
    device_class.name = template.name
    return device_class


def read_schematic(path, layout_netlist):
    """The schematic as a netlist of the deck's device classes."""
    classes = {device_class.name.lower(): device_class for device_class in layout_netlist.each_device_class()}
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(SchematicReader(classes)))
    except RuntimeError as error:
        raise ExtractionError(f"schematic {path} cannot be read: {error}") from error
    return netlist


def compare(layout_netlist, reference, cell):
    """Match the layout netlist to the schematic within 1% on sizes; returns the cross reference."""
    layout_circuit = layout_netlist.circuit_by_name(cell)
    schematic_circuit = [circuit for circuit in reference.each_circuit() if circuit.name.lower() == cell.lower()]
    if not schematic_circuit:
        raise ExtractionError(f"the schematic has no subcircuit {cell}")
    for netlist in (layout_netlist, reference):
        for device_class in netlist.each_device_class():
            if isinstance(device_class, db.DeviceClassResistor):
                # either end of a resistor body may face either net
                device_class.equivalent_terminal_id(1, 0)
            equal = None
            for parameter in device_class.parameter_definitions():
                if parameter.is_primary and parameter.name not in ("m", "rfmode", "ps"):
                    item = db.EqualDeviceParameters(device_class.parameter_id(parameter.name), 0.0, 0.01)
                    equal = item if equal is None else equal + item
            device_class.equal_parameters = equal
    comparer = db.NetlistComparer()
    comparer.same_circuits(layout_circuit, schematic_circuit[0])
    cross = db.NetlistCrossReference()
    if not comparer.compare(layout_netlist, reference, cross):
        problems = []
        for pair in cross.each_circuit_pair():
            for net_pair in cross.each_net_pair(pair):
                if net_pair.status() != db.NetlistCrossReference.Match:
                    problems.append(f"net {net_pair.first().name if net_pair.first() else '-'} / "
                                    f"{net_pair.second().name if net_pair.second() else '-'}")
            for device_pair in cross.each_device_pair(pair):
                if device_pair.status() != db.NetlistCrossReference.Match:
                    problems.append(f"device {device_pair.first().expanded_name() if device_pair.first() else '-'} "
                                    f"/ {device_pair.second().expanded_name() if device_pair.second() else '-'}")
            if pair.status() != db.NetlistCrossReference.Match and not problems:
                problems.append(f"circuit {pair.first().name if pair.first() else '-'} / "
                                f"{pair.second().name if pair.second() else '-'}")
        problems.sort(key=lambda text: not text.startswith("device"))
        raise ExtractionError("the layout does not match the schematic: " + "; ".join(problems[:12]))
    return cross


def schematic_sizes(path):
    """Finger counts of the schematic's transistors: instance name (upper case, no X) -> ng."""
    fingers = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        for word in words:
            if word.lower().startswith("ng="):
                fingers[words[0].upper()[1:]] = int(word.split("=", 1)[1])
    return fingers


def finger_count(fingers, name):
    """Finger count of a schematic device, by its own name or, when flattened, by its last name part; 1 if unset."""
    for key in (name.upper(), re.split(r"[./]", name)[-1].upper()):
        if key in fingers:
            return fingers[key]
    return 1


def check_gates(cross, pair, fingers):
    """Fail unless every transistor has as many gates drawn as the schematic's ng; returns them by device id."""
    counts = {}
    problems = []
    for device_pair in cross.each_device_pair(pair):
        drawn, wanted = device_pair.first(), device_pair.second()
        if drawn is None or wanted is None or not is_transistor(drawn.device_class().name):
            continue
        count = gate_count(drawn)
        expected = finger_count(fingers, wanted.name)
        if count != expected:
            problems.append(f"{wanted.name} has {count} gates drawn where the schematic gives ng={expected}")
        counts[drawn.id()] = count
    if problems:
        raise ExtractionError("the layout does not match the schematic: " + "; ".join(problems[:12]))
    return counts


def is_transistor(kind):
    return "nmos" in kind or "pmos" in kind


def flat_name(name, spelling, prefix=""):
    """Schematic spelling of a net or device name; a flattened path a.b.c becomes xa_xb_c, as signoff writes it."""
    *path, last = name.split(".")
    last = spelling.get(prefix + last.upper(), prefix + last)
    if not path:
        return last
    return "_".join([spelling.get("X" + part.upper(), "X" + part).lower() for part in path] + [last.lower()])


def schematic_spelling(path):
    """Original spelling of every word of the schematic, by its upper case (the reader folds case)."""
    spelling = {}
    for line in path.read_text().splitlines():
        if line.startswith("*"):
            continue
        for word in re.split(r"[\s=]+", line):
            if word:
                spelling.setdefault(word.upper(), word)
    return spelling


def circuit_has_no_children(netlist, cell):
    """True if the layout's cell was extracted flat."""
    circuit = netlist.circuit_by_name(cell)
    return circuit is not None and not list(circuit.each_subcircuit())


def box_from_area(area, perimeter):
    """Sides (um) of a rectangle of given area (um2) and perimeter (um), longer first."""
    half = perimeter / 2
    root = math.sqrt(max(half * half - 4 * area, 0.0))
    return (half + root) / 2, (half - root) / 2


def write_value(value):
    return f"{value:.6g}"


def magic_capacitance(gds, cell, names, folder):
    """Wiring capacitance from Magic: list of (net, net, farad), with a labelled copy of the GDS."""
    if shutil.which("magic") is None:
        raise ExtractionError("magic is not installed")
    if not MAGIC_RC.is_file():
        raise ExtractionError(f"the kit's Magic setup {MAGIC_RC} is missing")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    labelled = folder / f"{cell}.gds"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    for name, (metal, x, y) in names.items():
        number, datatype = LABEL_LAYERS[metal]
        top.shapes(layout.layer(number, datatype)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    layout.write(str(labelled))
    script = folder / "extract.tcl"
    script.write_text("\n".join([
        "gds readonly true",
        "gds flatten true",
        f"gds read {labelled.name}",
        f"load {cell}",
        "select top cell",
        "extract do capacitance",
        "extract do coupling",
        "extract no resistance",
        "extract all",
        "ext2spice cthresh 0",
        "ext2spice format ngspice",
        f"ext2spice -o {cell}_magic.spice",
        "quit -noprompt",
    ]) + "\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), script.name],
                            cwd=folder, capture_output=True, text=True, timeout=900)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    netlist = folder / f"{cell}_magic.spice"
    if not netlist.is_file():
        raise ExtractionError(f"Magic wrote no netlist; see {folder / 'magic.log'}")
    capacitors = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 4:
            capacitors.append((words[1], words[2], spice_number(words[3])))
    if not capacitors:
        raise ExtractionError("Magic found no wiring capacitance")
    return capacitors


def spice_number(text):
    """Value of a SPICE number such as 1.2f or 3e-15."""
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    if not match:
        raise ExtractionError(f"{text} is not a number")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "a": 1e-18}
    suffix = match.group(2).lower()[:1]
    if suffix not in scale:
        raise ExtractionError(f"{text} has an unknown scale")
    return float(match.group(1)) * scale[suffix]


# kit typical sheet resistance (ohm/sq) and resistance of one cut (ohm), from the kit's Magic extraction rules
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}
# The kit's Rparasitic (resistors_mod.lib) gives metal parasitics 3530 ppm/K from 27 C and the
# factor res_rpara of the corner's resistor section; no metal or via corner reaches a deck.
TEMPERATURE_COEFFICIENT = 3.53e-3
STACK = [("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5"), ("TopVia1", "TopMetal1"),
         ("TopVia2", "TopMetal2")]


def strap_resistance(sheet, length, width):
    """Resistance of a straight strap: sheet resistance times squares."""
    if length < 0 or width <= 0:
        raise ExtractionError(f"a strap of {length} x {width} um has no resistance")
    return sheet * length / width


def array_resistance(single, count):
    """Resistance of an array of equal cuts in parallel."""
    if count < 1:
        raise ExtractionError("an array with no cuts has no resistance")
    return single / count


def finger_resistance(sheet, inside, outside, width, count):
    """Finger strips in parallel: current gathered evenly along `inside`, then run over `outside`."""
    if count < 1:
        raise ExtractionError("a terminal with no finger strips has no resistance")
    return strap_resistance(sheet, inside / 3 + outside, width) / count


def gds_regions(layout, cell):
    """Merged drawing-layer regions of a cell, by layer name (database units)."""
    top = layout.cell(cell)
    regions = {}
    for name, (number, datatype) in GDS_LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        region.merge()
        regions[name] = region
    return regions


def deck_layers(lvs, regions, needed=("Metal2", "Via2", "TopMetal1", "TopMetal2")):
    """The deck's layers that hold exactly the drawn metals and vias, by layer name."""
    found = {}
    for name, drawn in regions.items():
        if name in ("Activ", "GatPoly", "Cont", "NWell", "nBuLay") or drawn.is_empty():
            continue
        best = None
        for layer in lvs.layer_names():
            region = lvs.layer_by_name(layer)
            if region.is_empty():
                continue
            merged = region.dup()
            merged.merge()
            extra = (merged - drawn).area()
            missing = (drawn - merged).area()
            if extra == 0 and missing <= 0.05 * drawn.area():
                if best is None or missing < best[0]:
                    best = (missing, layer)
        if best is not None:
            found[name] = lvs.layer_by_name(best[1])
    for name in needed:
        if name not in found:
            raise ExtractionError(f"no layer of the deck holds the drawn {name}")
    return found


def label_point(lvs, layers, net):
    """A point (um) inside the highest metal of a net and that metal, or None for a net with no metal."""
    dbu = lvs.internal_layout().dbu
    for metal in reversed(list(LABEL_LAYERS)):
        if metal not in layers:
            continue
        region = lvs.shapes_of_net(net, layers[metal], True)
        region.merge()
        if region.is_empty():
            continue
        polygon = max(region.each(), key=lambda item: item.area())
        inner = db.Region(polygon).sized(-10)
        source = next(iter(inner.each())) if not inner.is_empty() else polygon
        point = source.bbox().center()
        if not source.inside(point):
            point = source.point_hull(0)
        return metal, point.x * dbu, point.y * dbu
    return None


class PathGeometry:
    """Drawn geometry of the RF path: device actives, vias and each net's metals."""

    def __init__(self, lvs, layers, regions, labels):
        self.lvs = lvs
        self.layers = layers
        self.regions = regions
        self.labels = labels
        self.dbu = lvs.internal_layout().dbu
        gates = regions["GatPoly"] & regions["Activ"]
        self.actives = [db.Region(polygon) for polygon in regions["Activ"].each()
                        if not (db.Region(polygon) & gates).is_empty()]

    def net_region(self, net, layer):
        region = self.lvs.shapes_of_net(net, self.layers[layer], True) if layer in self.layers else db.Region()
        region.merge()
        return region

    def strap_and_label(self, net, start):
        """The TopMetal2 strap of a net that holds both its bus and a label of the net, and its nearest label."""
        points = self.labels.get(net.name, [])
        if not points:
            raise ExtractionError(f"port {net.name} has no label on the drawn metal")
        found = []
        for polygon in self.net_region(net, "TopMetal2").each():
            if not polygon.inside(start):
                continue
            for point in points:
                if polygon.inside(point):
                    found.append((abs(point.x - start.x) + abs(point.y - start.y), polygon, point))
        if not found:
            raise ExtractionError(f"no label of {net.name} lies on the TopMetal2 over its bus")
        _, strap, label = min(found, key=lambda item: item[0])
        return strap, label

    def active_of(self, drain, source):
        """The transistor active whose finger strips carry both nets."""
        drain_metal = self.net_region(drain, "Metal2")
        source_metal = self.net_region(source, "Metal2")
        found = [active for active in self.actives
                 if not (active & drain_metal).is_empty() and not (active & source_metal).is_empty()]
        if len(found) != 1:
            raise ExtractionError(f"{len(found)} transistor actives carry both {drain.name} and {source.name}")
        return found[0]

    def terminal(self, net, active, port):
        """Series resistance (ohm) from a transistor terminal to its bus, and on to the port if any."""
        um = self.dbu
        metal2 = self.net_region(net, "Metal2")
        strips = (metal2 & active)
        if strips.is_empty():
            raise ExtractionError(f"net {net.name} has no finger strips on the active")
        count = strips.count()
        widths = [min(polygon.bbox().width(), polygon.bbox().height()) * um for polygon in strips.each()]
        inside = max(max(polygon.bbox().width(), polygon.bbox().height()) for polygon in strips.each()) * um
        width = sum(widths) / len(widths)
        # bus: the net's Metal2 without its thin finger strips, within 1 um of the active
        box = active.bbox()
        bus = (metal2.sized(-500).sized(500) & metal2).interacting(active.sized(1000))
        if bus.is_empty():
            raise ExtractionError(f"net {net.name} has no bus on Metal2 beside its active")
        bus_box = min(bus.each(), key=lambda polygon: abs(polygon.bbox().center().y - box.center().y)).bbox()
        outside = max(bus_box.bottom - box.top, box.bottom - bus_box.top, 0) * um
        parts = {}
        cuts = (self.regions["Via1"] & strips).count()
        contacts = (self.regions["Cont"] & (self.regions["Metal1"] & active).interacting(strips)).count()
        parts["fingers"] = finger_resistance(SHEET["Metal2"], inside, outside, width, count)
        # Metal1 carries what the fingers gather beyond the end that Metal2 covers
        fingers = (self.regions["Metal1"] & active).interacting(strips)
        length = max(max(polygon.bbox().width(), polygon.bbox().height()) for polygon in fingers.each()) * um
        width_1 = min(min(polygon.bbox().width(), polygon.bbox().height()) for polygon in fingers.each()) * um
        if length > inside + 0.01:
            parts["Metal1"] = finger_resistance(SHEET["Metal1"], length - inside, 0.0, width_1, fingers.count())
        parts["Via1"] = array_resistance(CUT["Via1"], cuts)
        parts["Cont"] = array_resistance(CUT["Cont"], contacts)
        if port:
            # via stack of the bus beside the device, then the top strap to the port label
            span = db.Region(db.Box(box.left, bus_box.bottom, box.right, bus_box.top))
            parts["stack"] = stack_resistance({via: self.net_region(net, via) for via, _ in STACK}, span)
            start = db.Point(box.center().x, bus_box.center().y)
            strap, label = self.strap_and_label(net, start)
            parts["strap"] = strap_to_label(strap, start, label, um)
        return sum(parts.values()), parts


def stack_resistance(vias, span):
    """Via stack in series: each layer's single-cut resistance over its cuts within span."""
    total = 0.0
    for via, region in vias.items():
        total += array_resistance(CUT[via], (region & span).count())
    return total


def strap_to_label(strap, start, label, um):
    """TopMetal2 strap from a device's bus to its port label: its length over its width at the label.

    The width is the strap's cross-section through the label, so a strap with a jog keeps
    the width of its pin and not that of its bounding box.
    """
    along = (abs(label.x - start.x) + abs(label.y - start.y)) * um
    region = db.Region(strap)
    far = 10 ** 9
    across = min((region & db.Region(db.Box(label.x - 1, -far, label.x + 1, far))).bbox().height(),
                 (region & db.Region(db.Box(-far, label.y - 1, far, label.y + 1))).bbox().width())
    return strap_resistance(SHEET["TopMetal2"], along, across * um)


def port_labels(layout, cell):
    """Points (database units) of the top cell's text labels on metal: text -> list of points."""
    top = layout.cell(cell)
    labels = {}
    for number, datatype in LABEL_LAYERS.values():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append(db.Point(shape.text.x, shape.text.y))
    return labels


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--schematic", required=True, type=Path)
    parser.add_argument("--rf", default="", help="comma-separated RF nets whose series resistance is extracted")
    parser.add_argument("--ground", default="", help="ground net whose shunt returns are extracted")
    parser.add_argument("--output", required=True, type=Path)
    parser.add_argument("--work", type=Path, help="work folder (default: build/extract/CELL)")
    arguments = parser.parse_args()
    try:
        extract(arguments)
    except ExtractionError as error:
        print(f"extract: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


@dataclasses.dataclass
class Match:
    """A layout matched to its schematic."""
    lvs: db.LayoutVsSchematic
    circuit: db.Circuit
    cross: db.NetlistCrossReference
    pair: object
    gates: dict
    regions: dict
    # the cross reference holds no reference of its own to the schematic's netlist
    reference: db.Netlist


def match_layout(gds, schematic, cell, work, layout=None):
    """Extract a drawn cell with the kit's deck and match it to the schematic, gate counts and well rings included."""
    layout = layout or check_gds(gds, cell)
    if not schematic.is_file():
        raise ExtractionError(f"schematic {schematic} is missing")

    # devices and nets from the kit's deck
    log(f"running the kit's LVS deck on {gds}")
    lvsdb = run_kit_lvs(gds.resolve(), schematic.resolve(), cell, work / "lvs")
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    layout_netlist = lvs.netlist()
    reference = read_schematic(schematic, layout_netlist)
    if circuit_has_no_children(layout_netlist, cell):
        # a flat layout (the top cell) is matched against the flattened schematic
        reference.flatten()
    circuit = layout_netlist.circuit_by_name(cell)
    if circuit is None:
        raise ExtractionError(f"the deck extracted no circuit {cell}")

    # wells from the drawn nBuLay and NWell, taps as wires, then the match
    regions = gds_regions(layout, cell)
    join_rings(lvs, circuit, regions)
    short_taps(circuit)
    cross = compare(layout_netlist, reference, cell)
    pair = [item for item in cross.each_circuit_pair() if item.first() and item.first().name == cell][0]
    gates = check_gates(cross, pair, schematic_sizes(schematic))
    log(f"the layout matches the schematic, {sum(gates.values())} gates in {len(gates)} transistors counted")
    return Match(lvs, circuit, cross, pair, gates, regions, reference)


def extract(arguments):
    cell = arguments.cell
    work = arguments.work or ROOT / "build" / "extract" / cell
    layout = check_gds(arguments.gds, cell)
    if not arguments.schematic.is_file():
        raise ExtractionError(f"schematic {arguments.schematic} is missing")
    match = match_layout(arguments.gds, arguments.schematic, cell, work, layout)
    lvs, circuit, cross, pair, gates, regions = (match.lvs, match.circuit, match.cross, match.pair, match.gates,
                                                 match.regions)

    # schematic names of the layout's nets and devices
    net_name = {}
    spelling = schematic_spelling(arguments.schematic)
    for net_pair in cross.each_net_pair(pair):
        name = net_pair.second().name
        net_name[net_pair.first().cluster_id] = flat_name(name, spelling)
    device_name = {}
    for device_pair in cross.each_device_pair(pair):
        name = device_pair.second().name
        device_name[device_pair.first().id()] = flat_name(name, spelling, "X")
    schematic_circuit = pair.second()
    ports = [net_name[pin_net.cluster_id] for pin_net in
             [pair.first().net_for_pin(pin.id()) for pin in pair.first().each_pin()]]
    order = [spelling.get(schematic_circuit.net_for_pin(pin.id()).name.upper()) for pin in schematic_circuit.each_pin()]
    # labels of the drawn children count as pins of a flat layout, so only the schematic's ports must be there
    if not set(order) <= set(ports):
        raise ExtractionError(f"the layout's ports {ports} do not hold the schematic's {order}")
    ports = order
    for net in circuit.each_net():
        if net.cluster_id in net_name:
            net.name = net_name[net.cluster_id]

    # geometry of the RF path
    layers = deck_layers(lvs, regions)
    geometry = PathGeometry(lvs, layers, regions, port_labels(layout, cell))
    rf_nets = [net for net in arguments.rf.split(",") if net]
    ground = arguments.ground
    missing = [net for net in rf_nets + ([ground] if ground else []) if circuit.net_by_name(net) is None]
    if missing:
        raise ExtractionError(f"RF nets {', '.join(missing)} are not in the layout")

    lines = []
    resistors = []
    if rf_nets:
        log("RF path and shunt return resistance from the drawn geometry (kit typical sheet and via "
            "resistances at 27 C):")
    for device in sorted(circuit.each_device(), key=lambda item: device_name.get(item.id(), "")):
        name = device_name.get(device.id())
        if name is None:
            raise ExtractionError(f"layout device {device.expanded_name()} has no schematic counterpart")
        kind = device.device_class().name
        terminals = {}
        for definition in device.device_class().terminal_definitions():
            terminals[definition.name] = device.net_for_terminal(definition.id())
        parameters = {}
        for definition in device.device_class().parameter_definitions():
            parameters[definition.name] = device.parameter(definition.name)
        names = {key: net.name if net is not None else None for key, net in terminals.items()}
        if "nmos" in kind or "pmos" in kind:
            nodes = {}
            active = None
            for role, other in (("D", "S"), ("S", "D")):
                net = terminals[role]
                nodes[role] = net.name
                # a shunt's return: the ground terminal of a transistor whose other end is on the RF path
                shunt = net.name == ground and terminals[other].name in rf_nets
                if net.name in rf_nets or shunt:
                    active = active or geometry.active_of(terminals["D"], terminals["S"])
                    value, parts = geometry.terminal(net, active, net.name in ports or shunt)
                    node = f"{net.name}__{name.lower()}"
                    resistors.append((net.name, node, value))
                    nodes[role] = node
                    detail = ", ".join(f"{key} {part:.3f}" for key, part in parts.items())
                    log(f"  {name} {role} on {net.name}: {value:.3f} ohm ({detail})")
            lines.append(f"{name} {nodes['D']} {names['G']} {nodes['S']} {names['B']} {kind} "
                         f"w={write_value(parameters['W'])}u l={write_value(parameters['L'])}u "
                         f"ng={gates[device.id()]}")
        elif kind == "rhigh":
            lines.append(f"{name} {' '.join(names.values())} rhigh w={write_value(parameters['w'])}u "
                         f"l={write_value(parameters['l'])}u b=0")
        elif kind == "isolbox":
            width, length = box_from_area(parameters["a"], parameters["p"])
            lines.append(f"{name} {names['S']} {names['I']} {names['Bn']} isolbox "
                         f"w={write_value(width)}u l={write_value(length)}u")
        elif kind == "cap_cmim":
            lines.append(f"{name} {' '.join(names.values())} cap_cmim w={write_value(parameters['w'])}u "
                         f"l={write_value(parameters['l'])}u")
        else:
            raise ExtractionError(f"device {name} of kind {kind} cannot be written")
    paths = {}
    for net, node, value in resistors:
        paths.setdefault(net, []).append(value)
    for net in rf_nets + ([ground] if ground else []):
        if net in paths:
            log(f"  {net}: {' + '.join(f'{value:.3f}' for value in paths[net])} ohm at its transistor terminals")
    if ground and ground not in paths:
        raise ExtractionError(f"no shunt returns to {ground} from the RF nets")
    if resistors:
        hot = 1 + TEMPERATURE_COEFFICIENT * (105 - 27)
        cold = 1 + TEMPERATURE_COEFFICIENT * (-40 - 27)
        log(f"  each resistor follows the kit's {TEMPERATURE_COEFFICIENT * 1e6:.0f} ppm/K and res_rpara: "
            f"x{hot:.3f} at 105 C, x{cold:.3f} at -40 C")

    # wiring capacitance from Magic, on nets labelled with the schematic names
    names = {}
    for net in circuit.each_net():
        if net.name and net.name not in ports:
            point = label_point(lvs, layers, net)
            if point is not None:
                names[net.name] = point
    log("running Magic for the wiring capacitance")
    capacitors = magic_capacitance(arguments.gds.resolve(), cell, names, work / "magic")
    known = {net.name for net in circuit.each_net() if net.name}
    pairs = {}
    dropped = 0.0
    for first, second, value in capacitors:
        first, second = (ground_name(first), ground_name(second))
        if first not in known or second not in known:
            # such nodes lie inside device bodies (the poly of a resistor), not on wiring
            dropped += value
            continue
        if first == second or value <= 0:
            continue
        # sum each pair once, in a fixed order, as Magic's order changes from run to run
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + value
    written = [(first, second, value) for (first, second), value in sorted(pairs.items())]
    total = sum(value for _, _, value in written)
    log(f"left out {dropped * 1e15:.1f} fF on Magic's unnamed nodes inside devices")
    if dropped > 0.1 * (total + dropped):
        raise ExtractionError(f"{dropped * 1e15:.1f} fF of Magic's capacitance is on nets the deck did not find")
    log(f"wiring capacitance from Magic: {total * 1e15:.1f} fF in {len(written)} capacitors")

    # write the netlist
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    with arguments.output.open("w") as out:
        out.write(f"* {cell} extracted netlist, generated by layout/extract.py from {arguments.gds}; do not edit\n")
        out.write(f".subckt {cell} {' '.join(ports)}\n")
        out.write("* devices from the kit's KLayout LVS deck, fingers merged\n")
        for line in lines:
            out.write(line + "\n")
        if resistors:
            out.write("* RF path and shunt return resistance from the drawn geometry, at 27 C, with the\n"
                      "* temperature coefficient and process factor of the kit's Rparasitic\n")
            for index, (net, node, value) in enumerate(resistors):
                out.write(f"RPATH{index} {net} {node} {write_value(value)} tc1={TEMPERATURE_COEFFICIENT:g} "
                          "scale={res_rpara}\n")
        out.write("* wiring capacitance from Magic\n")
        for index, (first, second, value) in enumerate(written):
            out.write(f"CWIRE{index} {first} {second} {write_value(value)}\n")
        out.write(f".ends {cell}\n")
    log(f"wrote {arguments.output}")


def ground_name(name):
    """Magic's name of a node, with the substrate called VSS."""
    name = name.split("/")[-1]
    return "VSS" if name in ("0", "GND", "VSUBS", "sub!", "SUB") else name


if __name__ == "__main__":
    main()
