"""Characterisation tables of the switch

Loads and checks tables.json (format ottis-characterisation-1), which
model/characterise.py writes from ngspice runs of the extracted macro. Every
problem raises ModelError naming the key, so that no figure is printed from
incomplete data.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import ModelError

FORMAT = "ottis-characterisation-1"
ARMS = ("tx", "rx1", "rx2", "stx1", "stx2", "srx")
MODES = ("tx", "rx")
LINES = ("GTX", "GRX", "GSTX", "GSRX", "VGH")
PORTS = ("ANT", "TX", "RX")


@dataclass
class Arm:
    """One switch device with its gate resistor, as characterised."""

    name: str
    device: str
    kind: str
    terminals: tuple
    path_resistance: float
    gate_line: str
    gate_resistance: float
    body_resistance: float
    vgs: np.ndarray
    ron: np.ndarray
    vds: np.ndarray
    coff: np.ndarray
    cgg: np.ndarray
    y_off: np.ndarray
    y_on: np.ndarray
    body: "Body" = None


@dataclass
class Body:
    """Junctions and ground path of an arm's isolated body (optional key body of an arm).

    junction_i: DC current from the body into drain and source together against
    body voltage, drain, source and gate line at 0 V; cj: capacitance between the
    body and the joined drain and source at 2.4 GHz against the same voltage;
    shunt: admittance from the body to ground at 2.4 GHz at 0 V (body resistor,
    isolbox and well) without the junctions; ron: channel resistance at
    |Vds| = 10 mV on the arm's vgs_v (columns) at each body-to-source voltage
    vbs (rows), body driven, the junctions' gate-independent current removed.
    """

    junction_v: np.ndarray
    junction_i: np.ndarray
    cj_v: np.ndarray
    cj: np.ndarray
    shunt: complex
    vbs: np.ndarray
    ron: np.ndarray


@dataclass
class Element:
    name: str
    kind: str
    nodes: tuple
    value: float


@dataclass
class Sparameters:
    """Small-signal S-parameters of the core in one mode, ports in PORTS order."""

    frequency: np.ndarray
    s: np.ndarray

    def at(self, frequency):
        """S matrix at one frequency inside the sweep (linear in real and imaginary parts)."""
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise ModelError(f"{frequency:g} Hz lies outside the S-parameter sweep")
        flat = self.s.reshape(len(self.frequency), -1)
        values = [np.interp(frequency, self.frequency, column.real) + 1j * np.interp(frequency, self.frequency, column.imag)
                  for column in flat.T]
        return np.array(values).reshape(3, 3)


@dataclass
class Tables:
    corner: str
    process: str
    temperature_c: float
    vdd: float
    vddh: float
    netlist: Path
    levels: dict
    arms: dict
    elements: list
    sparameters: dict


def fold_net(name):
    """Core net of a netlist name: lower case, without the top cell's prefix or a path piece's suffix."""
    net = str(name).lower().split("__", 1)[0]
    if net.startswith("xcore_"):
        net = net[len("xcore_"):]
    return "vss" if net in ("0", "gnd") else net


def _get(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise ModelError(f"tables: {where}{key} is missing")
    return data[key]


def _number(data, key, where, minimum=None):
    value = _get(data, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"tables: {where}{key} is not a finite number ({value!r})")
    if minimum is not None and value < minimum:
        raise ModelError(f"tables: {where}{key} is {value}, below {minimum}")
    return float(value)


def _string(data, key, where):
    value = _get(data, key, where)
    if not isinstance(value, str) or not value:
        raise ModelError(f"tables: {where}{key} is not a name ({value!r})")
    return value


def _array(data, key, where, length=None, positive=False, increasing=False):
    value = _get(data, key, where)
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"tables: {where}{key} is not a list of numbers") from error
    if array.ndim != 1 or array.size < 2:
        raise ModelError(f"tables: {where}{key} is not a list of at least two numbers")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"tables: {where}{key} holds NaN or infinite values")
    if length is not None and array.size != length:
        raise ModelError(f"tables: {where}{key} holds {array.size} values against {length} points of its sweep")
    if positive and np.any(array < 0):
        raise ModelError(f"tables: {where}{key} holds a negative value ({array.min():g})")
    if increasing and np.any(np.diff(array) <= 0):
        raise ModelError(f"tables: {where}{key} is not increasing")
    return array


def _complex_matrix(data, key, where, shape):
    value = _get(data, key, where)
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"tables: {where}{key} is not a matrix of [re, im] pairs") from error
    if array.shape != shape + (2,):
        raise ModelError(f"tables: {where}{key} has shape {array.shape}, not {shape + (2,)}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"tables: {where}{key} holds NaN or infinite values")
    return array[..., 0] + 1j * array[..., 1]


def _two_nets(data, key, where):
    """Two net names, folded to the core's names."""
    nets = _get(data, key, where)
    if not isinstance(nets, list) or len(nets) != 2 or not all(isinstance(n, str) and n for n in nets):
        raise ModelError(f"tables: {where}{key} is not two net names")
    return tuple(fold_net(n) for n in nets)


