"""Tests of the switch model: known answers and broken characterisation data"""

import importlib.util
import json

import numpy as np
import pytest

from conftest import CASES
from model import ModelError
from model import switch as model_switch
from model.netlist import read_wiring
from model.powers import transistor_powers
from model.solve import harmonic, periodic_steady_state
from model.tables import load, parse

NETLIST = CASES / "model_core.spice"
OPEN = 1e12


def _cases():
    spec = importlib.util.spec_from_file_location("model_tables", CASES / "model_tables.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CASE = _cases()


def build(content, mode="tx"):
    content["netlist"] = str(NETLIST)
    tables = parse(content)
    return model_switch.build(tables, mode, read_wiring(tables.netlist))


def write(tmp_path, content):
    path = tmp_path / "tables.json"
    path.write_text(json.dumps(content))
    return path


# ---- small signal ----

@pytest.mark.parametrize("resistance", [10.0, 30.0])
def test_linear_arm_gives_divider_loss(resistance):
    switch = build(CASE.divider(resistance))
    s = switch.sparameters([2.4e9])[0]
    loss = -20 * np.log10(abs(s[0, 1]))
    print(f"series {resistance} ohm: model loss {loss:.4f} dB")
    assert loss == pytest.approx(20 * np.log10(1 + resistance / 100), abs=0.01)


def test_constant_capacitance_gives_isolation_against_frequency():
    capacitance = 100e-15
    switch = build(CASE.capacitive_stack(capacitance))
    model = -20 * np.log10(np.abs(switch.sparameters(CASE.FREQUENCIES)[:, 2, 1]))

    # two capacitances in series into 50 ohm, from TX and ANT in parallel
    omega = 2 * np.pi * CASE.FREQUENCIES
    branch = 1 / (1j * omega * capacitance / 2) + 50
    node = 1 / (1 / 50 + 1 / branch)
    expected = -20 * np.log10(np.abs(2 * node / (50 + node) * 50 / branch))
    print(f"isolation {model[0]:.1f} to {model[-1]:.1f} dB, largest error {np.max(np.abs(model - expected)):.3f} dB")
    assert np.max(np.abs(model - expected)) < 1.0
    assert model[0] - model[-1] > 30


def test_core_shunt_missing_from_arms_becomes_port_capacitance():
    content = CASE.divider(10.0)
    extra = 100e-15
    s = CASE.port_sparameters([("TX", "ANT", lambda f: 0.1), ("ANT", None, lambda f: 2j * np.pi * f * extra)])
    content["sparameters"]["tx"] = CASE.sparameter_block(s)
    switch = build(content)
    print(f"port shunts {switch.residual}")
    assert switch.residual["ant"] == pytest.approx(extra, rel=0.01)
    assert abs(switch.residual["tx"]) < 1e-16 and abs(switch.residual["rx"]) < 1e-16


def test_figures_pick_each_path():
    # reciprocal S with unequal paths: ANT-TX 0.9, TX-RX 0.01, ANT-RX 0.5
    s_tx = np.array([[0.1, 0.9, 0.5], [0.9, 0.2, 0.01], [0.5, 0.01, 0.3]])
    s_rx = np.array([[0.05, 0.02, 0.8], [0.02, 0.4, 0.03], [0.8, 0.03, 0.15]])
    figures = model_switch.small_signal_figures(s_tx, s_rx, 16.85)
    assert figures["il_tx_db"] == pytest.approx(-20 * np.log10(0.9))
    assert figures["iso_db"] == pytest.approx(40.0)
    assert figures["il_rx_db"] == pytest.approx(-20 * np.log10(0.8))
    assert figures["rl_ant_tx_db"] == pytest.approx(20.0)
    assert figures["rl_ant_rx_db"] == pytest.approx(-20 * np.log10(0.05))


@pytest.mark.parametrize("temperature_c, expected_db", [(16.85, 1.00), (105.0, 1.26)])
def test_noise_figure_of_a_matched_pad(temperature_c, expected_db):
    # a matched 1 dB pad from ANT to RX; 1e-4 stands in for the zeros, whose loss is infinite
    transmission = 10 ** (-1 / 20)
    s = np.array([[1e-4, 1e-4, transmission], [1e-4, 1e-4, 1e-4], [transmission, 1e-4, 1e-4]])
    figures = model_switch.small_signal_figures(s, s, temperature_c)
    assert figures["nf_db"] == pytest.approx(expected_db, abs=0.005)


def test_gain_above_one_is_not_passive():
    s = np.array([[0.1, 0.1, 1.2], [0.1, 0.1, 0.1], [1.2, 0.1, 0.1]])
    with pytest.raises(ModelError, match="passive"):
        model_switch.small_signal_figures(s, s, 27.0)


# ---- large signal ----

def test_linear_arm_does_not_compress_and_matches_small_signal():
    switch = build(CASE.divider(10.0))
    result = model_switch.compression(switch, [0.0, 16.0])
    assert max(abs(c) for c in result["compression_db"]) < 1e-3
    assert max(result["h2_dbc"] + result["h3_dbc"]) < -150

    # gain from the EMF to ANT is half the transmission
    driven = model_switch._Driven(switch, model_switch.emf_amplitude(0.0))
    solution = periodic_steady_state(driven, switch.operating_point(), 1 / 2.4e9, model_switch.STEPS)
    gain = abs(harmonic(solution.voltages[:, switch.index["ant"]], 1)) / driven.amplitude
    transmission = abs(switch.sparameters([2.4e9])[0][0, 1])
    assert 20 * np.log10(2 * gain) == pytest.approx(20 * np.log10(transmission), abs=0.01)


def _limiter_compression(power_dbm, conductance, gate, vgs, ron):
    """Compression of the ideal limiter, point by point by bisection, without the model's code."""
    fine = np.linspace(-6, 8, 140001)
    g = np.interp(fine, vgs, 1 / ron)
    integral = np.concatenate(([0], np.cumsum(0.5 * (g[1:] + g[:-1]) * np.diff(fine))))

    def shunt(v):
        return np.interp(gate, fine, integral) - np.interp(gate - v, fine, integral)

    def fundamental(amplitude):
        phase = 2 * np.pi * np.arange(2048) / 2048
        emf = amplitude * np.sin(phase)
        low, high = np.full(emf.size, -10.0), np.full(emf.size, 10.0)
        for _ in range(80):
            middle = (low + high) / 2
            # TX source through 50 ohm into ANT, loaded by 50 ohm and the shunt
            excess = (emf - middle) / 50 - middle / 50 - shunt(middle)
            low, high = np.where(excess > 0, middle, low), np.where(excess > 0, high, middle)
        return abs(2 * np.mean((low + high) / 2 * np.exp(-1j * phase))) / amplitude

    small = fundamental(model_switch.emf_amplitude(-10.0))
    return 20 * np.log10(small / fundamental(model_switch.emf_amplitude(power_dbm)))


def test_current_limiter_compression_known_answer():
    content = CASE.limiter(conductance=0.02, gate=0.5)
    arm = content["arms"]["srx"]
    expected = _limiter_compression(12.0, 0.02, 0.5, np.array(arm["vgs_v"]), np.array(arm["ron_ohm"]))
    result = model_switch.compression(build(content), [12.0])
    print(f"limiter at 12 dBm: model {result['compression_db'][0]:.4f} dB, point by point {expected:.4f} dB")
    # the shunt's current saturates, so the gain expands
    assert expected < -0.3
    assert result["compression_db"][0] == pytest.approx(expected, abs=0.01)


class _TanhNode:
    """One node fed from a sine through resistance, loaded by i0 tanh(v / v0) and a capacitor."""

    size = 1

    def __init__(self, amplitude, resistance=50.0, i0=0.01, v0=0.5, capacitance=1e-16, frequency=2.4e9):
        self.amplitude, self.resistance, self.i0, self.v0 = amplitude, resistance, i0, v0
        self.capacitance, self.frequency = capacitance, frequency

    def evaluate(self, v):
        current = v / self.resistance + self.i0 * np.tanh(v / self.v0)
        slope = 1 / self.resistance + self.i0 / self.v0 / np.cosh(v / self.v0) ** 2
        return self.capacitance * v, current, np.array([[self.capacitance]]), slope.reshape(1, 1)

    def source(self, time):
        return np.array([self.amplitude * np.sin(2 * np.pi * self.frequency * time) / self.resistance])


def _tanh_gain(amplitude, resistance=50.0, i0=0.01, v0=0.5):
    phase = 2 * np.pi * np.arange(4096) / 4096
    emf = amplitude * np.sin(phase)
    low, high = np.full(emf.size, -amplitude - 1), np.full(emf.size, amplitude + 1)
    for _ in range(80):
        middle = (low + high) / 2
        excess = emf / resistance - middle / resistance - i0 * np.tanh(middle / v0)
        low, high = np.where(excess > 0, middle, low), np.where(excess > 0, high, middle)
    return abs(2 * np.mean((low + high) / 2 * np.exp(-1j * phase))) / amplitude


def test_periodic_solver_gives_tanh_compression():
    gains = {}
    for amplitude in (0.01, 1.5):
        node = _TanhNode(amplitude)
        solution = periodic_steady_state(node, [0.0], 1 / node.frequency, model_switch.STEPS)
        gains[amplitude] = abs(harmonic(solution.voltages[:, 0], 1)) / amplitude
    model = 20 * np.log10(gains[0.01] / gains[1.5])
    expected = 20 * np.log10(_tanh_gain(0.01) / _tanh_gain(1.5))
    print(f"tanh limiter: solver {model:.4f} dB, point by point {expected:.4f} dB")
    # the shunt conducts less at large swing, so the gain expands
    assert expected < -1.0
    assert model == pytest.approx(expected, abs=0.01)


def test_periodic_solver_settles_a_slow_node():
    # an RC node 100 periods slow: shooting must find its mean, here set by a DC offset
    class Slow(_TanhNode):
        def evaluate(self, v):
            return self.capacitance * v, v / self.resistance, np.array([[self.capacitance]]), np.array([[1 / self.resistance]])

        def source(self, time):
            return np.array([(0.3 + self.amplitude * np.sin(2 * np.pi * self.frequency * time)) / self.resistance])

    node = Slow(0.1, resistance=10e3, capacitance=100 / 2.4e9 / 10e3)
    solution = periodic_steady_state(node, [0.0], 1 / node.frequency, model_switch.STEPS)
    assert np.mean(solution.voltages[:, 0]) == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("curve, expected", [
    (([0, 10, 12, 14], [0.0, 0.2, 0.6, 1.4]), 13.0),
    (([0, 10, 12, 14], [0.0, 0.2, 1.4, 0.6]), 11.333333),
])
def test_one_db_point_takes_the_first_crossing(curve, expected):
    assert model_switch.one_db_point(*curve) == pytest.approx(expected, abs=1e-5)


@pytest.mark.parametrize("curve", [
    ([0, 10, 12], [0.0, 0.2, 0.6]),
    ([0, 12, 10], [0.0, 1.2, 0.6]),
    ([0, 10], [0.0]),
])
def test_one_db_point_fails_without_a_crossing_or_with_garbled_curve(curve):
    with pytest.raises(ModelError):
        model_switch.one_db_point(*curve)


# ---- broken characterisation data ----

def _remove(path):
    def change(content):
        parent = content
        for key in path[:-1]:
            parent = parent[key]
        del parent[path[-1]]
    return change


def _set(path, value):
    def change(content):
        parent = content
        for key in path[:-1]:
            parent = parent[key]
        parent[path[-1]] = value(parent[path[-1]]) if callable(value) else value
    return change


BROKEN = [
    ("missing arm key", _remove(["arms", "tx", "ron_ohm"]), "arms.tx.ron_ohm"),
    ("missing arm", _remove(["arms", "srx"]), "arms.srx"),
    ("missing level", _remove(["levels_v", "rx", "GSTX"]), "levels_v.rx.GSTX"),
    ("wrong format", _set(["format"], "ottis-characterisation-0"), "format"),
    ("vgs not increasing", _set(["arms", "rx1", "vgs_v"], lambda v: v[:5] + [v[3]] + v[6:]), "arms.rx1.vgs_v"),
    ("NaN capacitance", _set(["arms", "stx1", "coff_f"], lambda v: [float("nan")] + v[1:]), "arms.stx1.coff_f"),
    ("negative resistance", _set(["arms", "tx", "ron_ohm"], lambda v: [-1.0] + v[1:]), "arms.tx.ron_ohm"),
    ("length mismatch", _set(["arms", "rx2", "cgg_f"], lambda v: v[:-1]), "arms.rx2.cgg_f"),
    ("negative element", _set(["elements", 0, "value"], -5.0), "elements[0]"),
    ("S shape", _set(["sparameters", "rx", "s_real"], lambda v: v[:-1]), "sparameters.rx.s_real"),
    ("S ports", _set(["sparameters", "tx", "ports"], ["ANT", "TX", "TX"]), "sparameters.tx.ports"),
    ("gate line unknown", _set(["arms", "srx", "gate_line"], "GXX"), "arms.srx.gate_line"),
    ("y_off shape", _set(["arms", "tx", "y_off"], [[0, 0], [0, 0]]), "arms.tx.y_off"),
]


@pytest.mark.parametrize("name, change, key", BROKEN, ids=[item[0] for item in BROKEN])
def test_broken_tables_fail_naming_the_key(tmp_path, name, change, key):
    content = CASE.variant(CASE.divider(10.0), change)
    with pytest.raises(ModelError) as error:
        load(write(tmp_path, content))
    print(f"{name}: {error.value}")
    assert key in str(error.value)


def test_good_tables_load(tmp_path):
    tables = load(write(tmp_path, CASE.divider(10.0)))
    assert tables.arms["rx2"].terminals == ("mid_rx", "rx")
    assert tables.sparameters["tx"].s.shape == (60, 3, 3)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        load(tmp_path / "none.json")
    with pytest.raises(ModelError, match="not valid JSON"):
        load(CASES / "model_tables_garbled.json")


def test_netlist_without_the_device_fails(tmp_path):
    content = CASE.variant(CASE.divider(10.0), _set(["arms", "tx", "device"], "xcore_xm_nothing"))
    with pytest.raises(ModelError, match="xcore_xm_nothing"):
        build(content)


def test_missing_netlist_or_subcircuit_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        read_wiring(tmp_path / "none.spice")
    with pytest.raises(ModelError, match="no subcircuit"):
        read_wiring(NETLIST, "nokit_core")


def test_wiring_keeps_core_nets_and_gates():
    wiring = read_wiring(NETLIST)
    assert wiring.gates["xm_rx2"] == "gate_rx2"
    assert ("ant", "body_tx", 2e-15) in wiring.capacitors
    switch = build(CASE.divider(10.0))
    assert switch.dropped_f == pytest.approx(2e-15)


# ---- bodies ----

def test_body_effect_follows_the_gradual_channel_integral():
    # G = g0 (1 + k vbs) everywhere: I = g0 [(vd - vs)(1 + k vb) - k (vd^2 - vs^2) / 2]
    g0, k = 0.01, 0.5
    content = CASE.with_bodies(CASE.divider(10.0), ron=lambda vgs, vbs: np.full(vgs.size, 1 / (g0 * (1 + k * vbs))))
    switch = build(content)
    arms = switch.arms
    for vd, vs, vb, vg in ((0.3, -0.2, 0.1, 0.5), (-0.4, 0.2, -0.1, 0.0), (0.2, 0.25, 0.3, 1.0)):
        count = len(arms.names)
        current, _, _, _ = arms.channel(np.full(count, vg - vd), np.full(count, vg - vs), np.full(count, vg - vb))
        expected = g0 * ((vd - vs) * (1 + k * vb) - k * (vd**2 - vs**2) / 2)
        print(f"vd {vd}, vs {vs}, vb {vb}: {current[1]:.6g} A against {expected:.6g} A")
        assert current[1] == pytest.approx(expected, rel=2e-3)


def test_body_resistor_is_counted_once():
    # a linear junction of g each side from an ANT shunt arm's body, body resistor rb to ground
    junction_g, body_resistance = 2e-3, 4000.0
    content = CASE.limiter(conductance=1e-12)
    content = CASE.with_bodies(content, junction=lambda v: junction_g * v)
    for arm_content in content["arms"].values():
        arm_content["body_resistor_ohm"] = OPEN
        arm_content["body"]["shunt_y"] = [1 / OPEN, 2 * np.pi * 2.4e9 * 1e-18]
    shunt = content["arms"]["srx"]
    shunt["body_resistor_ohm"] = body_resistance
    shunt["body"]["shunt_y"] = [1 / body_resistance, 2 * np.pi * 2.4e9 * 1e-18]
    content["elements"].append({"name": "xcore_xrb_srx", "kind": "resistor", "nodes": ["VSS", "body_srx"],
                                "value": body_resistance})
    # give RX, which no arm reaches here, 10 fF in the core
    s = CASE.port_sparameters([("TX", "ANT", lambda f: 1e3), ("RX", None, lambda f: 2j * np.pi * f * 10e-15)])
    content["sparameters"]["tx"] = CASE.sparameter_block(s)
    y = build(content).port_admittance([2.4e9])[0]
    # the shunt's body path, and the TX shunt stack: four half junctions in series from TX to VSS
    half = junction_g / 2
    expected = half * (1 / body_resistance + half) / (half + 1 / body_resistance + half) + half / 4
    loss = y[:2].sum().real
    print(f"shunt through the body: {loss * 1e6:.2f} uS against {expected * 1e6:.2f} uS")
    assert loss == pytest.approx(expected, rel=0.01)


def test_body_blocks_on_some_arms_only_fail():
    content = CASE.with_bodies(CASE.divider(10.0))
    del content["arms"]["stx2"]["body"]
    with pytest.raises(ModelError, match="arms.stx2.body"):
        parse(content)


def test_body_table_of_wrong_shape_fails():
    content = CASE.with_bodies(CASE.divider(10.0))
    content["arms"]["rx1"]["body"]["ron_ohm"] = content["arms"]["rx1"]["body"]["ron_ohm"][:-1]
    with pytest.raises(ModelError, match="arms.rx1.body.ron_ohm"):
        parse(content)


# ---- power points ----

@pytest.mark.parametrize("corner, setting, expected", [
    ("tt", None, [12]),
    ("ff_hot", None, [12, 16]),
    ("ss_cold", "16,14", [12, 14, 16]),
    ("ff_hot", " 14 ", [12, 14, 16]),
])
def test_transistor_powers(corner, setting, expected):
    assert transistor_powers(corner, setting) == expected


@pytest.mark.parametrize("setting", ["12,fourteen", "14.5", "12,,16", "99"])
def test_garbled_transistor_powers_fail(setting):
    with pytest.raises(ModelError, match="OTTIS_TRANSISTOR_POWERS"):
        transistor_powers("tt", setting)
