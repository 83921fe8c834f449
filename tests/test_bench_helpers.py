"""Bench helpers and post scripts on missing data"""

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from measure import MeasurementError
from measure.bench import (check_state_gates, gate_error, macro_nets, mode_drift, mode_error_between, rail_started,
                           waves_until)
from measure.netlist import read_netlist
from measure.edges import delay, single_edge
from measure.spectrum import mean_between
from measure.pins import input_capacitance, switching_level

NETS = {"gtx": "g1", "grx": "g2", "gstx": "g3", "gsrx": "g4", "vgh": "vgh", "vdd": "vdd"}
TX_VOLTAGES = {"g1": 1.2, "g2": 0.0, "g3": 0.0, "g4": 2.4, "vgh": 2.4, "vdd": 1.2}


def test_gates_in_their_mode():
    error, _ = gate_error(TX_VOLTAGES.get, NETS, "tx")
    assert error == pytest.approx(0.0)


def test_state_gates_within_tolerance():
    # a 40 mV slip passes, 60 mV fails and names the state and the gate
    voltages = dict(TX_VOLTAGES, g4=2.36)
    check_state_gates(voltages.get, NETS, "tx", "tx")
    voltages["g4"] = 2.34
    with pytest.raises(MeasurementError, match="state tx: gate gsrx"):
        check_state_gates(voltages.get, NETS, "tx", "tx")
    with pytest.raises(MeasurementError, match="state rx: gate"):
        check_state_gates(TX_VOLTAGES.get, NETS, "rx", "rx")


def test_gates_in_the_wrong_mode():
    # TX gates read against RX rails: the shunt gates are off by VGH
    error, gate = gate_error(TX_VOLTAGES.get, NETS, "rx")
    assert error == pytest.approx(2.4)
    assert gate in ("gstx", "gsrx")
    error, gate = gate_error(TX_VOLTAGES.get, NETS, "rx", ("gtx", "grx"))
    assert (error, gate) == (pytest.approx(1.2), "gtx")


@pytest.mark.parametrize("shift, gate", [(0.15, "grx"), (-0.3, "gsrx")])
def test_mode_drift_at_power(shift, gate):
    # a pumped gate line that stays nearest its own rail is a drift, not a lost mode
    voltages = dict(TX_VOLTAGES)
    voltages[NETS[gate]] += shift
    error, worst = mode_drift(voltages.get, NETS, "tx")
    assert (error, worst) == (pytest.approx(abs(shift)), gate)


def test_mode_drift_fails_when_the_mode_is_lost():
    voltages = dict(TX_VOLTAGES, g2=0.8)
    with pytest.raises(MeasurementError, match="grx is nearer the vdd rail"):
        mode_drift(voltages.get, NETS, "tx")


def test_rail_started():
    # a rail at 2.3 V of 3.3 V is up; one left at 0.2 V, or above VDDH, is not
    print("VGH start-up levels")
    assert rail_started(2.3, 3.3)
    assert not rail_started(0.2, 3.3)
    assert not rail_started(1.6, 3.3)
    assert not rail_started(3.4, 3.3)
    with pytest.raises(MeasurementError):
        rail_started(float("nan"), 3.3)
    with pytest.raises(MeasurementError):
        rail_started(2.3, 0.0)


def test_edges_in_both_directions():
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-9
    signal = np.array([0, 0, 1.2, 1.2, 1.2, 0, 0])
    assert single_edge(time, signal, 0.6, rising=True) == pytest.approx(1.5e-9)
    assert single_edge(time, signal, 0.6, rising=False) == pytest.approx(4.5e-9)
    with pytest.raises(MeasurementError):
        single_edge(time, signal, 0.6, rising=True, after=2e-9)


def test_mean_of_a_known_wave():
    # a 1 uA step at the window's middle averages to 0.5 uA
    time = np.array([0, 1e-6, 1e-6, 2e-6])
    current = np.array([0, 0, 1e-6, 1e-6])
    assert mean_between(time, current, 0.5e-6, 1.5e-6) == pytest.approx(0.5e-6, rel=1e-6)
    with pytest.raises(MeasurementError):
        mean_between(time, current, 1.5e-6, 3e-6)


