"""Envelope settling of a synthetic carrier"""

import math

import numpy as np
import pytest

from measure import MeasurementError
from measure.envelope import envelope, envelope_at, final_level, isolation_at, isolation_db, level_error_db, settling_time

CARRIER = 2.4e9
EDGE = 20e-9
TAU = 5e-9


def carrier(start_level, end_level, stop=120e-9):
    # uneven steps, as a simulator gives them
    rng = np.random.default_rng(7)
    steps = rng.uniform(5e-12, 15e-12, int(stop / 10e-12) + 200)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    level = np.where(time < EDGE, start_level,
                     end_level + (start_level - end_level) * np.exp(-(time - EDGE) / TAU))
    return time, level * np.sin(2 * np.pi * CARRIER * time + 0.3)


def settle(start_level, end_level):
    time, signal = carrier(start_level, end_level)
    centres, amplitude = envelope(time, signal, CARRIER, 5e-9, 115e-9)
    final = final_level(centres, amplitude, 2e-9)
    return final, settling_time(centres, amplitude, EDGE, final)


def test_rising_envelope():
    # 1 - 0.99 exp(-x) reaches -0.5 dB of the final level
    expected = TAU * math.log(0.99 / (1 - 10 ** (-0.5 / 20)))
    final, measured = settle(0.01, 1.0)
    assert final == pytest.approx(1.0, rel=1e-3)
    assert measured == pytest.approx(expected, abs=0.3e-9)


def test_falling_envelope():
    # 1 + 99 exp(-x) reaches +0.5 dB of the final level
    expected = TAU * math.log(99 / (10 ** (0.5 / 20) - 1))
    final, measured = settle(1.0, 0.01)
    assert final == pytest.approx(0.01, rel=1e-3)
    assert measured == pytest.approx(expected, abs=0.3e-9)


def test_envelope_amplitude_of_steady_carrier():
    time = np.linspace(0, 10e-9, 4001)
    centres, amplitude = envelope(time, 0.37 * np.cos(2 * np.pi * CARRIER * time), CARRIER, 1e-9, 9e-9)
    assert np.allclose(amplitude, 0.37, rtol=2e-3)


def test_unsettled_envelope_fails():
    time, signal = carrier(0.01, 1.0)
    centres, amplitude = envelope(time, signal, CARRIER, 5e-9, 115e-9)
    with pytest.raises(MeasurementError):
        settling_time(centres, amplitude, EDGE, 2.0)


def test_window_outside_data_fails():
    time, signal = carrier(0.01, 1.0, stop=50e-9)
    with pytest.raises(MeasurementError):
        envelope(time, signal, CARRIER, 5e-9, 115e-9)


def test_level_error_is_symmetric_in_dB():
    assert level_error_db(0.5, 1.0) == pytest.approx(6.0206, abs=1e-3)
    assert level_error_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasurementError):
        level_error_db(0.0, 1.0)


def leak(start_level, end_level, stop=120e-9):
    """A 0.2 V source carrier and a node whose leak moves from start_level to end_level after EDGE."""
    time, node = carrier(start_level, end_level, stop)
    return time, node, 0.2 * np.sin(2 * np.pi * CARRIER * time + 1.1)


def test_isolation_of_known_leak():
    # 1 mV at a matched node from a 0.2 V EMF: -20 log10(2 * 0.001 / 0.2) = 40 dB
    print("isolation of a steady 1 mV leak")
    time, node, source = leak(0.001, 0.001)
    assert isolation_db(0.001, 0.2) == pytest.approx(40.0, abs=1e-9)
    assert isolation_at(time, node, source, CARRIER, 5e-9, 115e-9, 60e-9) == pytest.approx(40.0, abs=0.02)


def test_isolation_after_edge_in_both_orders():
    # 50 ns after the edge the leak is end + (start - end) exp(-10)
    print("isolation 50 ns after a falling and a rising leak")
    for start_level, end_level in ((0.004, 0.001), (0.001, 0.004)):
        time, node, source = leak(start_level, end_level)
        level = end_level + (start_level - end_level) * math.exp(-50e-9 / TAU)
        expected = -20 * math.log10(2 * level / 0.2)
        measured = isolation_at(time, node, source, CARRIER, EDGE + 5e-9, 115e-9, EDGE + 50e-9)
        assert measured == pytest.approx(expected, abs=0.02)
    # a larger leak is a smaller isolation
    assert isolation_db(0.004, 0.2) < isolation_db(0.001, 0.2)


def test_envelope_between_centres():
    assert envelope_at([0.0, 1.0, 2.0], [1.0, 3.0, 5.0], 1.5) == pytest.approx(4.0)


def test_isolation_outside_window_fails():
    time, node, source = leak(0.004, 0.001)
    with pytest.raises(MeasurementError):
        isolation_at(time, node, source, CARRIER, EDGE + 5e-9, 60e-9, EDGE + 50e-9)
    with pytest.raises(MeasurementError):
        envelope_at([0.0, 1.0], [1.0, 2.0], 1.5)


def test_garbled_isolation_input_fails():
    with pytest.raises(MeasurementError):
        envelope_at([0.0, 1.0, 2.0], [1.0, float("nan"), 2.0], 0.5)
    with pytest.raises(MeasurementError):
        envelope_at([0.0, 1.0], [1.0, 2.0, 3.0], 0.5)
    with pytest.raises(MeasurementError):
        isolation_db(0.0, 0.2)
    with pytest.raises(MeasurementError):
        isolation_db(0.001, -0.2)
    time, node, source = leak(0.004, 0.001, stop=50e-9)
    with pytest.raises(MeasurementError):
        isolation_at(time, node, source, CARRIER, EDGE + 5e-9, 115e-9, EDGE + 50e-9)
