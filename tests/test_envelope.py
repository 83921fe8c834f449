"""Envelope settling of a synthetic carrier"""

import math

import numpy as np
import pytest

from measure import MeasurementError
from measure.envelope import envelope, final_level, level_error_db, settling_time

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
