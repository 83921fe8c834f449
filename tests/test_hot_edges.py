"""Hot-edge measurements on synthetic carriers and gate ramps"""

import math

import numpy as np
import pytest

from measure import MeasurementError
from measure.hot_edges import (CORE_GATES, core_net, dbm, event_time, first_crossing, gate_means, peak_between,
                               period_average, period_power, power_at, rail_deviation, receiver_step, settled_power,
                               step_margin, to_receive_steps, to_transmit_steps)

CARRIER = 2.4e9


def uneven_time(stop, seed=3):
    # uneven steps, as a simulator gives them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 15e-12, int(stop / 5e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def bursts(levels, stop=100e-9):
    """A carrier whose amplitude steps through levels, each for an equal share of the run."""
    time = uneven_time(stop)
    index = np.minimum((time / stop * len(levels)).astype(int), len(levels) - 1)
    return time, np.asarray(levels)[index] * np.sin(2 * np.pi * CARRIER * time + 0.4)


def test_power_of_a_sine_into_50_ohm():
    # 1 V peak into 50 ohm is 10 mW, 10 dBm
    time, signal = bursts([1.0], 20e-9)
    centres, power = period_power(time, signal, CARRIER, 1e-9, 19e-9)
    assert np.allclose(power, 0.01, rtol=2e-3)
    assert dbm(float(np.mean(power))) == pytest.approx(10.0, abs=0.01)


def test_period_average_of_a_level_with_ripple():
    time = uneven_time(20e-9)
    signal = 1.5 + 0.3 * np.sin(2 * np.pi * CARRIER * time)
    _, mean = period_average(time, signal, CARRIER, 1e-9, 19e-9)
    assert np.allclose(mean, 1.5, atol=2e-3)


@pytest.mark.parametrize("levels, expected, start", [([0.1, 0.5, 0.2, 0.1], 0.5, 25e-9),
                                                     ([0.1, 0.2, 0.5, 0.1], 0.5, 50e-9)])
def test_peak_finds_the_larger_burst_in_either_order(levels, expected, start):
    time, signal = bursts(levels)
    centres, power = period_power(time, signal, CARRIER, 1e-9, 99e-9)
    peak, when = peak_between(centres, power, 1e-9, 99e-9)
    assert peak == pytest.approx(expected ** 2 / 100, rel=5e-3)
    assert start < when < start + 25e-9


def test_power_at_and_window_limits():
    time, signal = bursts([0.2, 0.4])
    centres, power = period_power(time, signal, CARRIER, 1e-9, 99e-9)
    assert power_at(centres, power, 80e-9) == pytest.approx(0.4 ** 2 / 100, rel=5e-3)
    with pytest.raises(MeasurementError):
        power_at(centres, power, 120e-9)
    with pytest.raises(MeasurementError):
        peak_between(centres, power, 150e-9, 160e-9)


def test_settled_power_holds_a_flat_level_and_refuses_a_drift():
    time, signal = bursts([0.3], 40e-9)
    centres, power = period_power(time, signal, CARRIER, 1e-9, 39e-9)
    assert settled_power(centres, power, 5e-9, 35e-9, 0.2) == pytest.approx(0.0009, rel=5e-3)
    rising = signal * (1 + time / 40e-9)
    centres, power = period_power(time, rising, CARRIER, 1e-9, 39e-9)
    with pytest.raises(MeasurementError, match="not settled"):
        settled_power(centres, power, 5e-9, 35e-9, 0.2)


def test_garbled_waveforms_fail():
    time, signal = bursts([0.3], 20e-9)
    broken = signal.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        period_power(time, broken, CARRIER, 1e-9, 19e-9)
    with pytest.raises(MeasurementError):
        period_power(time, signal[:-5], CARRIER, 1e-9, 19e-9)
    with pytest.raises(MeasurementError):
        period_power(time, signal, CARRIER, 1e-9, 1.5e-9)
    with pytest.raises(MeasurementError):
        period_power(time, signal, CARRIER, 1e-9, 19e-9, resistance=0)
    with pytest.raises(MeasurementError):
        dbm(0.0)


def gate(time, start, tau, high):
    """A gate charging from 0 towards high through an RC from start."""
    return np.where(time < start, 0.0, high * (1 - np.exp(-(time - start) / tau)))


def test_gate_event_against_a_sagging_rail():
    # rail sags from 2.4 V to 2.0 V at 10 ns and recovers with 200 ns; the gate
    # follows it with 3 ns from 10 ns, so it is within 10% of the rail after about 2.3 tau
    time = np.linspace(0, 100e-9, 20001)
    rail = np.where(time < 10e-9, 2.4, 2.4 - 0.4 * np.exp(-(time - 10e-9) / 200e-9))
    signal = gate(time, 10e-9, 3e-9, 1.0) * rail
    when = event_time(time, signal, 0.9 * rail, True, 5e-9)
    assert when == pytest.approx(10e-9 + 3e-9 * math.log(10), abs=0.05e-9)
    assert first_crossing(time, signal, 0.9 * rail, True, 5e-9) == pytest.approx(when, abs=1e-12)


