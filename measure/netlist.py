"""SPICE netlist reading and flattening"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from measure.errors import MeasurementError

TRANSISTOR_MODELS = {
    "sg13_lv_nmos": ("lv", "n"),
    "sg13_lv_pmos": ("lv", "p"),
    "sg13_hv_nmos": ("hv", "n"),
    "sg13_hv_pmos": ("hv", "p"),
}
GROUND_NAMES = {"0", "gnd"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "mil": 25.4e-6}


@dataclass
class Instance:
    """A subcircuit call: name, nets, subcircuit and parameters, as written."""

    name: str
    nets: list
    subcircuit: str
    parameters: dict = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    """A kit device reached through the hierarchy, with its nets' flat names."""

    path: str
    model: str
    nets: list
    parameters: dict
    wires: list = None

    @property
    def kind(self):
        return TRANSISTOR_MODELS[self.model][0]

    @property
    def polarity(self):
        return TRANSISTOR_MODELS[self.model][1]

    @property
    def terminals(self):
        drain, gate, source, bulk = self.nets[:4]
        return {"d": drain, "g": gate, "s": source, "b": bulk}

    @property
    def wire_terminals(self):
        """Terminals on the wiring's nets, before any extracted series resistance (NET__* is NET)."""
        drain, gate, source, bulk = (self.wires or self.nets)[:4]
        return {"d": drain, "g": gate, "s": source, "b": bulk}


def parse_number(text):
    """Value of a SPICE number such as 0.6u, 600n or 1e-6 (None if it is an expression)."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with continuations joined, comments and control sections removed, lower case."""
    lines = []
    in_control = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s;|^;|\s\$\s", line)[0].strip()
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if in_control or not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line.lower()) for line in lines]


def tokens(line):
    """Split a statement, keeping {...} and '...' expressions whole."""
    return re.findall(r"(?:[^\s{}']+|\{[^}]*\}|'[^']*')+", line)


def parse_netlist(texts):
    """Subcircuits and top-level instances of one or more netlist texts."""
    subcircuits = {}
    top = []
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = tokens(line)
            head = words[0]
            if head == ".subckt":
                if current is not None:
                    raise MeasurementError(f"nested .subckt {words[1]} inside {current.name}")
                ports = []
                for word in words[2:]:
                    if "=" in word or word == "params:":
                        break
                    ports.append(word)
                current = Subcircuit(words[1], ports)
                subcircuits[current.name] = current
            elif head.startswith(".ends"):
                if current is None:
                    raise MeasurementError(".ends without .subckt")
                current = None
            elif head == ".end":
                break
            elif head.startswith("x"):
                instance = _parse_instance(words)
                (current.instances if current is not None else top).append(instance)
    if current is not None:
        raise MeasurementError(f"subcircuit {current.name} has no .ends")
    return subcircuits, top


def _parse_instance(words):
    parameters = {}
    positional = []
    for word in words[1:]:
        if word == "params:":
            continue
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key] = value
        else:
            positional.append(word)
    if len(positional) < 2:
        raise MeasurementError(f"instance {words[0]} has no nets or no subcircuit")
    return Instance(words[0], positional[:-1], positional[-1], parameters)


def flatten(subcircuits, top):
    """Every kit-level instance under the top-level calls, with flat net names.

    Returns (transistors, others): transistors as Device, and every other
    call (subcircuits of the design, resistors, capacitors, isolation boxes)
    as Instance with flat nets.
    """
    transistors = []
    others = []

    def expand(instance, prefix, mapping):
        nets = [_flat_net(net, prefix, mapping) for net in instance.nets]
        path = f"{prefix}.{instance.name}" if prefix else instance.name
        if instance.subcircuit in TRANSISTOR_MODELS:
            if len(nets) != 4:
                raise MeasurementError(f"{path} has {len(nets)} terminals, not 4")
            wires = [_flat_net(net.split("__", 1)[0], prefix, mapping) for net in instance.nets]
            transistors.append(Device(path, instance.subcircuit, nets, instance.parameters, wires))
        elif instance.subcircuit in subcircuits:
            definition = subcircuits[instance.subcircuit]
            if len(nets) != len(definition.ports):
                raise MeasurementError(
                    f"{path} connects {len(nets)} nets to {definition.name}, which has {len(definition.ports)} ports")
            inner = dict(zip(definition.ports, nets))
            others.append(Instance(path, nets, instance.subcircuit, instance.parameters))
            for child in definition.instances:
                expand(child, path, inner)
        else:
            others.append(Instance(path, nets, instance.subcircuit, instance.parameters))

    for instance in top:
        expand(instance, "", {})
    return transistors, others


def _flat_net(net, prefix, mapping):
    if net in GROUND_NAMES:
        return "0"
    if net in mapping:
        return mapping[net]
    return f"{prefix}.{net}" if prefix else net


def read_netlist(paths):
    """Flatten the netlist files that a run simulated."""
    texts = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"missing netlist {path}")
        texts.append(path.read_text(errors="replace"))
    return flatten(*parse_netlist(texts))


def find_instances(others, subcircuit):
    return [instance for instance in others if instance.subcircuit == subcircuit]