def _arm(name, data, levels):
    where = f"arms.{name}."
    kind = _string(data, "kind", where)
    if kind not in ("lv", "hv"):
        raise ModelError(f"tables: {where}kind is {kind!r}, not lv or hv")
    terminals = _two_nets(data, "terminals", where)
    if terminals[0] == terminals[1]:
        raise ModelError(f"tables: {where}terminals join the same net {terminals[0]}")
    gate_line = _string(data, "gate_line", where).upper()
    for mode in MODES:
        if gate_line not in levels[mode]:
            raise ModelError(f"tables: {where}gate_line {gate_line} has no level in levels_v.{mode}")
    for key in ("w_um", "l_um", "ng"):
        _number(data, key, where, minimum=0)
    vgs = _array(data, "vgs_v", where, increasing=True)
    vds = _array(data, "vds_v", where, increasing=True)
    if vds[0] != 0:
        raise ModelError(f"tables: {where}vds_v starts at {vds[0]} V, not 0")
    ron = _array(data, "ron_ohm", where, length=vgs.size, positive=True)
    if np.any(ron <= 0):
        raise ModelError(f"tables: {where}ron_ohm holds zero")
    return Arm(
        name=name,
        device=_string(data, "device", where),
        kind=kind,
        terminals=terminals,
        path_resistance=_number(data, "path_resistance_ohm", where, minimum=0),
        gate_line=gate_line,
        gate_resistance=_number(data, "gate_resistor_ohm", where, minimum=1e-3),
        body_resistance=_number(data, "body_resistor_ohm", where, minimum=1e-3),
        vgs=vgs,
        ron=ron,
        vds=vds,
        coff=_array(data, "coff_f", where, length=vds.size, positive=True),
        cgg=_array(data, "cgg_f", where, length=vgs.size, positive=True),
        y_off=_complex_matrix(data, "y_off", where, (2, 2)),
        y_on=_complex_matrix(data, "y_on", where, (2, 2)),
        body=_body(data["body"], where + "body.", vgs.size) if "body" in data else None,
    )


def _body(data, where, gate_points):
    junction_v = _array(data, "junction_v", where, increasing=True)
    cj_v = _array(data, "cj_v", where, increasing=True)
    vbs = _array(data, "vbs_v", where, increasing=True)
    try:
        ron = np.asarray(_get(data, "ron_ohm", where), dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"tables: {where}ron_ohm is not a table of numbers") from error
    if ron.shape != (vbs.size, gate_points):
        raise ModelError(f"tables: {where}ron_ohm has shape {ron.shape}, not ({vbs.size}, {gate_points})")
    if not np.all(np.isfinite(ron)) or np.any(ron <= 0):
        raise ModelError(f"tables: {where}ron_ohm holds NaN, zero or negative values")
    for name, scale in (("junction_v", junction_v), ("cj_v", cj_v), ("vbs_v", vbs)):
        if not scale[0] < 0 < scale[-1]:
            raise ModelError(f"tables: {where}{name} does not span 0 V")
    shunt = _complex_matrix(data, "shunt_y", where, ())
    if shunt.real < 0 or shunt.imag < 0:
        raise ModelError(f"tables: {where}shunt_y is not a passive admittance ({shunt:.3g})")
    return Body(junction_v, _array(data, "junction_i_a", where, length=junction_v.size), cj_v,
                _array(data, "cj_f", where, length=cj_v.size, positive=True), complex(shunt), vbs, ron)


