"""Made-up characterisation tables for the model tests

Builds the content of a tables.json (format ottis-characterisation-1) whose
arms are ideal parts with a known answer: a linear resistor, a constant
capacitance, or a switch that conducts only above 0 V of gate drive. The
core S-parameters are computed here from the same ideal parts, port by port,
without the model's code.
"""

import copy

import numpy as np

OPEN_OHM = 1e12
TINY_F = 1e-18
FREQUENCIES = np.linspace(0.1e9, 6e9, 60)
TERMINALS = {
    "tx": ["TX", "ANT"], "rx1": ["ANT", "mid_rx"], "rx2": ["mid_rx", "RX"],
    "stx1": ["mid_stx", "TX"], "stx2": ["VSS", "mid_stx"], "srx": ["RX", "VSS"],
}
DEVICES = {arm: f"xcore_xm_{arm}" for arm in TERMINALS}
LINES = {"tx": "GTX", "rx1": "GRX", "rx2": "GRX", "stx1": "GSTX", "stx2": "GSTX", "srx": "GSRX"}
PORTS = ["ANT", "TX", "RX"]


def arm(name, ron=OPEN_OHM, coff=TINY_F, cgg=TINY_F, shunt=TINY_F, gate_resistance=4000.0):
    """One arm: ron a number or a function of Vgs, constant coff and cgg, terminal shunts from y_off."""
    kind = "hv" if name.startswith("s") else "lv"
    vgs = np.round(np.arange(-0.6, (3.6 if kind == "hv" else 2.2) + 1e-9, 0.02), 4)
    vds = np.round(np.arange(0.0, (3.3 if kind == "hv" else 2.0) + 1e-9, 0.1), 4)
    resistance = ron(vgs) if callable(ron) else np.full(vgs.size, float(ron))
    omega = 2 * np.pi * 2.4e9
    y_off = [[[0.0, omega * shunt], [0.0, 0.0]], [[0.0, 0.0], [0.0, omega * shunt]]]
    return {
        "device": DEVICES[name], "kind": kind, "w_um": 100.0, "l_um": 0.13, "ng": 20,
        "terminals": list(TERMINALS[name]), "path_resistance_ohm": 0.0,
        "gate_line": LINES[name], "gate_resistor_ohm": gate_resistance, "body_resistor_ohm": 10000.0,
        "vgs_v": vgs.tolist(), "ron_ohm": resistance.tolist(),
        "vds_v": vds.tolist(), "coff_f": [coff] * vds.size, "cgg_f": [cgg] * vgs.size,
        "y_off": y_off, "y_on": y_off,
    }


def with_body(arm_content, junction=lambda v: 0 * v, cj=TINY_F, shunt_c=TINY_F, ron=None):
    """The arm with a body block: junction current a function of voltage, constant cj,
    and ron a function of (vgs, vbs) or, by default, the arm's own ron at every body bias."""
    junction_v = np.round(np.arange(-3.4, 1.0 + 1e-9, 0.02), 4)
    cj_v = np.round(np.arange(-3.4, 1.0 + 1e-9, 0.1), 4)
    vbs = np.round(np.arange(-1.5, 0.8 + 1e-9, 0.1), 4)
    vgs = np.array(arm_content["vgs_v"])
    if ron is None:
        table = [arm_content["ron_ohm"]] * vbs.size
    else:
        table = [ron(vgs, bias).tolist() for bias in vbs]
    content = dict(arm_content)
    content["body"] = {"junction_v": junction_v.tolist(), "junction_i_a": junction(junction_v).tolist(),
                       "cj_v": cj_v.tolist(), "cj_f": [cj] * cj_v.size,
                       "shunt_y": [1 / arm_content["body_resistor_ohm"], 2 * np.pi * 2.4e9 * shunt_c],
                       "vbs_v": vbs.tolist(), "ron_ohm": table}
    return content


def with_bodies(content, **body):
    """Tables content with a body block, the same one, on every arm."""
    changed = copy.deepcopy(content)
    for name, arm_content in changed["arms"].items():
        changed["arms"][name] = with_body(arm_content, **body)
    return changed


def port_sparameters(branches, frequencies=FREQUENCIES):
    """S (points, 3, 3) of branches between ports or to ground (None), each an admittance of frequency."""
    result = []
    for frequency in frequencies:
        admittance = np.zeros((3, 3), dtype=complex)
        for a, b, branch in branches:
            value = branch(frequency)
            i = PORTS.index(a)
            admittance[i, i] += value
            if b is not None:
                j = PORTS.index(b)
                admittance[j, j] += value
                admittance[i, j] -= value
                admittance[j, i] -= value
        identity = np.eye(3)
        result.append((identity - 50 * admittance) @ np.linalg.inv(identity + 50 * admittance))
    return np.array(result)


def sparameter_block(s):
    return {"frequency_hz": FREQUENCIES.tolist(), "ports": list(PORTS),
            "s_real": s.real.tolist(), "s_imag": s.imag.tolist()}


def tables(arms=None, branches=(), netlist="tests/cases/model_core.spice"):
    """Content of a tables.json: every arm open unless given, core S from branches in both modes."""
    arms = dict(arms or {})
    s = port_sparameters(list(branches))
    levels = {"GTX": 1.2, "GRX": 0.0, "GSTX": 0.0, "GSRX": 2.5, "VGH": 2.5}
    return {
        "format": "ottis-characterisation-1",
        "corner": "tt", "process": "tt", "temperature_c": 27.0, "vdd_v": 1.2, "vddh_v": 3.3,
        "netlist": netlist,
        "levels_v": {"tx": dict(levels), "rx": dict(levels)},
        "arms": {name: arms.get(name) or arm(name) for name in TERMINALS},
        "elements": [{"name": "xcore_xrd_ant", "kind": "resistor", "nodes": ["VSS", "ANT"], "value": OPEN_OHM}],
        "sparameters": {"tx": sparameter_block(s), "rx": sparameter_block(s)},
    }


def divider(resistance=10.0):
    """TX arm a linear resistor, everything else open."""
    return tables({"tx": arm("tx", ron=resistance)}, [("TX", "ANT", lambda f: 1 / resistance)])


def capacitive_stack(capacitance=100e-15):
    """TX arm a short, RX stack two constant capacitances in series: isolation TX to RX is C/2 into 50 ohm."""
    return tables({"tx": arm("tx", ron=1e-3), "rx1": arm("rx1", coff=capacitance), "rx2": arm("rx2", coff=capacitance)},
                  [("TX", "ANT", lambda f: 1e3), ("ANT", "RX", lambda f: 2j * np.pi * f * capacitance / 2)])


def limiter(conductance=0.02, gate=0.5):
    """TX arm a short, and a shunt at ANT that conducts conductance only above 0 V of gate drive.

    With its gate held at gate volts, the shunt passes conductance * v up to
    v = gate and saturates there: an ideal current limiter at ANT.
    """
    def ron(vgs):
        return np.where(vgs > 0, 1 / conductance, OPEN_OHM)

    shunt = arm("srx", ron=ron, gate_resistance=100.0)
    shunt["terminals"] = ["ANT", "VSS"]
    content = tables({"tx": arm("tx", ron=1e-3), "srx": shunt},
                     [("TX", "ANT", lambda f: 1e3), ("ANT", None, lambda f: conductance)])
    for mode in ("tx", "rx"):
        content["levels_v"][mode]["GSRX"] = gate
    return content


def variant(content, change):
    """Deep copy of tables content with one change applied (a function of the copy)."""
    changed = copy.deepcopy(content)
    change(changed)
    return changed
