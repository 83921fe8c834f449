"""Transistor stress scan over a flattened netlist"""

import numpy as np
import pytest

from conftest import CASES, run_ngspice
from measure import MeasurementError
from measure.netlist import Device, Instance, parse_netlist, flatten, read_netlist
from measure.ngspice import read_raw
from measure.stress import (junction_forward_peak, peak_magnitude, rating_figures, stack_share, stress_figures,
                            worst_stress)


def chain_waves(tmp_path):
    run_ngspice((CASES / "stress_chain.sp").read_text(), tmp_path)
    plot = read_raw(tmp_path / "stress.raw")[0]
    return {name: np.real(plot[name]) for name in plot.names()}


def test_chain_peaks_from_simulated_netlist(tmp_path):
    waves = chain_waves(tmp_path)
    devices, _ = read_netlist([CASES / "stress_chain.sp"])
    assert sorted(device.path for device in devices) == ["xdut.xinner.xm2", "xdut.xm1"]
    worst = worst_stress(devices, waves)
    assert worst["hv"].value == pytest.approx(2.0, abs=0.01)
    assert (worst["hv"].device, worst["hv"].pair) == ("xdut.xm1", "vgd")
    assert worst["lv"].value == pytest.approx(2.0, abs=0.01)
    assert (worst["lv"].device, worst["lv"].pair) == ("xdut.xinner.xm2", "vgs")
    assert stack_share(devices, waves, "in", "0") == pytest.approx(0.75, abs=0.005)
    junction = junction_forward_peak(devices, [], waves)
    assert junction.value == pytest.approx(2.0, abs=0.01)
    assert (junction.device, junction.pair) == ("xdut.xm1", "bd")


def lv_pair(first, second):
    time = np.linspace(0, 1e-9, 101)
    waves = {
        "time": time,
        "a": first * np.sin(2 * np.pi * 2.4e9 * time),
        "b": -second * np.sin(2 * np.pi * 2.4e9 * time),
        "g": np.zeros_like(time),
    }
    devices = [
        Device("xlow", "sg13_lv_nmos", ["a", "g", "0", "0"], {}),
        Device("xhigh", "sg13_lv_nmos", ["b", "g", "0", "0"], {}),
    ]
    return devices, waves


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_peaks_in_both_orders(order):
    devices, waves = lv_pair(1.1, 1.3)
    worst = worst_stress(devices[::order], waves)
    assert worst["lv"].value == pytest.approx(1.3, abs=0.01)
    assert worst["lv"].device == "xhigh"
    assert "hv" not in worst


@pytest.mark.parametrize("first, second, expected", [(0.2, 0.6, 0.75), (0.6, 0.2, 0.75), (0.4, 0.4, 0.5)])
def test_stack_share_both_orders(first, second, expected):
    time = np.linspace(0, 1e-9, 201)
    carrier = np.sin(2 * np.pi * 2.4e9 * time)
    waves = {"ant": (first + second) * carrier, "mid": second * carrier, "rx": 0 * carrier}
    devices = [
        Device("xrx1", "sg13_lv_nmos", ["ant", "g", "mid", "b"], {}),
        Device("xrx2", "sg13_lv_nmos", ["mid", "g", "rx", "b"], {}),
    ]
    assert stack_share(devices, waves, "ant", "rx") == pytest.approx(expected, abs=1e-3)


def test_missing_net_fails():
    devices, waves = lv_pair(1.1, 1.3)
    del waves["b"]
    with pytest.raises(MeasurementError, match="no waveform"):
        worst_stress(devices, waves)


def test_no_transistors_fails():
    with pytest.raises(MeasurementError):
        worst_stress([], {"a": np.zeros(3)})


def test_port_count_mismatch_fails():
    text = ".subckt cell a b\nxm1 a b 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\nxdut n1 cell\n"
    with pytest.raises(MeasurementError, match="ports"):
        flatten(*parse_netlist([text]))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_netlist([tmp_path / "cells.spice"])


def test_stress_figures_need_both_classes():
    devices, waves = lv_pair(1.1, 1.3)
    with pytest.raises(MeasurementError, match="no hv transistor"):
        stress_figures(devices, waves)


def test_stack_share_through_extracted_terminals(tmp_path):
    # series resistance at each terminal (NET__device) must not hide the stack's middle net
    netlist = tmp_path / "flat.sp"
    netlist.write_text(".subckt top ANT RX\n"
                       "xm1 ANT__xm1 g mid__xm1 b sg13_lv_nmos w=1u l=0.13u\n"
                       "xm2 mid__xm2 g RX__xm2 b sg13_lv_nmos w=1u l=0.13u\n"
                       "r1 ANT ANT__xm1 0.3\nr2 mid mid__xm1 0.2\nr3 mid mid__xm2 0.2\nr4 RX RX__xm2 0.3\n"
                       ".ends\nxdut ant rx top\n")
    devices, _ = read_netlist([netlist])
    assert sorted(device.wire_terminals["s"] for device in devices) == ["rx", "xdut.mid"]
    time = np.linspace(0, 1e-9, 201)
    carrier = np.sin(2 * np.pi * 2.4e9 * time)
    waves = {"ant": 0.8 * carrier, "xdut.mid": 0.6 * carrier, "rx": 0 * carrier}
    assert stack_share(devices, waves, "ant", "rx") == pytest.approx(0.75, abs=1e-3)