def _sparameters(mode, data):
    where = f"sparameters.{mode}."
    frequency = _array(data, "frequency_hz", where, positive=True, increasing=True)
    ports = _get(data, "ports", where)
    if not isinstance(ports, list) or sorted(str(p).upper() for p in ports) != sorted(PORTS):
        raise ModelError(f"tables: {where}ports is {ports!r}, not ANT, TX and RX")
    parts = []
    for key in ("s_real", "s_imag"):
        try:
            array = np.asarray(_get(data, key, where), dtype=float)
        except (TypeError, ValueError) as error:
            raise ModelError(f"tables: {where}{key} is not an array of numbers") from error
        if array.shape != (frequency.size, 3, 3):
            raise ModelError(f"tables: {where}{key} has shape {array.shape}, not ({frequency.size}, 3, 3)")
        if not np.all(np.isfinite(array)):
            raise ModelError(f"tables: {where}{key} holds NaN or infinite values")
        parts.append(array)
    s = parts[0] + 1j * parts[1]

    # reorder the ports to ANT, TX, RX
    order = [[str(p).upper() for p in ports].index(port) for port in PORTS]
    return Sparameters(frequency, s[:, order][:, :, order])


def parse(data, source="tables.json"):
    """Tables from the decoded JSON of a characterisation file."""
    if not isinstance(data, dict):
        raise ModelError(f"tables: {source} does not hold an object")
    tag = _get(data, "format", "")
    if tag != FORMAT:
        raise ModelError(f"tables: format is {tag!r}, not {FORMAT!r}")

    # gate-line levels of each mode
    levels_data = _get(data, "levels_v", "")
    levels = {}
    for mode in MODES:
        mode_data = _get(levels_data, mode, "levels_v.")
        levels[mode] = {line: _number(mode_data, line, f"levels_v.{mode}.") for line in LINES}

    # arms
    arms_data = _get(data, "arms", "")
    arms = {name: _arm(name, _get(arms_data, name, "arms."), levels) for name in ARMS}
    with_body = [name for name in ARMS if arms[name].body is not None]
    if with_body and len(with_body) != len(ARMS):
        raise ModelError(f"tables: arms.{sorted(set(ARMS) - set(with_body))[0]}.body is missing "
                         "while other arms hold one")

    # designed resistors and capacitors
    elements_data = _get(data, "elements", "")
    if not isinstance(elements_data, list) or not elements_data:
        raise ModelError("tables: elements is not a non-empty list")
    elements = []
    for index, item in enumerate(elements_data):
        where = f"elements[{index}]."
        kind = _string(item, "kind", where)
        if kind not in ("resistor", "capacitor"):
            raise ModelError(f"tables: {where}kind is {kind!r}, not resistor or capacitor")
        nodes = _two_nets(item, "nodes", where)
        value = _number(item, "value", where)
        if value <= 0:
            raise ModelError(f"tables: {where}value of {kind} {item.get('name')} is {value}, not positive")
        elements.append(Element(_string(item, "name", where), kind, nodes, value))

    # core S-parameters of each mode
    sparameters_data = _get(data, "sparameters", "")
    sparameters = {mode: _sparameters(mode, _get(sparameters_data, mode, "sparameters.")) for mode in MODES}

    return Tables(
        corner=_string(data, "corner", ""),
        process=_string(data, "process", ""),
        temperature_c=_number(data, "temperature_c", "", minimum=-273.15),
        vdd=_number(data, "vdd_v", "", minimum=0),
        vddh=_number(data, "vddh_v", "", minimum=0),
        netlist=Path(_string(data, "netlist", "")),
        levels=levels,
        arms=arms,
        elements=elements,
        sparameters=sparameters,
    )


def load(path):
    """Read and check a characterisation file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"tables: {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"tables: {path} is not valid JSON ({error})") from error
    return parse(data, str(path))
