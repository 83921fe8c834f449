"""Hot-edge measurements on synthetic carriers and gate ramps"""

import math

import numpy as np
import pytest

from measure import MeasurementError
from measure.hot_edges import (core_net, dbm, event_time, first_crossing, peak_between, period_average,
                               period_power, power_at, rail_deviation, settled_power, step_margin)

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