def box_waves():
    time = np.linspace(0, 1e-9, 101)
    carrier = np.sin(2 * np.pi * 2.4e9 * time)
    waves = {"time": time, "body1": 0.2 * carrier, "well1": 1.2 + 0.1 * carrier, "body2": 0.5 * carrier,
             "well2": 0.3 - 0.2 * carrier}
    boxes = [Instance("xd1", ["body1", "well1", "0"], "isolbox"), Instance("xd2", ["body2", "well2", "0"], "isolbox")]
    return boxes, waves


@pytest.mark.parametrize("order", [1, -1])
def test_rating_figures_take_worst_junction(order):
    boxes, waves = box_waves()
    # each device's channel and bulk move together, so only its gate is stressed
    time = np.linspace(0, 1e-9, 101)
    carrier = np.sin(2 * np.pi * 2.4e9 * time)
    waves.update({"low": 1.3 * carrier, "high": 2.0 * carrier, "g": 0 * carrier})
    devices = [Device("xlv", "sg13_lv_nmos", ["low", "g", "low", "low"], {}),
               Device("xhv", "sg13_hv_nmos", ["high", "g", "high", "high"], {})]
    figures = rating_figures(devices, boxes[::order], waves, prefix="hot_")
    assert figures["hot_vpeak_lv_v"] == pytest.approx(1.3, abs=0.01)
    assert figures["hot_vpeak_hv_v"] == pytest.approx(2.0, abs=0.01)
    # body2 peaks at 0.5 V against well2 at 0.3 - 0.2 = 0.1 V
    assert figures["hot_junction_forward_v"] == pytest.approx(0.4, abs=0.01)
    # well2 dips to 0.1 V, so the substrate stays 0.1 V reverse; well1 never nears it
    assert figures["hot_well_forward_v"] == pytest.approx(-0.1, abs=0.01)


def test_deep_well_under_the_substrate():
    boxes, waves = box_waves()
    waves["well2"] = -0.2 - 0.3 * np.sin(2 * np.pi * 2.4e9 * np.linspace(0, 1e-9, 101))
    devices = [Device("xlv", "sg13_lv_nmos", ["well1", "well1", "well1", "well1"], {}),
               Device("xhv", "sg13_hv_nmos", ["well1", "well1", "well1", "well1"], {})]
    figures = rating_figures(devices, boxes, waves)
    assert figures["well_forward_v"] == pytest.approx(0.5, abs=0.01)


def test_rating_figures_need_boxes_and_nets():
    boxes, waves = box_waves()
    devices = [Device("xlv", "sg13_lv_nmos", ["well1", "well1", "well1", "well1"], {}),
               Device("xhv", "sg13_hv_nmos", ["well1", "well1", "well1", "well1"], {})]
    with pytest.raises(MeasurementError):
        rating_figures(devices, [], waves)
    del waves["well2"]
    with pytest.raises(MeasurementError, match="no waveform"):
        rating_figures(devices, boxes, waves)


def test_peak_fit_finds_a_coarse_sine_peak():
    # 21 samples a period at 40 phases: the samples alone read up to 1.1% low
    for phase in np.linspace(0, 2 * np.pi / 21, 40):
        time = np.arange(0, 2e-9, 1 / (21 * 2.4e9))
        signal = 1.5 * np.sin(2 * np.pi * 2.4e9 * time + phase)
        fitted = peak_magnitude(time, signal)
        assert np.max(np.abs(signal)) <= fitted <= 1.5 * (1 + 1e-3)
        assert fitted == pytest.approx(1.5, rel=1e-3)
    print(f"21 points a period: sampled {np.max(np.abs(signal)):.4f} V, fitted {fitted:.4f} V, true 1.5 V")


def test_peak_fit_takes_the_larger_of_unequal_peaks_and_a_negative_one():
    time = np.arange(0, 2e-9, 1 / (21 * 2.4e9))
    carrier = np.sin(2 * np.pi * 2.4e9 * time + 0.1)
    for first, second in ((1.1, 1.3), (1.3, 1.1)):
        signal = np.where(time < 1e-9, first, -second) * carrier
        assert peak_magnitude(time, signal) == pytest.approx(max(first, second), rel=1e-3)


def test_peak_fit_never_reads_lower_and_caps_a_tiny_step():
    # a flat top, a ramp that ends at its last sample, and a spike beside a 1 fs step
    time = np.linspace(0, 1e-9, 101)
    assert peak_magnitude(time, np.full_like(time, 0.8)) == pytest.approx(0.8)
    assert peak_magnitude(time, time * 1e9) == pytest.approx(1.0)
    uneven = np.array([0.0, 1e-11, 1e-11 + 1e-15, 2e-11])
    value = peak_magnitude(uneven, np.array([0.0, 1.0 - 1e-6, 1.0, 0.9]))
    assert 1.0 <= value <= 1.0 + 0.5 * 0.1


def test_peak_fit_fails_on_garbled_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        peak_magnitude(time, np.zeros(5))
    signal = np.zeros(11)
    signal[4] = np.nan
    with pytest.raises(MeasurementError):
        peak_magnitude(time, signal)
    devices, waves = lv_pair(1.1, 1.3)
    del waves["time"]
    with pytest.raises(MeasurementError, match="no time"):
        worst_stress(devices, waves)
