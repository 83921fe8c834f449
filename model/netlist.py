"""Wiring of the extracted core

The arm tables hold each device with its own gate, body and well network,
so the extracted wiring capacitance between the core's nets is read here
from the netlist that was characterised.
"""

from dataclasses import dataclass
from pathlib import Path

from measure import MeasurementError
from measure.netlist import logical_lines, parse_number, tokens
from model import ModelError
from model.tables import fold_net


@dataclass
class Wiring:
    """Capacitors and device gate nets of one subcircuit, nets folded to core names."""

    capacitors: list
    gates: dict


def read_wiring(path, subcircuit="ottis_core"):
    """Plain capacitors (C lines) and the gate net of each MOS call in the subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"netlist {path} is missing")
    try:
        lines = logical_lines(path.read_text())
    except MeasurementError as error:
        raise ModelError(f"netlist {path}: {error}") from error

    capacitors = []
    gates = {}
    inside = found = False
    for line in lines:
        words = tokens(line)
        head = words[0]
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == subcircuit
            found = found or inside
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue

        # capacitors: Cname a b value
        if head.startswith("c"):
            value = parse_number(words[3]) if len(words) > 3 else None
            if value is None or value < 0:
                raise ModelError(f"netlist {path}: cannot read the capacitor line '{line}'")
            capacitors.append((fold_net(words[1]), fold_net(words[2]), value))

        # transistors: Xname d g s b model ...
        elif head.startswith("x") and len(words) > 5 and words[5].startswith("sg13_"):
            gates[fold_net(head)] = fold_net(words[2])
    if not found:
        raise ModelError(f"netlist {path} holds no subcircuit {subcircuit}")
    return Wiring(capacitors, gates)