@pytest.mark.parametrize("bench", ["rx", "tx", "power", "switching", "idle", "function", "drivers", "wrong_mode", "antenna"])
def test_post_script_fails_without_data(tmp_path, bench):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_delay_of_known_edges():
    # trigger crosses 0.6 V at 10.5 ns; the signal ramps 0 to 2 V from 12 to 22 ns and crosses 1.8 V at 21 ns
    print("delay between two ramps, rising and falling")
    time = np.linspace(0, 40e-9, 4001)
    trigger = np.clip((time - 10e-9) / 1e-9, 0, 1) * 1.2
    signal = np.clip((time - 12e-9) / 10e-9, 0, 1) * 2.0
    assert delay(time, trigger, 0.6, True, signal, 1.8, True) == pytest.approx(10.5e-9, abs=2e-12)
    assert delay(time, 1.2 - trigger, 0.6, False, 2.0 - signal, 0.2, False) == pytest.approx(10.5e-9, abs=2e-12)
    # a lower level is reached sooner
    assert delay(time, trigger, 0.6, True, signal, 0.2, True) < delay(time, trigger, 0.6, True, signal, 1.8, True)


def test_delay_without_a_crossing_fails():
    time = np.linspace(0, 40e-9, 401)
    trigger = np.clip((time - 10e-9) / 1e-9, 0, 1) * 1.2
    with pytest.raises(MeasurementError):
        delay(time, trigger, 0.6, True, np.zeros_like(time), 1.8, True)
    with pytest.raises(MeasurementError):
        delay(time, np.zeros_like(time), 0.6, True, trigger, 0.6, True)
    garbled = trigger.copy()
    garbled[200] = np.nan
    with pytest.raises(MeasurementError):
        delay(time, trigger, 0.6, True, garbled, 0.6, True)
    with pytest.raises(MeasurementError):
        delay(time[:-1], trigger, 0.6, True, trigger, 0.6, True)


@pytest.mark.parametrize("case", ["macro_schematic.sp", "macro_extracted.sp"])
def test_macro_nets_find_vgh(case):
    # the rail is the same flat net whether ottis_vgh is a block or the drivers are flat
    print(f"macro nets of {case}")
    _, others = read_netlist([CASES / case])
    nets = macro_nets(others, "xdut")
    assert nets["vgh"] == "xdut.xdrv.vgh"
    assert nets["gsrx"] == "xdut.gsrx"


def test_macro_nets_of_a_flat_macro():
    # an extracted top cell keeps the schematic's net names, with paths joined by "_"
    _, others = read_netlist([CASES / "macro_flat.sp"])
    nets = macro_nets(others, "xdut")
    assert nets == {"gtx": "xdut.gtx", "grx": "xdut.grx", "gstx": "xdut.gstx", "gsrx": "xdut.gsrx",
                    "vgh": "xdut.xdrv_vgh", "vdd": "vdd"}


def test_macro_of_another_name_fails():
    _, others = read_netlist([CASES / "macro_flat.sp"])
    with pytest.raises(MeasurementError):
        macro_nets(others, "xother")


def test_macro_without_drivers_fails(tmp_path):
    netlist = tmp_path / "core_only.sp"
    lines = (CASES / "macro_schematic.sp").read_text().splitlines()
    netlist.write_text("\n".join(line for line in lines if not line.startswith("XDRV")) + "\n")
    _, others = read_netlist([netlist])
    with pytest.raises(MeasurementError):
        macro_nets(others, "xdut")


@pytest.mark.parametrize("rising, expected", [(True, 0.6), (False, 0.3)])
def test_switching_level_of_a_ramped_pin(rising, expected):
    # a pin ramped 0 to 1.2 V and back over 2 us drives a line that flips at 0.6 V up and 0.3 V down
    time = np.linspace(0, 2e-6, 2001)
    pin = np.where(time < 1e-6, 1.2 * time / 1e-6, 1.2 * (2e-6 - time) / 1e-6)
    line = np.zeros_like(time)
    line[(time < 1e-6) & (pin > 0.6)] = 1.2
    line[(time >= 1e-6) & (pin > 0.3)] = 1.2
    assert switching_level(time, pin, line, 0.6, rising) == pytest.approx(expected, abs=0.002)