def test_event_takes_the_last_crossing_and_refuses_a_gate_that_never_gets_there():
    time = np.linspace(0, 40e-9, 4001)
    # crosses 1.0 V at 10 ns, dips back under at 15 ns, crosses again for good at 20 ns
    signal = np.interp(time, [0, 10e-9, 12e-9, 15e-9, 18e-9, 20e-9, 40e-9], [0, 1, 1.2, 1, 0.8, 1, 1.2])
    assert first_crossing(time, signal, 1.0, True, 1e-9) == pytest.approx(10e-9, abs=0.02e-9)
    assert event_time(time, signal, 1.0, True, 1e-9) == pytest.approx(20e-9, abs=0.02e-9)
    with pytest.raises(MeasurementError):
        event_time(time, signal, 1.5, True, 1e-9)
    with pytest.raises(MeasurementError):
        first_crossing(time, signal, 1.0, False, 30e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_step_margin_sign_and_worst_in_both_orders(order):
    ready = dict(list({"gate_stx1": 8e-9, "gate_stx2": 9e-9}.items())[::order])
    starts = dict(list({"gate_rx1": 12e-9, "gate_srx": 10e-9}.items())[::order])
    # the latest ready event against the earliest start
    assert step_margin(ready, starts) == pytest.approx(1e-9)
    assert step_margin(starts, ready) == pytest.approx(8e-9 - 12e-9)
    with pytest.raises(MeasurementError):
        step_margin({}, starts)


def test_rail_deviation():
    centres = np.linspace(0, 100e-9, 101)
    rail = np.where(centres < 50e-9, 2.4, 2.16)
    assert rail_deviation(centres, rail, 60e-9, 2.4) == pytest.approx(0.10, abs=1e-9)
    assert rail_deviation(centres, rail, 20e-9, 2.4) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        rail_deviation(centres, rail, 60e-9, 0.0)
    with pytest.raises(MeasurementError):
        rail_deviation(centres, rail, 200e-9, 2.4)


def test_core_net_names():
    assert core_net({"xdut.xcore.gate_tx": 0}, "gate_tx") == "xdut.xcore.gate_tx"
    assert core_net({"xdut.xcore_gate_tx": 0}, "gate_tx") == "xdut.xcore_gate_tx"
    with pytest.raises(MeasurementError):
        core_net({"xdut.gtx": 0}, "gate_tx")
    with pytest.raises(MeasurementError):
        core_net({"xdut.xcore.gate_tx": 0, "xdut.xcore_gate_tx": 0}, "gate_tx")


def sequence(events, stop=100e-9, vdd=1.2, vgh=2.4):
    """One-period gate means of an edge: each gate ramps between its rails over 1 ns from its time."""
    time = np.linspace(0, stop, 10001)
    gates = {"time": time, "vgh": np.full_like(time, vgh)}
    for gate, (start_level, end_level, when) in events.items():
        rail = vgh if gate in ("gate_stx1", "gate_stx2", "gate_srx") else vdd
        gates[gate] = rail * np.interp(time, [when, when + 1e-9], [start_level, end_level])
    return gates


def to_receive(tx_off, shunts_on, rx_makes):
    """TX to RX from t = 0: shunts rise, M_TX falls, the RX arm rises and M_SRX falls, each from its time."""
    return sequence({"gate_stx1": (0, 1, shunts_on), "gate_stx2": (0, 1, shunts_on + 0.5e-9),
                     "gate_tx": (1, 0, tx_off), "gate_rx1": (0, 1, rx_makes), "gate_rx2": (0, 1, rx_makes),
                     "gate_srx": (1, 0, rx_makes + 2e-9)})


def test_receiver_step_to_rx_takes_the_later_of_m_tx_and_shunts():
    # M_TX off (under 10%) at 20.9 ns, shunts on at 10.9 and 11.4 ns; the RX arm over 10% at 23.1 ns
    gates = to_receive(20e-9, 10e-9, 23e-9)
    title, ready, starts = receiver_step(gates, 1.2, 0.0, 100e-9, True)
    assert "RX arm makes" in title
    assert step_margin(ready, starts) == pytest.approx(23.1e-9 - 20.9e-9, abs=0.02e-9)
    # shunts later than M_TX: now they set the margin, which turns negative
    gates = to_receive(10e-9, 22.5e-9, 23e-9)
    title, ready, starts = receiver_step(gates, 1.2, 0.0, 100e-9, True)
    assert step_margin(ready, starts) == pytest.approx(23.1e-9 - 23.9e-9, abs=0.02e-9)


@pytest.mark.parametrize("tx_makes, shunts_release, expected", [(15e-9, 25e-9, 15.1e-9 - 10.9e-9),
                                                                 (25e-9, 12e-9, 12.1e-9 - 10.9e-9)])
def test_receiver_step_to_tx_takes_the_earlier_start(tx_makes, shunts_release, expected):
    # RX gates under 10% at 6.9 ns and M_SRX over 90% at 10.9 ns; M_TX over 10% or a shunt
    # under 90% of VGH, whichever first
    gates = sequence({"gate_rx1": (1, 0, 6e-9), "gate_rx2": (1, 0, 5e-9), "gate_srx": (0, 1, 10e-9),
                      "gate_tx": (0, 1, tx_makes), "gate_stx1": (1, 0, shunts_release),
                      "gate_stx2": (1, 0, shunts_release + 1e-9)})
    title, ready, starts = receiver_step(gates, 1.2, 0.0, 100e-9, False)
    assert "RX arm off" in title
    assert step_margin(ready, starts) == pytest.approx(expected, abs=0.02e-9)


def test_receiver_step_to_rx_holds_m_srx_until_both():
    # M_SRX starts to release at 21.1 ns, before the RX arm makes at 23.1 ns and before M_TX is off at 22.9 ns
    gates = to_receive(22e-9, 10e-9, 23e-9)
    gates["gate_srx"] = 2.4 * np.interp(gates["time"], [21e-9, 22e-9], [1, 0])
    _, ready, starts = receiver_step(gates, 1.2, 0.0, 100e-9, True)
    assert step_margin(ready, starts) == pytest.approx(21.1e-9 - 22.9e-9, abs=0.02e-9)


def test_steps_fail_when_a_gate_never_moves():
    gates = to_receive(20e-9, 10e-9, 23e-9)
    gates["gate_rx1"] = np.zeros_like(gates["time"])
    with pytest.raises(MeasurementError):
        receiver_step(gates, 1.2, 0.0, 100e-9, True)
    gates = to_receive(20e-9, 10e-9, 23e-9)
    gates["gate_tx"] = np.full_like(gates["time"], 1.2)
    with pytest.raises(MeasurementError):
        to_receive_steps(gates, 1.2, 0.0, 100e-9)


def test_hot_order_steps_on_a_known_sequence():
    # TX shunts on (90%) at 10.9 and 11.4 ns, M_TX under 90% at 20.1 ns: +8.7 ns
    gates = to_receive(20e-9, 10e-9, 23e-9)
    steps = to_receive_steps(gates, 1.2, 0.0, 100e-9)
    assert step_margin(*steps[0][1:]) == pytest.approx(20.1e-9 - 11.4e-9, abs=0.02e-9)
    # M_TX under 10% at 20.9 ns, the RX arm over 10% at 23.1 ns
    assert step_margin(*steps[1][1:]) == pytest.approx(23.1e-9 - 20.9e-9, abs=0.02e-9)
    gates = sequence({"gate_rx1": (1, 0, 5e-9), "gate_rx2": (1, 0, 5e-9), "gate_srx": (0, 1, 10e-9),
                      "gate_tx": (0, 1, 15e-9), "gate_stx1": (1, 0, 25e-9), "gate_stx2": (1, 0, 25e-9)})
    steps = to_transmit_steps(gates, 1.2, 0.0, 100e-9)
    # M_SRX on at 10.9 ns against M_TX over 10% at 15.1 ns; M_TX on at 15.9 ns against the shunts at 25.1 ns
    assert step_margin(*steps[0][1:]) == pytest.approx(15.1e-9 - 10.9e-9, abs=0.02e-9)
    assert step_margin(*steps[1][1:]) == pytest.approx(25.1e-9 - 15.9e-9, abs=0.02e-9)


def test_gate_means_of_schematic_and_extracted_names():
    time = uneven_time(20e-9)
    ripple = 0.2 * np.sin(2 * np.pi * CARRIER * time)
    waves = {"time": time, "vgh": 2.4 + ripple, "vdd": np.full_like(time, 1.2)}
    for index, gate in enumerate(CORE_GATES):
        waves[f"xdut.xcore_{gate}"] = 0.1 * index + ripple
    means = gate_means(waves, {"vgh": "vgh", "vdd": "vdd"}, CARRIER, 1e-9, 19e-9)
    assert np.allclose(means["gate_rx2"], 0.2, atol=2e-3)
    assert np.allclose(means["vgh"], 2.4, atol=2e-3)
    del waves["xdut.xcore_gate_srx"]
    with pytest.raises(MeasurementError, match="gate_srx"):
        gate_means(waves, {"vgh": "vgh", "vdd": "vdd"}, CARRIER, 1e-9, 19e-9)