def test_switching_level_needs_one_crossing():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        switching_level(time, time * 1e6, np.zeros_like(time), 0.6, True)


def test_input_capacitance():
    # 100 fF at 10 MHz under 1 V draws 6.28 uA in quadrature; the sign of the current does not matter
    current = 2j * np.pi * 10e6 * 100e-15
    assert input_capacitance(current, 10e6) == pytest.approx(100e-15, rel=1e-9)
    assert input_capacitance(-current + 1e-9, 10e6) == pytest.approx(100e-15, rel=1e-6)
    assert input_capacitance(current, 10e6, voltage=2.0) == pytest.approx(50e-15, rel=1e-9)
    with pytest.raises(MeasurementError):
        input_capacitance(complex("nan"), 10e6)


@pytest.mark.parametrize("late_gate", ["g2", "g4"])
def test_mode_error_between_reads_the_means_of_a_stretch(late_gate):
    # every line at its TX rail, but one that is off by 0.3 V until 50 ns
    time = np.linspace(0, 100e-9, 1001)
    waves = {"time": time, **{net: np.full_like(time, level) for net, level in TX_VOLTAGES.items()}}
    waves[late_gate] = waves[late_gate] + np.where(time < 50e-9, 0.3, 0.0)
    gate = {"g2": "grx", "g4": "gsrx"}[late_gate]
    assert mode_error_between(waves, NETS, "tx", 10e-9, 40e-9) == (pytest.approx(0.3), gate)
    error, _ = mode_error_between(waves, NETS, "tx", 60e-9, 90e-9)
    assert error == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasurementError):
        mode_error_between(waves, NETS, "tx", 200e-9, 300e-9)
    waves[late_gate][700] = np.nan
    with pytest.raises(MeasurementError):
        mode_error_between(waves, NETS, "tx", 60e-9, 90e-9)
    del waves["g1"]
    with pytest.raises(MeasurementError):
        mode_error_between(waves, NETS, "tx", 10e-9, 40e-9)


@pytest.mark.parametrize("bench, arguments", [("hot_edges", []), ("reversal", ["tx"]), ("reversal", ["rx"]),
                                              ("reversal", []), ("vdd_lost", []), ("states", [])])
def test_new_post_scripts_fail_without_data(tmp_path, bench, arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py"), *arguments], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_save_list_script_on_a_macro(tmp_path):
    # the case's three transistors, the macro's gate lines and rails, and the nets asked for
    (tmp_path / "run.sp").write_text((CASES / "macro_extracted.sp").read_text())
    (tmp_path / "cells.spice").write_text("* no cells\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "save_terminals.py"), "RX", "txen"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    print(result.stdout.strip())
    assert result.returncode == 0
    text = (tmp_path / "terminals.cir").read_text()
    listed = text.split("set terminals = ( ")[1].split(" )")[0].split()
    assert sorted(listed) == sorted(["ant", "xdut.gtx", "tx", "xdut.xdrv.vgh", "vddh", "xdut.gsrx", "xdut.grx",
                                     "xdut.gstx", "vdd", "rx", "txen"])
    assert "remcirc" in text


def test_save_list_script_fails_without_a_netlist(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "save_terminals.py")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout.strip())
    assert result.returncode != 0
    assert result.stdout.startswith("Error")
    assert not (tmp_path / "terminals.cir").exists()
def test_waves_cut_at_the_end_of_a_state():
    time = np.linspace(0, 1e-6, 5001)
    waves = {"time": time, "ramp": time * 1e6}
    cut = waves_until(waves, 0.7e-6, "run")
    assert cut["time"][-1] == pytest.approx(0.7e-6, rel=1e-9)
    assert cut["ramp"][-1] == pytest.approx(0.7, rel=1e-9)
    assert len(cut["ramp"]) == 3501
    with pytest.raises(MeasurementError):
        waves_until(waves, 1.2e-6, "short run")
